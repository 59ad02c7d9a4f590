v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AND3 line driver, true and complement} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=C}
C {opin.sym} -400 -110 0 0 {name=p4 lab=Y}
C {opin.sym} -400 -80 0 0 {name=p5 lab=YB}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=YB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {NAND3 stack, 0.64 each: CSB (the NAND output: 8 mux PMOS gates and its line) falls within a third of its phase at ss (every driven line's edge 2.66 ns at most, access.line_settle_ns)} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN2 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 340 -30 2 0 {name=l5 sig_type=std_logic lab=X1}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 340 30 2 0 {name=l7 sig_type=std_logic lab=X2}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {NAND3 stack} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN3 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 -30 2 0 {name=l9 sig_type=std_logic lab=X2}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=C}
C {lab_pin.sym} 660 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {NAND3 stack} 600 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP1 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 30 2 0 {name=l13 sig_type=std_logic lab=YB}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 980 -30 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {NAND3 pull-up, minimum width: CSB rises at the access end, no hurry; on at rest (A = CE low)} 920 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MP2 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 170 2 0 {name=l17 sig_type=std_logic lab=YB}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 110 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 140 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} -40 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 140 0 0 {name=MP3 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 170 2 0 {name=l21 sig_type=std_logic lab=YB}
C {lab_pin.sym} 300 140 0 0 {name=l22 sig_type=std_logic lab=C}
C {lab_pin.sym} 340 110 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 140 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 280 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=MN4 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 110 2 0 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 140 0 0 {name=l26 sig_type=std_logic lab=YB}
C {lab_pin.sym} 660 170 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 140 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {output pull-down, minimum width; on at rest} 600 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 140 0 0 {name=MP4 W=0.84 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 170 2 0 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 940 140 0 0 {name=l30 sig_type=std_logic lab=YB}
C {lab_pin.sym} 980 110 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 140 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {output pull-up: CS (8 mux NMOS gates, two switch decoders, its line) for 25 ns phases, not speed; L 0.25, off at rest} 920 182 0 0 0.18 0.18 {}
T {Y = A and B and C: a column-select line CS (mux NMOS gates) with its complement CSB (mux PMOS gates).} 1320 -200 0 0 0.2 0.2 {}
