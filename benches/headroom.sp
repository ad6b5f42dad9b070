* cuadra-window headroom: operating points at the trip points, 1.0, 1.1 and 1.3 V common mode
.include ../spice/wc_top.spice
.include dut.spice
.param vcm=1.1

* INN held at vcm with the window, INP moved by the whole difference
Vcm cm 0 {vcm}
Vid dif 0 0
Ep sp cm dif 0 1
En sn cm dif 0 0
Rinp sp inp 1k
Rinn sn inn 1k

* half the supply, the logic level of the outputs
Ehalf half 0 vdd 0 0.5

* A drawn block's devices are renumbered in its extracted netlist, so the operating points
* are read from twins: each twin has its original's size and sees its original's terminal
* voltages through ideal sources, so it carries the same current and has the same VDSAT
* whether the original is drawn or not. The twins load nothing.
Ed1 twin_d1 0 xdut.xcore.d1 0 1
Ed2 twin_d2 0 xdut.xcore.d2 0 1
Etail twin_tail 0 xdut.tail 0 1
Etrip twin_trip 0 xdut.vtrip 0 1
XTM1 twin_d1 inp twin_tail 0 sky130_fd_pr__nfet_01v8_lvt W=27 L=3.6 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
+ nrd=0.0107 nrs=0.0107 sa=0 sb=0 sd=0 mult=1 m=1
XTM2 twin_d2 inn twin_tail 0 sky130_fd_pr__nfet_01v8_lvt W=27 L=3.6 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
+ nrd=0.0107 nrs=0.0107 sa=0 sb=0 sd=0 mult=1 m=1
* mirror masters, their level-shift followers and the followers' sinks, in core and replica
Eg1 twin_g1 0 xdut.xcore.g1 0 1
Eg2 twin_g2 0 xdut.xcore.g2 0 1
Erd1 twin_rd1 0 xdut.xrep.rd1 0 1
Erd2 twin_rd2 0 xdut.xrep.rd2 0 1
Erg1 twin_rg1 0 xdut.xrep.rg1 0 1
Erg2 twin_rg2 0 xdut.xrep.rg2 0 1
Evtg twin_vtg 0 xdut.vtg 0 1
XTP1 twin_d1 twin_g1 vdd vdd sky130_fd_pr__pfet_01v8 W=20.1 L=1.34 nf=1 ad=5.829 as=5.829 pd=40.78 ps=40.78
+ nrd=0.01443 nrs=0.01443 sa=0 sb=0 sd=0 mult=1 m=1
XTP2 twin_d2 twin_g2 vdd vdd sky130_fd_pr__pfet_01v8 W=20.1 L=1.34 nf=1 ad=5.829 as=5.829 pd=40.78 ps=40.78
+ nrd=0.01443 nrs=0.01443 sa=0 sb=0 sd=0 mult=1 m=1
XTPR1 twin_rd1 twin_rg1 vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=3 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
+ nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0 mult=1 m=1
XTPR2 twin_rd2 twin_rg2 vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=3 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
+ nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0 mult=1 m=1
XTF1 vdd twin_d1 twin_g1 0 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XTF2 vdd twin_d2 twin_g2 0 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XTFR1 vdd twin_rd1 twin_rg1 0 sky130_fd_pr__nfet_01v8 W=2 L=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XTFR2 vdd twin_rd2 twin_rg2 0 sky130_fd_pr__nfet_01v8 W=2 L=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XTS1 twin_g1 twin_vtg 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.75 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1
XTS2 twin_g2 twin_vtg 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.75 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1
XTSR1 twin_rg1 twin_vtg 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.75 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 mult=1 m=1
XTSR2 twin_rg2 twin_vtg 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.75 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 mult=1 m=1
XTRN twin_trip twin_trip 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(above) v(below) v(half) v(xdut.vtg) v(xdut.tail) v(xdut.vtrip) v(xdut.x)

* band centre at 1.1 V: the error amplifier, the loop-set tail current and the trip reference
op
let ea_xpt1 = (abs(@m.xdut.xea.xpt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xea.xpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let ea_xpt2 = (abs(@m.xdut.xea.xpt2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xea.xpt2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let ea_xpx = (abs(@m.xdut.xea.xpx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xea.xpx.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let ea_xpv = (abs(@m.xdut.xea.xpv.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xea.xpv.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let ea_xnm = (@m.xdut.xea.xnm.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xea.xnm.msky130_fd_pr__nfet_01v8[vdsat])
let ea_xno = (@m.xdut.xea.xno.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xea.xno.msky130_fd_pr__nfet_01v8[vdsat])
let least = ea_xpt1
if ea_xpt2 lt least
  let least = ea_xpt2
end
if ea_xpx lt least
  let least = ea_xpx
end
if ea_xpv lt least
  let least = ea_xpv
end
if ea_xnm lt least
  let least = ea_xnm
end
if ea_xno lt least
  let least = ea_xno
end
let ea_margin_mv = 1000*least
print ea_margin_mv
let vtg_mv = 1000*v(xdut.vtg)
let ib_ua = 1e6*(@m.xtm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xtm2.msky130_fd_pr__nfet_01v8_lvt[id])
print vtg_mv
print ib_ua
let vtrip_mv = 1000*v(xdut.vtrip)
let x_offset_mv = 1000*(v(xdut.x) - v(xdut.vtrip))
let ref_ua = 1e6*@m.xtrn.msky130_fd_pr__nfet_01v8_lvt[id]
print vtrip_mv
print x_offset_mv
print ref_ua

* the pair at each trip point, and the tail at 1.0 V
set least_load = 10
set least_follower = 10
set least_sink = 10
foreach tag 10 11 13
  * a failed measure must not leave the trip point of the last common mode
  unset upper lower upper_pair upper_tail
  let common = $tag/10
  alterparam vcm = $&common
  reset

  * thresholds: coarse sweep, then a fine one around each edge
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
  meas dc trip_upper_{$tag} when v(above)=v(half) rise=1
  let trip = trip_upper_{$tag}
  set upper = "$&trip"
  dc Vid $lower_sweep 0.2m
  meas dc trip_lower_{$tag} when v(below)=v(half) fall=1
  let trip = trip_lower_{$tag}
  set lower = "$&trip"

  * upper edge
  alter Vid dc = $upper
  op
  let m1 = @m.xtm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m2 = @m.xtm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let least = m1
  if m2 lt least
    let least = m2
  end
  let tail = v(xdut.tail)
  set upper_pair = "$&least"
  set upper_tail = "$&tail"

  * level shift at this edge, least so far carried as text because each op opens a new plot
  let loads = $least_load
  foreach device xtp1 xtp2 xtpr1 xtpr2
    let margin = abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin lt loads
      let loads = margin
    end
  end
  set least_load = "$&loads"
  let followers = $least_follower
  foreach device xtf1 xtf2 xtfr1 xtfr2
    let margin = @m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin lt followers
      let followers = margin
    end
  end
  set least_follower = "$&followers"
  let sinks = $least_sink
  foreach device xts1 xts2 xtsr1 xtsr2
    let margin = @m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin lt sinks
      let sinks = margin
    end
  end
  set least_sink = "$&sinks"

  * lower edge
  alter Vid dc = $lower
  op
  let m1 = @m.xtm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m2 = @m.xtm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let least = m1
  if m2 lt least
    let least = m2
  end
  if $upper_pair lt least
    let least = $upper_pair
  end
  let pair_margin_{$tag}_mv = 1000*least
  print pair_margin_{$tag}_mv

  * level shift at this edge, least so far carried as text because each op opens a new plot
  let loads = $least_load
  foreach device xtp1 xtp2 xtpr1 xtpr2
    let margin = abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin lt loads
      let loads = margin
    end
  end
  set least_load = "$&loads"
  let followers = $least_follower
  foreach device xtf1 xtf2 xtfr1 xtfr2
    let margin = @m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin lt followers
      let followers = margin
    end
  end
  set least_follower = "$&followers"
  let sinks = $least_sink
  foreach device xts1 xts2 xtsr1 xtsr2
    let margin = @m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin lt sinks
      let sinks = margin
    end
  end
  set least_sink = "$&sinks"

  let tail = v(xdut.tail)
  if $upper_tail lt tail
    let tail = $upper_tail
  end
  if $tag eq 10
    let tail_margin_mv = 1000*(tail - 0.15)
    print tail_margin_mv
  end
end

* level shift, least over both edges at the three common modes
let load_margin_mv = 1000*$least_load
let follower_margin_mv = 1000*$least_follower
let sink_margin_mv = 1000*$least_sink
print load_margin_mv
print follower_margin_mv
print sink_margin_mv
.endc
.end
