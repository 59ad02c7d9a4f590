v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AND2 line driver, true and complement} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=B}
C {opin.sym} -400 -140 0 0 {name=p3 lab=Y}
C {opin.sym} -400 -110 0 0 {name=p4 lab=YB}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=YB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {NAND2 stack, 0.64: YB also drives a line (SB: 8 switch PMOS gates), within a third of its phase at ss (every driven line's edge 2.66 ns at most, access.line_settle_ns)} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN2 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 340 -30 2 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 340 30 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {NAND2 stack} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MP1 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 660 30 2 0 {name=l9 sig_type=std_logic lab=YB}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 660 -30 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {NAND2 pull-up, minimum width; on at rest (an input is low)} 600 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP2 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 30 2 0 {name=l13 sig_type=std_logic lab=YB}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 980 -30 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {NAND2 pull-up} 920 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN3 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 110 2 0 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=YB}
C {lab_pin.sym} 20 170 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 140 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {output inverter pull-down, minimum width; on at rest} -40 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 140 0 0 {name=MP3 W=0.84 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 170 2 0 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 140 0 0 {name=l22 sig_type=std_logic lab=YB}
C {lab_pin.sym} 340 110 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 140 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {output pull-up: S (8 switch NMOS gates and its line) sized for the 25 ns phase, not speed; L 0.25, off with VDD across at rest} 280 182 0 0 0.18 0.18 {}
T {Y = A and B drives a segment-switch S line (8 NMOS gates) or a segment enable; YB drives the SB line.} 1320 -200 0 0 0.2 0.2 {}
