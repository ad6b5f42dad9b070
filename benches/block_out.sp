* wc_out alone: truth table over UP, DN, READY and PD, then the hold, exit, rise and enable timing

* errors, counted by python3 -m cuadra_window.block_out from block_out.txt, with every
* level read against half of v(vdd):
* - each output that is wrong 10 ns before the end of each 200 ns truth-table entry, where
*   ABOVE = READY and UP and not PD, BELOW = READY and DN and not PD and
*   INBAND = READY and not (UP or DN or PD)
* - INBAND high while UP and DN are both low for 5 ns at 3.5 us
* - a hold outside 10 ns to 40 ns, from the instant UP and DN are both low to INBAND rising;
*   it must mask the 5 ns both-low pulse with margin, and the flag check of the whole
*   design allows INBAND 40 ns to rise
* - INBAND falling later than 5 ns after UP or DN rises (the exit), ABOVE or BELOW rising
*   later than 5 ns after UP or DN rises, or any output falling later than 5 ns after READY
*   falls or PD rises (the enable); 5 ns is a quarter of the 20 ns that the flag check
*   allows an exit, the rest being the core's
* - an edge that does not come at all

Vdd vdd 0 {vdd}

* master current: 12 uA into two master units, which is two tenths of the 59.8 uA tail
* current that the loop sets at tt; the bench holds it at every corner
Vbench bench 0 {vdd}
Imaster bench vtg 12u
XND1 vtg vtg 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
XND2 vtg vtg 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1

* truth table: entry k from k * 200 ns, UP bit 0, DN bit 1, READY bit 2, PD bit 3
* timing from 3.2 us, READY high and PD low unless stated
*   3.5 us UP falls, DN rises 5 ns later      3.8 us DN falls (hold)
*   4.1 us UP rises (exit)                    4.4 us UP falls (hold)
*   4.7 us DN rises (exit)                    5.0 us DN falls (hold)
*   5.3 us READY falls (enable)               5.6 us READY rises
*   5.9 us PD rises (enable)                  6.2 us PD falls, UP and DN rise
*   6.5 us READY falls (enable)               6.8 us READY rises
*   7.1 us PD rises (enable)
Vup ups 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.4u {vdd} 0.401u 0 0.6u 0 0.601u {vdd}
+ 0.8u {vdd} 0.801u 0 1u 0 1.001u {vdd} 1.2u {vdd} 1.201u 0 1.4u 0 1.401u {vdd}
+ 1.6u {vdd} 1.601u 0 1.8u 0 1.801u {vdd} 2u {vdd} 2.001u 0 2.2u 0 2.201u {vdd}
+ 2.4u {vdd} 2.401u 0 2.6u 0 2.601u {vdd} 2.8u {vdd} 2.801u 0 3u 0 3.001u {vdd}
+ 3.5u {vdd} 3.501u 0 4.1u 0 4.101u {vdd} 4.4u {vdd} 4.401u 0 6.2u 0 6.201u {vdd})
Vdn dns 0 pwl(0 0 0.4u 0 0.401u {vdd} 0.8u {vdd} 0.801u 0 1.2u 0 1.201u {vdd}
+ 1.6u {vdd} 1.601u 0 2u 0 2.001u {vdd} 2.4u {vdd} 2.401u 0 2.8u 0 2.801u {vdd}
+ 3.2u {vdd} 3.201u 0 3.505u 0 3.506u {vdd} 3.8u {vdd} 3.801u 0 4.7u 0 4.701u {vdd}
+ 5u {vdd} 5.001u 0 6.2u 0 6.201u {vdd})
Vready readys 0 pwl(0 0 0.8u 0 0.801u {vdd} 1.6u {vdd} 1.601u 0 2.4u 0 2.401u {vdd}
+ 5.3u {vdd} 5.301u 0 5.6u 0 5.601u {vdd} 6.5u {vdd} 6.501u 0 6.8u 0 6.801u {vdd})
Vpd pds 0 pwl(0 0 1.6u 0 1.601u {vdd} 3.2u {vdd} 3.201u 0 5.9u 0 5.901u {vdd}
+ 6.2u {vdd} 6.201u 0 7.1u 0 7.101u {vdd})
Epdb pdbs 0 vdd pds 1

* inputs through 1 kohm
Rup ups up 1k
Rdn dns dn 1k
Rready readys ready 1k
Rpd pds pd 1k
Rpdb pdbs pdb 1k

xdut vdd 0 up dn vtrip vtg pd pdb ready above below inband wc_out

* flop loads, clock held low
Xla 0 above 0 0 vdd vdd qa sky130_fd_sc_hd__dfxtp_1
Xlb 0 below 0 0 vdd vdd qb sky130_fd_sc_hd__dfxtp_1
Xli 0 inband 0 0 vdd vdd qi sky130_fd_sc_hd__dfxtp_1

* gear with a 0.1 ns maximum step, for the edge times
.options method=gear

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(up) v(dn) v(ready) v(pd) v(above) v(below) v(inband)
tran 0.1n 7.4u 0 0.1n
wrdata block_out.txt v(vdd) v(up) v(dn) v(ready) v(pd) v(above) v(below) v(inband)
.endc
.end
