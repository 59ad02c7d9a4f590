v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver, tri-state} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=WE}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=DL}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=DLB}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=DB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {input inverter: light load on the macro pin} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP1 W=0.42 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 30 2 0 {name=l5 sig_type=std_logic lab=DB}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 340 -30 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {L 0.25: off with VDD across when D is 1} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 -30 2 0 {name=l9 sig_type=std_logic lab=WEB}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=WE}
C {lab_pin.sym} 660 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {enable inverter} 600 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP2 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 30 2 0 {name=l13 sig_type=std_logic lab=WEB}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=WE}
C {lab_pin.sym} 980 -30 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {on at rest (WE low): minimum L} 920 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN3 W=1.0 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 110 2 0 {name=l17 sig_type=std_logic lab=DL}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=WE}
C {lab_pin.sym} 20 170 2 0 {name=l19 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 140 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {DL pull-down stack, W 1.0; with the mux and segment TGs the write path is 6.53 kOhm at sf -40 C 1.62 V (write_margin.path_kohm); the write holds on the cell's weak pull-up: margin 590.6 mV at sf, sigma/mean 0.088 over 30 samples} -40 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 140 0 0 {name=MN4 W=1.0 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 340 110 2 0 {name=l21 sig_type=std_logic lab=X1}
C {lab_pin.sym} 300 140 0 0 {name=l22 sig_type=std_logic lab=DB}
C {lab_pin.sym} 340 170 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 140 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {DL pull-down stack, data half} 280 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 140 0 0 {name=MP3 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 660 170 2 0 {name=l25 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 620 140 0 0 {name=l26 sig_type=std_logic lab=DB}
C {lab_pin.sym} 660 110 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 140 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {DL pull-up stack W 0.42: holds the high line against coupling and against the selected cell's read current until the write flips the cell (with WEN's fast edge from the interlock the line stays high; failure log, the slower write enable)} 600 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 140 0 0 {name=MP4 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 170 2 0 {name=l29 sig_type=std_logic lab=DL}
C {lab_pin.sym} 940 140 0 0 {name=l30 sig_type=std_logic lab=WEB}
C {lab_pin.sym} 980 110 2 0 {name=l31 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 980 140 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {DL pull-up stack, enable half; off at rest with DL at VDD: no drop across} 920 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MN5 W=1.0 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 250 2 0 {name=l33 sig_type=std_logic lab=DLB}
C {lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=WE}
C {lab_pin.sym} 20 310 2 0 {name=l35 sig_type=std_logic lab=X2}
C {lab_pin.sym} 20 280 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {DLB pull-down stack, mirror of MN3} -40 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 280 0 0 {name=MN6 W=1.0 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 340 250 2 0 {name=l37 sig_type=std_logic lab=X2}
C {lab_pin.sym} 300 280 0 0 {name=l38 sig_type=std_logic lab=D}
C {lab_pin.sym} 340 310 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 280 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {DLB pull-down stack, data half} 280 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 280 0 0 {name=MP5 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 660 310 2 0 {name=l41 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 620 280 0 0 {name=l42 sig_type=std_logic lab=D}
C {lab_pin.sym} 660 250 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 280 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {DLB pull-up stack, mirror of MP3} 600 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 280 0 0 {name=MP6 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 310 2 0 {name=l45 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 940 280 0 0 {name=l46 sig_type=std_logic lab=WEB}
C {lab_pin.sym} 980 250 2 0 {name=l47 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 980 280 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {DLB pull-up stack, enable half} 920 322 0 0 0.18 0.18 {}
T {DL = D and DLB = not D while WE (the internal, interlocked write enable) is high; both float otherwise.} 1320 -200 0 0 0.2 0.2 {}
T {The enable devices sit next to the lines so the data devices' junctions are hidden behind them.} 1320 -178 0 0 0.2 0.2 {}
