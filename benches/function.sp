* cuadra-window function: steps through both edges, two-sine test, power-down and bias loss
.include ../spice/wc_top.spice
.param vcm=1.1

* supply and bias; IBIAS is removed from 15.6 us to 18.1 us
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Vibias bench ibsrc 0
Ibias ibsrc ibias dc 10u pwl(0 10u 15.6u 10u 15.601u 0 18.1u 0 18.101u 10u)

* power-down from 10.5 us to 13 us, released with the input above the band
Vpd pd 0 dc 0 pwl(0 0 10.5u 0 10.501u {vdd} 13u {vdd} 13.001u 0)

* differential steps of 300 ns, split evenly between INP and INN
Vid dif 0 dc 0 pwl(0 0 0.3u 0 0.301u 0.06 0.6u 0.06 0.601u 0.14 0.9u 0.14
+ 0.901u 0.06 1.2u 0.06 1.201u 0 1.5u 0 1.501u -0.06 1.8u -0.06
+ 1.801u -0.14 2.1u -0.14 2.101u -0.06 2.4u -0.06 2.401u 0 2.7u 0
+ 2.701u 0.14 3u 0.14 3.001u -0.14 3.3u -0.14 3.301u 0 12.7u 0
+ 12.701u 0.14 15.3u 0.14 15.301u 0 20.4u 0 20.401u -0.14 20.7u -0.14
+ 20.701u 0)
Vcm cm 0 {vcm}
Ep sp0 cm dif 0 0.5
En sn0 cm dif 0 -0.5

* two-sine segments; each sine is cancelled after whole periods by its negative
* 3.6 us: 100 mV at 1 MHz on both inputs, INN a quarter period later
Vsp1 sp1 sp0 dc 0 sin(0 0.1 1meg 3.6u)
Vsp1e sp2 sp1 dc 0 sin(0 -0.1 1meg 6.6u)
Vsn1 sn1 sn0 dc 0 sin(0 0.1 1meg 3.85u)
Vsn1e sn2 sn1 dc 0 sin(0 -0.1 1meg 6.85u)
* 7 us: 150 mV at 500 kHz on INP, 60 mV at 2 MHz on INN
Vsp2 sp3 sp2 dc 0 sin(0 0.15 500k 7u)
Vsp2e sp4 sp3 dc 0 sin(0 -0.15 500k 9u)
Vsn2 sn3 sn2 dc 0 sin(0 0.06 2meg 7u)
Vsn2e sn4 sn3 dc 0 sin(0 -0.06 2meg 9u)
* 9.2 us: 70 mV at 2 MHz in opposite phase
Vsp3 sp5 sp4 dc 0 sin(0 0.07 2meg 9.2u)
Vsp3e sp sp5 dc 0 sin(0 -0.07 2meg 10.2u)
Vsn3 sn5 sn4 dc 0 sin(0 -0.07 2meg 9.2u)
Vsn3e sn sn5 dc 0 sin(0 0.07 2meg 10.2u)

* inputs through 1 kohm
Rinp sp inp 1k
Rinn sn inn 1k
Vwp wsp 0 {vcm+0.05}
Vwn wsn 0 {vcm-0.05}
Rwp wsp winp 1k
Rwn wsn winn 1k

xdut vdd 0 inp inn winp winn ibias pd above below inband wc_top

* flop loads, clock held low
Xla 0 above 0 0 vdd vdd qa sky130_fd_sc_hd__dfxtp_1
Xlb 0 below 0 0 vdd vdd qb sky130_fd_sc_hd__dfxtp_1
Xli 0 inband 0 0 vdd vdd qi sky130_fd_sc_hd__dfxtp_1

* differential input at the pins
Evid vid 0 inp inn 1

.control
set wr_singlescale
set wr_vecnames
save v(vid) v(vdd) v(pd) i(Vibias) v(above) v(below) v(inband)
tran 1n 21u 0 2n
wrdata function.txt v(vid) v(vdd) v(pd) i(Vibias) v(above) v(below) v(inband)
.endc
.end
