v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematic.py from xschem/wc_ea.devices, which is edited instead} -300 -120 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=X}
C {ipin.sym} -300 120 0 0 {name=p4 lab=VTRIP}
C {ipin.sym} -300 160 0 0 {name=p5 lab=PB}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VTG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=PT1 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20.0 30.0 0 0 {name=l1 sig_type=std_logic lab=ES}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20.0 -30.0 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20.0 0.0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {pb unit 1 of 3, 5 ua at 10 ua of ibias} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=PT2 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440.0 30.0 0 0 {name=l5 sig_type=std_logic lab=ES}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440.0 -30.0 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440.0 0.0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {pb unit 2 of 3} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=PT3 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860.0 30.0 0 0 {name=l9 sig_type=std_logic lab=ES}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860.0 -30.0 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860.0 0.0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {pb unit 3 of 3} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=PX W=32 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280.0 30.0 0 0 {name=l13 sig_type=std_logic lab=EM}
C {lab_pin.sym} 1240.0 0.0 0 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 1280.0 -30.0 0 0 {name=l15 sig_type=std_logic lab=ES}
C {lab_pin.sym} 1280.0 0.0 0 0 {name=l16 sig_type=std_logic lab=ES}
T {input on x, l = 1 lifts es for the headroom of xpx at fs_hot} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=PV W=32 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700.0 30.0 0 0 {name=l17 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 1660.0 0.0 0 0 {name=l18 sig_type=std_logic lab=VTRIP}
C {lab_pin.sym} 1700.0 -30.0 0 0 {name=l19 sig_type=std_logic lab=ES}
C {lab_pin.sym} 1700.0 0.0 0 0 {name=l20 sig_type=std_logic lab=ES}
T {input on vtrip} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=NM W=64 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 190.0 0 0 {name=l21 sig_type=std_logic lab=EM}
C {lab_pin.sym} -20.0 220.0 0 0 {name=l22 sig_type=std_logic lab=EM}
C {lab_pin.sym} 20.0 250.0 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20.0 220.0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {mirror diode, wide for a low em and headroom of xpx} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=NO W=64 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440.0 190.0 0 0 {name=l25 sig_type=std_logic lab=VTG}
C {lab_pin.sym} 400.0 220.0 0 0 {name=l26 sig_type=std_logic lab=EM}
C {lab_pin.sym} 440.0 250.0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440.0 220.0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {mirror output into vtg} 460 260 0 0 0.2 0.2 {}
C {capa.sym} 840 220 0 0 {name=CW1 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 840 190 0 0 {name=l29 sig_type=std_logic lab=ES}
C {lab_pin.sym} 840 250 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {wire load estimate} 880 260 0 0 0.2 0.2 {}
C {capa.sym} 1260 220 0 0 {name=CW2 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1260 190 0 0 {name=l31 sig_type=std_logic lab=EM}
C {lab_pin.sym} 1260 250 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {wire load estimate} 1300 260 0 0 0.2 0.2 {}
