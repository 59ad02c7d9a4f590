v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2:4 predecoder, static NAND, active-low outputs} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A1}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=A0}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -110 0 0 {name=p4 lab=PB0}
C {opin.sym} -400 -80 0 0 {name=p5 lab=PB1}
C {opin.sym} -400 -50 0 0 {name=p6 lab=PB2}
C {opin.sym} -400 -20 0 0 {name=p7 lab=PB3}
C {iopin.sym} -400 10 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=A1B}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {input inverter, drives two NAND3 gates} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MI1P W=0.42 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 30 2 0 {name=l5 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=A1}
C {lab_pin.sym} 340 -30 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {minimum width, L 0.25: off with VDD across when A1 is 1} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MI0 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 -30 2 0 {name=l9 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=A0}
C {lab_pin.sym} 660 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {input inverter} 600 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MI0P W=0.42 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 30 2 0 {name=l13 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=A0}
C {lab_pin.sym} 980 -30 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {L 0.25, as MI1P} 920 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M0A W=1.26 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 110 2 0 {name=l17 sig_type=std_logic lab=PB0}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 170 2 0 {name=l19 sig_type=std_logic lab=N0A}
C {lab_pin.sym} 20 140 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {NAND3 stack 3x a unit 0.42 device: the output falls as fast as an inverter; the enable to wordline delay sets the wordline rise row (0.957 ns at ss against 1, bench rowdec)} -40 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 140 0 0 {name=M0B W=1.26 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 340 110 2 0 {name=l21 sig_type=std_logic lab=N0A}
C {lab_pin.sym} 300 140 0 0 {name=l22 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 340 170 2 0 {name=l23 sig_type=std_logic lab=N0B}
C {lab_pin.sym} 340 140 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {NAND3 stack} 280 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=M0C W=1.26 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 110 2 0 {name=l25 sig_type=std_logic lab=N0B}
C {lab_pin.sym} 620 140 0 0 {name=l26 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 660 170 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 140 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {NAND3 stack} 600 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 140 0 0 {name=M0D W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 170 2 0 {name=l29 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 940 140 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 980 110 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 140 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {NAND3 pull-ups at minimum width: they only restore the line after the access (the wordline falls), and less drain on the line lets it fall faster (wordline rise 0.967 to 0.957 ns at ss) and lowers the row term at ff (0.592 to 0.567 pJ, model bench); on at rest (EN low); output high at rest, so the other two see no drop} 920 182 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M0E W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 310 2 0 {name=l33 sig_type=std_logic lab=PB0}
C {lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 20 250 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 280 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} -40 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 280 0 0 {name=M0F W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 310 2 0 {name=l37 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 300 280 0 0 {name=l38 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 340 250 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 280 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 280 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 280 0 0 {name=M1A W=1.26 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 250 2 0 {name=l41 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 620 280 0 0 {name=l42 sig_type=std_logic lab=EN}
C {lab_pin.sym} 660 310 2 0 {name=l43 sig_type=std_logic lab=N1A}
C {lab_pin.sym} 660 280 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {PB1 = not(EN and not A1 and A0)} 600 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 280 0 0 {name=M1B W=1.26 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 980 250 2 0 {name=l45 sig_type=std_logic lab=N1A}
C {lab_pin.sym} 940 280 0 0 {name=l46 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 980 310 2 0 {name=l47 sig_type=std_logic lab=N1B}
C {lab_pin.sym} 980 280 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {NAND3 stack} 920 322 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M1C W=1.26 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 390 2 0 {name=l49 sig_type=std_logic lab=N1B}
C {lab_pin.sym} -20 420 0 0 {name=l50 sig_type=std_logic lab=A0}
C {lab_pin.sym} 20 450 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 420 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {NAND3 stack} -40 462 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 420 0 0 {name=M1D W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 450 2 0 {name=l53 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 300 420 0 0 {name=l54 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 390 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 420 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 280 462 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 420 0 0 {name=M1E W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 660 450 2 0 {name=l57 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 620 420 0 0 {name=l58 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 660 390 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 420 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 600 462 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 420 0 0 {name=M1F W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 450 2 0 {name=l61 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 940 420 0 0 {name=l62 sig_type=std_logic lab=A0}
C {lab_pin.sym} 980 390 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 420 2 0 {name=l64 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 920 462 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=M2A W=1.26 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 530 2 0 {name=l65 sig_type=std_logic lab=PB2}
C {lab_pin.sym} -20 560 0 0 {name=l66 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 590 2 0 {name=l67 sig_type=std_logic lab=N2A}
C {lab_pin.sym} 20 560 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {PB2 = not(EN and A1 and not A0)} -40 602 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 560 0 0 {name=M2B W=1.26 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 340 530 2 0 {name=l69 sig_type=std_logic lab=N2A}
C {lab_pin.sym} 300 560 0 0 {name=l70 sig_type=std_logic lab=A1}
C {lab_pin.sym} 340 590 2 0 {name=l71 sig_type=std_logic lab=N2B}
C {lab_pin.sym} 340 560 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {NAND3 stack} 280 602 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 560 0 0 {name=M2C W=1.26 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 530 2 0 {name=l73 sig_type=std_logic lab=N2B}
C {lab_pin.sym} 620 560 0 0 {name=l74 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 660 590 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 560 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {NAND3 stack} 600 602 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 560 0 0 {name=M2D W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 590 2 0 {name=l77 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 940 560 0 0 {name=l78 sig_type=std_logic lab=EN}
C {lab_pin.sym} 980 530 2 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 560 2 0 {name=l80 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 920 602 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M2E W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 730 2 0 {name=l81 sig_type=std_logic lab=PB2}
C {lab_pin.sym} -20 700 0 0 {name=l82 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 670 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 700 2 0 {name=l84 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} -40 742 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 700 0 0 {name=M2F W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 730 2 0 {name=l85 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 300 700 0 0 {name=l86 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 340 670 2 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 700 2 0 {name=l88 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 280 742 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 700 0 0 {name=M3A W=1.26 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 670 2 0 {name=l89 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 620 700 0 0 {name=l90 sig_type=std_logic lab=EN}
C {lab_pin.sym} 660 730 2 0 {name=l91 sig_type=std_logic lab=N3A}
C {lab_pin.sym} 660 700 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {PB3 = not(EN and A1 and A0)} 600 742 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 700 0 0 {name=M3B W=1.26 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 980 670 2 0 {name=l93 sig_type=std_logic lab=N3A}
C {lab_pin.sym} 940 700 0 0 {name=l94 sig_type=std_logic lab=A1}
C {lab_pin.sym} 980 730 2 0 {name=l95 sig_type=std_logic lab=N3B}
C {lab_pin.sym} 980 700 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {NAND3 stack} 920 742 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M3C W=1.26 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 810 2 0 {name=l97 sig_type=std_logic lab=N3B}
C {lab_pin.sym} -20 840 0 0 {name=l98 sig_type=std_logic lab=A0}
C {lab_pin.sym} 20 870 2 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 840 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {NAND3 stack} -40 882 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 840 0 0 {name=M3D W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 870 2 0 {name=l101 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 300 840 0 0 {name=l102 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 810 2 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 840 2 0 {name=l104 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 280 882 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 840 0 0 {name=M3E W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 660 870 2 0 {name=l105 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 620 840 0 0 {name=l106 sig_type=std_logic lab=A1}
C {lab_pin.sym} 660 810 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 840 2 0 {name=l108 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 600 882 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 840 0 0 {name=M3F W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 870 2 0 {name=l109 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 940 840 0 0 {name=l110 sig_type=std_logic lab=A0}
C {lab_pin.sym} 980 810 2 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 840 2 0 {name=l112 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 920 882 0 0 0.18 0.18 {}
T {PBk is low only while EN is high and the address selects k. Each output drives four wordline NOR inputs.} 1320 -200 0 0 0.2 0.2 {}
