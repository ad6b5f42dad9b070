* the IP at the input common mode vcm, with its supply, bias, window voltage and flop loads

* supply and bias
.param ibias_ua=10
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Ibias bench ibias {ibias_ua*1u}
Vpd pd 0 0

* window voltage through 1 kohm, at vcm unless moved by window_offset
.param window_offset=0
Vwp wsp 0 {vcm+window_offset+0.05}
Vwn wsn 0 {vcm+window_offset-0.05}
Rwp wsp winp 1k
Rwn wsn winn 1k

xdut vdd 0 inp inn winp winn ibias pd above below inband wc_top

* flop loads, clock held low
Xla 0 above 0 0 vdd vdd qa sky130_fd_sc_hd__dfxtp_1
Xlb 0 below 0 0 vdd vdd qb sky130_fd_sc_hd__dfxtp_1
Xli 0 inband 0 0 vdd vdd qi sky130_fd_sc_hd__dfxtp_1
