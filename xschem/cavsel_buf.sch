v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage line buffer (SAE)} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -170 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {first stage: light load on the macro pin} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP1 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 30 2 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 340 -30 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {first stage pull-up, minimum width; on at rest (IN low)} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN2 W=0.64 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 -30 2 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 660 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {output pull-down, taper x1.5; holds the line low at rest} 600 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP2 W=1.26 L=0.25 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 30 2 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 980 -30 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {output pull-up: four sense-amplifier tails and resets; sized for the sense delay row, not less; L 0.25, off at rest} 920 42 0 0 0.18 0.18 {}
