* wc_core as the noise post script reads it: the INP device drawn as two fingers, a dummy,
* a quoted expression, a continuation line and a wire capacitor
.subckt wc_core VDD VSS INP INN TAIL UP DN
X0 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=13.5 l=3.6
X1 TAIL INP D1 VSS sky130_fd_pr__nfet_01v8_lvt w=13.5 l=3.6
X2 D2 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=27 l=3.6
X3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20.1 l=1.34
X4 UP D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad='int((nf+1)/2) * W/nf * 0.29' w=20.1
+ l=1.34
X5 G5 G5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=1.8
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=1.8
Cw0 UP VSS 1e-15
.ends wc_core
