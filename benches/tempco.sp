* cuadra-window tempco: threshold drift from -40 C to 125 C
.include ../spice/wc_top.spice
.include dut.spice
.param vcm=1.1

* INN held at vcm with the window, INP moved by the whole difference, as in the threshold testbench
Vcm cm 0 {vcm}
Vid dif 0 0
Ep sp cm dif 0 1
En sn cm dif 0 0
Rinp sp inp 1k
Rinn sn inn 1k

* half the supply, the logic level of the outputs
Ehalf half 0 vdd 0 0.5

.control
save v(above) v(below) v(half)

* cold: coarse sweep, then a fine one around each edge
option temp=-40
dc Vid -0.25 0.25 5m
* the coarse edges are counted from the sampled levels, so that a missing edge
* fails the fine measure under its own name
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
meas dc vid_upper_cold when v(above)=v(half) rise=1
set upper_cold = "$&vid_upper_cold"
dc Vid $lower_sweep 0.2m
meas dc vid_lower_cold when v(below)=v(half) fall=1
set lower_cold = "$&vid_lower_cold"

* hot: coarse sweep, then a fine one around each edge
option temp=125
dc Vid -0.25 0.25 5m
* the coarse edges are counted from the sampled levels, so that a missing edge
* fails the fine measure under its own name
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
meas dc vid_upper_hot when v(above)=v(half) rise=1
set upper_hot = "$&vid_upper_hot"
dc Vid $lower_sweep 0.2m
meas dc vid_lower_hot when v(below)=v(half) fall=1
set lower_hot = "$&vid_lower_hot"

let cold_upper_mv = 1000*$upper_cold
let cold_lower_mv = 1000*$lower_cold
let hot_upper_mv = 1000*$upper_hot
let hot_lower_mv = 1000*$lower_hot
let drift_upper_mv = hot_upper_mv - cold_upper_mv
let drift_lower_mv = hot_lower_mv - cold_lower_mv
print cold_upper_mv
print cold_lower_mv
print hot_upper_mv
print hot_lower_mv
print drift_upper_mv
print drift_lower_mv
.endc
.end
