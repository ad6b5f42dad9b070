* cuadra-window input noise: .noise from the tripping output of the core at each threshold, referred to the input difference
.include ../spice/wc_top.spice
.include dut.spice
.param vcm=1.1

* INN held at vcm with the window, INP moved by the whole difference
Vcm cm 0 {vcm}
Vid dif 0 dc 0 ac 1
Ep sp cm dif 0 1
En sn cm dif 0 0
Rinp sp inp 1k
Rinn sn inn 1k

* half the supply, the logic level of the outputs
Ehalf half 0 vdd 0 0.5

* KLU (.options klu) returns no noise in ngspice 45, so Sparse 1.3 is set here, and the post
* script checks that the log names it. The operating point on a trip point needs more iterations.
.options sparse itl1=1000 itl6=1000

.control
save v(above) v(below) v(half)
set wr_singlescale
set wr_vecnames

* coarse sweep, then a fine one around each edge
dc Vid -0.25 0.25 5m
let points = length(v(above))
let upper_coarse = -0.25 + 5m*(points - mean(v(above) gt v(half))*points) - 2.5m
let lower_coarse = -0.25 + 5m*mean(v(below) gt v(half))*points - 2.5m
let upper_from = upper_coarse - 6m
let upper_to = upper_coarse + 6m
let lower_from = lower_coarse - 6m
let lower_to = lower_coarse + 6m
set upper_sweep = "$&upper_from $&upper_to"
set lower_sweep = "$&lower_from $&lower_to"

dc Vid $upper_sweep 0.2m
meas dc vid_upper when v(above)=v(half) rise=1
let thr_upper_mv = 1000*vid_upper
print thr_upper_mv
set upper = "$&vid_upper"

dc Vid $lower_sweep 0.2m
meas dc vid_lower when v(below)=v(half) fall=1
let thr_lower_mv = 1000*vid_lower
print thr_lower_mv
set lower = "$&vid_lower"

* the exit delay at 50 mV overdrive is near 10 ns, and an integration over 10 ns has a noise
* bandwidth of 1/(2 x 10 ns), so the threshold noise is taken from 1 kHz to 50 MHz
let band_low_khz = 1
let band_high_mhz = 50
print band_low_khz
print band_high_mhz

* a save list makes the noise analysis fail with "not found", so it is cleared first
delete all

* 10 points a decade from 1 kHz to 1 GHz, and a summary at every point for each device's own column
alter Vid dc = $upper
noise v(xdut.up) Vid dec 10 1k 1g 1
setplot previous
wrdata noise_upper.txt all

alter Vid dc = $lower
noise v(xdut.dn) Vid dec 10 1k 1g 1
setplot previous
wrdata noise_lower.txt all
.endc
.end
