v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retention switch: array-ground footer and its gate driver} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=RET}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.25 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=RB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RET}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {first stage: the only load the RET pin sees; L 0.25, off with VDD across while RET is high} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP1 W=0.84 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 30 2 0 {name=l5 sig_type=std_logic lab=RB}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=RET}
C {lab_pin.sym} 340 -30 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {L 0.25: off with VDD across in normal operation} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN2 W=1 L=0.25 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 -30 2 0 {name=l9 sig_type=std_logic lab=RD}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=RB}
C {lab_pin.sym} 660 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {second stage, taper x2.4} 600 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP2 W=2 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 30 2 0 {name=l13 sig_type=std_logic lab=RD}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=RB}
C {lab_pin.sym} 980 -30 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {L 0.25: either level is held for long} 920 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN3 W=3 L=0.25 nf=2 model=nfet_01v8}
C {lab_pin.sym} 20 170 2 0 {name=l17 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=RD}
C {lab_pin.sym} 20 230 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {gate driver of the footer, taper x3: about 0.7 pF of footer gate in a few ns at ss; L 0.25, off in normal operation} -40 242 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=MP3 W=6 L=0.25 nf=2 model=pfet_01v8}
C {lab_pin.sym} 340 230 2 0 {name=l21 sig_type=std_logic lab=G}
C {lab_pin.sym} 300 200 0 0 {name=l22 sig_type=std_logic lab=RD}
C {lab_pin.sym} 340 170 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 200 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {pulls the footer on at wake; L 0.25, off in retention} 280 242 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MF W=200 L=0.35 nf=20 model=nfet_01v8}
C {lab_pin.sym} 660 170 2 0 {name=l25 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 200 0 0 {name=l26 sig_type=std_logic lab=G}
C {lab_pin.sym} 660 230 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 200 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {footer: W 200 keeps VSSA within 10 mV while a row of 16 cells discharges its lines at ss; L 0.35 so that it is off in retention} 600 242 0 0 0.18 0.18 {}
T {G = not RET: the footer ties the cells' sources (VSSA) to VSS in normal operation and opens in retention,} 1320 -200 0 0 0.2 0.2 {}
T {when the clamp (cavsel_retclamp) holds VSSA at two diode drops. Three inversions; every device off at rest is L >= 0.25.} 1320 -178 0 0 0.2 0.2 {}
