.include "cavsel_rowdec.spice"

.subckt cavsel_macro VDD VPC VSS A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CE PCH WLE SAE WE RET Q0 Q1 Q2 Q3
* --- input buffers (true T, complement C)
xia0 A0 A0T A0C VDD VSS cavsel_inbuf
xia1 A1 A1T A1C VDD VSS cavsel_inbuf
xia2 A2 A2T A2C VDD VSS cavsel_inbuf
xia3 A3 A3T A3C VDD VSS cavsel_inbuf
xia4 A4 A4T A4C VDD VSS cavsel_inbuf
xia5 A5 A5T A5C VDD VSS cavsel_inbuf
xice CE CET CEC VDD VSS cavsel_inbuf
xipc PCH PCHT PCHB VDD VSS cavsel_inbuf
xiwl WLE WLET WLEB VDD VSS cavsel_inbuf
xiwe WE WET WEB VDD VSS cavsel_inbuf
xsae SAE SAEI VDD VSS cavsel_buf
* --- column selects CS_c = CE and (A1 A0 = c), with complements
xcs0 CET A1C A0C CS0 CSB0 VDD VSS cavsel_and3drv
xcs1 CET A1C A0T CS1 CSB1 VDD VSS cavsel_and3drv
xcs2 CET A1T A0C CS2 CSB2 VDD VSS cavsel_and3drv
xcs3 CET A1T A0T CS3 CSB3 VDD VSS cavsel_and3drv
* --- segment enables SEGEN_s = CE and (A5 = s)
xse0 CET A5C SEG0 SEGB0 VDD VSS cavsel_and2drv
xse1 CET A5T SEG1 SEGB1 VDD VSS cavsel_and2drv
* --- segment x column switch lines S_s_c = SEGEN_s and CS_c
xsw00 SEG0 CS0 S0_0 SB0_0 VDD VSS cavsel_and2drv
xsw01 SEG0 CS1 S0_1 SB0_1 VDD VSS cavsel_and2drv
xsw02 SEG0 CS2 S0_2 SB0_2 VDD VSS cavsel_and2drv
xsw03 SEG0 CS3 S0_3 SB0_3 VDD VSS cavsel_and2drv
xsw10 SEG1 CS0 S1_0 SB1_0 VDD VSS cavsel_and2drv
xsw11 SEG1 CS1 S1_1 SB1_1 VDD VSS cavsel_and2drv
xsw12 SEG1 CS2 S1_2 SB1_2 VDD VSS cavsel_and2drv
xsw13 SEG1 CS3 S1_3 SB1_3 VDD VSS cavsel_and2drv
* --- precharge control per segment, and the interlock fed by the far ends of the PCB lines: the
* wordline and write enables act only once the far end of the selected precharge line reads off, so a
* clock stopped anywhere in an access leaves either precharge on or the row open on driven lines, and
* the write driver never fights the precharge; precharge returns only after the write enable falls
xpc0 SEG0 PCHB WEN PCB0 VDD VSS cavsel_pcctl
xpc1 SEG1 PCHB WEN PCB1 VDD VSS cavsel_pcctl
* The interlock reads each PCB line at its far end, after the last column it drives; with no drawn
* layout the line has no resistance here, so the far end is the same node (its wire load is below).
xil WLEB WEB PCB0 PCB1 WLEN WEN VDD VSS cavsel_ilock
* --- row decoder and array
xrd A2T A3T A4T A5T WLEN CET WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS cavsel_rowdec
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ L0_0 L0_1 L0_2 L0_3 L0_4 L0_5 L0_6 L0_7 L0_8 L0_9 L0_10 L0_11 L0_12 L0_13 L0_14 L0_15
+ L0B_0 L0B_1 L0B_2 L0B_3 L0B_4 L0B_5 L0B_6 L0B_7 L0B_8 L0B_9 L0B_10 L0B_11 L0B_12 L0B_13 L0B_14 L0B_15
+ L1_0 L1_1 L1_2 L1_3 L1_4 L1_5 L1_6 L1_7 L1_8 L1_9 L1_10 L1_11 L1_12 L1_13 L1_14 L1_15
+ L1B_0 L1B_1 L1B_2 L1B_3 L1B_4 L1B_5 L1B_6 L1B_7 L1B_8 L1B_9 L1B_10 L1B_11 L1B_12 L1B_13 L1B_14 L1B_15
+ VDD VSS VSSA cavsel_array
* --- retention: the cells' sources on the array ground VSSA. RET low: the footer ties VSSA to VSS.
* RET high (the controller raises it only while idle): the footer opens, the cells' leakage charges
* VSSA until the clamp's two diode drops hold it, every access device's Vgs is then -VSSA and every
* off pull-down is body-biased; the periphery stays on VDD with every wordline low.
xret RET VSSA VDD VSS cavsel_retsw
xclamp VSSA VSS cavsel_retclamp
* --- four column slices, bit b on columns 4b..4b+3
xb0 L0_0 L0_1 L0_2 L0_3 L0B_0 L0B_1 L0B_2 L0B_3 L1_0 L1_1 L1_2 L1_3 L1B_0 L1B_1 L1B_2 L1B_3 PCB0 PCB1
+ S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3 S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAEI WEN D0 Q0 VDD VPC VSS cavsel_colslice
xb1 L0_4 L0_5 L0_6 L0_7 L0B_4 L0B_5 L0B_6 L0B_7 L1_4 L1_5 L1_6 L1_7 L1B_4 L1B_5 L1B_6 L1B_7 PCB0 PCB1
+ S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3 S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAEI WEN D1 Q1 VDD VPC VSS cavsel_colslice
xb2 L0_8 L0_9 L0_10 L0_11 L0B_8 L0B_9 L0B_10 L0B_11 L1_8 L1_9 L1_10 L1_11 L1B_8 L1B_9 L1B_10 L1B_11 PCB0 PCB1
+ S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3 S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAEI WEN D2 Q2 VDD VPC VSS cavsel_colslice
xb3 L0_12 L0_13 L0_14 L0_15 L0B_12 L0B_13 L0B_14 L0B_15 L1_12 L1_13 L1_14 L1_15 L1B_12 L1B_13 L1B_14 L1B_15 PCB0 PCB1
+ S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3 S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAEI WEN D3 Q3 VDD VPC VSS cavsel_colslice
* --- wire loads of the lines that cross the four slices: each is drawn edge to edge in the slice, so
* its 48 um across the four slices is in the extracted slices; only the 10 um from the slice band to
* the control block is estimated here (1.5 fF; it was 8.7 fF for 58 um, which counted the drawn
* 48 um twice). The short control nets: about 20 um, 3 fF
cw_pcb0 PCB0 VSS 1.5f
cw_pcb1 PCB1 VSS 1.5f
cw_s00 S0_0 VSS 1.5f
cw_s01 S0_1 VSS 1.5f
cw_s02 S0_2 VSS 1.5f
cw_s03 S0_3 VSS 1.5f
cw_s10 S1_0 VSS 1.5f
cw_s11 S1_1 VSS 1.5f
cw_s12 S1_2 VSS 1.5f
cw_s13 S1_3 VSS 1.5f
cw_sb00 SB0_0 VSS 1.5f
cw_sb01 SB0_1 VSS 1.5f
cw_sb02 SB0_2 VSS 1.5f
cw_sb03 SB0_3 VSS 1.5f
cw_sb10 SB1_0 VSS 1.5f
cw_sb11 SB1_1 VSS 1.5f
cw_sb12 SB1_2 VSS 1.5f
cw_sb13 SB1_3 VSS 1.5f
cw_cs0 CS0 VSS 1.5f
cw_cs1 CS1 VSS 1.5f
cw_cs2 CS2 VSS 1.5f
cw_cs3 CS3 VSS 1.5f
cw_csb0 CSB0 VSS 1.5f
cw_csb1 CSB1 VSS 1.5f
cw_csb2 CSB2 VSS 1.5f
cw_csb3 CSB3 VSS 1.5f
cw_sae SAEI VSS 1.5f
cw_wen WEN VSS 1.5f
cw_seg0 SEG0 VSS 3f
cw_seg1 SEG1 VSS 3f
cw_wlen WLEN VSS 3f
* RET pin to the switch's first stage: about 30 um
cw_ret RET VSS 4.5f
* the array ground's straps are drawn in the array (met3 along both outer edges and down its right
* side) and extracted with it; the run from the strap's foot to the footer, about 20 um, is an
* estimate here (the footer is not drawn): 3 fF
cw_vssa VSSA VSS 3f
cw_cet CET VSS 3f
cw_a4 A4T VSS 3f
cw_a5 A5T VSS 3f
* data pins to the slices and outputs from them: about 30 um
cw_d0 D0 VSS 4.5f
cw_d1 D1 VSS 4.5f
cw_d2 D2 VSS 4.5f
cw_d3 D3 VSS 4.5f
cw_q0 Q0 VSS 4.5f
cw_q1 Q1 VSS 4.5f
cw_q2 Q2 VSS 4.5f
cw_q3 Q3 VSS 4.5f
.ends cavsel_macro
