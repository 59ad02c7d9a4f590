v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge-off interlock} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=WLEB}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=WEB}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=FAR0}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=FAR1}
C {opin.sym} -400 -80 0 0 {name=p5 lab=WLEN}
C {opin.sym} -400 -50 0 0 {name=p6 lab=WEN}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 10 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.84 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=XF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=FAR0}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {NOR2(FAR0, FAR1) series pull-up, on at rest (both precharge lines low = on)} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP2 W=0.84 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 30 2 0 {name=l5 sig_type=std_logic lab=NF}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=FAR1}
C {lab_pin.sym} 340 -30 2 0 {name=l7 sig_type=std_logic lab=XF}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {NOR2 series pull-up} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 -30 2 0 {name=l9 sig_type=std_logic lab=NF}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=FAR0}
C {lab_pin.sym} 660 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {NOR2 pull-down} 600 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 980 -30 2 0 {name=l13 sig_type=std_logic lab=NF}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=FAR1}
C {lab_pin.sym} 980 30 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {NOR2 pull-down} 920 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MP3 W=3.78 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 170 2 0 {name=l17 sig_type=std_logic lab=XW}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=WLEB}
C {lab_pin.sym} 20 110 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 140 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {WLEN = NOR(WLEB, NF): series pull-up, L 0.25 off at rest; 3.78 um: the enable's edge sets the wordline rise at ss (1.08 ns at 1.26 um, bench rowdec)} -40 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 140 0 0 {name=MP4 W=3.78 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 170 2 0 {name=l21 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 300 140 0 0 {name=l22 sig_type=std_logic lab=NF}
C {lab_pin.sym} 340 110 2 0 {name=l23 sig_type=std_logic lab=XW}
C {lab_pin.sym} 340 140 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {series pull-up} 280 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=MN3 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 110 2 0 {name=l25 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 620 140 0 0 {name=l26 sig_type=std_logic lab=WLEB}
C {lab_pin.sym} 660 170 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 140 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {pull-down, on at rest: wordline enable held low} 600 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 140 0 0 {name=MN4 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 980 110 2 0 {name=l29 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 940 140 0 0 {name=l30 sig_type=std_logic lab=NF}
C {lab_pin.sym} 980 170 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 140 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {pull-down: precharge on (NF high) forces the enable low} 920 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MP5 W=3.78 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 310 2 0 {name=l33 sig_type=std_logic lab=XE}
C {lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=WEB}
C {lab_pin.sym} 20 250 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 280 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {WEN = NOR(WEB, NF): series pull-up, L 0.25; 3.78 um so WEN rises fast into the four write drivers} -40 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 280 0 0 {name=MP6 W=3.78 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 310 2 0 {name=l37 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 300 280 0 0 {name=l38 sig_type=std_logic lab=NF}
C {lab_pin.sym} 340 250 2 0 {name=l39 sig_type=std_logic lab=XE}
C {lab_pin.sym} 340 280 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {series pull-up} 280 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 280 0 0 {name=MN5 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 250 2 0 {name=l41 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 620 280 0 0 {name=l42 sig_type=std_logic lab=WEB}
C {lab_pin.sym} 660 310 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 280 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {pull-down, on at rest} 600 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 280 0 0 {name=MN6 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 980 250 2 0 {name=l45 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 940 280 0 0 {name=l46 sig_type=std_logic lab=NF}
C {lab_pin.sym} 980 310 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 280 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {pull-down: no write while precharge is on} 920 322 0 0 0.18 0.18 {}
T {FAR0, FAR1: the far ends of the two precharge gate lines (high = precharge off). Only the selected} 1320 -200 0 0 0.2 0.2 {}
T {segment's line can be high, so their OR is the selected segment's state.} 1320 -178 0 0 0.2 0.2 {}
T {WLEN = WLE and precharge off; WEN = WE and precharge off. WLEN drives the predecoder enable, WEN the write drivers.} 1320 -156 0 0 0.2 0.2 {}
