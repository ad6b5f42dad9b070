v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematic.py from xschem/wc_core.devices, which is edited instead} -300 -120 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=INP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=INN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -300 200 0 0 {name=p6 lab=UP}
C {iopin.sym} -300 240 0 0 {name=p7 lab=DN}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VTG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=27 L=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20.0 -30.0 0 0 {name=l1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20.0 30.0 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20.0 0.0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {near 100 um2 for pair sigma, w/l five times the replica pair} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M2 W=27 L=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440.0 -30.0 0 0 {name=l5 sig_type=std_logic lab=D2}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 440.0 30.0 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 440.0 0.0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {twin of XM1} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=P1 W=20.1 L=1.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 30.0 0 0 {name=l9 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l10 sig_type=std_logic lab=G1}
C {lab_pin.sym} 860.0 -30.0 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860.0 0.0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {mirror master, pfet_01v8 so that it stays saturated under the follower's shift when hot, 27 um2 for sigma, w/l five times the replica unit} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=P2 W=20.1 L=1.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 30.0 0 0 {name=l13 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1240.0 0.0 0 0 {name=l14 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1280.0 -30.0 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280.0 0.0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {mirror master} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=P3 W=20.1 L=1.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 30.0 0 0 {name=l17 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1660.0 0.0 0 0 {name=l18 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1700.0 -30.0 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700.0 0.0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {mirror unit} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=P4 W=20.1 L=1.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 250.0 0 0 {name=l21 sig_type=std_logic lab=G4}
C {lab_pin.sym} -20.0 220.0 0 0 {name=l22 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20.0 190.0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20.0 220.0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {mirror unit} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=P5 W=20.1 L=1.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 250.0 0 0 {name=l25 sig_type=std_logic lab=G5}
C {lab_pin.sym} 400.0 220.0 0 0 {name=l26 sig_type=std_logic lab=G2}
C {lab_pin.sym} 440.0 190.0 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440.0 220.0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {mirror unit} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=P6 W=20.1 L=1.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 250.0 0 0 {name=l29 sig_type=std_logic lab=DN}
C {lab_pin.sym} 820.0 220.0 0 0 {name=l30 sig_type=std_logic lab=G2}
C {lab_pin.sym} 860.0 190.0 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860.0 220.0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {mirror unit} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=F1 W=4 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 190.0 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240.0 220.0 0 0 {name=l34 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1280.0 250.0 0 0 {name=l35 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1280.0 220.0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {level shift, g1 one vgs below d1, l = 1.5 um balances the masters' margin at fs_hot against the pair's at sf_cold and 1.3 v, l = 2 um slowed the exits on ib/20 sinks} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=F2 W=4 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 190.0 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660.0 220.0 0 0 {name=l38 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1700.0 250.0 0 0 {name=l39 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1700.0 220.0 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {twin of XF1} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=S1 W=3 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 410.0 0 0 {name=l41 sig_type=std_logic lab=G1}
C {lab_pin.sym} -20.0 440.0 0 0 {name=l42 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 20.0 470.0 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20.0 440.0 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {follower sink, half a tail unit on vtg, so ib/20, as the bypass carries the fast edges of g1, drawn as two fingers of 1.5 um} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=S2 W=3 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 410.0 0 0 {name=l45 sig_type=std_logic lab=G2}
C {lab_pin.sym} 400.0 440.0 0 0 {name=l46 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 440.0 470.0 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 440.0 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {twin of XS1} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 440 0 0 {name=CB1 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 840.0 410.0 0 0 {name=l49 sig_type=std_logic lab=D1}
C {lab_pin.sym} 840.0 470.0 0 0 {name=l50 sig_type=std_logic lab=G1}
T {bypass, d1 falling pulls g1 down at once after a jump, where the sink alone slews it too slowly, 6 um missed a jump at tt with 4/1 um followers and 7 um slowed the exits, bottom plate on the driven gate node} 880 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 440 0 0 {name=CB2 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260.0 410.0 0 0 {name=l51 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1260.0 470.0 0 0 {name=l52 sig_type=std_logic lab=G2}
T {twin of XCB1} 1300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=N4 W=2.25 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 410.0 0 0 {name=l53 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1660.0 440.0 0 0 {name=l54 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1700.0 470.0 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700.0 440.0 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {ratio unit, small gate for delay, w/l five times the replica unit} 1720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=N6A W=2.25 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 630.0 0 0 {name=l57 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20.0 660.0 0 0 {name=l58 sig_type=std_logic lab=G4}
C {lab_pin.sym} 20.0 690.0 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20.0 660.0 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {unit 1 of 3} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=N6B W=2.25 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 630.0 0 0 {name=l61 sig_type=std_logic lab=DN}
C {lab_pin.sym} 400.0 660.0 0 0 {name=l62 sig_type=std_logic lab=G4}
C {lab_pin.sym} 440.0 690.0 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 660.0 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {unit 2 of 3} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=N6C W=2.25 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 630.0 0 0 {name=l65 sig_type=std_logic lab=DN}
C {lab_pin.sym} 820.0 660.0 0 0 {name=l66 sig_type=std_logic lab=G4}
C {lab_pin.sym} 860.0 690.0 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860.0 660.0 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {unit 3 of 3} 880 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=N5 W=2.25 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 630.0 0 0 {name=l69 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1240.0 660.0 0 0 {name=l70 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1280.0 690.0 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280.0 660.0 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {ratio unit, small gate for delay, w/l five times the replica unit} 1300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=N7A W=2.25 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 630.0 0 0 {name=l73 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1660.0 660.0 0 0 {name=l74 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1700.0 690.0 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700.0 660.0 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {unit 1 of 3} 1720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=N7B W=2.25 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 850.0 0 0 {name=l77 sig_type=std_logic lab=UP}
C {lab_pin.sym} -20.0 880.0 0 0 {name=l78 sig_type=std_logic lab=G5}
C {lab_pin.sym} 20.0 910.0 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20.0 880.0 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {unit 2 of 3} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=N7C W=2.25 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 850.0 0 0 {name=l81 sig_type=std_logic lab=UP}
C {lab_pin.sym} 400.0 880.0 0 0 {name=l82 sig_type=std_logic lab=G5}
C {lab_pin.sym} 440.0 910.0 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 880.0 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {unit 3 of 3} 460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 880 0 0 {name=FF1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 840.0 850.0 0 0 {name=l85 sig_type=std_logic lab=G4}
C {lab_pin.sym} 840.0 910.0 0 0 {name=l86 sig_type=std_logic lab=D2}
T {feedforward, d2 falling pulls g4 down before d1 collapses, bottom plate on the low-impedance diode node, 16 um gained only 0.2 ns more} 880 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 880 0 0 {name=FF2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260.0 850.0 0 0 {name=l87 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1260.0 910.0 0 0 {name=l88 sig_type=std_logic lab=D1}
T {twin of xff1, d1 falling pulls g5 down} 1300 920 0 0 0.2 0.2 {}
C {capa.sym} 1680 880 0 0 {name=CW1 m=1 value=45f lvs_ignore=open}
C {lab_pin.sym} 1680 850 0 0 {name=l89 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1680 910 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 1720 920 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=CW2 m=1 value=45f lvs_ignore=open}
C {lab_pin.sym} 0 1070 0 0 {name=l91 sig_type=std_logic lab=D2}
C {lab_pin.sym} 0 1130 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 40 1140 0 0 0.2 0.2 {}
C {capa.sym} 420 1100 0 0 {name=CW3 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} 420 1070 0 0 {name=l93 sig_type=std_logic lab=G1}
C {lab_pin.sym} 420 1130 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 460 1140 0 0 0.2 0.2 {}
C {capa.sym} 840 1100 0 0 {name=CW4 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} 840 1070 0 0 {name=l95 sig_type=std_logic lab=G2}
C {lab_pin.sym} 840 1130 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 880 1140 0 0 0.2 0.2 {}
C {capa.sym} 1260 1100 0 0 {name=CW5 m=1 value=35f lvs_ignore=open}
C {lab_pin.sym} 1260 1070 0 0 {name=l97 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1260 1130 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 1300 1140 0 0 0.2 0.2 {}
C {capa.sym} 1680 1100 0 0 {name=CW6 m=1 value=35f lvs_ignore=open}
C {lab_pin.sym} 1680 1070 0 0 {name=l99 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1680 1130 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 1720 1140 0 0 0.2 0.2 {}
C {capa.sym} 0 1320 0 0 {name=CW7 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 0 1290 0 0 {name=l101 sig_type=std_logic lab=UP}
C {lab_pin.sym} 0 1350 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 40 1360 0 0 0.2 0.2 {}
C {capa.sym} 420 1320 0 0 {name=CW8 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 420 1290 0 0 {name=l103 sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 1350 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 460 1360 0 0 0.2 0.2 {}
C {capa.sym} 840 1320 0 0 {name=CW9 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 840 1290 0 0 {name=l105 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 840 1350 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 880 1360 0 0 0.2 0.2 {}
C {capa.sym} 1260 1320 0 0 {name=CW10 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 1260 1290 0 0 {name=l107 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1260 1350 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 1300 1360 0 0 0.2 0.2 {}
C {capa.sym} 1680 1320 0 0 {name=CW11 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 1680 1290 0 0 {name=l109 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1680 1350 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 1720 1360 0 0 0.2 0.2 {}
C {capa.sym} 0 1540 0 0 {name=CW12 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 1510 0 0 {name=l111 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 0 1570 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 40 1580 0 0 0.2 0.2 {}
