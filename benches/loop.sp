* cuadra-window loop: replica loop broken at X, and a step of the window voltage
.include ../spice/wc_top.spice
.param vcm=1.1

* supply and bias
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Ibias bench ibias 10u
Vpd pd 0 0

* inputs at the common mode, window 100 mV, 110 mV from 2 us, 100 mV again from 12 us
Vcm cm 0 {vcm}
Rinp cm inp 1k
Rinn cm inn 1k
Vw wdif 0 dc 0.1 pwl(0 0.1 2u 0.1 2.001u 0.11 12u 0.11 12.001u 0.1)
Ewp wsp cm wdif 0 0.5
Ewn wsn cm wdif 0 -0.5
Rwp wsp winp 1k
Rwn wsn winn 1k

* the leaves wired as wc_top, with X split into the replica side xr and the amplifier side xa;
* the route of X belongs to the replica side, because the break is at the amplifier's pin
xcore vdd 0 inp inn tail up dn vtg wc_core
xrep vdd 0 winp winn tail vtg xr wc_replica
xea vdd 0 xa vtrip pb vtg wc_ea
xout vdd 0 up dn vtrip vtg pd pdb ready above below inband wc_out
xbias vdd 0 ibias pd pdb pb vtg xr vtrip ready wc_bias
xroute 0 tail up dn vtrip vtg xr pb pd pdb ready wc_routes

* flop loads, clock held low
Xla 0 above 0 0 vdd vdd qa sky130_fd_sc_hd__dfxtp_1
Xlb 0 below 0 0 vdd vdd qb sky130_fd_sc_hd__dfxtp_1
Xli 0 inband 0 0 vdd vdd qi sky130_fd_sc_hd__dfxtp_1

* the inductor closes the loop at dc, and the ac test signal drives the amplifier side
Lbreak xr xa 1e9
Cinject inject xa 1
Vinject inject 0 dc 0 ac 1

* window voltage at the pins
Ewid wid 0 winp winn 1

.control
set wr_singlescale
set wr_vecnames
save v(xr) v(xa) v(wid) v(vtg)

* loop gain, sign taken so that it is positive at low frequency
ac dec 20 1 1g
let lg = -v(xr)/v(xa)
wrdata loop_ac.txt lg

* the break is closed for the step, because the large inductor and capacitor
* stall the transient. The tail gate VTG stands for the tail current, since a
* net keeps its name in an extracted netlist and a device does not.
alter Lbreak = 1e-9
alter Cinject = 1e-15
tran 1n 22u 0 5n
wrdata loop_tran.txt v(wid) v(vtg)
.endc
.end
