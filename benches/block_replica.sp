* cuadra-window block bench: wc_replica alone, balance of X and tail ratios over a stepped master current
.option method=gear

* supplies; the load device and the master current have their own, so v(vdd) feeds the block only
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* window voltage at 1.1 V common mode, through 1 kohm
Vwp wsp 0 1.15
Vwn wsn 0 1.05
Rwp wsp winp 1k
Rwn wsn winn 1k

* main tail held near its loop-set operating point at 1.1 V common mode (about 0.4 V at tt)
Vtail tail 0 0.4

* master current into the diodes, 2 to 40 uA in 27 steps of about 12 percent, 6 us each, 1 ns edges
Vmaster vload source 0
Imaster source vtg pwl(0 2u 5.999u 2u 6u 2.25u 11.999u 2.25u 12u 2.5u 17.999u 2.5u 18u 2.8u
+ 23.999u 2.8u 24u 3.15u 29.999u 3.15u 30u 3.55u 35.999u 3.55u 36u 4u 41.999u 4u 42u 4.5u
+ 47.999u 4.5u 48u 5u 53.999u 5u 54u 5.6u 59.999u 5.6u 60u 6.3u 65.999u 6.3u 66u 7.1u
+ 71.999u 7.1u 72u 8u 77.999u 8u 78u 9u 83.999u 9u 84u 10u 89.999u 10u 90u 11.2u
+ 95.999u 11.2u 96u 12.5u 101.999u 12.5u 102u 14u 107.999u 14u 108u 16u 113.999u 16u
+ 114u 18u 119.999u 18u 120u 20u 125.999u 20u 126u 22.5u 131.999u 22.5u 132u 25u
+ 137.999u 25u 138u 28u 143.999u 28u 144u 31.5u 149.999u 31.5u 150u 35.5u 155.999u 35.5u
+ 156u 40u 162u 40u)

xdut vdd 0 winp winn tail vtg x wc_replica

* next stage on X: a copy of the error amplifier's input device, source at the supply
xload 0 x vload vload sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009

* errors, one a step, judged at the end of each step by cuadra_window.block_replica:
* - X above v(vdd)/2 at a master current under the balance divided by 1.3, below it over the
*   balance times 1.3, the balance lying between the two steps where X falls
* - TAIL within 6 percent of 5 times the master. The tail units sit 0.1 to 0.4 V lower in VDS than
*   the diodes (VTG 0.47 to 0.78 V over the sweep and the corners), which costs up to 4.5 percent at
*   L = 0.75 um.
* - at steps over the balance times 1.3, where X is low and both PMOS copies carry their diode
*   currents, the block supply within 12 percent of 2.25 times the master: twice the master in the
*   replica branches and an eighth in each follower sink. The replica tail units see
*   RTAIL, which falls to 0.27 V at 40 uA and 125 C, 0.44 V under VTG and near saturation, and the
*   copy to X sits about 0.7 V higher in VSD than its diode.
.control
set wr_singlescale
set wr_vecnames
save v(x) v(vdd) i(vdd) i(vtail) i(vmaster)
tran 10n 162u
wrdata replica.txt i(vmaster) v(x) v(vdd) i(vdd) i(vtail)
.endc
.end
