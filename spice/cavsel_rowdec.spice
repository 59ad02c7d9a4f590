.subckt cavsel_rowdec A2 A3 A4 A5 WLEN CE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 VDD VSS
* predecoder A is enabled by the interlocked wordline enable and B by CE, so at rest every line of
* both is high and no wordline can rise from either side
xpa A3 A2 WLEN PA0 PA1 PA2 PA3 VDD VSS cavsel_predec
xpb A5 A4 CE PB0 PB1 PB2 PB3 VDD VSS cavsel_predec
* wordline driver r: PA line r mod 4, PB line r div 4
xw0 PA0 PB0 WL0 VDD VSS cavsel_wldrv
xw1 PA1 PB0 WL1 VDD VSS cavsel_wldrv
xw2 PA2 PB0 WL2 VDD VSS cavsel_wldrv
xw3 PA3 PB0 WL3 VDD VSS cavsel_wldrv
xw4 PA0 PB1 WL4 VDD VSS cavsel_wldrv
xw5 PA1 PB1 WL5 VDD VSS cavsel_wldrv
xw6 PA2 PB1 WL6 VDD VSS cavsel_wldrv
xw7 PA3 PB1 WL7 VDD VSS cavsel_wldrv
xw8 PA0 PB2 WL8 VDD VSS cavsel_wldrv
xw9 PA1 PB2 WL9 VDD VSS cavsel_wldrv
xw10 PA2 PB2 WL10 VDD VSS cavsel_wldrv
xw11 PA3 PB2 WL11 VDD VSS cavsel_wldrv
xw12 PA0 PB3 WL12 VDD VSS cavsel_wldrv
xw13 PA1 PB3 WL13 VDD VSS cavsel_wldrv
xw14 PA2 PB3 WL14 VDD VSS cavsel_wldrv
xw15 PA3 PB3 WL15 VDD VSS cavsel_wldrv
* predecode lines run the decoder's height: 16 rows x 3.5 um plus the 40 um slice band = 96 um
cw_pa0 PA0 VSS 14.4f
cw_pa1 PA1 VSS 14.4f
cw_pa2 PA2 VSS 14.4f
cw_pa3 PA3 VSS 14.4f
cw_pb0 PB0 VSS 14.4f
cw_pb1 PB1 VSS 14.4f
cw_pb2 PB2 VSS 14.4f
cw_pb3 PB3 VSS 14.4f
.ends cavsel_rowdec
