* cuadra-window symmetric: dc sweep of INP - INN with both inputs moving around the common mode
.include ../spice/wc_top.spice
.include dut.spice
.param vcm=1.1

* inputs through 1 kohm, differential drive around vcm
Vcm cm 0 {vcm}
Vid dif 0 0
Ep sp cm dif 0 0.5
En sn cm dif 0 -0.5
Rinp sp inp 1k
Rinn sn inn 1k

* half the supply, the logic level of the outputs
Ehalf half 0 vdd 0 0.5

.control
save v(above) v(below) v(half)

* coarse sweep, then a fine one around each edge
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
meas dc vid_upper when v(above)=v(half) rise=1
let thr_upper_mv = 1000*vid_upper
print thr_upper_mv

dc Vid $lower_sweep 0.2m
meas dc vid_lower when v(below)=v(half) fall=1
let thr_lower_mv = 1000*vid_lower
print thr_lower_mv
.endc
.end
