v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bitcell} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VSS}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA1 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {access: minimum width sets bitline load and read current (>= 20 uA at ss)} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MA2 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 340 -30 2 0 {name=l5 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=WL}
C {lab_pin.sym} 340 30 2 0 {name=l7 sig_type=std_logic lab=QB}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {access, mirror of MA1} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN1 W=0.84 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 -30 2 0 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=QB}
C {lab_pin.sym} 660 30 2 0 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {pull-down 2x access: cell ratio 2 keeps a read from flipping at fs 85 C} 600 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MN2 W=0.84 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 980 -30 2 0 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 980 30 2 0 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {pull-down, mirror of MN1} 920 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MP1 W=0.42 L=0.35 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 170 2 0 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 110 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 140 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {pull-up long L: write wins as a DC ratio at sf -40 C, pA off current at ff 85 C} -40 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 140 0 0 {name=MP2 W=0.42 L=0.35 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 170 2 0 {name=l21 sig_type=std_logic lab=QB}
C {lab_pin.sym} 300 140 0 0 {name=l22 sig_type=std_logic lab=Q}
C {lab_pin.sym} 340 110 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 140 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {pull-up, mirror of MP1} 280 182 0 0 0.18 0.18 {}
T {Storage nodes Q (BL side) and QB. Cell ratio (pull-down/access) 2.0, pull-up ratio about 0.2.} 1320 -200 0 0 0.2 0.2 {}
T {Leakage per cell at rest: one off pull-down, one off access (bitline precharged), one off pull-up.} 1320 -178 0 0 0.2 0.2 {}
T {Pull-down sources on VSSA, the array ground that the retention switch opens and the clamp holds; every body on VSS.} 1320 -156 0 0 0.2 0.2 {}
