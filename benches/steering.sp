* cuadra-window steering: error amplifier branch currents and the tail master current, 1.1 V common mode
.include ../spice/wc_top.spice
.include dut.spice
.param vcm=1.1

* INN held at vcm with the window, INP below, inside and above the band
Vcm cm 0 {vcm}
Vid dif 0 0
Ep sp cm dif 0 1
En sn cm dif 0 0
Rinp sp inp 1k
Rinn sn inn 1k

.control
set wr_singlescale
set wr_vecnames
save @m.xdut.xea.xpx.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xea.xpv.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xea.xno.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmi01.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmi02.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmi03.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmi04.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.x) v(xdut.vtrip)
dc Vid -0.15 0.15 0.15
let xpx = abs(@m.xdut.xea.xpx.msky130_fd_pr__pfet_01v8_lvt[id])
let xpv = abs(@m.xdut.xea.xpv.msky130_fd_pr__pfet_01v8_lvt[id])
let xno = abs(@m.xdut.xea.xno.msky130_fd_pr__nfet_01v8[id])
let i0 = abs(@m.xdut.xbias.xmi01.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbias.xmi02.msky130_fd_pr__pfet_01v8_lvt[id])
+ + abs(@m.xdut.xbias.xmi03.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbias.xmi04.msky130_fd_pr__pfet_01v8_lvt[id])

* the master diode is drawn, so its current is taken as what reaches VTG
let master = i0 + xpv - xno
let x_offset = v(xdut.x) - v(xdut.vtrip)
wrdata steering.txt xpx xpv master x_offset
.endc
.end
