v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense amplifier} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=SAE}
C {opin.sym} -400 -110 0 0 {name=p4 lab=OUTP}
C {opin.sym} -400 -80 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTAIL W=0.6 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=T}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail W 0.6 L 0.15: SAE to Q 1.04 ns at ss 1.62 V -40 C with 120 mV at the inputs (sa_delay), 1.18 ns in the drawn slice reading a cell (colslice_read); off at rest, pA of NMOS leakage} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M1 W=4 L=0.5 nf=4 model=nfet_01v8}
C {lab_pin.sym} 340 -30 2 0 {name=l5 sig_type=std_logic lab=XP}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 30 2 0 {name=l7 sig_type=std_logic lab=T}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair W 4 L 0.5, 2 um2 each, four 1 um fingers (a two-row common-centroid quad in the layout): offset sigma 7.98 mV at tt over 100 samples with this whole sizing (sa_offset, at most 12)} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M2 W=4 L=0.5 nf=4 model=nfet_01v8}
C {lab_pin.sym} 660 -30 2 0 {name=l9 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 660 30 2 0 {name=l11 sig_type=std_logic lab=T}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {mirror of M1, its own instance so it takes its own mismatch draw} 600 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M3 W=2 L=0.3 nf=2 model=nfet_01v8}
C {lab_pin.sym} 980 -30 2 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 980 30 2 0 {name=l15 sig_type=std_logic lab=XP}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {latch NMOS W 2 L 0.3, two 1 um fingers: half the gate load on each output of the W 4 it replaced; with the tail and latch PMOS resized alongside, the offset sigma went from 6.82 to 7.98 mV at tt (sa_offset)} 920 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M4 W=2 L=0.3 nf=2 model=nfet_01v8}
C {lab_pin.sym} 20 110 2 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 170 2 0 {name=l19 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 140 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {mirror of M3} -40 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 140 0 0 {name=M5 W=0.5 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 170 2 0 {name=l21 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 300 140 0 0 {name=l22 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 340 110 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 140 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {latch PMOS W 0.5 L 0.15: a small share of the offset, so short and narrow; 0 V across at rest (outputs reset to VDD), no off-state leakage} 280 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 140 0 0 {name=M6 W=0.5 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 660 170 2 0 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 140 0 0 {name=l26 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 660 110 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 140 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {mirror of M5} 600 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 140 0 0 {name=MR1 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 170 2 0 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 940 140 0 0 {name=l30 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 980 110 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 140 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {reset of OUTN; on at rest, so no off-state leakage; minimum width keeps the SAE load low} 920 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MR2 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 310 2 0 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 250 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 280 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {reset of OUTP, as MR1} -40 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 280 0 0 {name=MR3 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 310 2 0 {name=l37 sig_type=std_logic lab=XP}
C {lab_pin.sym} 300 280 0 0 {name=l38 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 340 250 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 280 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {reset of XP, so the latch NMOS stay off until the pair has built a difference} 280 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 280 0 0 {name=MR4 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 660 310 2 0 {name=l41 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 280 0 0 {name=l42 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 660 250 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 280 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {reset of XN, as MR3} 600 322 0 0 0.18 0.18 {}
T {SAE low: OUTP, OUTN, XP and XN held at VDD, tail off. SAE high: INP above INN discharges XP first, OUTN falls, OUTP stays high.} 1320 -200 0 0 0.2 0.2 {}
T {Inputs sit near VDD (precharged data lines), hence the NMOS input pair.} 1320 -178 0 0 0.2 0.2 {}
T {Mismatch run, 100 samples at tt (sa_offset): offset sigma 7.98 mV, history offset 0.37 to 0.56 mV.} 1320 -156 0 0 0.2 0.2 {}
