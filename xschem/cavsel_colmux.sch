v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4:1 column mux, transmission gates} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=GBL0}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=GBL1}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=GBL2}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=GBL3}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=GBLB0}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=GBLB1}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=GBLB2}
C {iopin.sym} -400 10 0 0 {name=p8 lab=GBLB3}
C {ipin.sym} -400 40 0 0 {name=p9 lab=CS0}
C {ipin.sym} -400 70 0 0 {name=p10 lab=CS1}
C {ipin.sym} -400 100 0 0 {name=p11 lab=CS2}
C {ipin.sym} -400 130 0 0 {name=p12 lab=CS3}
C {ipin.sym} -400 160 0 0 {name=p13 lab=CSB0}
C {ipin.sym} -400 190 0 0 {name=p14 lab=CSB1}
C {ipin.sym} -400 220 0 0 {name=p15 lab=CSB2}
C {ipin.sym} -400 250 0 0 {name=p16 lab=CSB3}
C {iopin.sym} -400 280 0 0 {name=p17 lab=DL}
C {iopin.sym} -400 310 0 0 {name=p18 lab=DLB}
C {iopin.sym} -400 340 0 0 {name=p19 lab=VDD}
C {iopin.sym} -400 370 0 0 {name=p20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=GBL0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CS0}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {W 0.42, the same TG as the segment switch; with it and the write driver in series the write path is 6.53 kOhm at sf -40 C 1.62 V (write_margin.path_kohm); the write holds on the cell's weak pull-up: margin 590.6 mV at sf, sigma/mean 0.088 over 30 samples} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP0 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 30 2 0 {name=l5 sig_type=std_logic lab=GBL0}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=CSB0}
C {lab_pin.sym} 340 -30 2 0 {name=l7 sig_type=std_logic lab=DL}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {W 0.42: the PMOS half passes the restore (the data line back at 99% of VPC 4.48 ns after PCB falls at sf, colslice_read) and the high level} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNB0 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 -30 2 0 {name=l9 sig_type=std_logic lab=GBLB0}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=CS0}
C {lab_pin.sym} 660 30 2 0 {name=l11 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {complement line} 600 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPB0 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 30 2 0 {name=l13 sig_type=std_logic lab=GBLB0}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=CSB0}
C {lab_pin.sym} 980 -30 2 0 {name=l15 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {complement line} 920 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN1 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 110 2 0 {name=l17 sig_type=std_logic lab=GBL1}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=CS1}
C {lab_pin.sym} 20 170 2 0 {name=l19 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 140 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {position 1} -40 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 140 0 0 {name=MP1 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 170 2 0 {name=l21 sig_type=std_logic lab=GBL1}
C {lab_pin.sym} 300 140 0 0 {name=l22 sig_type=std_logic lab=CSB1}
C {lab_pin.sym} 340 110 2 0 {name=l23 sig_type=std_logic lab=DL}
C {lab_pin.sym} 340 140 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {position 1} 280 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 110 2 0 {name=l25 sig_type=std_logic lab=GBLB1}
C {lab_pin.sym} 620 140 0 0 {name=l26 sig_type=std_logic lab=CS1}
C {lab_pin.sym} 660 170 2 0 {name=l27 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 660 140 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {position 1} 600 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 140 0 0 {name=MPB1 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 170 2 0 {name=l29 sig_type=std_logic lab=GBLB1}
C {lab_pin.sym} 940 140 0 0 {name=l30 sig_type=std_logic lab=CSB1}
C {lab_pin.sym} 980 110 2 0 {name=l31 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 980 140 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {position 1} 920 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MN2 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 250 2 0 {name=l33 sig_type=std_logic lab=GBL2}
C {lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=CS2}
C {lab_pin.sym} 20 310 2 0 {name=l35 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 280 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {position 2} -40 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 280 0 0 {name=MP2 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 310 2 0 {name=l37 sig_type=std_logic lab=GBL2}
C {lab_pin.sym} 300 280 0 0 {name=l38 sig_type=std_logic lab=CSB2}
C {lab_pin.sym} 340 250 2 0 {name=l39 sig_type=std_logic lab=DL}
C {lab_pin.sym} 340 280 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {position 2} 280 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 280 0 0 {name=MNB2 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 250 2 0 {name=l41 sig_type=std_logic lab=GBLB2}
C {lab_pin.sym} 620 280 0 0 {name=l42 sig_type=std_logic lab=CS2}
C {lab_pin.sym} 660 310 2 0 {name=l43 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 660 280 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {position 2} 600 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 280 0 0 {name=MPB2 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 310 2 0 {name=l45 sig_type=std_logic lab=GBLB2}
C {lab_pin.sym} 940 280 0 0 {name=l46 sig_type=std_logic lab=CSB2}
C {lab_pin.sym} 980 250 2 0 {name=l47 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 980 280 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {position 2} 920 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN3 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 390 2 0 {name=l49 sig_type=std_logic lab=GBL3}
C {lab_pin.sym} -20 420 0 0 {name=l50 sig_type=std_logic lab=CS3}
C {lab_pin.sym} 20 450 2 0 {name=l51 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 420 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {position 3} -40 462 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 420 0 0 {name=MP3 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 450 2 0 {name=l53 sig_type=std_logic lab=GBL3}
C {lab_pin.sym} 300 420 0 0 {name=l54 sig_type=std_logic lab=CSB3}
C {lab_pin.sym} 340 390 2 0 {name=l55 sig_type=std_logic lab=DL}
C {lab_pin.sym} 340 420 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {position 3} 280 462 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 420 0 0 {name=MNB3 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 390 2 0 {name=l57 sig_type=std_logic lab=GBLB3}
C {lab_pin.sym} 620 420 0 0 {name=l58 sig_type=std_logic lab=CS3}
C {lab_pin.sym} 660 450 2 0 {name=l59 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 660 420 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {position 3} 600 462 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 420 0 0 {name=MPB3 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 450 2 0 {name=l61 sig_type=std_logic lab=GBLB3}
C {lab_pin.sym} 940 420 0 0 {name=l62 sig_type=std_logic lab=CSB3}
C {lab_pin.sym} 980 390 2 0 {name=l63 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 980 420 2 0 {name=l64 sig_type=std_logic lab=VDD}
T {position 3} 920 462 0 0 0.18 0.18 {}
T {Each data line sees the junctions of four TGs: the three open positions load it in every read.} 1320 -200 0 0 0.2 0.2 {}
