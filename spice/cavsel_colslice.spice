.subckt cavsel_colslice L0_0 L0_1 L0_2 L0_3 L0B_0 L0B_1 L0B_2 L0B_3
+ L1_0 L1_1 L1_2 L1_3 L1B_0 L1B_1 L1B_2 L1B_3 PCB0 PCB1
+ S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3 S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAE WEN D Q VDD VPC VSS
* precharge and equalise, segment 0
xp00 L0_0 L0B_0 PCB0 VPC cavsel_precharge
xp01 L0_1 L0B_1 PCB0 VPC cavsel_precharge
xp02 L0_2 L0B_2 PCB0 VPC cavsel_precharge
xp03 L0_3 L0B_3 PCB0 VPC cavsel_precharge
* precharge and equalise, segment 1
xp10 L1_0 L1B_0 PCB1 VPC cavsel_precharge
xp11 L1_1 L1B_1 PCB1 VPC cavsel_precharge
xp12 L1_2 L1B_2 PCB1 VPC cavsel_precharge
xp13 L1_3 L1B_3 PCB1 VPC cavsel_precharge
* segment switches: local line of (segment, column) to the column's global line
xs00 L0_0 L0B_0 G0 GB0 S0_0 SB0_0 VDD VSS cavsel_segsw
xs01 L0_1 L0B_1 G1 GB1 S0_1 SB0_1 VDD VSS cavsel_segsw
xs02 L0_2 L0B_2 G2 GB2 S0_2 SB0_2 VDD VSS cavsel_segsw
xs03 L0_3 L0B_3 G3 GB3 S0_3 SB0_3 VDD VSS cavsel_segsw
xs10 L1_0 L1B_0 G0 GB0 S1_0 SB1_0 VDD VSS cavsel_segsw
xs11 L1_1 L1B_1 G1 GB1 S1_1 SB1_1 VDD VSS cavsel_segsw
xs12 L1_2 L1B_2 G2 GB2 S1_2 SB1_2 VDD VSS cavsel_segsw
xs13 L1_3 L1B_3 G3 GB3 S1_3 SB1_3 VDD VSS cavsel_segsw
* 4:1 column mux onto the data lines
xm G0 G1 G2 G3 GB0 GB1 GB2 GB3 CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 DL DLB VDD VSS cavsel_colmux
* sense amplifier (DL on INP: a stored 1 keeps BL high and resolves Q = 1), output latch, write driver
xsa DL DLB SAE OUTP OUTN VDD VSS cavsel_sa
xdo OUTP OUTN Q VDD VSS cavsel_dout
xwd D WEN DL DLB VDD VSS cavsel_wdrv
.ends cavsel_colslice
