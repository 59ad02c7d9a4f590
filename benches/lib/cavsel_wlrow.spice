* One row of 16 drawn cells on one wordline (bench side, not IP): the row decoder bench's load for
* each wordline. The same row as the array's cavsel_arow, kept here because the macro's benches take
* the array extracted as a whole (its composition is then the array's LVS schematic, not a deck's).
.subckt cavsel_wlrow WL BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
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
.ends cavsel_wlrow
