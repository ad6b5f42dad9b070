* wc_core alone: UP and DN against the input on a fixed bench tail current, loaded by copies of the first inverters
.param vcm=1.1 tail=60u

* The loop of the whole design sets about 60 uA of tail at tt, so the bench sinks that.
* With the tail fixed the edges move with the corner, from 82 to 125 mV over the five
* corners (signoff sim of the extracted core, working tree of 2026-12-25), so the points at
* +/-40 mV and +/-160 mV keep at least 35 mV from every corner's edges.
Vdd vdd 0 {vdd}
Itail tail 0 {tail}

* VTG from one unit of the replica's tail row at a tenth of the tail, as the master sets it in
* the IP, so each follower sink, half a unit, carries a twentieth of the tail
Ivtg vdd vtg {tail/10}
XMV vtg vtg 0 0 sky130_fd_pr__nfet_01v8 L=0.75 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 mult=1 m=1

* INP steps through the points, 300 ns each, with 1 ns edges; the order crosses each edge
* both ways and also jumps across the whole band
Vin sp 0 dc {vcm} pwl(0 {vcm}
+ 0.300u {vcm} 0.301u {vcm+0.04} 0.600u {vcm+0.04} 0.601u {vcm+0.16}
+ 0.900u {vcm+0.16} 0.901u {vcm+0.25} 1.200u {vcm+0.25} 1.201u {vcm+0.04}
+ 1.500u {vcm+0.04} 1.501u {vcm-0.04} 1.800u {vcm-0.04} 1.801u {vcm-0.16}
+ 2.100u {vcm-0.16} 2.101u {vcm-0.25} 2.400u {vcm-0.25} 2.401u {vcm-0.04}
+ 2.700u {vcm-0.04} 2.701u {vcm+0.16} 3.000u {vcm+0.16} 3.001u {vcm-0.16}
+ 3.300u {vcm-0.16} 3.301u {vcm+0.04} 3.600u {vcm+0.04} 3.601u {vcm})
Vref sn 0 {vcm}
Rinp sp inp 1k
Rinn sn inn 1k

xcore vdd 0 inp inn tail up dn vtg wc_core

* first inverters of wc_out with their always-on headers
XMUH uh 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUP upb up uh vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMUN upb up 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMDH dh 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMDP dnb dn dh vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMDN dnb dn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* UP and DN are judged by cuadra_window.block_core at the end of each point, 250 ns after
* the step: UP must be above VDD/2 exactly when INP - INN exceeds +100 mV, DN exactly when
* it is below -100 mV, and never both. Each point where either is wrong counts as one error.
* The DC sweep only reports where the edges lie.
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(up) v(dn) v(vdd)
dc Vin 0.85 1.35 1m
wrdata core_dc.txt v(inp) v(inn) v(up) v(dn) v(vdd)
tran 1n 3.9u 0 1n
wrdata core_tran.txt v(inp) v(inn) v(up) v(dn) v(vdd)
.endc
.end
