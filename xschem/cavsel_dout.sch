v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense output latch} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=OUTN}
C {opin.sym} -400 -140 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.42 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=QI}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {sets QI when OUTN falls; W 0.42 L 0.25: its gate load on OUTN depends on the stored state, the SA's history offset 0.37 to 0.56 mV at tt over sa_offset's 100 samples; L 0.25: off with VDD across at rest when QI is low} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP2 W=0.42 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 30 2 0 {name=l5 sig_type=std_logic lab=QI}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 340 -30 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {holds QI high: only has to hold, so minimum width; L 0.25 for rest leakage} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN1 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 -30 2 0 {name=l9 sig_type=std_logic lab=QI}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 660 30 2 0 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {W 0.64, two in series; the feedback input sits next to the output as it arrives last; with the output stage SAE to Q 1.04 ns at ss (sa_delay)} 600 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MN2 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 980 -30 2 0 {name=l13 sig_type=std_logic lab=N1}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 980 30 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {SA output at the bottom of the stack} 920 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MP3 W=0.42 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 170 2 0 {name=l17 sig_type=std_logic lab=QBI}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 110 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 140 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {sets QBI when OUTP falls; as MP1} -40 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 140 0 0 {name=MP4 W=0.42 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 170 2 0 {name=l21 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 300 140 0 0 {name=l22 sig_type=std_logic lab=QI}
C {lab_pin.sym} 340 110 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 140 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {holds QBI high; as MP2} 280 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=MN3 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 110 2 0 {name=l25 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 620 140 0 0 {name=l26 sig_type=std_logic lab=QI}
C {lab_pin.sym} 660 170 2 0 {name=l27 sig_type=std_logic lab=N2}
C {lab_pin.sym} 660 140 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {mirror of MN1} 600 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 140 0 0 {name=MN4 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 980 110 2 0 {name=l29 sig_type=std_logic lab=N2}
C {lab_pin.sym} 940 140 0 0 {name=l30 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 980 170 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 140 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {mirror of MN2} 920 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MP5 W=1.68 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 310 2 0 {name=l33 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 20 250 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 280 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {output buffer pull-up W 1.68 L 0.25 (two fingers in the layout): drives a kit cell input and 5 fF of wire in the slice's benches, SAE to Q 1.18 ns at ss (colslice_read); L 0.25 for rest leakage} -40 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 280 0 0 {name=MN5 W=0.84 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 340 250 2 0 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 300 280 0 0 {name=l38 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 340 310 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 280 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {output buffer pull-down W 0.84 (two fingers), the same load} 280 322 0 0 0.18 0.18 {}
T {NAND SR latch: OUTN low sets QI (Q = 1), OUTP low resets it (Q = 0), both high (SAE low) holds.} 1320 -200 0 0 0.2 0.2 {}
T {Q is QBI inverted, one stage after the latch. Every PMOS that can sit off with VDD across it at rest has L 0.25.} 1320 -178 0 0 0.2 0.2 {}
