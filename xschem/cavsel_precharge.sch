v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline precharge and equalise} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=PCB}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VPC}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VPC}
T {W 0.42, the minimum: after a read the selected local, global and data lines are back at 99% of VPC 3.56, 4.21 and 4.48 ns after PCB falls at sf, 4.43 ns at ss for the data line (colslice_read.restore_*_ns, drawn slice), within a third of the 25 ns phase} -40 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP2 W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 340 30 2 0 {name=l5 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 340 -30 2 0 {name=l7 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=VPC}
T {mirror of MP1} 280 42 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MEQ W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 660 30 2 0 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 660 -30 2 0 {name=l11 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=VPC}
T {equaliser W 0.42, the minimum: only shares charge between the pair} 600 42 0 0 0.18 0.18 {}
T {On at rest (PCB low): no off-state leakage. Body on VPC, the precharge rail (tied to VDD in the product).} 1320 -200 0 0 0.2 0.2 {}
T {Width is held low because the selected segment's PCB line carries 48 of these gates.} 1320 -178 0 0 0.2 0.2 {}
