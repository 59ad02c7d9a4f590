* The core: the array with the four column slices in its gap (layout/cavsel_core.tcl), wired as the
* macro wires them: bit b on columns 4b..4b+3, every slice on the same precharge, switch, select,
* SAE and WEN lines; its LVS schematic. SAE is the macro's buffered SAE (SAEI there).
.subckt cavsel_core WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCB0 PCB1 S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3 S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAE WEN D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VPC VSS VSSA
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ L0_0 L0_1 L0_2 L0_3 L0_4 L0_5 L0_6 L0_7 L0_8 L0_9 L0_10 L0_11 L0_12 L0_13 L0_14 L0_15
+ L0B_0 L0B_1 L0B_2 L0B_3 L0B_4 L0B_5 L0B_6 L0B_7 L0B_8 L0B_9 L0B_10 L0B_11 L0B_12 L0B_13 L0B_14 L0B_15
+ L1_0 L1_1 L1_2 L1_3 L1_4 L1_5 L1_6 L1_7 L1_8 L1_9 L1_10 L1_11 L1_12 L1_13 L1_14 L1_15
+ L1B_0 L1B_1 L1B_2 L1B_3 L1B_4 L1B_5 L1B_6 L1B_7 L1B_8 L1B_9 L1B_10 L1B_11 L1B_12 L1B_13 L1B_14 L1B_15
+ VDD VSS VSSA cavsel_array
xb0 L0_0 L0_1 L0_2 L0_3 L0B_0 L0B_1 L0B_2 L0B_3 L1_0 L1_1 L1_2 L1_3 L1B_0 L1B_1 L1B_2 L1B_3 PCB0 PCB1
+ S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3 S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAE WEN D0 Q0 VDD VPC VSS cavsel_colslice
xb1 L0_4 L0_5 L0_6 L0_7 L0B_4 L0B_5 L0B_6 L0B_7 L1_4 L1_5 L1_6 L1_7 L1B_4 L1B_5 L1B_6 L1B_7 PCB0 PCB1
+ S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3 S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAE WEN D1 Q1 VDD VPC VSS cavsel_colslice
xb2 L0_8 L0_9 L0_10 L0_11 L0B_8 L0B_9 L0B_10 L0B_11 L1_8 L1_9 L1_10 L1_11 L1B_8 L1B_9 L1B_10 L1B_11 PCB0 PCB1
+ S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3 S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAE WEN D2 Q2 VDD VPC VSS cavsel_colslice
xb3 L0_12 L0_13 L0_14 L0_15 L0B_12 L0B_13 L0B_14 L0B_15 L1_12 L1_13 L1_14 L1_15 L1B_12 L1B_13 L1B_14 L1B_15 PCB0 PCB1
+ S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3 S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAE WEN D3 Q3 VDD VPC VSS cavsel_colslice
.ends cavsel_core
