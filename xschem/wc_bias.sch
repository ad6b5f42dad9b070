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
C {iopin.sym} -300 280 0 0 {name=p8 lab=READY}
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
T {i0 unit 1 of 3, one unit over the amplifier tail sets the start-up floor} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 220 0 0 {name=MI02 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280.0 250.0 0 0 {name=l33 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 1240.0 220.0 0 0 {name=l34 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280.0 190.0 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280.0 220.0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {i0 unit 2 of 3} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 220 0 0 {name=MI03 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700.0 250.0 0 0 {name=l37 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 1660.0 220.0 0 0 {name=l38 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700.0 190.0 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700.0 220.0 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {i0 unit 3 of 3} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPBZ W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 470.0 0 0 {name=l41 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20.0 440.0 0 0 {name=l42 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20.0 410.0 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20.0 440.0 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {pb to vdd in power-down} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MVTZ W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 410.0 0 0 {name=l45 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 400.0 440.0 0 0 {name=l46 sig_type=std_logic lab=PD}
C {lab_pin.sym} 440.0 470.0 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 440.0 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {vtg to vss in power-down} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 440 0 0 {name=MRU W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860.0 470.0 0 0 {name=l49 sig_type=std_logic lab=RS}
C {lab_pin.sym} 820.0 440.0 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860.0 410.0 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860.0 440.0 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {weak pull-up, 0.8 to 2.4 uA} 880 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MRS1 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280.0 410.0 0 0 {name=l53 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1240.0 440.0 0 0 {name=l54 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 1280.0 470.0 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280.0 440.0 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {tail unit 1 of 2, copies the master current} 1300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MRS2 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700.0 410.0 0 0 {name=l57 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1660.0 440.0 0 0 {name=l58 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 1700.0 470.0 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700.0 440.0 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {tail unit 2 of 2} 1720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MRP W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 690.0 0 0 {name=l61 sig_type=std_logic lab=READY}
C {lab_pin.sym} -20.0 660.0 0 0 {name=l62 sig_type=std_logic lab=RS}
C {lab_pin.sym} 20.0 630.0 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20.0 660.0 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {longer l cuts hot leakage} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MRN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 630.0 0 0 {name=l65 sig_type=std_logic lab=READY}
C {lab_pin.sym} 400.0 660.0 0 0 {name=l66 sig_type=std_logic lab=RS}
C {lab_pin.sym} 440.0 690.0 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 660.0 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {minimum} 460 700 0 0 0.2 0.2 {}
C {capa.sym} 840 660 0 0 {name=CW1 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 840 630 0 0 {name=l69 sig_type=std_logic lab=PB}
C {lab_pin.sym} 840 690 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {wire load estimate} 880 700 0 0 0.2 0.2 {}
C {capa.sym} 1260 660 0 0 {name=CW2 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1260 630 0 0 {name=l71 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 1260 690 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {wire load estimate} 1300 700 0 0 0.2 0.2 {}
C {capa.sym} 1680 660 0 0 {name=CW3 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1680 630 0 0 {name=l73 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1680 690 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {wire load estimate} 1720 700 0 0 0.2 0.2 {}
C {capa.sym} 0 880 0 0 {name=CW4 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 0 850 0 0 {name=l75 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 0 910 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {wire load estimate} 40 920 0 0 0.2 0.2 {}
C {capa.sym} 420 880 0 0 {name=CW5 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 420 850 0 0 {name=l77 sig_type=std_logic lab=READY}
C {lab_pin.sym} 420 910 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {wire load estimate} 460 920 0 0 0.2 0.2 {}
