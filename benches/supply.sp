* cuadra-window supply: supply current in band, then in power-down
.include ../spice/wc_top.spice
.param vcm=1.1 bias_current=10u

* supply and bias
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Ibias bench ibias {bias_current}
Vpd pd 0 dc 0 pwl(0 0 5u 0 5.001u {vdd})

* inputs through 1 kohm, differential drive around vcm
Vcm cm 0 {vcm}
Vid dif 0 0
Ep sp cm dif 0 0.5
En sn cm dif 0 -0.5
Rinp sp inp 1k
Rinn sn inn 1k
Vwp wsp 0 {vcm+0.05}
Vwn wsn 0 {vcm-0.05}
Rwp wsp winp 1k
Rwn wsn winn 1k

xdut vdd 0 inp inn winp winn ibias pd above below inband wc_top

* flop loads, clock held low, on a supply of their own so that Vdd feeds the IP alone
Vload load 0 {vdd}
Xla 0 above 0 0 load load qa sky130_fd_sc_hd__dfxtp_1
Xlb 0 below 0 0 load load qb sky130_fd_sc_hd__dfxtp_1
Xli 0 inband 0 0 load load qi sky130_fd_sc_hd__dfxtp_1

.control
save i(Vdd)
tran 1n 8u 0 10n
meas tran idd avg i(Vdd) from=3.5u to=4.5u
meas tran ipd avg i(Vdd) from=7u to=8u
let idd_ua = -1e6*idd
let ipd_ua = -1e6*ipd
print idd_ua
print ipd_ua
.endc
.end
