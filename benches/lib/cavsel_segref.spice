.subckt cavsel_segref VDD VPC VSS A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CE PCH WLE SAE WE RET Q0 Q1 Q2 Q3
* Bench-side reference of the segment-saving row. Not IP, never in the product.
* The macro composition with its segmentation defeated: every segment switch is closed for good (S at
* VDD, SB at VSS) and both segments' precharge is released together by PCH, so that a read discharges
* one line of every local pair in both segments (32), every global line (16) and the selected data
* lines (4), and the precharge rail VPC restores them all. The
* segment bench checks the swing of both segments' lines in the selected columns. Everything else is
* the product's: the same leaf cells, the same array, row decoder and column slices, the same wire loads.
* Changes from the macro composition, and nothing more:
*  - the segment enables and the eight segment x column switch drivers are left out: their S and SB
*    lines are the rails here, so their wire loads are left out too;
*  - both precharge controls take CE (CET) as their segment enable, so both PCB lines fall together
*    when CE is high and PCH low, and the interlock still reads both far ends.
* Ports and pin order: those of cavsel_macro, so a bench drives both the same way.
* The deck includes the macro composition first: it defines cavsel_rowdec, which this file uses;
* cavsel_array and cavsel_colslice are the drawn blocks, which the sign-off supplies as extracted to
* the product and the reference alike.
* --- input buffers (true T, complement C), as in the macro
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
* --- column selects CS_c = CE and (A1 A0 = c), as in the macro: the mux still picks one column a bit
xcs0 CET A1C A0C CS0 CSB0 VDD VSS cavsel_and3drv
xcs1 CET A1C A0T CS1 CSB1 VDD VSS cavsel_and3drv
xcs2 CET A1T A0C CS2 CSB2 VDD VSS cavsel_and3drv
xcs3 CET A1T A0T CS3 CSB3 VDD VSS cavsel_and3drv
* --- precharge control: both segments enabled by CE alone, so one PCH releases both
xpc0 CET PCHB WEN PCB0 VDD VSS cavsel_pcctl
xpc1 CET PCHB WEN PCB1 VDD VSS cavsel_pcctl
* the interlock, as in the macro: wordline and write enable once a PCB far end reads off
xil WLEB WEB PCB0 PCB1 WLEN WEN VDD VSS cavsel_ilock
* --- row decoder and array, as in the macro
xrd A2T A3T A4T A5T WLEN CET WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS cavsel_rowdec
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ L0_0 L0_1 L0_2 L0_3 L0_4 L0_5 L0_6 L0_7 L0_8 L0_9 L0_10 L0_11 L0_12 L0_13 L0_14 L0_15
+ L0B_0 L0B_1 L0B_2 L0B_3 L0B_4 L0B_5 L0B_6 L0B_7 L0B_8 L0B_9 L0B_10 L0B_11 L0B_12 L0B_13 L0B_14 L0B_15
+ L1_0 L1_1 L1_2 L1_3 L1_4 L1_5 L1_6 L1_7 L1_8 L1_9 L1_10 L1_11 L1_12 L1_13 L1_14 L1_15
+ L1B_0 L1B_1 L1B_2 L1B_3 L1B_4 L1B_5 L1B_6 L1B_7 L1B_8 L1B_9 L1B_10 L1B_11 L1B_12 L1B_13 L1B_14 L1B_15
+ VDD VSS VSSA cavsel_array
* retention switch and clamp, as in the macro
xret RET VSSA VDD VSS cavsel_retsw
xclamp VSSA VSS cavsel_retclamp
* --- four column slices, bit b on columns 4b..4b+3; all sixteen S inputs at VDD, all SB at VSS:
* every local line of both segments stays joined to its global line
xb0 L0_0 L0_1 L0_2 L0_3 L0B_0 L0B_1 L0B_2 L0B_3 L1_0 L1_1 L1_2 L1_3 L1B_0 L1B_1 L1B_2 L1B_3 PCB0 PCB1
+ VDD VDD VDD VDD VSS VSS VSS VSS VDD VDD VDD VDD VSS VSS VSS VSS
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAEI WEN D0 Q0 VDD VPC VSS cavsel_colslice
xb1 L0_4 L0_5 L0_6 L0_7 L0B_4 L0B_5 L0B_6 L0B_7 L1_4 L1_5 L1_6 L1_7 L1B_4 L1B_5 L1B_6 L1B_7 PCB0 PCB1
+ VDD VDD VDD VDD VSS VSS VSS VSS VDD VDD VDD VDD VSS VSS VSS VSS
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAEI WEN D1 Q1 VDD VPC VSS cavsel_colslice
xb2 L0_8 L0_9 L0_10 L0_11 L0B_8 L0B_9 L0B_10 L0B_11 L1_8 L1_9 L1_10 L1_11 L1B_8 L1B_9 L1B_10 L1B_11 PCB0 PCB1
+ VDD VDD VDD VDD VSS VSS VSS VSS VDD VDD VDD VDD VSS VSS VSS VSS
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAEI WEN D2 Q2 VDD VPC VSS cavsel_colslice
xb3 L0_12 L0_13 L0_14 L0_15 L0B_12 L0B_13 L0B_14 L0B_15 L1_12 L1_13 L1_14 L1_15 L1B_12 L1B_13 L1B_14 L1B_15 PCB0 PCB1
+ VDD VDD VDD VDD VSS VSS VSS VSS VDD VDD VDD VDD VSS VSS VSS VSS
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAEI WEN D3 Q3 VDD VPC VSS cavsel_colslice
* --- wire loads, as in the macro, less the S, SB and segment-enable lines that are left out
cw_pcb0 PCB0 VSS 1.5f
cw_pcb1 PCB1 VSS 1.5f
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
cw_wlen WLEN VSS 3f
cw_ret RET VSS 4.5f
* the array ground's straps, as in the macro
cw_vssa VSSA VSS 3f
cw_cet CET VSS 3f
cw_a4 A4T VSS 3f
cw_a5 A5T VSS 3f
cw_d0 D0 VSS 4.5f
cw_d1 D1 VSS 4.5f
cw_d2 D2 VSS 4.5f
cw_d3 D3 VSS 4.5f
cw_q0 Q0 VSS 4.5f
cw_q1 Q1 VSS 4.5f
cw_q2 Q2 VSS 4.5f
cw_q3 Q3 VSS 4.5f
.ends cavsel_segref
