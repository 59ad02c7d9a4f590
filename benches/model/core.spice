* CAVSEL model bench: the block-run composition (bench side, not IP). It is the macro cut down
* to one column slice, with every block on a supply of its own, so that one transient gives each
* block's supply charge in its real surroundings:
*   VDDC  control: input buffers, column and segment selects, switch-line drivers, precharge
*         control, interlock, SAE buffer, with the macro's wire loads on their lines
*   VDDR  row decoder, driving the 16 wordlines (the addressed one carries a whole row of cells)
*   VDDS  the column slice's VDD (sense amplifier, output latch, write driver) and
*   VPCS  its precharge rail (local, global and data lines), the extracted slice as the macro has it
*   VDDA  the slice's 64 cells (4 columns x 16 rows, extracted)
*   VDDX, VPCX  the other 12 cells of the addressed row 5 and their lines (not counted: in the
*         macro those are the other slices' columns, counted through E_local)
* The three other slices of the macro are there as the control lines' load only (xd1..xd3, no
* cells, on supplies not counted), so the control term and the slice's edges are the macro's.
* Macro pins enter through kit buf_2 cells on VBUF (as in the transistor benches), from the deck's
* sources on nodes P_*; the slice is bit 1 of the macro
* (columns 4..7), so its cells start as the macro's bit-1 cells do (tests/cases/model_ic.spice).
* Lone cells: xlc1 with its wordline high gives the cell read current into a line at VPC, xlc2 the
* same with its wordline at half supply (VWLH), xlc0 with its wordline low the cell's whole leakage;
* each on supplies of its own (VDDL, lines VLB*).

* --- macro pins through kit buffers (A VGND VNB VPB VPWR X)
xba0 P_A0 0 0 VBUF VBUF A0 sky130_fd_sc_hd__buf_2
xba1 P_A1 0 0 VBUF VBUF A1 sky130_fd_sc_hd__buf_2
xba2 P_A2 0 0 VBUF VBUF A2 sky130_fd_sc_hd__buf_2
xba3 P_A3 0 0 VBUF VBUF A3 sky130_fd_sc_hd__buf_2
xba4 P_A4 0 0 VBUF VBUF A4 sky130_fd_sc_hd__buf_2
xba5 P_A5 0 0 VBUF VBUF A5 sky130_fd_sc_hd__buf_2
xbce P_CE 0 0 VBUF VBUF CE sky130_fd_sc_hd__buf_2
xbpc P_PCH 0 0 VBUF VBUF PCH sky130_fd_sc_hd__buf_2
xbwl P_WLE 0 0 VBUF VBUF WLE sky130_fd_sc_hd__buf_2
xbsa P_SAE 0 0 VBUF VBUF SAE sky130_fd_sc_hd__buf_2
xbwe P_WE 0 0 VBUF VBUF WE sky130_fd_sc_hd__buf_2
xbd P_D 0 0 VBUF VBUF D sky130_fd_sc_hd__buf_2

* --- control (as in spice/cavsel_macro.spice), on VDDC
xia0 A0 A0T A0C VDDC 0 cavsel_inbuf
xia1 A1 A1T A1C VDDC 0 cavsel_inbuf
xia2 A2 A2T A2C VDDC 0 cavsel_inbuf
xia3 A3 A3T A3C VDDC 0 cavsel_inbuf
xia4 A4 A4T A4C VDDC 0 cavsel_inbuf
xia5 A5 A5T A5C VDDC 0 cavsel_inbuf
xice CE CET CEC VDDC 0 cavsel_inbuf
xipc PCH PCHT PCHB VDDC 0 cavsel_inbuf
xiwl WLE WLET WLEB VDDC 0 cavsel_inbuf
xiwe WE WET WEB VDDC 0 cavsel_inbuf
xsae SAE SAEI VDDC 0 cavsel_buf
xcs0 CET A1C A0C CS0 CSB0 VDDC 0 cavsel_and3drv
xcs1 CET A1C A0T CS1 CSB1 VDDC 0 cavsel_and3drv
xcs2 CET A1T A0C CS2 CSB2 VDDC 0 cavsel_and3drv
xcs3 CET A1T A0T CS3 CSB3 VDDC 0 cavsel_and3drv
xse0 CET A5C SEG0 SEGB0 VDDC 0 cavsel_and2drv
xse1 CET A5T SEG1 SEGB1 VDDC 0 cavsel_and2drv
xsw00 SEG0 CS0 S0_0 SB0_0 VDDC 0 cavsel_and2drv
xsw01 SEG0 CS1 S0_1 SB0_1 VDDC 0 cavsel_and2drv
xsw02 SEG0 CS2 S0_2 SB0_2 VDDC 0 cavsel_and2drv
xsw03 SEG0 CS3 S0_3 SB0_3 VDDC 0 cavsel_and2drv
xsw10 SEG1 CS0 S1_0 SB1_0 VDDC 0 cavsel_and2drv
xsw11 SEG1 CS1 S1_1 SB1_1 VDDC 0 cavsel_and2drv
xsw12 SEG1 CS2 S1_2 SB1_2 VDDC 0 cavsel_and2drv
xsw13 SEG1 CS3 S1_3 SB1_3 VDDC 0 cavsel_and2drv
xpc0 SEG0 PCHB WEN PCB0 VDDC 0 cavsel_pcctl
xpc1 SEG1 PCHB WEN PCB1 VDDC 0 cavsel_pcctl
xil WLEB WEB PCB0 PCB1 WLEN WEN VDDC 0 cavsel_ilock
* the macro's wire loads (as spice/cavsel_macro.spice): 1.5 fF from the slice band to the control
* block on the lines that cross the four slices (drawn in the slices), and the short control nets
cw_pcb0 PCB0 0 1.5f
cw_pcb1 PCB1 0 1.5f
cw_s00 S0_0 0 1.5f
cw_s01 S0_1 0 1.5f
cw_s02 S0_2 0 1.5f
cw_s03 S0_3 0 1.5f
cw_s10 S1_0 0 1.5f
cw_s11 S1_1 0 1.5f
cw_s12 S1_2 0 1.5f
cw_s13 S1_3 0 1.5f
cw_sb00 SB0_0 0 1.5f
cw_sb01 SB0_1 0 1.5f
cw_sb02 SB0_2 0 1.5f
cw_sb03 SB0_3 0 1.5f
cw_sb10 SB1_0 0 1.5f
cw_sb11 SB1_1 0 1.5f
cw_sb12 SB1_2 0 1.5f
cw_sb13 SB1_3 0 1.5f
cw_cs0 CS0 0 1.5f
cw_cs1 CS1 0 1.5f
cw_cs2 CS2 0 1.5f
cw_cs3 CS3 0 1.5f
cw_csb0 CSB0 0 1.5f
cw_csb1 CSB1 0 1.5f
cw_csb2 CSB2 0 1.5f
cw_csb3 CSB3 0 1.5f
cw_sae SAEI 0 1.5f
cw_wen WEN 0 1.5f
cw_seg0 SEG0 0 3f
cw_seg1 SEG1 0 3f
cw_wlen WLEN 0 3f
cw_cet CET 0 3f
cw_a4 A4T 0 3f
cw_a5 A5T 0 3f
cw_d D 0 4.5f
cw_q Q 0 4.5f

* --- row decoder on VDDR
xrd A2T A3T A4T A5T WLEN CET WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDR 0 cavsel_rowdec

* --- the column slice (extracted) and its cells
xsl L0_0 L0_1 L0_2 L0_3 L0B_0 L0B_1 L0B_2 L0B_3 L1_0 L1_1 L1_2 L1_3 L1B_0 L1B_1 L1B_2 L1B_3
+ PCB0 PCB1 S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3
+ S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAEI WEN D Q VDDS VPCS 0 cavsel_colslice
* --- the three other slices as the control lines' load: extracted slices with their line pins on a
* source at the precharge level (no cells), on supplies of their own (VDDD, VPCD: not counted), so
* each control line carries the four slices' gates and has the macro's edge
xd1 VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD
+ PCB0 PCB1 S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3 S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAEI WEN D QD1 VDDD VPCD 0 cavsel_colslice
xd2 VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD
+ PCB0 PCB1 S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3 S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAEI WEN D QD2 VDDD VPCD 0 cavsel_colslice
xd3 VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD VPCD
+ PCB0 PCB1 S0_0 S0_1 S0_2 S0_3 SB0_0 SB0_1 SB0_2 SB0_3 S1_0 S1_1 S1_2 S1_3 SB1_0 SB1_1 SB1_2 SB1_3
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 SAEI WEN D QD3 VDDD VPCD 0 cavsel_colslice
cqd1 QD1 0 24.5f
cqd2 QD2 0 24.5f
cqd3 QD3 0 24.5f
* Q's load outside the macro, as in the transistor benches: a kit inverter input and 20 fF
xlq Q 0 0 VBUF VBUF NQ sky130_fd_sc_hd__inv_1
cq Q 0 20f

.subckt cavsel_mrow4 WL BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDD
xc0 BL0 BLB0 WL VDD 0 0 cavsel_bitcell
xc1 BL1 BLB1 WL VDD 0 0 cavsel_bitcell
xc2 BL2 BLB2 WL VDD 0 0 cavsel_bitcell
xc3 BL3 BLB3 WL VDD 0 0 cavsel_bitcell
.ends cavsel_mrow4
* segment 0: rows 0..7 on L0_*, segment 1: rows 8..15 on L1_*
xr0 WL0 L0_0 L0_1 L0_2 L0_3 L0B_0 L0B_1 L0B_2 L0B_3 VDDA cavsel_mrow4
xr1 WL1 L0_0 L0_1 L0_2 L0_3 L0B_0 L0B_1 L0B_2 L0B_3 VDDA cavsel_mrow4
xr2 WL2 L0_0 L0_1 L0_2 L0_3 L0B_0 L0B_1 L0B_2 L0B_3 VDDA cavsel_mrow4
xr3 WL3 L0_0 L0_1 L0_2 L0_3 L0B_0 L0B_1 L0B_2 L0B_3 VDDA cavsel_mrow4
xr4 WL4 L0_0 L0_1 L0_2 L0_3 L0B_0 L0B_1 L0B_2 L0B_3 VDDA cavsel_mrow4
xr5 WL5 L0_0 L0_1 L0_2 L0_3 L0B_0 L0B_1 L0B_2 L0B_3 VDDA cavsel_mrow4
xr6 WL6 L0_0 L0_1 L0_2 L0_3 L0B_0 L0B_1 L0B_2 L0B_3 VDDA cavsel_mrow4
xr7 WL7 L0_0 L0_1 L0_2 L0_3 L0B_0 L0B_1 L0B_2 L0B_3 VDDA cavsel_mrow4
xr8 WL8 L1_0 L1_1 L1_2 L1_3 L1B_0 L1B_1 L1B_2 L1B_3 VDDA cavsel_mrow4
xr9 WL9 L1_0 L1_1 L1_2 L1_3 L1B_0 L1B_1 L1B_2 L1B_3 VDDA cavsel_mrow4
xr10 WL10 L1_0 L1_1 L1_2 L1_3 L1B_0 L1B_1 L1B_2 L1B_3 VDDA cavsel_mrow4
xr11 WL11 L1_0 L1_1 L1_2 L1_3 L1B_0 L1B_1 L1B_2 L1B_3 VDDA cavsel_mrow4
xr12 WL12 L1_0 L1_1 L1_2 L1_3 L1B_0 L1B_1 L1B_2 L1B_3 VDDA cavsel_mrow4
xr13 WL13 L1_0 L1_1 L1_2 L1_3 L1B_0 L1B_1 L1B_2 L1B_3 VDDA cavsel_mrow4
xr14 WL14 L1_0 L1_1 L1_2 L1_3 L1B_0 L1B_1 L1B_2 L1B_3 VDDA cavsel_mrow4
xr15 WL15 L1_0 L1_1 L1_2 L1_3 L1B_0 L1B_1 L1B_2 L1B_3 VDDA cavsel_mrow4
* the other 12 cells of row 5, on lines held at the precharge level
xx0 WL5 VPCX VPCX VPCX VPCX VPCX VPCX VPCX VPCX VDDX cavsel_mrow4
xx1 WL5 VPCX VPCX VPCX VPCX VPCX VPCX VPCX VPCX VDDX cavsel_mrow4
xx2 WL5 VPCX VPCX VPCX VPCX VPCX VPCX VPCX VPCX VDDX cavsel_mrow4

* --- lone cells: read current (wordline high, and at half supply) and whole leakage (wordline low)
xlc1 VLB1 VLBB1 VDDL VDDL 0 0 cavsel_bitcell
xlc2 VLB2 VLB2 VWLH VDDL 0 0 cavsel_bitcell
xlc0 VLB0 VLBB0 0 VDDL0 0 0 cavsel_bitcell
