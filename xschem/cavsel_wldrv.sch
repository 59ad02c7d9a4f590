v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver: NOR2 then two tapered inverters} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=PA_B}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=PB_B}
C {opin.sym} -400 -140 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.84 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PA_B}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {NOR2 series pull-up, L 0.25: off with VDD across at rest} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP2 W=0.84 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 30 2 0 {name=l5 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=PB_B}
C {lab_pin.sym} 340 -30 2 0 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {NOR2 series pull-up} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 -30 2 0 {name=l9 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=PA_B}
C {lab_pin.sym} 660 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {NOR2 pull-down, on at rest: holds SEL low} 600 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 980 -30 2 0 {name=l13 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=PB_B}
C {lab_pin.sym} 980 30 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {NOR2 pull-down} 920 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN3 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 110 2 0 {name=l17 sig_type=std_logic lab=SELB}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 20 170 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 140 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {inverter 1, taper x3 to the output stage} -40 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 140 0 0 {name=MP3 W=0.84 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 170 2 0 {name=l21 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 300 140 0 0 {name=l22 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 340 110 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 140 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {inverter 1 pull-up, on at rest} 280 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=MN4 W=1.0 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 110 2 0 {name=l25 sig_type=std_logic lab=WL}
C {lab_pin.sym} 620 140 0 0 {name=l26 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 660 170 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 140 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {inverter 2 pull-down: holds WL low at rest, drops the row in < 1 ns} 600 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 140 0 0 {name=MP4 W=2.0 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 170 2 0 {name=l29 sig_type=std_logic lab=WL}
C {lab_pin.sym} 940 140 0 0 {name=l30 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 980 110 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 140 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {inverter 2 pull-up: 35 fF wordline up in < 1 ns at ss; L 0.25 for off current at ff 85 C} 920 182 0 0 0.18 0.18 {}
T {SEL = NOR(PA_B, PB_B) is already active high, so WL follows SEL through an even number of inversions:} 1320 -200 0 0 0.2 0.2 {}
T {WL is low unless this row is selected.} 1320 -178 0 0 0.2 0.2 {}
