* cuadra-window delay: steps to an overdrive beyond each measured threshold, and full jumps across the band
.include ../spice/wc_top.spice
.include dut.spice
.param vcm=1.1 overdrive=0.05
* thresholds, set from the dc sweeps before the transient
.param upper_edge=0.1 lower_edge=-0.1
.param upper_step={upper_edge+overdrive} lower_step={lower_edge-overdrive}

* inputs through 1 kohm, differential drive around vcm
Vcm cm 0 {vcm}
* 300 ns segments: 0, upper, -75 mV, upper, 0, lower, +75 mV, lower, 0, +151 mV, -151 mV, +151 mV
Vid dif 0 dc 0 pwl(0 0 0.3u 0 0.301u {upper_step} 0.6u {upper_step} 0.601u -0.075
+ 0.9u -0.075 0.901u {upper_step} 1.2u {upper_step} 1.201u 0
+ 1.5u 0 1.501u {lower_step} 1.8u {lower_step} 1.801u 0.075
+ 2.1u 0.075 2.101u {lower_step} 2.4u {lower_step} 2.401u 0
+ 2.7u 0 2.701u 0.151 3.0u 0.151 3.001u -0.151 3.3u -0.151 3.301u 0.151)
Ep sp cm dif 0 0.5
En sn cm dif 0 -0.5
Rinp sp inp 1k
Rinn sn inn 1k

* probes
Evid vid 0 inp inn 1
Ehalf half 0 vdd 0 0.5

.control
save v(vid) v(above) v(below) v(inband) v(half)

* thresholds: coarse sweep, then a fine one around each edge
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
set upper = "$&vid_upper"
dc Vid $lower_sweep 0.2m
meas dc vid_lower when v(below)=v(half) fall=1
set lower = "$&vid_lower"

* a missing edge leaves its variable empty, and the steps cannot be placed
strcmp upper_found "$upper" ""
strcmp lower_found "$lower" ""
if $upper_found eq 0
  echo error: the dc sweep shows no upper edge
else
  if $lower_found eq 0
    echo error: the dc sweep shows no lower edge
  else
    * steps from the band centre and from the far side of the band
    alterparam upper_edge = $upper
    alterparam lower_edge = $lower
    reset
    * gear with a 100 ps maximum step, because trapezoidal integration with a 1 ns step reads
    * the exits 0.1 to 0.2 ns early. Halving this step moves them by less than 0.02 ns.
    option method=gear
    tran 100p 3.6u 0 100p
    * the overdrive as applied, read back from the input
    meas tran level_upper find v(vid) at=0.55u
    meas tran level_lower find v(vid) at=1.75u
    let overdrive_upper_mv = 1000*(level_upper - $upper)
    let overdrive_lower_mv = 1000*($lower - level_lower)
    print overdrive_upper_mv
    print overdrive_lower_mv

    meas tran cross_upper_centre when v(vid)=$upper rise=1 td=0.25u
    meas tran flag_upper_centre when v(inband)=v(half) fall=1 td=0.25u
    meas tran cross_upper_side when v(vid)=$upper rise=1 td=0.85u
    meas tran flag_upper_side when v(inband)=v(half) fall=1 td=0.85u
    meas tran cross_lower_centre when v(vid)=$lower fall=1 td=1.45u
    meas tran flag_lower_centre when v(inband)=v(half) fall=1 td=1.45u
    meas tran cross_lower_side when v(vid)=$lower fall=1 td=2.05u
    meas tran flag_lower_side when v(inband)=v(half) fall=1 td=2.05u
    let upper_centre_ns = 1e9*(flag_upper_centre - cross_upper_centre)
    let upper_side_ns = 1e9*(flag_upper_side - cross_upper_side)
    let lower_centre_ns = 1e9*(flag_lower_centre - cross_lower_centre)
    let lower_side_ns = 1e9*(flag_lower_side - cross_lower_side)

    * the slower start of each exit
    let exit_upper_ns = upper_centre_ns
    if upper_side_ns gt upper_centre_ns
      let exit_upper_ns = upper_side_ns
    end
    let exit_lower_ns = lower_centre_ns
    if lower_side_ns gt lower_centre_ns
      let exit_lower_ns = lower_side_ns
    end
    print upper_centre_ns
    print upper_side_ns
    print lower_centre_ns
    print lower_side_ns
    print exit_upper_ns
    print exit_lower_ns

    * side flags after a full jump, from the input crossing zero
    meas tran cross_jump_below when v(vid)=0 fall=1 td=2.95u
    meas tran flag_jump_below when v(below)=v(half) rise=1 td=2.95u
    meas tran cross_jump_above when v(vid)=0 rise=1 td=3.25u
    meas tran flag_jump_above when v(above)=v(half) rise=1 td=3.25u
    let jump_below_ns = 1e9*(flag_jump_below - cross_jump_below)
    let jump_above_ns = 1e9*(flag_jump_above - cross_jump_above)
    print jump_below_ns
    print jump_above_ns
  end
end
.endc
.end
