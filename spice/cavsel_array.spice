* Cells: the pull-down sources on VSSA, the array ground (the retention switch and clamp hold it), bodies on VSS.
* The LVS schematic of the drawn array (layout/cavsel_array.tcl): its extracted netlist is flat, so a
* cell's node xs0/xr3/xc5/q is xs0_xr3_xc5_q there.
* One row: a wordline across 16 cells.
.subckt cavsel_arow WL BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS VSSA
xc0 BL0 BLB0 WL VDD VSS VSSA cavsel_bitcell
xc1 BL1 BLB1 WL VDD VSS VSSA cavsel_bitcell
xc2 BL2 BLB2 WL VDD VSS VSSA cavsel_bitcell
xc3 BL3 BLB3 WL VDD VSS VSSA cavsel_bitcell
xc4 BL4 BLB4 WL VDD VSS VSSA cavsel_bitcell
xc5 BL5 BLB5 WL VDD VSS VSSA cavsel_bitcell
xc6 BL6 BLB6 WL VDD VSS VSSA cavsel_bitcell
xc7 BL7 BLB7 WL VDD VSS VSSA cavsel_bitcell
xc8 BL8 BLB8 WL VDD VSS VSSA cavsel_bitcell
xc9 BL9 BLB9 WL VDD VSS VSSA cavsel_bitcell
xc10 BL10 BLB10 WL VDD VSS VSSA cavsel_bitcell
xc11 BL11 BLB11 WL VDD VSS VSSA cavsel_bitcell
xc12 BL12 BLB12 WL VDD VSS VSSA cavsel_bitcell
xc13 BL13 BLB13 WL VDD VSS VSSA cavsel_bitcell
xc14 BL14 BLB14 WL VDD VSS VSSA cavsel_bitcell
xc15 BL15 BLB15 WL VDD VSS VSSA cavsel_bitcell
.ends cavsel_arow

* One segment: 8 rows on shared local bitlines.
.subckt cavsel_aseg WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS VSSA
xr0 WL0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS VSSA cavsel_arow
xr1 WL1 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS VSSA cavsel_arow
xr2 WL2 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS VSSA cavsel_arow
xr3 WL3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS VSSA cavsel_arow
xr4 WL4 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS VSSA cavsel_arow
xr5 WL5 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS VSSA cavsel_arow
xr6 WL6 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS VSSA cavsel_arow
xr7 WL7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS VSSA cavsel_arow
.ends cavsel_aseg

* The array: segment 0 (rows 0..7, local lines L0_*) and segment 1 (rows 8..15, local lines L1_*).
.subckt cavsel_array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ L0_0 L0_1 L0_2 L0_3 L0_4 L0_5 L0_6 L0_7 L0_8 L0_9 L0_10 L0_11 L0_12 L0_13 L0_14 L0_15
+ L0B_0 L0B_1 L0B_2 L0B_3 L0B_4 L0B_5 L0B_6 L0B_7 L0B_8 L0B_9 L0B_10 L0B_11 L0B_12 L0B_13 L0B_14 L0B_15
+ L1_0 L1_1 L1_2 L1_3 L1_4 L1_5 L1_6 L1_7 L1_8 L1_9 L1_10 L1_11 L1_12 L1_13 L1_14 L1_15
+ L1B_0 L1B_1 L1B_2 L1B_3 L1B_4 L1B_5 L1B_6 L1B_7 L1B_8 L1B_9 L1B_10 L1B_11 L1B_12 L1B_13 L1B_14 L1B_15 VDD VSS VSSA
xs0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ L0_0 L0_1 L0_2 L0_3 L0_4 L0_5 L0_6 L0_7 L0_8 L0_9 L0_10 L0_11 L0_12 L0_13 L0_14 L0_15
+ L0B_0 L0B_1 L0B_2 L0B_3 L0B_4 L0B_5 L0B_6 L0B_7 L0B_8 L0B_9 L0B_10 L0B_11 L0B_12 L0B_13 L0B_14 L0B_15 VDD VSS VSSA cavsel_aseg
xs1 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ L1_0 L1_1 L1_2 L1_3 L1_4 L1_5 L1_6 L1_7 L1_8 L1_9 L1_10 L1_11 L1_12 L1_13 L1_14 L1_15
+ L1B_0 L1B_1 L1B_2 L1B_3 L1B_4 L1B_5 L1B_6 L1B_7 L1B_8 L1B_9 L1B_10 L1B_11 L1B_12 L1B_13 L1B_14 L1B_15 VDD VSS VSSA cavsel_aseg
.ends cavsel_array
