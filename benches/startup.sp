* cuadra-window startup: supply ramp, four inputs, a short power-down pulse, then a wake from a long power-down
.include ../spice/wc_top.spice
.param vcm=1.1
.param ibias_ua=10

* cold = 0: supply ramps from zero in 1 us, PD pulses at 3.5 us, half a microsecond after the start-up limit
* cold = 1: full supply and PD high from the operating point, PD released at 0.5 us
.param cold=0
Vdd vdd 0 dc {cold*vdd} pwl(0 {cold*vdd} 1u {vdd})
Vbench bench 0 {vdd}
Vpd pd 0 dc {cold*vdd} pwl(0 {cold*vdd} 0.5u {cold*vdd} 0.501u 0 3.5u 0 3.501u {(1-cold)*vdd}
+ 4u {(1-cold)*vdd} 4.001u 0)

* window voltage, shared sources
Vwp wsp 0 {vcm+0.05}
Vwn wsn 0 {vcm-0.05}

* +75 mV, in band
Vinp_p75 sp_p75 0 {vcm+0.0375}
Vinn_p75 sn_p75 0 {vcm-0.0375}
Rinp_p75 sp_p75 inp_p75 1k
Rinn_p75 sn_p75 inn_p75 1k
Rwp_p75 wsp winp_p75 1k
Rwn_p75 wsn winn_p75 1k
Ibias_p75 bench ibias_p75 {ibias_ua*1u}
xdut_p75 vdd 0 inp_p75 inn_p75 winp_p75 winn_p75 ibias_p75 pd above_p75 below_p75 inband_p75 wc_top
Xla_p75 0 above_p75 0 0 vdd vdd qa_p75 sky130_fd_sc_hd__dfxtp_1
Xlb_p75 0 below_p75 0 0 vdd vdd qb_p75 sky130_fd_sc_hd__dfxtp_1
Xli_p75 0 inband_p75 0 0 vdd vdd qi_p75 sky130_fd_sc_hd__dfxtp_1
Evid_p75 vid_p75 0 inp_p75 inn_p75 1

* -75 mV, in band
Vinp_n75 sp_n75 0 {vcm-0.0375}
Vinn_n75 sn_n75 0 {vcm+0.0375}
Rinp_n75 sp_n75 inp_n75 1k
Rinn_n75 sn_n75 inn_n75 1k
Rwp_n75 wsp winp_n75 1k
Rwn_n75 wsn winn_n75 1k
Ibias_n75 bench ibias_n75 {ibias_ua*1u}
xdut_n75 vdd 0 inp_n75 inn_n75 winp_n75 winn_n75 ibias_n75 pd above_n75 below_n75 inband_n75 wc_top
Xla_n75 0 above_n75 0 0 vdd vdd qa_n75 sky130_fd_sc_hd__dfxtp_1
Xlb_n75 0 below_n75 0 0 vdd vdd qb_n75 sky130_fd_sc_hd__dfxtp_1
Xli_n75 0 inband_n75 0 0 vdd vdd qi_n75 sky130_fd_sc_hd__dfxtp_1
Evid_n75 vid_n75 0 inp_n75 inn_n75 1

* +118 mV, above
Vinp_p118 sp_p118 0 {vcm+0.059}
Vinn_p118 sn_p118 0 {vcm-0.059}
Rinp_p118 sp_p118 inp_p118 1k
Rinn_p118 sn_p118 inn_p118 1k
Rwp_p118 wsp winp_p118 1k
Rwn_p118 wsn winn_p118 1k
Ibias_p118 bench ibias_p118 {ibias_ua*1u}
xdut_p118 vdd 0 inp_p118 inn_p118 winp_p118 winn_p118 ibias_p118 pd above_p118 below_p118 inband_p118 wc_top
Xla_p118 0 above_p118 0 0 vdd vdd qa_p118 sky130_fd_sc_hd__dfxtp_1
Xlb_p118 0 below_p118 0 0 vdd vdd qb_p118 sky130_fd_sc_hd__dfxtp_1
Xli_p118 0 inband_p118 0 0 vdd vdd qi_p118 sky130_fd_sc_hd__dfxtp_1
Evid_p118 vid_p118 0 inp_p118 inn_p118 1

* -118 mV, below
Vinp_n118 sp_n118 0 {vcm-0.059}
Vinn_n118 sn_n118 0 {vcm+0.059}
Rinp_n118 sp_n118 inp_n118 1k
Rinn_n118 sn_n118 inn_n118 1k
Rwp_n118 wsp winp_n118 1k
Rwn_n118 wsn winn_n118 1k
Ibias_n118 bench ibias_n118 {ibias_ua*1u}
xdut_n118 vdd 0 inp_n118 inn_n118 winp_n118 winn_n118 ibias_n118 pd above_n118 below_n118 inband_n118 wc_top
Xla_n118 0 above_n118 0 0 vdd vdd qa_n118 sky130_fd_sc_hd__dfxtp_1
Xlb_n118 0 below_n118 0 0 vdd vdd qb_n118 sky130_fd_sc_hd__dfxtp_1
Xli_n118 0 inband_n118 0 0 vdd vdd qi_n118 sky130_fd_sc_hd__dfxtp_1
Evid_n118 vid_n118 0 inp_n118 inn_n118 1

* gear with a 2 ns maximum step: halving it moved the start-up times by under 2 ns and flagged nothing new
.options method=gear

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(vid_p75) v(above_p75) v(below_p75) v(inband_p75) v(vid_n75) v(above_n75) v(below_n75) v(inband_n75) v(vid_p118) v(above_p118) v(below_p118) v(inband_p118) v(vid_n118) v(above_n118) v(below_n118) v(inband_n118)
tran 1n 7.5u 0 2n
wrdata startup.txt v(vdd) v(pd) v(vid_p75) v(above_p75) v(below_p75) v(inband_p75) v(vid_n75) v(above_n75) v(below_n75) v(inband_n75) v(vid_p118) v(above_p118) v(below_p118) v(inband_p118) v(vid_n118) v(above_n118) v(below_n118) v(inband_n118)
alterparam cold=1
reset
save v(vdd) v(pd) v(vid_p75) v(above_p75) v(below_p75) v(inband_p75) v(vid_n75) v(above_n75) v(below_n75) v(inband_n75) v(vid_p118) v(above_p118) v(below_p118) v(inband_p118) v(vid_n118) v(above_n118) v(below_n118) v(inband_n118)
tran 1n 4.5u 0 2n
wrdata startup_cold.txt v(vdd) v(pd) v(vid_p75) v(above_p75) v(below_p75) v(inband_p75) v(vid_n75) v(above_n75) v(below_n75) v(inband_n75) v(vid_p118) v(above_p118) v(below_p118) v(inband_p118) v(vid_n118) v(above_n118) v(below_n118) v(inband_n118)
.endc
.end
