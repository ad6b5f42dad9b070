v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematic.py from xschem/wc_replica.devices, which is edited instead} -300 -120 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=WINP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=WINN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VTG}
C {iopin.sym} -300 240 0 0 {name=p7 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MR1 W=12 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20.0 -30.0 0 0 {name=l1 sig_type=std_logic lab=RD1}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 sig_type=std_logic lab=WINP}
C {lab_pin.sym} 20.0 30.0 0 0 {name=l3 sig_type=std_logic lab=RTAIL}
C {lab_pin.sym} 20.0 0.0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {main pair area at a fifth of its w/l, so a fifth of ib at the same density} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=MR2 W=12 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440.0 -30.0 0 0 {name=l5 sig_type=std_logic lab=RD2}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l6 sig_type=std_logic lab=WINN}
C {lab_pin.sym} 440.0 30.0 0 0 {name=l7 sig_type=std_logic lab=RTAIL}
C {lab_pin.sym} 440.0 0.0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {twin of XMR1} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=PR1 W=9 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 30.0 0 0 {name=l9 sig_type=std_logic lab=RD1}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l10 sig_type=std_logic lab=RG1}
C {lab_pin.sym} 860.0 -30.0 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860.0 0.0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {core unit area at a fifth of its w/l, pfet_01v8 as in the core} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=PR2 W=9 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 30.0 0 0 {name=l13 sig_type=std_logic lab=RD2}
C {lab_pin.sym} 1240.0 0.0 0 0 {name=l14 sig_type=std_logic lab=RG2}
C {lab_pin.sym} 1280.0 -30.0 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280.0 0.0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {mirror master} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=PR3 W=9 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 30.0 0 0 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 1660.0 0.0 0 0 {name=l18 sig_type=std_logic lab=RG1}
C {lab_pin.sym} 1700.0 -30.0 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700.0 0.0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {mirror unit} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=PR5 W=9 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 250.0 0 0 {name=l21 sig_type=std_logic lab=RG5}
C {lab_pin.sym} -20.0 220.0 0 0 {name=l22 sig_type=std_logic lab=RG2}
C {lab_pin.sym} 20.0 190.0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20.0 220.0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {mirror unit} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=FR1 W=2 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 190.0 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400.0 220.0 0 0 {name=l26 sig_type=std_logic lab=RD1}
C {lab_pin.sym} 440.0 250.0 0 0 {name=l27 sig_type=std_logic lab=RG1}
C {lab_pin.sym} 440.0 220.0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {the core's follower at half its width and half its current, so rd1 sits at d1} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=FR2 W=2 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 190.0 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820.0 220.0 0 0 {name=l30 sig_type=std_logic lab=RD2}
C {lab_pin.sym} 860.0 250.0 0 0 {name=l31 sig_type=std_logic lab=RG2}
C {lab_pin.sym} 860.0 220.0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {twin of XFR1} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 220 0 0 {name=CB1 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260.0 190.0 0 0 {name=l33 sig_type=std_logic lab=RD1}
C {lab_pin.sym} 1260.0 250.0 0 0 {name=l34 sig_type=std_logic lab=RG1}
T {bypass, carries the fast part of rd1 past the follower into 54 um2 of pmos gate, which its ib/40 sink drives too slowly to close the follower's loop with margin, 10 um left the rd2 loop 45 degrees at ff, 1.98 v, -40 c, bottom plate on the driven gate node} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 220 0 0 {name=CB2 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680.0 190.0 0 0 {name=l35 sig_type=std_logic lab=RD2}
C {lab_pin.sym} 1680.0 250.0 0 0 {name=l36 sig_type=std_logic lab=RG2}
T {twin of XCB1} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=SR1 W=1.5 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 410.0 0 0 {name=l37 sig_type=std_logic lab=RG1}
C {lab_pin.sym} -20.0 440.0 0 0 {name=l38 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 20.0 470.0 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20.0 440.0 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {follower sink, a quarter tail unit, so ib/40 and the core's density, one finger of the core's 1.5 um} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=SR2 W=1.5 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 410.0 0 0 {name=l41 sig_type=std_logic lab=RG2}
C {lab_pin.sym} 400.0 440.0 0 0 {name=l42 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 440.0 470.0 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 440.0 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {twin of XSR1} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=NR5 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 410.0 0 0 {name=l45 sig_type=std_logic lab=RG5}
C {lab_pin.sym} 820.0 440.0 0 0 {name=l46 sig_type=std_logic lab=RG5}
C {lab_pin.sym} 860.0 470.0 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860.0 440.0 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {core ratio unit area at a fifth of its w/l} 880 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=NR7A W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 410.0 0 0 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 1240.0 440.0 0 0 {name=l50 sig_type=std_logic lab=RG5}
C {lab_pin.sym} 1280.0 470.0 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280.0 440.0 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {unit 1 of 3} 1300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=NR7B W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 410.0 0 0 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 1660.0 440.0 0 0 {name=l54 sig_type=std_logic lab=RG5}
C {lab_pin.sym} 1700.0 470.0 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700.0 440.0 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {unit 2 of 3} 1720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=NR7C W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 630.0 0 0 {name=l57 sig_type=std_logic lab=X}
C {lab_pin.sym} -20.0 660.0 0 0 {name=l58 sig_type=std_logic lab=RG5}
C {lab_pin.sym} 20.0 690.0 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20.0 660.0 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {unit 3 of 3} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 660 0 0 {name=CX1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 420.0 630.0 0 0 {name=l61 sig_type=std_logic lab=X}
C {lab_pin.sym} 420.0 690.0 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {dominant pole, four units of 18 um as the MIM cell stops at 30 um, about 2.6 pf in all} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 660 0 0 {name=CX2 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 840.0 630.0 0 0 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} 840.0 690.0 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {unit 2 of 4} 880 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 660 0 0 {name=CX3 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260.0 630.0 0 0 {name=l65 sig_type=std_logic lab=X}
C {lab_pin.sym} 1260.0 690.0 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {unit 3 of 4} 1300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 660 0 0 {name=CX4 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680.0 630.0 0 0 {name=l67 sig_type=std_logic lab=X}
C {lab_pin.sym} 1680.0 690.0 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {unit 4 of 4} 1720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=ND1 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 850.0 0 0 {name=l69 sig_type=std_logic lab=VTG}
C {lab_pin.sym} -20.0 880.0 0 0 {name=l70 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 20.0 910.0 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20.0 880.0 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {master unit 1 of 2} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=ND2 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 850.0 0 0 {name=l73 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 400.0 880.0 0 0 {name=l74 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 440.0 910.0 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 880.0 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {master unit 2 of 2} 460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=NT1 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 850.0 0 0 {name=l77 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820.0 880.0 0 0 {name=l78 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 860.0 910.0 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860.0 880.0 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {main tail unit 1 of 10} 880 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=NT2 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 850.0 0 0 {name=l81 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1240.0 880.0 0 0 {name=l82 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 1280.0 910.0 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280.0 880.0 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {main tail unit 2 of 10} 1300 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=NT3 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 850.0 0 0 {name=l85 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1660.0 880.0 0 0 {name=l86 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 1700.0 910.0 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700.0 880.0 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {main tail unit 3 of 10} 1720 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=NT4 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 1070.0 0 0 {name=l89 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20.0 1100.0 0 0 {name=l90 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 20.0 1130.0 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20.0 1100.0 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {main tail unit 4 of 10} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=NT5 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 1070.0 0 0 {name=l93 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400.0 1100.0 0 0 {name=l94 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 440.0 1130.0 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 1100.0 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {main tail unit 5 of 10} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=NT6 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 1070.0 0 0 {name=l97 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820.0 1100.0 0 0 {name=l98 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 860.0 1130.0 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860.0 1100.0 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {main tail unit 6 of 10} 880 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=NT7 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 1070.0 0 0 {name=l101 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1240.0 1100.0 0 0 {name=l102 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 1280.0 1130.0 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280.0 1100.0 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {main tail unit 7 of 10} 1300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=NT8 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 1070.0 0 0 {name=l105 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1660.0 1100.0 0 0 {name=l106 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 1700.0 1130.0 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700.0 1100.0 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {main tail unit 8 of 10} 1720 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=NT9 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 1290.0 0 0 {name=l109 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20.0 1320.0 0 0 {name=l110 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 20.0 1350.0 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20.0 1320.0 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {main tail unit 9 of 10} 40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1320 0 0 {name=NT10 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 1290.0 0 0 {name=l113 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400.0 1320.0 0 0 {name=l114 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 440.0 1350.0 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 1320.0 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {main tail unit 10 of 10} 460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=NS1 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 1290.0 0 0 {name=l117 sig_type=std_logic lab=RTAIL}
C {lab_pin.sym} 820.0 1320.0 0 0 {name=l118 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 860.0 1350.0 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860.0 1320.0 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {replica tail unit 1 of 2} 880 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=NS2 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 1290.0 0 0 {name=l121 sig_type=std_logic lab=RTAIL}
C {lab_pin.sym} 1240.0 1320.0 0 0 {name=l122 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 1280.0 1350.0 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280.0 1320.0 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {replica tail unit 2 of 2} 1300 1360 0 0 0.2 0.2 {}
C {capa.sym} 1680 1320 0 0 {name=CW1 m=1 value=70f lvs_ignore=open}
C {lab_pin.sym} 1680 1290 0 0 {name=l125 sig_type=std_logic lab=RD1}
C {lab_pin.sym} 1680 1350 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 1720 1360 0 0 0.2 0.2 {}
C {capa.sym} 0 1540 0 0 {name=CW2 m=1 value=70f lvs_ignore=open}
C {lab_pin.sym} 0 1510 0 0 {name=l127 sig_type=std_logic lab=RD2}
C {lab_pin.sym} 0 1570 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 40 1580 0 0 0.2 0.2 {}
C {capa.sym} 420 1540 0 0 {name=CW3 m=1 value=65f lvs_ignore=open}
C {lab_pin.sym} 420 1510 0 0 {name=l129 sig_type=std_logic lab=RG1}
C {lab_pin.sym} 420 1570 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 460 1580 0 0 0.2 0.2 {}
C {capa.sym} 840 1540 0 0 {name=CW4 m=1 value=60f lvs_ignore=open}
C {lab_pin.sym} 840 1510 0 0 {name=l131 sig_type=std_logic lab=RG2}
C {lab_pin.sym} 840 1570 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 880 1580 0 0 0.2 0.2 {}
C {capa.sym} 1260 1540 0 0 {name=CW5 m=1 value=40f lvs_ignore=open}
C {lab_pin.sym} 1260 1510 0 0 {name=l133 sig_type=std_logic lab=RG5}
C {lab_pin.sym} 1260 1570 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 1300 1580 0 0 0.2 0.2 {}
C {capa.sym} 1680 1540 0 0 {name=CW6 m=1 value=45f lvs_ignore=open}
C {lab_pin.sym} 1680 1510 0 0 {name=l135 sig_type=std_logic lab=RTAIL}
C {lab_pin.sym} 1680 1570 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 1720 1580 0 0 0.2 0.2 {}
C {capa.sym} 0 1760 0 0 {name=CW7 m=1 value=35f lvs_ignore=open}
C {lab_pin.sym} 0 1730 0 0 {name=l137 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 0 1790 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 40 1800 0 0 0.2 0.2 {}
C {capa.sym} 420 1760 0 0 {name=CW8 m=1 value=50f lvs_ignore=open}
C {lab_pin.sym} 420 1730 0 0 {name=l139 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 420 1790 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 460 1800 0 0 0.2 0.2 {}
C {capa.sym} 840 1760 0 0 {name=CW9 m=1 value=160f lvs_ignore=open}
C {lab_pin.sym} 840 1730 0 0 {name=l141 sig_type=std_logic lab=X}
C {lab_pin.sym} 840 1790 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 880 1800 0 0 0.2 0.2 {}
C {capa.sym} 1260 1760 0 0 {name=CW10 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} 1260 1730 0 0 {name=l143 sig_type=std_logic lab=WINP}
C {lab_pin.sym} 1260 1790 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 1300 1800 0 0 0.2 0.2 {}
C {capa.sym} 1680 1760 0 0 {name=CW11 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} 1680 1730 0 0 {name=l145 sig_type=std_logic lab=WINN}
C {lab_pin.sym} 1680 1790 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {wire load estimate, the drawn block's extracted wiring to every other net, rounded up} 1720 1800 0 0 0.2 0.2 {}
