* cuadra-window headroom: operating points at 1.0, 1.1 and 1.3 V common mode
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


.control
save v(xdut.vtg) v(xdut.tail) v(xdut.vtrip) v(xdut.x)

* 1.1 V: the pair, the error amplifier and the loop-set tail current
op
let m1 = (@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m2 = (@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let pair_margin_11_mv = 1000*m1
if m2 lt m1
  let pair_margin_11_mv = 1000*m2
end
print pair_margin_11_mv
* least margin of the error amplifier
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
let ib_ua = 1e6*(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
print vtg_mv
print ib_ua

* trip reference and the loop's balance
let vtrip_mv = 1000*v(xdut.vtrip)
let x_offset_mv = 1000*(v(xdut.x) - v(xdut.vtrip))
let ref_ua = 1e6*@m.xdut.xout.xmrn.msky130_fd_pr__nfet_01v8_lvt[id]
print vtrip_mv
print x_offset_mv
print ref_ua

* 1.0 V: the pair and the tail drain
alterparam vcm=1.0
reset
op
let m1 = (@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m2 = (@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let pair_margin_10_mv = 1000*m1
if m2 lt m1
  let pair_margin_10_mv = 1000*m2
end
print pair_margin_10_mv
let tail_margin_mv = 1000*(v(xdut.tail) - 0.15)
print tail_margin_mv

* 1.3 V: the pair
alterparam vcm=1.3
reset
op
let m1 = (@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m2 = (@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let pair_margin_13_mv = 1000*m1
if m2 lt m1
  let pair_margin_13_mv = 1000*m2
end
print pair_margin_13_mv
.endc
.end
