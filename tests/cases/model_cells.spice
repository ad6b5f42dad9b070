* two blocks in the shape of the extracted netlists, with a dummy, drains and sources swapped, and the level shift
.subckt wc_core VDD VSS INP INN TAIL UP DN VTG
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=6.75 l=3.6
X1 TAIL INP d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=6.75 l=3.6
X2 d1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=6.75 l=3.6
X3 d2 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=6.75 l=3.6
X4 d1 g1 VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10.05 l=1.34
X5 VDD g1 UP VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10.05 l=1.34
X6 g4 g1 VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10.05 l=1.34
X7 d2 g2 VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10.05 l=1.34
X8 g5 g2 VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10.05 l=1.34
X9 DN g2 VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10.05 l=1.34
X16 g1 d1 VDD VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=2
X17 VDD d2 g2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=2
X18 g1 VTG VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1.5 l=0.75
X19 VSS VTG g2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1.5 l=0.75
X10 g4 g4 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1.13 l=1.8
X11 DN g4 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1.13 l=1.8
X12 g5 g5 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1.13 l=1.8
X13 VSS g5 UP VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1.13 l=1.8
X14 UP g5 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1.13 l=1.8
X15 UP g5 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1.13 l=1.8
C0 UP VSS 1.5e-15
.ends
.subckt wc_replica VDD VSS WINP WINN TAIL VTG X
XMR1 RD1 WINP RTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=12 nf=1
+ ad=1 as=1 pd=4 ps=4 mult=1 m=1
XMR2 RD2 WINN RTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=12 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
XPR1 RD1 RG1 VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=9 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
XPR2 RD2 RG2 VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=9 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
XPR3 X RG1 VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=9 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
XPR5 RG5 RG2 VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=9 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
XFR1 VDD RD1 RG1 VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
XSR1 RG1 VTG VSS VSS sky130_fd_pr__nfet_01v8 L=0.75 W=3 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
XNR5 RG5 RG5 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
XNR7A X RG5 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
XNR7B X RG5 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
XNR7C X RG5 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
XNT1 TAIL VTG VSS VSS sky130_fd_pr__nfet_01v8 L=0.75 W=6 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
XNT2 TAIL VTG VSS VSS sky130_fd_pr__nfet_01v8 L=0.75 W=6 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
XNS1 RTAIL VTG VSS VSS sky130_fd_pr__nfet_01v8 L=0.75 W=6 nf=1 ad=1 as=1 pd=4 ps=4 mult=1 m=1
.ends
.subckt wc_replica VDD VSS WINP WINN TAIL VTG X
XNS9 RTAIL VTG VSS VSS sky130_fd_pr__nfet_01v8 L=0.75 W=6 nf=1
.ends
