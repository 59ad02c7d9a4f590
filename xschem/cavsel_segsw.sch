v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Segment switch, one transmission gate per line} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=LBL}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=LBLB}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=GBL}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=GBLB}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=S}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=SB}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 10 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=LBL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=GBL}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {W 0.42, the minimum: passes the write 0; with the mux TG and the write driver the write path is 6.53 kOhm at sf -40 C 1.62 V (write_margin.path_kohm); the write holds on the cell's weak pull-up: margin 590.6 mV at sf, sigma/mean 0.088 over 30 samples; in the drawn slice the read builds 120 mV at the data lines 0.29 ns after the wordline at ss (colslice_read.develop_ns)} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 340 -30 2 0 {name=l5 sig_type=std_logic lab=LBLB}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=S}
C {lab_pin.sym} 340 30 2 0 {name=l7 sig_type=std_logic lab=GBLB}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {mirror of MN1} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MP1 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 660 30 2 0 {name=l9 sig_type=std_logic lab=LBL}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=SB}
C {lab_pin.sym} 660 -30 2 0 {name=l11 sig_type=std_logic lab=GBL}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {W 0.42: passes the precharge restore (the global line back at 99% of VPC 4.21 ns after PCB falls at sf, colslice_read) and the high read level} 600 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP2 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 980 30 2 0 {name=l13 sig_type=std_logic lab=LBLB}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=SB}
C {lab_pin.sym} 980 -30 2 0 {name=l15 sig_type=std_logic lab=GBLB}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {mirror of MP1} 920 42 0 0 0.18 0.18 {}
T {Closed only for the selected segment AND column. At rest the local side sits at VPC; the global side floats and drifts from it over an idle gap (doc/failures.md, energy at 1 MHz), so a little leaks across.} 1320 -200 0 0 0.2 0.2 {}
