v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retention clamp: two diode-connected NMOS from the array ground} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VSSA}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD1 W=0.42 L=1 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {upper diode: its body on VSS, so the body effect adds to its drop; L 1 so that mismatch and length roll-off move the level little} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MD2 W=0.42 L=1 nf=1 model=nfet_01v8}
C {lab_pin.sym} 340 -30 2 0 {name=l5 sig_type=std_logic lab=M}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=M}
C {lab_pin.sym} 340 30 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {lower diode, as the upper} 280 42 0 0 0.18 0.18 {}
T {In retention the footer is open and the cells' leakage charges VSSA; the stack conducts once VSSA nears two} 1320 -200 0 0 0.2 0.2 {}
T {subthreshold diode drops (0.4 to 0.7 V over the corners, from 256-cell runs), so the cells keep at least 0.9 V.} 1320 -178 0 0 0.2 0.2 {}
T {Neither a feedback amplifier nor self-biased: a passive clamp with one operating point. Off in normal operation (VSSA at VSS).} 1320 -156 0 0 0.2 0.2 {}
