* cuadra-window function: wakes, steps and jumps through both edges, bias loss, two-sine test
.include ../spice/wc_top.spice
.param vcm=1.1

* supply and bias; IBIAS is removed from 11.1 us to 13.6 us, from 14.1 us to 16.6 us,
* from 31.5 us to 32.1 us and from 34 us to the end
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Vibias bench ibsrc 0
Ibias ibsrc ibias dc 10u pwl(0 10u 11.1u 10u 11.101u 0 13.6u 0 13.601u 10u
+ 14.1u 10u 14.101u 0 16.6u 0 16.601u 10u 31.5u 10u 31.501u 0 32.1u 0 32.101u 10u
+ 34u 10u 34.001u 0)

* the run starts in power-down from the operating point, the state of a long PD, and
* is released at 0.5 us; a short PD follows from 7.6 us to 8.1 us
Vpd pd 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 0.501u 0 7.6u 0 7.601u {vdd} 8.1u {vdd} 8.101u 0)

* differential input, split evenly between INP and INN
* the input is held for 3 us after each PD release (+150 mV after the long PD,
* -150 mV after the short one), so the outputs are enabled while it lies outside the band
* steps of 300 ns from 3.5 us, with direct jumps of +/-150 mV from 6.2 us
* +115 mV at the first bias return and -115 mV at the second
* jumps across the band to +/-115 mV from 24 us, where the far side rises late
* from 26.1 us, jumps from a settled +/-150 mV to just inside the far limit (-/+106 mV), where
* INBAND may read high but never with a side flag, and to just beyond it (-/+113 mV), where
* INBAND has no justification; then entries from +/-150 mV to +/-50 mV and across the band
* +86 mV from 31.2 us and -86 mV from 31.8 us, so IBIAS is lost with the input 10 mV inside
* the lowest threshold of the corners, where a side flag has no justification
Vid dif 0 dc 0.15 pwl(0 0.15 3.5u 0.15 3.501u 0 3.8u 0 3.801u 0.06 4.1u 0.06
+ 4.101u 0.14 4.4u 0.14 4.401u 0.06 4.7u 0.06 4.701u 0 5u 0 5.001u -0.06
+ 5.3u -0.06 5.301u -0.14 5.6u -0.14 5.601u -0.06 5.9u -0.06 5.901u 0
+ 6.2u 0 6.201u 0.15 6.5u 0.15 6.501u -0.15 6.8u -0.15 6.801u 0.15
+ 7.1u 0.15 7.101u 0 7.4u 0 7.401u -0.15 13.1u -0.15 13.101u 0.115
+ 16.1u 0.115 16.101u -0.115 17.1u -0.115 17.101u 0 24u 0 24.001u 0.15 24.3u 0.15
+ 24.301u -0.115 24.6u -0.115 24.601u 0.115 24.9u 0.115 24.901u -0.15 25.2u -0.15
+ 25.201u 0.115 25.5u 0.115 25.501u -0.115 25.8u -0.115 25.801u 0
+ 26.1u 0 26.101u 0.15 26.4u 0.15 26.401u -0.106 26.7u -0.106 26.701u -0.15
+ 27u -0.15 27.001u 0.106 27.3u 0.106 27.301u 0.15 27.6u 0.15 27.601u -0.113
+ 27.9u -0.113 27.901u -0.15 28.2u -0.15 28.201u 0.113 28.5u 0.113 28.501u 0.15
+ 28.8u 0.15 28.801u 0.05 29.1u 0.05 29.101u -0.15 29.4u -0.15 29.401u -0.05
+ 29.7u -0.05 29.701u 0.15 30u 0.15 30.001u -0.05 30.3u -0.05 30.301u -0.15
+ 30.6u -0.15 30.601u 0.05 30.9u 0.05 30.901u 0 31.2u 0 31.201u 0.086 31.8u 0.086
+ 31.801u -0.086)
Vcm cm 0 {vcm}
Ep sp0 cm dif 0 0.5
En sn0 cm dif 0 -0.5

* two-sine segments; each sine is cancelled after whole periods by its negative
* 17.3 us: 100 mV at 1 MHz on both inputs, INN a quarter period later
Vsp1 sp1 sp0 dc 0 sin(0 0.1 1meg 17.3u)
Vsp1e sp2 sp1 dc 0 sin(0 -0.1 1meg 20.3u)
Vsn1 sn1 sn0 dc 0 sin(0 0.1 1meg 17.55u)
Vsn1e sn2 sn1 dc 0 sin(0 -0.1 1meg 20.55u)
* 20.7 us: 150 mV at 500 kHz on INP, 60 mV at 2 MHz on INN
Vsp2 sp3 sp2 dc 0 sin(0 0.15 500k 20.7u)
Vsp2e sp4 sp3 dc 0 sin(0 -0.15 500k 22.7u)
Vsn2 sn3 sn2 dc 0 sin(0 0.06 2meg 20.7u)
Vsn2e sn4 sn3 dc 0 sin(0 -0.06 2meg 22.7u)
* 22.9 us: 70 mV at 2 MHz in opposite phase
Vsp3 sp5 sp4 dc 0 sin(0 0.07 2meg 22.9u)
Vsp3e sp sp5 dc 0 sin(0 -0.07 2meg 23.9u)
Vsn3 sn5 sn4 dc 0 sin(0 -0.07 2meg 22.9u)
Vsn3e sn sn5 dc 0 sin(0 0.07 2meg 23.9u)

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

* gear with a 0.2 ns maximum step: trapezoidal 1 ns steps ring on the flag edges and read
* delays early, and halving this step moves no wrong interval
.options method=gear

.control
set wr_singlescale
set wr_vecnames
save v(vid) v(vdd) v(pd) i(Vibias) v(above) v(below) v(inband)
tran 0.2n 34.6u 0 0.2n
wrdata function.txt v(vid) v(vdd) v(pd) i(Vibias) v(above) v(below) v(inband)
.endc
.end
