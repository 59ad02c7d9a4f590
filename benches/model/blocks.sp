CAVSEL model bench: block runs of one read, write, read, read sequence, then the address and CE events
.include $ROOT/spice/cavsel_rowdec.spice
.include $ROOT/benches/model/core.spice
.include $ROOT/tests/cases/model_ic.spice
.include $ROOT/tests/cases/model_ic_b.spice

* KLU: the sparse default is slower on the slices
.options klu

* --- supplies, one a block (names as in core.spice); B* belong to the half-select slice below
vddc VDDC 0 {vdd}
vddr VDDR 0 {vdd}
vdds VDDS 0 {vdd}
vpcs VPCS 0 {vdd}
vdda VDDA 0 {vdd}
vddx VDDX 0 {vdd}
vpcx VPCX 0 {vdd}
vbuf VBUF 0 {vdd}
vddd VDDD 0 {vdd}
vpcd VPCD 0 {vdd}
vddl VDDL 0 {vdd}
vlb1 VLB1 0 {vdd}
vlbb1 VLBB1 0 {vdd}
vlb2 VLB2 0 {vdd}
vwlh VWLH 0 {vdd/2}
vddl0 VDDL0 0 {vdd}
vlb0 VLB0 0 {vdd}
vlbb0 VLBB0 0 {vdd}
vddb VDDB 0 {vdd}
vpcb VPCB 0 {vdd}
vddab VDDAB 0 {vdd}

* --- the access sequence, as the controller drives the macro pins (clock rising at 20 + 25 k ns;
* four back-to-back accesses from C0 = 20, 120, 220, 320 ns: read, write, read, read of address 21,
* row 5, mux position 1; this slice is bit 1, which holds 1, is written 0 and read twice)
* address 21 = 010101 from the start, D (bit 1 of the written word 5 and of the reads' zero data) 0.
* Then, at rest (PCH high, WLE, SAE, WE low), the events the worst access adds to the cheapest, each
* alone in a window of its own (benches/model.py):
*   420 ns      CE falls (window 420..428)
*   428         every address bit, 21 to 42, and D, 0 to 1, at once (D's charge is the slice's VDDS,
*               the address's the control's and the row decoder's: window 428..431)
*   431..446    with CE low, A0..A5 back one at a time every 3 ns, 42 to 21 (the way the worst
*               accesses change them), and D back to 0 with A0 (windows of 3 ns)
*   449         CE rises (window 449..457)
*   457, 463, 469   with CE high, A0 (the mux position: a column select and a switch line change
*               places), A4 (a row predecode line changes places) and A5 (the segment: its enable,
*               a switch line and a row predecode line change places), as in a back-to-back access to
*               another address (windows of 6 ns: the select lines take some 3 ns at ss)
vpa0 P_A0 0 pwl(0 {vdd} 428n {vdd} 428.1n 0 431n 0 431.1n {vdd} 457n {vdd} 457.1n 0)
vpa1 P_A1 0 pwl(0 0 428n 0 428.1n {vdd} 434n {vdd} 434.1n 0)
vpa2 P_A2 0 pwl(0 {vdd} 428n {vdd} 428.1n 0 437n 0 437.1n {vdd})
vpa3 P_A3 0 pwl(0 0 428n 0 428.1n {vdd} 440n {vdd} 440.1n 0)
vpa4 P_A4 0 pwl(0 {vdd} 428n {vdd} 428.1n 0 443n 0 443.1n {vdd} 463n {vdd} 463.1n 0)
vpa5 P_A5 0 pwl(0 0 428n 0 428.1n {vdd} 446n {vdd} 446.1n 0 469n 0 469.1n {vdd})
vpd P_D 0 pwl(0 0 428n 0 428.1n {vdd} 431n {vdd} 431.1n 0)
vpce P_CE 0 pwl(0 0 20n 0 20.1n {vdd} 420n {vdd} 420.1n 0 449n 0 449.1n {vdd})
* PCH falls at C1 fall (C0 + 37.5 ns) and rises at C3 fall (C0 + 87.5 ns)
vppc P_PCH 0 pwl(0 {vdd} 57.5n {vdd} 57.6n 0 107.5n 0 107.6n {vdd}
+ 157.5n {vdd} 157.6n 0 207.5n 0 207.6n {vdd} 257.5n {vdd} 257.6n 0 307.5n 0 307.6n {vdd}
+ 357.5n {vdd} 357.6n 0 407.5n 0 407.6n {vdd})
* WLE rises with PCH's fall and falls at C2 fall (C0 + 62.5 ns)
vpwl P_WLE 0 pwl(0 0 57.5n 0 57.6n {vdd} 82.5n {vdd} 82.6n 0
+ 157.5n 0 157.6n {vdd} 182.5n {vdd} 182.6n 0 257.5n 0 257.6n {vdd} 282.5n {vdd} 282.6n 0
+ 357.5n 0 357.6n {vdd} 382.5n {vdd} 382.6n 0)
* SAE from C2 rise to C3 rise in the reads (C0 + 50 ns to C0 + 75 ns)
vpsa P_SAE 0 pwl(0 0 70n 0 70.1n {vdd} 95n {vdd} 95.1n 0
+ 270n 0 270.1n {vdd} 295n {vdd} 295.1n 0 370n 0 370.1n {vdd} 395n {vdd} 395.1n 0)
* WE from C1 rise to C3 rise in the write (C0 + 25 ns to C0 + 75 ns)
vpwe P_WE 0 pwl(0 0 145n 0 145.1n {vdd} 195n {vdd} 195.1n 0)

* --- half-select slice B (extracted, 64 cells): its precharge released and its row 5 raised in the
* third access as the product's do (column selects and switches open), for E_local. In the fourth,
* its column 1 joined to its global and data lines: first, with the row closed, 100 uA drawn from
* the local line for 0.15 ns (C_line is the charge over the joined lines' fall once settled); then,
* after a restore, row 5 raised in 50 ps, so the cell's own current develops the lines (t_B, the
* step to 120 mV between the data lines). Its control pins are driven from ideal
* sources here (their charge is the control term's, taken on slice A).
xsb LB0_0 LB0_1 LB0_2 LB0_3 LBB0_0 LBB0_1 LBB0_2 LBB0_3 LB1_0 LB1_1 LB1_2 LB1_3 LBB1_0 LBB1_1 LBB1_2 LBB1_3
+ BPCB0 0 0 BS01 0 0 VHB BSB01 VHB VHB 0 0 0 0 VHB VHB VHB VHB
+ 0 BCS1 0 0 VHB BCSB1 VHB VHB 0 0 0 BQ VDDB VPCB 0 cavsel_colslice
vhb VHB 0 {vdd}
cbq BQ 0 4.5f
.ic v(xsb.xdo_qbi)={vdd}
* PCB is active low: 0 precharges, vdd releases
vbpc BPCB0 0 pwl(0 0 258n 0 258.2n {vdd} 308n {vdd} 308.2n 0
+ 340n 0 340.2n {vdd} 355n {vdd} 355.2n 0 365n 0 365.2n {vdd} 375n {vdd} 375.2n 0)
vbwl WLB5 0 pwl(0 0 258.5n 0 259n {vdd} 283n {vdd} 283.5n 0 370n 0 370.05n {vdd} 372n {vdd} 372.05n 0)
vbs BS01 0 pwl(0 0 330n 0 330.2n {vdd} 385n {vdd} 385.2n 0)
vbsb BSB01 0 pwl(0 {vdd} 330n {vdd} 330.2n 0 385n 0 385.2n {vdd})
vbcs BCS1 0 pwl(0 0 330n 0 330.2n {vdd} 385n {vdd} 385.2n 0)
vbcsb BCSB1 0 pwl(0 {vdd} 330n {vdd} 330.2n 0 385n 0 385.2n {vdd})
iline LB0_1 0 pwl(0 0 341n 0 341.02n 100u 341.15n 100u 341.17n 0)
xbr0 0 LB0_0 LB0_1 LB0_2 LB0_3 LBB0_0 LBB0_1 LBB0_2 LBB0_3 VDDAB cavsel_mrow4
xbr1 0 LB0_0 LB0_1 LB0_2 LB0_3 LBB0_0 LBB0_1 LBB0_2 LBB0_3 VDDAB cavsel_mrow4
xbr2 0 LB0_0 LB0_1 LB0_2 LB0_3 LBB0_0 LBB0_1 LBB0_2 LBB0_3 VDDAB cavsel_mrow4
xbr3 0 LB0_0 LB0_1 LB0_2 LB0_3 LBB0_0 LBB0_1 LBB0_2 LBB0_3 VDDAB cavsel_mrow4
xbr4 0 LB0_0 LB0_1 LB0_2 LB0_3 LBB0_0 LBB0_1 LBB0_2 LBB0_3 VDDAB cavsel_mrow4
xbr5 WLB5 LB0_0 LB0_1 LB0_2 LB0_3 LBB0_0 LBB0_1 LBB0_2 LBB0_3 VDDAB cavsel_mrow4
xbr6 0 LB0_0 LB0_1 LB0_2 LB0_3 LBB0_0 LBB0_1 LBB0_2 LBB0_3 VDDAB cavsel_mrow4
xbr7 0 LB0_0 LB0_1 LB0_2 LB0_3 LBB0_0 LBB0_1 LBB0_2 LBB0_3 VDDAB cavsel_mrow4
xbr8 0 LB1_0 LB1_1 LB1_2 LB1_3 LBB1_0 LBB1_1 LBB1_2 LBB1_3 VDDAB cavsel_mrow4
xbr9 0 LB1_0 LB1_1 LB1_2 LB1_3 LBB1_0 LBB1_1 LBB1_2 LBB1_3 VDDAB cavsel_mrow4
xbr10 0 LB1_0 LB1_1 LB1_2 LB1_3 LBB1_0 LBB1_1 LBB1_2 LBB1_3 VDDAB cavsel_mrow4
xbr11 0 LB1_0 LB1_1 LB1_2 LB1_3 LBB1_0 LBB1_1 LBB1_2 LBB1_3 VDDAB cavsel_mrow4
xbr12 0 LB1_0 LB1_1 LB1_2 LB1_3 LBB1_0 LBB1_1 LBB1_2 LBB1_3 VDDAB cavsel_mrow4
xbr13 0 LB1_0 LB1_1 LB1_2 LB1_3 LBB1_0 LBB1_1 LBB1_2 LBB1_3 VDDAB cavsel_mrow4
xbr14 0 LB1_0 LB1_1 LB1_2 LB1_3 LBB1_0 LBB1_1 LBB1_2 LBB1_3 VDDAB cavsel_mrow4
xbr15 0 LB1_0 LB1_1 LB1_2 LB1_3 LBB1_0 LBB1_1 LBB1_2 LBB1_3 VDDAB cavsel_mrow4

* How the figures are taken (benches/model.py): each block's supply charge over each access
* window (C0 to C0 + 100 ns) and each event's window less its charge at rest over a window as long
* (the mean current over 2..18 ns, before the first access); B's joined lines under the 100 uA pulse
* and under its own cell; the wordline's rise; the lone cells' read currents.
.control
save v(P_PCH) v(PCH) v(Q) v(WL5) v(xsl.dl) v(xsl.dlb) v(LB0_1) v(LBB0_1) v(WLB5) v(xsb.dl) v(xsb.dlb) v(CS0) v(CS1)
+ i(vddc) i(vddr) i(vdds) i(vpcs) i(vdda) i(vddb) i(vpcb) i(vddab) i(vlb1) i(vlb2)
* the rest window gives the blocks' rest currents (subtracted from every window, and printed):
* gmin 1e-15, as in every rest run (ngspice's default 1e-12 S puts about 2 pA across each junction)
option gmin=1e-15
tran 0.1n 475n 0 1n
set wr_singlescale
set wr_vecnames
wrdata blocks.dat all
.endc
.end
