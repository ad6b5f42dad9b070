v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematic.py from xschem/wc_bias.devices, which is edited instead} -300 -120 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -300 120 0 0 {name=p4 lab=PD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=PDB}
C {iopin.sym} -300 200 0 0 {name=p6 lab=PB}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VTG}
C {iopin.sym} -300 280 0 0 {name=p8 lab=X}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VTRIP}
C {iopin.sym} -300 360 0 0 {name=p10 lab=READY}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPDP W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 30.0 0 0 {name=l1 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20.0 -30.0 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20.0 0.0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {longer l cuts hot leakage} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MPDN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 -30.0 0 0 {name=l5 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 440.0 30.0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 0.0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MIB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 -30.0 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 860.0 30.0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860.0 0.0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {ibias diode, tail-sized unit} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MIC W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 -30.0 0 0 {name=l13 sig_type=std_logic lab=MC}
C {lab_pin.sym} 1240.0 0.0 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1280.0 30.0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280.0 0.0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {copy of xmib into pb master} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MIS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 -30.0 0 0 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1660.0 0.0 0 0 {name=l18 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1700.0 30.0 0 0 {name=l19 sig_type=std_logic lab=MC}
C {lab_pin.sym} 1700.0 0.0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {opens master leg in power-down} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MPB1 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20.0 250.0 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20.0 220.0 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20.0 190.0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20.0 220.0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {pb master unit 1 of 2} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 220 0 0 {name=MPB2 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440.0 250.0 0 0 {name=l25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 400.0 220.0 0 0 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440.0 190.0 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440.0 220.0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {pb master unit 2 of 2} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 220 0 0 {name=MI01 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860.0 250.0 0 0 {name=l29 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 820.0 220.0 0 0 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860.0 190.0 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860.0 220.0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {i0 unit 1 of 3.5, half a unit over the amplifier tail sets the floor} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 220 0 0 {name=MI02 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280.0 250.0 0 0 {name=l33 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 1240.0 220.0 0 0 {name=l34 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280.0 190.0 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280.0 220.0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {i0 unit 2 of 3.5} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 220 0 0 {name=MI03 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700.0 250.0 0 0 {name=l37 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 1660.0 220.0 0 0 {name=l38 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700.0 190.0 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700.0 220.0 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {i0 unit 3 of 3.5} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=MI04 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20.0 470.0 0 0 {name=l41 sig_type=std_logic lab=VTG}
C {lab_pin.sym} -20.0 440.0 0 0 {name=l42 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20.0 410.0 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20.0 440.0 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {half unit, centres i0 between the hot and ss_cold master currents} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 440 0 0 {name=MPBZ W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 470.0 0 0 {name=l45 sig_type=std_logic lab=PB}
C {lab_pin.sym} 400.0 440.0 0 0 {name=l46 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 440.0 410.0 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440.0 440.0 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {pb to vdd in power-down} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MVTZ W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 410.0 0 0 {name=l49 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 820.0 440.0 0 0 {name=l50 sig_type=std_logic lab=PD}
C {lab_pin.sym} 860.0 470.0 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860.0 440.0 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {vtg to vss in power-down} 880 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MRL W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 470.0 0 0 {name=l53 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1240.0 440.0 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280.0 410.0 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280.0 440.0 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {leakage-level pull-up, holds rs high without ibias} 1300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 440 0 0 {name=MRU W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700.0 470.0 0 0 {name=l57 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1660.0 440.0 0 0 {name=l58 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700.0 410.0 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700.0 440.0 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {quarter pb unit, bias-good threshold at half the loop floor} 1720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MRS1 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 630.0 0 0 {name=l61 sig_type=std_logic lab=RS}
C {lab_pin.sym} -20.0 660.0 0 0 {name=l62 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 20.0 690.0 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20.0 660.0 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {tail unit 1 of 2, copies the master current} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MRS2 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 630.0 0 0 {name=l65 sig_type=std_logic lab=RS}
C {lab_pin.sym} 400.0 660.0 0 0 {name=l66 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 440.0 690.0 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 660.0 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {tail unit 2 of 2} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MSE W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 630.0 0 0 {name=l69 sig_type=std_logic lab=SE}
C {lab_pin.sym} 820.0 660.0 0 0 {name=l70 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 860.0 690.0 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860.0 660.0 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {no sense current in power-down} 880 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=MSS W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 630.0 0 0 {name=l73 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1240.0 660.0 0 0 {name=l74 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1280.0 690.0 0 0 {name=l75 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1280.0 660.0 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {ibias copy near 1.2 uA} 1300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 660 0 0 {name=MSD W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700.0 690.0 0 0 {name=l77 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1660.0 660.0 0 0 {name=l78 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1700.0 630.0 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700.0 660.0 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {sa sits one lvt pmos gate drop below vdd} 1720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MSN W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 850.0 0 0 {name=l81 sig_type=std_logic lab=SB}
C {lab_pin.sym} -20.0 880.0 0 0 {name=l82 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20.0 910.0 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20.0 880.0 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {pulls sb low once vdd exceeds abs(vtp) + vtn} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 880 0 0 {name=MSP W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440.0 910.0 0 0 {name=l85 sig_type=std_logic lab=SB}
C {lab_pin.sym} 400.0 880.0 0 0 {name=l86 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440.0 850.0 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440.0 880.0 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {weak pb copy near 0.15 uA} 460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 880 0 0 {name=MQH W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 910.0 0 0 {name=l89 sig_type=std_logic lab=QH}
C {lab_pin.sym} 820.0 880.0 0 0 {name=l90 sig_type=std_logic lab=PD}
C {lab_pin.sym} 860.0 850.0 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860.0 880.0 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {no sense current in power-down} 880 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 880 0 0 {name=MQP W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 910.0 0 0 {name=l93 sig_type=std_logic lab=IS}
C {lab_pin.sym} 1240.0 880.0 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280.0 850.0 0 0 {name=l95 sig_type=std_logic lab=QH}
C {lab_pin.sym} 1280.0 880.0 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {fixed weak pull-up, 0.8 to 2.4 uA} 1300 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=MQS W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 850.0 0 0 {name=l97 sig_type=std_logic lab=IS}
C {lab_pin.sym} 1660.0 880.0 0 0 {name=l98 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1700.0 910.0 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700.0 880.0 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {half of xmib, sees ibias leave within nanoseconds} 1720 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MGP1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 1130.0 0 0 {name=l101 sig_type=std_logic lab=GA}
C {lab_pin.sym} -20.0 1100.0 0 0 {name=l102 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20.0 1070.0 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20.0 1100.0 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {nor4 stack, four in series} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 0 0 {name=MGP2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 1130.0 0 0 {name=l105 sig_type=std_logic lab=GB}
C {lab_pin.sym} 400.0 1100.0 0 0 {name=l106 sig_type=std_logic lab=RS}
C {lab_pin.sym} 440.0 1070.0 0 0 {name=l107 sig_type=std_logic lab=GA}
C {lab_pin.sym} 440.0 1100.0 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {nor4 stack, four in series} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1100 0 0 {name=MGP3 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 1130.0 0 0 {name=l109 sig_type=std_logic lab=GC}
C {lab_pin.sym} 820.0 1100.0 0 0 {name=l110 sig_type=std_logic lab=SB}
C {lab_pin.sym} 860.0 1070.0 0 0 {name=l111 sig_type=std_logic lab=GB}
C {lab_pin.sym} 860.0 1100.0 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {nor4 stack, four in series} 880 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1100 0 0 {name=MGP4 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 1130.0 0 0 {name=l113 sig_type=std_logic lab=OK}
C {lab_pin.sym} 1240.0 1100.0 0 0 {name=l114 sig_type=std_logic lab=IS}
C {lab_pin.sym} 1280.0 1070.0 0 0 {name=l115 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1280.0 1100.0 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {nor4 stack, four in series} 1300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=MGN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 1070.0 0 0 {name=l117 sig_type=std_logic lab=OK}
C {lab_pin.sym} 1660.0 1100.0 0 0 {name=l118 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1700.0 1130.0 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700.0 1100.0 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {minimum} 1720 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MGN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 1290.0 0 0 {name=l121 sig_type=std_logic lab=OK}
C {lab_pin.sym} -20.0 1320.0 0 0 {name=l122 sig_type=std_logic lab=RS}
C {lab_pin.sym} 20.0 1350.0 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20.0 1320.0 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {minimum} 40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1320 0 0 {name=MGN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 1290.0 0 0 {name=l125 sig_type=std_logic lab=OK}
C {lab_pin.sym} 400.0 1320.0 0 0 {name=l126 sig_type=std_logic lab=SB}
C {lab_pin.sym} 440.0 1350.0 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 1320.0 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {minimum} 460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=MGN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 1290.0 0 0 {name=l129 sig_type=std_logic lab=OK}
C {lab_pin.sym} 820.0 1320.0 0 0 {name=l130 sig_type=std_logic lab=IS}
C {lab_pin.sym} 860.0 1350.0 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860.0 1320.0 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {minimum} 880 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1320 0 0 {name=MKP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 1350.0 0 0 {name=l133 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1240.0 1320.0 0 0 {name=l134 sig_type=std_logic lab=OK}
C {lab_pin.sym} 1280.0 1290.0 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280.0 1320.0 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {reset while not ok} 1300 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1320 0 0 {name=MKN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 1290.0 0 0 {name=l137 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1660.0 1320.0 0 0 {name=l138 sig_type=std_logic lab=OK}
C {lab_pin.sym} 1700.0 1350.0 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700.0 1320.0 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {minimum} 1720 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MWR W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 1570.0 0 0 {name=l141 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -20.0 1540.0 0 0 {name=l142 sig_type=std_logic lab=OK}
C {lab_pin.sym} 20.0 1510.0 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20.0 1540.0 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {hold set in reset} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1540 0 0 {name=MWP W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440.0 1570.0 0 0 {name=l145 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 400.0 1540.0 0 0 {name=l146 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440.0 1510.0 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440.0 1540.0 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {weak pb copy near 0.15 ua keeps the hold after reset} 460 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1540 0 0 {name=MWN W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 1510.0 0 0 {name=l149 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 820.0 1540.0 0 0 {name=l150 sig_type=std_logic lab=CT}
C {lab_pin.sym} 860.0 1570.0 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860.0 1540.0 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {ends the hold once the timer passes one nmos threshold, about half its run} 880 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1540 0 0 {name=MWIP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 1570.0 0 0 {name=l153 sig_type=std_logic lab=TIEB}
C {lab_pin.sym} 1240.0 1540.0 0 0 {name=l154 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1280.0 1510.0 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280.0 1540.0 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {minimum} 1300 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1540 0 0 {name=MWIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 1510.0 0 0 {name=l157 sig_type=std_logic lab=TIEB}
C {lab_pin.sym} 1660.0 1540.0 0 0 {name=l158 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1700.0 1570.0 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700.0 1540.0 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {minimum} 1720 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MWOP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 1790.0 0 0 {name=l161 sig_type=std_logic lab=TIE}
C {lab_pin.sym} -20.0 1760.0 0 0 {name=l162 sig_type=std_logic lab=TIEB}
C {lab_pin.sym} 20.0 1730.0 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20.0 1760.0 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {minimum} 40 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1760 0 0 {name=MWON W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 1730.0 0 0 {name=l165 sig_type=std_logic lab=TIE}
C {lab_pin.sym} 400.0 1760.0 0 0 {name=l166 sig_type=std_logic lab=TIEB}
C {lab_pin.sym} 440.0 1790.0 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 1760.0 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {minimum} 460 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1760 0 0 {name=MXN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 1730.0 0 0 {name=l169 sig_type=std_logic lab=X}
C {lab_pin.sym} 820.0 1760.0 0 0 {name=l170 sig_type=std_logic lab=TIE}
C {lab_pin.sym} 860.0 1790.0 0 0 {name=l171 sig_type=std_logic lab=VTRIP}
C {lab_pin.sym} 860.0 1760.0 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {ties x to vtrip through reset and the first half of the timer, so the loop starts at i0 once the supply is up} 880 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1760 0 0 {name=MXP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 1790.0 0 0 {name=l173 sig_type=std_logic lab=X}
C {lab_pin.sym} 1240.0 1760.0 0 0 {name=l174 sig_type=std_logic lab=TIEB}
C {lab_pin.sym} 1280.0 1730.0 0 0 {name=l175 sig_type=std_logic lab=VTRIP}
C {lab_pin.sym} 1280.0 1760.0 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {pmos side of the reset gate} 1300 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1760 0 0 {name=MHA W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 1790.0 0 0 {name=l177 sig_type=std_logic lab=HA}
C {lab_pin.sym} 1660.0 1760.0 0 0 {name=l178 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1700.0 1730.0 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700.0 1760.0 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {reset reference off in power-down} 1720 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MHI W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 2010.0 0 0 {name=l181 sig_type=std_logic lab=HI}
C {lab_pin.sym} -20.0 1980.0 0 0 {name=l182 sig_type=std_logic lab=IS}
C {lab_pin.sym} 20.0 1950.0 0 0 {name=l183 sig_type=std_logic lab=HA}
C {lab_pin.sym} 20.0 1980.0 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {and without ibias, where the reset may last indefinitely} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1980 0 0 {name=MHB W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 2010.0 0 0 {name=l185 sig_type=std_logic lab=HB}
C {lab_pin.sym} 400.0 1980.0 0 0 {name=l186 sig_type=std_logic lab=TIEB}
C {lab_pin.sym} 440.0 1950.0 0 0 {name=l187 sig_type=std_logic lab=HI}
C {lab_pin.sym} 440.0 1980.0 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {reset reference on only while x is tied} 460 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1980 0 0 {name=MHP W=8.4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860.0 2010.0 0 0 {name=l189 sig_type=std_logic lab=VTRIP}
C {lab_pin.sym} 820.0 1980.0 0 0 {name=l190 sig_type=std_logic lab=VTRIP}
C {lab_pin.sym} 860.0 1950.0 0 0 {name=l191 sig_type=std_logic lab=HB}
C {lab_pin.sym} 860.0 1980.0 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {twenty copies of the vtrip diodes, charge cx to vtrip within the reset} 880 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1980 0 0 {name=MHN W=8.4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280.0 1950.0 0 0 {name=l193 sig_type=std_logic lab=VTRIP}
C {lab_pin.sym} 1240.0 1980.0 0 0 {name=l194 sig_type=std_logic lab=VTRIP}
C {lab_pin.sym} 1280.0 2010.0 0 0 {name=l195 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1280.0 1980.0 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {twenty copies of xmrn, on vtrip because the leakage of the open switches would bias x} 1300 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1980 0 0 {name=MHS W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 1950.0 0 0 {name=l197 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1660.0 1980.0 0 0 {name=l198 sig_type=std_logic lab=TIE}
C {lab_pin.sym} 1700.0 2010.0 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700.0 1980.0 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {opens the reference once x is released} 1720 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MTI W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20.0 2230.0 0 0 {name=l201 sig_type=std_logic lab=CT}
C {lab_pin.sym} -20.0 2200.0 0 0 {name=l202 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20.0 2170.0 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20.0 2200.0 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {timer current, a pb copy near 0.3 uA} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2200 0 0 {name=MTZ W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 2170.0 0 0 {name=l205 sig_type=std_logic lab=CT}
C {lab_pin.sym} 400.0 2200.0 0 0 {name=l206 sig_type=std_logic lab=RST}
C {lab_pin.sym} 440.0 2230.0 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 2200.0 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {empties the timer in reset} 460 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2200 0 0 {name=CT model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 840.0 2170.0 0 0 {name=l209 sig_type=std_logic lab=CT}
C {lab_pin.sym} 840.0 2230.0 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {timer, sets the wait for the loop to settle} 880 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 2200 0 0 {name=MTP W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280.0 2230.0 0 0 {name=l211 sig_type=std_logic lab=CTB}
C {lab_pin.sym} 1240.0 2200.0 0 0 {name=l212 sig_type=std_logic lab=CT}
C {lab_pin.sym} 1280.0 2170.0 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280.0 2200.0 0 0 {name=l214 sig_type=std_logic lab=VDD}
T {lvt holds ctb at vdd while the supply ramps} 1300 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2200 0 0 {name=MTN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 2170.0 0 0 {name=l215 sig_type=std_logic lab=CTB}
C {lab_pin.sym} 1660.0 2200.0 0 0 {name=l216 sig_type=std_logic lab=CT}
C {lab_pin.sym} 1700.0 2230.0 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700.0 2200.0 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {weak, leaks less than xmtp at low supply} 1720 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=MRP1 W=1.26 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 2450.0 0 0 {name=l219 sig_type=std_logic lab=RA}
C {lab_pin.sym} -20.0 2420.0 0 0 {name=l220 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20.0 2390.0 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20.0 2420.0 0 0 {name=l222 sig_type=std_logic lab=VDD}
T {nor2 stack, longer l cuts hot leakage} 40 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2420 0 0 {name=MRP2 W=1.26 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 2450.0 0 0 {name=l223 sig_type=std_logic lab=READY}
C {lab_pin.sym} 400.0 2420.0 0 0 {name=l224 sig_type=std_logic lab=CTB}
C {lab_pin.sym} 440.0 2390.0 0 0 {name=l225 sig_type=std_logic lab=RA}
C {lab_pin.sym} 440.0 2420.0 0 0 {name=l226 sig_type=std_logic lab=VDD}
T {nor2 stack} 460 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2420 0 0 {name=MRN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860.0 2390.0 0 0 {name=l227 sig_type=std_logic lab=READY}
C {lab_pin.sym} 820.0 2420.0 0 0 {name=l228 sig_type=std_logic lab=RST}
C {lab_pin.sym} 860.0 2450.0 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860.0 2420.0 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {drops ready without waiting for the timer, lvt for low supply} 880 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2420 0 0 {name=MRN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 2390.0 0 0 {name=l231 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1240.0 2420.0 0 0 {name=l232 sig_type=std_logic lab=CTB}
C {lab_pin.sym} 1280.0 2450.0 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280.0 2420.0 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {minimum} 1300 2460 0 0 0.2 0.2 {}
C {capa.sym} 1680 2420 0 0 {name=CW1 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1680 2390 0 0 {name=l235 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1680 2450 0 0 {name=l236 sig_type=std_logic lab=VDD}
T {wire load estimate} 1720 2460 0 0 0.2 0.2 {}
C {capa.sym} 0 2640 0 0 {name=CW2 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 0 2610 0 0 {name=l237 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 0 2670 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {wire load estimate} 40 2680 0 0 0.2 0.2 {}
C {capa.sym} 420 2640 0 0 {name=CW3 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 420 2610 0 0 {name=l239 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 2670 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {wire load estimate} 460 2680 0 0 0.2 0.2 {}
C {capa.sym} 840 2640 0 0 {name=CW4 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 840 2610 0 0 {name=l241 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 840 2670 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {wire load estimate} 880 2680 0 0 0.2 0.2 {}
C {capa.sym} 1260 2640 0 0 {name=CW5 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1260 2610 0 0 {name=l243 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1260 2670 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {wire load estimate} 1300 2680 0 0 0.2 0.2 {}
C {capa.sym} 1680 2640 0 0 {name=CW6 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1680 2610 0 0 {name=l245 sig_type=std_logic lab=X}
C {lab_pin.sym} 1680 2670 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {wire load estimate} 1720 2680 0 0 0.2 0.2 {}
C {capa.sym} 0 2860 0 0 {name=CW7 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 0 2830 0 0 {name=l247 sig_type=std_logic lab=RST}
C {lab_pin.sym} 0 2890 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {wire load estimate} 40 2900 0 0 0.2 0.2 {}
