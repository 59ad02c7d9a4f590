CAVSEL aggressor, rows of one value: the extracted array read through four extracted column slices
* How the figure is taken: as benches/aggressor.sp (the extracted array and four extracted slices,
* wired as the macro wires them, control lines with 200 ps edges through 1 kOhm), with the pattern
* that stresses this array: every cell of row r at r mod 2. The columns repeat unmirrored, so each
* column's BLB lies beside the next column's BL (0.185 fF a cell); in a row of one value every
* selected column's line that stays high (its reference) lies beside a neighbour's line that falls,
* the coupling that slows the differential (the physical checkerboard moves the two lines at each
* column boundary together: the failure log's note on the aggressor read).
* Two reads: row 3 at mux position 1 (word 1111), then row 4 at position 2 (word 0000), so Q changes
* between them. Figures: q_errors, reads, sae_diff_min_mv as benches/aggressor.sp; develop_ns, the
* slowest from the wordline's half rise to 120 mV on DL - DLB over the four bits and both reads,
* against the specification's 1.5 ns for bitline development.
.options klu

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}

* read a at t = 5 + 100a ns: C0 the column's switch and mux input close (precharge on); C1 fall
* (+37.5) precharge off, the wordline 0.5 ns later (the interlock); C2 rise (+50) SAE; C2 fall
* (+62.5) wordline off; C3 rise (+75) SAE off; C3 fall (+87.5) precharge on; the next C0 moves the
* column
vpcb0 pcb0s 0 pwl(0 0 42.5n 0 42.7n {vdd} 92.5n {vdd} 92.7n 0 142.5n 0 142.7n {vdd} 192.5n {vdd} 192.7n 0)
vwl3 wl3s 0 pwl(0 0 43n 0 43.2n {vdd} 67.5n {vdd} 67.7n 0)
vwl4 wl4s 0 pwl(0 0 143n 0 143.2n {vdd} 167.5n {vdd} 167.7n 0)
vsae saes 0 pwl(0 0 55n 0 55.2n {vdd} 80n {vdd} 80.2n 0 155n 0 155.2n {vdd} 180n {vdd} 180.2n 0)
vsel1 sel1s 0 pwl(0 0 5n 0 5.2n {vdd} 105n {vdd} 105.2n 0)
vselb1 selb1s 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 105n 0 105.2n {vdd})
vsel2 sel2s 0 pwl(0 0 105n 0 105.2n {vdd} 205n {vdd} 205.2n 0)
vselb2 selb2s 0 pwl(0 {vdd} 105n {vdd} 105.2n 0 205n 0 205.2n {vdd})
rpcb0 pcb0s pcb0 1k
rwl3 wl3s wl3 1k
rwl4 wl4s wl4 1k
rsae saes sae 1k
rs01 sel1s s0_1 1k
rsb01 selb1s sb0_1 1k
rcs1 sel1s cs1 1k
rcsb1 selb1s csb1 1k
rs02 sel2s s0_2 1k
rsb02 selb2s sb0_2 1k
rcs2 sel2s cs2 1k
rcsb2 selb2s csb2 1k
* held: segment 1 precharged, its switches open; columns 0 and 3 unselected; write driver off
rpcb1 pcb1 0 1k
rs00 s0_0 0 1k
rs03 s0_3 0 1k
rsb00 sb0_0 vdd 1k
rsb03 sb0_3 vdd 1k
rs10 s1_0 0 1k
rs11 s1_1 0 1k
rs12 s1_2 0 1k
rs13 s1_3 0 1k
rsb10 sb1_0 vdd 1k
rsb11 sb1_1 vdd 1k
rsb12 sb1_2 vdd 1k
rsb13 sb1_3 vdd 1k
rcs0 cs0 0 1k
rcs3 cs3 0 1k
rcsb0 csb0 vdd 1k
rcsb3 csb3 vdd 1k
rwen wen 0 1k
* the other wordlines, held low by their drivers
rwl0 wl0 0 1k
rwl1 wl1 0 1k
rwl2 wl2 0 1k
rwl5 wl5 0 1k
rwl6 wl6 0 1k
rwl7 wl7 0 1k
rwl8 wl8 0 1k
rwl9 wl9 0 1k
rwl10 wl10 0 1k
rwl11 wl11 0 1k
rwl12 wl12 0 1k
rwl13 wl13 0 1k
rwl14 wl14 0 1k
rwl15 wl15 0 1k

* the array; its ground VSSA on VSS, as the footer holds it in normal operation
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ l0_0 l0_1 l0_2 l0_3 l0_4 l0_5 l0_6 l0_7 l0_8 l0_9 l0_10 l0_11 l0_12 l0_13 l0_14 l0_15
+ l0b_0 l0b_1 l0b_2 l0b_3 l0b_4 l0b_5 l0b_6 l0b_7 l0b_8 l0b_9 l0b_10 l0b_11 l0b_12 l0b_13 l0b_14 l0b_15
+ l1_0 l1_1 l1_2 l1_3 l1_4 l1_5 l1_6 l1_7 l1_8 l1_9 l1_10 l1_11 l1_12 l1_13 l1_14 l1_15
+ l1b_0 l1b_1 l1b_2 l1b_3 l1b_4 l1b_5 l1b_6 l1b_7 l1b_8 l1b_9 l1b_10 l1b_11 l1b_12 l1b_13 l1b_14 l1b_15
+ vdd 0 0 cavsel_array
* four slices, bit b on columns 4b..4b+3; D held low (the write driver is off)
xb0 l0_0 l0_1 l0_2 l0_3 l0b_0 l0b_1 l0b_2 l0b_3 l1_0 l1_1 l1_2 l1_3 l1b_0 l1b_1 l1b_2 l1b_3 pcb0 pcb1
+ s0_0 s0_1 s0_2 s0_3 sb0_0 sb0_1 sb0_2 sb0_3 s1_0 s1_1 s1_2 s1_3 sb1_0 sb1_1 sb1_2 sb1_3
+ cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae wen 0 q0 vdd vpc 0 cavsel_colslice
xb1 l0_4 l0_5 l0_6 l0_7 l0b_4 l0b_5 l0b_6 l0b_7 l1_4 l1_5 l1_6 l1_7 l1b_4 l1b_5 l1b_6 l1b_7 pcb0 pcb1
+ s0_0 s0_1 s0_2 s0_3 sb0_0 sb0_1 sb0_2 sb0_3 s1_0 s1_1 s1_2 s1_3 sb1_0 sb1_1 sb1_2 sb1_3
+ cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae wen 0 q1 vdd vpc 0 cavsel_colslice
xb2 l0_8 l0_9 l0_10 l0_11 l0b_8 l0b_9 l0b_10 l0b_11 l1_8 l1_9 l1_10 l1_11 l1b_8 l1b_9 l1b_10 l1b_11 pcb0 pcb1
+ s0_0 s0_1 s0_2 s0_3 sb0_0 sb0_1 sb0_2 sb0_3 s1_0 s1_1 s1_2 s1_3 sb1_0 sb1_1 sb1_2 sb1_3
+ cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae wen 0 q2 vdd vpc 0 cavsel_colslice
xb3 l0_12 l0_13 l0_14 l0_15 l0b_12 l0b_13 l0b_14 l0b_15 l1_12 l1_13 l1_14 l1_15 l1b_12 l1b_13 l1b_14 l1b_15 pcb0 pcb1
+ s0_0 s0_1 s0_2 s0_3 sb0_0 sb0_1 sb0_2 sb0_3 s1_0 s1_1 s1_2 s1_3 sb1_0 sb1_1 sb1_2 sb1_3
+ cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 sae wen 0 q3 vdd vpc 0 cavsel_colslice
* each Q drives a kit cell input and 20 um of wire in the macro
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f

* rows of one value: cell (row r = 8s + j, column k) at r mod 2
.ic v(xarr.xs0_xr0_xc0_q)=0 v(xarr.xs0_xr0_xc0_qb)={vdd} v(xarr.xs0_xr0_xc1_q)=0 v(xarr.xs0_xr0_xc1_qb)={vdd} v(xarr.xs0_xr0_xc2_q)=0 v(xarr.xs0_xr0_xc2_qb)={vdd} v(xarr.xs0_xr0_xc3_q)=0 v(xarr.xs0_xr0_xc3_qb)={vdd}
.ic v(xarr.xs0_xr0_xc4_q)=0 v(xarr.xs0_xr0_xc4_qb)={vdd} v(xarr.xs0_xr0_xc5_q)=0 v(xarr.xs0_xr0_xc5_qb)={vdd} v(xarr.xs0_xr0_xc6_q)=0 v(xarr.xs0_xr0_xc6_qb)={vdd} v(xarr.xs0_xr0_xc7_q)=0 v(xarr.xs0_xr0_xc7_qb)={vdd}
.ic v(xarr.xs0_xr0_xc8_q)=0 v(xarr.xs0_xr0_xc8_qb)={vdd} v(xarr.xs0_xr0_xc9_q)=0 v(xarr.xs0_xr0_xc9_qb)={vdd} v(xarr.xs0_xr0_xc10_q)=0 v(xarr.xs0_xr0_xc10_qb)={vdd} v(xarr.xs0_xr0_xc11_q)=0 v(xarr.xs0_xr0_xc11_qb)={vdd}
.ic v(xarr.xs0_xr0_xc12_q)=0 v(xarr.xs0_xr0_xc12_qb)={vdd} v(xarr.xs0_xr0_xc13_q)=0 v(xarr.xs0_xr0_xc13_qb)={vdd} v(xarr.xs0_xr0_xc14_q)=0 v(xarr.xs0_xr0_xc14_qb)={vdd} v(xarr.xs0_xr0_xc15_q)=0 v(xarr.xs0_xr0_xc15_qb)={vdd}
.ic v(xarr.xs0_xr1_xc0_q)={vdd} v(xarr.xs0_xr1_xc0_qb)=0 v(xarr.xs0_xr1_xc1_q)={vdd} v(xarr.xs0_xr1_xc1_qb)=0 v(xarr.xs0_xr1_xc2_q)={vdd} v(xarr.xs0_xr1_xc2_qb)=0 v(xarr.xs0_xr1_xc3_q)={vdd} v(xarr.xs0_xr1_xc3_qb)=0
.ic v(xarr.xs0_xr1_xc4_q)={vdd} v(xarr.xs0_xr1_xc4_qb)=0 v(xarr.xs0_xr1_xc5_q)={vdd} v(xarr.xs0_xr1_xc5_qb)=0 v(xarr.xs0_xr1_xc6_q)={vdd} v(xarr.xs0_xr1_xc6_qb)=0 v(xarr.xs0_xr1_xc7_q)={vdd} v(xarr.xs0_xr1_xc7_qb)=0
.ic v(xarr.xs0_xr1_xc8_q)={vdd} v(xarr.xs0_xr1_xc8_qb)=0 v(xarr.xs0_xr1_xc9_q)={vdd} v(xarr.xs0_xr1_xc9_qb)=0 v(xarr.xs0_xr1_xc10_q)={vdd} v(xarr.xs0_xr1_xc10_qb)=0 v(xarr.xs0_xr1_xc11_q)={vdd} v(xarr.xs0_xr1_xc11_qb)=0
.ic v(xarr.xs0_xr1_xc12_q)={vdd} v(xarr.xs0_xr1_xc12_qb)=0 v(xarr.xs0_xr1_xc13_q)={vdd} v(xarr.xs0_xr1_xc13_qb)=0 v(xarr.xs0_xr1_xc14_q)={vdd} v(xarr.xs0_xr1_xc14_qb)=0 v(xarr.xs0_xr1_xc15_q)={vdd} v(xarr.xs0_xr1_xc15_qb)=0
.ic v(xarr.xs0_xr2_xc0_q)=0 v(xarr.xs0_xr2_xc0_qb)={vdd} v(xarr.xs0_xr2_xc1_q)=0 v(xarr.xs0_xr2_xc1_qb)={vdd} v(xarr.xs0_xr2_xc2_q)=0 v(xarr.xs0_xr2_xc2_qb)={vdd} v(xarr.xs0_xr2_xc3_q)=0 v(xarr.xs0_xr2_xc3_qb)={vdd}
.ic v(xarr.xs0_xr2_xc4_q)=0 v(xarr.xs0_xr2_xc4_qb)={vdd} v(xarr.xs0_xr2_xc5_q)=0 v(xarr.xs0_xr2_xc5_qb)={vdd} v(xarr.xs0_xr2_xc6_q)=0 v(xarr.xs0_xr2_xc6_qb)={vdd} v(xarr.xs0_xr2_xc7_q)=0 v(xarr.xs0_xr2_xc7_qb)={vdd}
.ic v(xarr.xs0_xr2_xc8_q)=0 v(xarr.xs0_xr2_xc8_qb)={vdd} v(xarr.xs0_xr2_xc9_q)=0 v(xarr.xs0_xr2_xc9_qb)={vdd} v(xarr.xs0_xr2_xc10_q)=0 v(xarr.xs0_xr2_xc10_qb)={vdd} v(xarr.xs0_xr2_xc11_q)=0 v(xarr.xs0_xr2_xc11_qb)={vdd}
.ic v(xarr.xs0_xr2_xc12_q)=0 v(xarr.xs0_xr2_xc12_qb)={vdd} v(xarr.xs0_xr2_xc13_q)=0 v(xarr.xs0_xr2_xc13_qb)={vdd} v(xarr.xs0_xr2_xc14_q)=0 v(xarr.xs0_xr2_xc14_qb)={vdd} v(xarr.xs0_xr2_xc15_q)=0 v(xarr.xs0_xr2_xc15_qb)={vdd}
.ic v(xarr.xs0_xr3_xc0_q)={vdd} v(xarr.xs0_xr3_xc0_qb)=0 v(xarr.xs0_xr3_xc1_q)={vdd} v(xarr.xs0_xr3_xc1_qb)=0 v(xarr.xs0_xr3_xc2_q)={vdd} v(xarr.xs0_xr3_xc2_qb)=0 v(xarr.xs0_xr3_xc3_q)={vdd} v(xarr.xs0_xr3_xc3_qb)=0
.ic v(xarr.xs0_xr3_xc4_q)={vdd} v(xarr.xs0_xr3_xc4_qb)=0 v(xarr.xs0_xr3_xc5_q)={vdd} v(xarr.xs0_xr3_xc5_qb)=0 v(xarr.xs0_xr3_xc6_q)={vdd} v(xarr.xs0_xr3_xc6_qb)=0 v(xarr.xs0_xr3_xc7_q)={vdd} v(xarr.xs0_xr3_xc7_qb)=0
.ic v(xarr.xs0_xr3_xc8_q)={vdd} v(xarr.xs0_xr3_xc8_qb)=0 v(xarr.xs0_xr3_xc9_q)={vdd} v(xarr.xs0_xr3_xc9_qb)=0 v(xarr.xs0_xr3_xc10_q)={vdd} v(xarr.xs0_xr3_xc10_qb)=0 v(xarr.xs0_xr3_xc11_q)={vdd} v(xarr.xs0_xr3_xc11_qb)=0
.ic v(xarr.xs0_xr3_xc12_q)={vdd} v(xarr.xs0_xr3_xc12_qb)=0 v(xarr.xs0_xr3_xc13_q)={vdd} v(xarr.xs0_xr3_xc13_qb)=0 v(xarr.xs0_xr3_xc14_q)={vdd} v(xarr.xs0_xr3_xc14_qb)=0 v(xarr.xs0_xr3_xc15_q)={vdd} v(xarr.xs0_xr3_xc15_qb)=0
.ic v(xarr.xs0_xr4_xc0_q)=0 v(xarr.xs0_xr4_xc0_qb)={vdd} v(xarr.xs0_xr4_xc1_q)=0 v(xarr.xs0_xr4_xc1_qb)={vdd} v(xarr.xs0_xr4_xc2_q)=0 v(xarr.xs0_xr4_xc2_qb)={vdd} v(xarr.xs0_xr4_xc3_q)=0 v(xarr.xs0_xr4_xc3_qb)={vdd}
.ic v(xarr.xs0_xr4_xc4_q)=0 v(xarr.xs0_xr4_xc4_qb)={vdd} v(xarr.xs0_xr4_xc5_q)=0 v(xarr.xs0_xr4_xc5_qb)={vdd} v(xarr.xs0_xr4_xc6_q)=0 v(xarr.xs0_xr4_xc6_qb)={vdd} v(xarr.xs0_xr4_xc7_q)=0 v(xarr.xs0_xr4_xc7_qb)={vdd}
.ic v(xarr.xs0_xr4_xc8_q)=0 v(xarr.xs0_xr4_xc8_qb)={vdd} v(xarr.xs0_xr4_xc9_q)=0 v(xarr.xs0_xr4_xc9_qb)={vdd} v(xarr.xs0_xr4_xc10_q)=0 v(xarr.xs0_xr4_xc10_qb)={vdd} v(xarr.xs0_xr4_xc11_q)=0 v(xarr.xs0_xr4_xc11_qb)={vdd}
.ic v(xarr.xs0_xr4_xc12_q)=0 v(xarr.xs0_xr4_xc12_qb)={vdd} v(xarr.xs0_xr4_xc13_q)=0 v(xarr.xs0_xr4_xc13_qb)={vdd} v(xarr.xs0_xr4_xc14_q)=0 v(xarr.xs0_xr4_xc14_qb)={vdd} v(xarr.xs0_xr4_xc15_q)=0 v(xarr.xs0_xr4_xc15_qb)={vdd}
.ic v(xarr.xs0_xr5_xc0_q)={vdd} v(xarr.xs0_xr5_xc0_qb)=0 v(xarr.xs0_xr5_xc1_q)={vdd} v(xarr.xs0_xr5_xc1_qb)=0 v(xarr.xs0_xr5_xc2_q)={vdd} v(xarr.xs0_xr5_xc2_qb)=0 v(xarr.xs0_xr5_xc3_q)={vdd} v(xarr.xs0_xr5_xc3_qb)=0
.ic v(xarr.xs0_xr5_xc4_q)={vdd} v(xarr.xs0_xr5_xc4_qb)=0 v(xarr.xs0_xr5_xc5_q)={vdd} v(xarr.xs0_xr5_xc5_qb)=0 v(xarr.xs0_xr5_xc6_q)={vdd} v(xarr.xs0_xr5_xc6_qb)=0 v(xarr.xs0_xr5_xc7_q)={vdd} v(xarr.xs0_xr5_xc7_qb)=0
.ic v(xarr.xs0_xr5_xc8_q)={vdd} v(xarr.xs0_xr5_xc8_qb)=0 v(xarr.xs0_xr5_xc9_q)={vdd} v(xarr.xs0_xr5_xc9_qb)=0 v(xarr.xs0_xr5_xc10_q)={vdd} v(xarr.xs0_xr5_xc10_qb)=0 v(xarr.xs0_xr5_xc11_q)={vdd} v(xarr.xs0_xr5_xc11_qb)=0
.ic v(xarr.xs0_xr5_xc12_q)={vdd} v(xarr.xs0_xr5_xc12_qb)=0 v(xarr.xs0_xr5_xc13_q)={vdd} v(xarr.xs0_xr5_xc13_qb)=0 v(xarr.xs0_xr5_xc14_q)={vdd} v(xarr.xs0_xr5_xc14_qb)=0 v(xarr.xs0_xr5_xc15_q)={vdd} v(xarr.xs0_xr5_xc15_qb)=0
.ic v(xarr.xs0_xr6_xc0_q)=0 v(xarr.xs0_xr6_xc0_qb)={vdd} v(xarr.xs0_xr6_xc1_q)=0 v(xarr.xs0_xr6_xc1_qb)={vdd} v(xarr.xs0_xr6_xc2_q)=0 v(xarr.xs0_xr6_xc2_qb)={vdd} v(xarr.xs0_xr6_xc3_q)=0 v(xarr.xs0_xr6_xc3_qb)={vdd}
.ic v(xarr.xs0_xr6_xc4_q)=0 v(xarr.xs0_xr6_xc4_qb)={vdd} v(xarr.xs0_xr6_xc5_q)=0 v(xarr.xs0_xr6_xc5_qb)={vdd} v(xarr.xs0_xr6_xc6_q)=0 v(xarr.xs0_xr6_xc6_qb)={vdd} v(xarr.xs0_xr6_xc7_q)=0 v(xarr.xs0_xr6_xc7_qb)={vdd}
.ic v(xarr.xs0_xr6_xc8_q)=0 v(xarr.xs0_xr6_xc8_qb)={vdd} v(xarr.xs0_xr6_xc9_q)=0 v(xarr.xs0_xr6_xc9_qb)={vdd} v(xarr.xs0_xr6_xc10_q)=0 v(xarr.xs0_xr6_xc10_qb)={vdd} v(xarr.xs0_xr6_xc11_q)=0 v(xarr.xs0_xr6_xc11_qb)={vdd}
.ic v(xarr.xs0_xr6_xc12_q)=0 v(xarr.xs0_xr6_xc12_qb)={vdd} v(xarr.xs0_xr6_xc13_q)=0 v(xarr.xs0_xr6_xc13_qb)={vdd} v(xarr.xs0_xr6_xc14_q)=0 v(xarr.xs0_xr6_xc14_qb)={vdd} v(xarr.xs0_xr6_xc15_q)=0 v(xarr.xs0_xr6_xc15_qb)={vdd}
.ic v(xarr.xs0_xr7_xc0_q)={vdd} v(xarr.xs0_xr7_xc0_qb)=0 v(xarr.xs0_xr7_xc1_q)={vdd} v(xarr.xs0_xr7_xc1_qb)=0 v(xarr.xs0_xr7_xc2_q)={vdd} v(xarr.xs0_xr7_xc2_qb)=0 v(xarr.xs0_xr7_xc3_q)={vdd} v(xarr.xs0_xr7_xc3_qb)=0
.ic v(xarr.xs0_xr7_xc4_q)={vdd} v(xarr.xs0_xr7_xc4_qb)=0 v(xarr.xs0_xr7_xc5_q)={vdd} v(xarr.xs0_xr7_xc5_qb)=0 v(xarr.xs0_xr7_xc6_q)={vdd} v(xarr.xs0_xr7_xc6_qb)=0 v(xarr.xs0_xr7_xc7_q)={vdd} v(xarr.xs0_xr7_xc7_qb)=0
.ic v(xarr.xs0_xr7_xc8_q)={vdd} v(xarr.xs0_xr7_xc8_qb)=0 v(xarr.xs0_xr7_xc9_q)={vdd} v(xarr.xs0_xr7_xc9_qb)=0 v(xarr.xs0_xr7_xc10_q)={vdd} v(xarr.xs0_xr7_xc10_qb)=0 v(xarr.xs0_xr7_xc11_q)={vdd} v(xarr.xs0_xr7_xc11_qb)=0
.ic v(xarr.xs0_xr7_xc12_q)={vdd} v(xarr.xs0_xr7_xc12_qb)=0 v(xarr.xs0_xr7_xc13_q)={vdd} v(xarr.xs0_xr7_xc13_qb)=0 v(xarr.xs0_xr7_xc14_q)={vdd} v(xarr.xs0_xr7_xc14_qb)=0 v(xarr.xs0_xr7_xc15_q)={vdd} v(xarr.xs0_xr7_xc15_qb)=0
.ic v(xarr.xs1_xr0_xc0_q)=0 v(xarr.xs1_xr0_xc0_qb)={vdd} v(xarr.xs1_xr0_xc1_q)=0 v(xarr.xs1_xr0_xc1_qb)={vdd} v(xarr.xs1_xr0_xc2_q)=0 v(xarr.xs1_xr0_xc2_qb)={vdd} v(xarr.xs1_xr0_xc3_q)=0 v(xarr.xs1_xr0_xc3_qb)={vdd}
.ic v(xarr.xs1_xr0_xc4_q)=0 v(xarr.xs1_xr0_xc4_qb)={vdd} v(xarr.xs1_xr0_xc5_q)=0 v(xarr.xs1_xr0_xc5_qb)={vdd} v(xarr.xs1_xr0_xc6_q)=0 v(xarr.xs1_xr0_xc6_qb)={vdd} v(xarr.xs1_xr0_xc7_q)=0 v(xarr.xs1_xr0_xc7_qb)={vdd}
.ic v(xarr.xs1_xr0_xc8_q)=0 v(xarr.xs1_xr0_xc8_qb)={vdd} v(xarr.xs1_xr0_xc9_q)=0 v(xarr.xs1_xr0_xc9_qb)={vdd} v(xarr.xs1_xr0_xc10_q)=0 v(xarr.xs1_xr0_xc10_qb)={vdd} v(xarr.xs1_xr0_xc11_q)=0 v(xarr.xs1_xr0_xc11_qb)={vdd}
.ic v(xarr.xs1_xr0_xc12_q)=0 v(xarr.xs1_xr0_xc12_qb)={vdd} v(xarr.xs1_xr0_xc13_q)=0 v(xarr.xs1_xr0_xc13_qb)={vdd} v(xarr.xs1_xr0_xc14_q)=0 v(xarr.xs1_xr0_xc14_qb)={vdd} v(xarr.xs1_xr0_xc15_q)=0 v(xarr.xs1_xr0_xc15_qb)={vdd}
.ic v(xarr.xs1_xr1_xc0_q)={vdd} v(xarr.xs1_xr1_xc0_qb)=0 v(xarr.xs1_xr1_xc1_q)={vdd} v(xarr.xs1_xr1_xc1_qb)=0 v(xarr.xs1_xr1_xc2_q)={vdd} v(xarr.xs1_xr1_xc2_qb)=0 v(xarr.xs1_xr1_xc3_q)={vdd} v(xarr.xs1_xr1_xc3_qb)=0
.ic v(xarr.xs1_xr1_xc4_q)={vdd} v(xarr.xs1_xr1_xc4_qb)=0 v(xarr.xs1_xr1_xc5_q)={vdd} v(xarr.xs1_xr1_xc5_qb)=0 v(xarr.xs1_xr1_xc6_q)={vdd} v(xarr.xs1_xr1_xc6_qb)=0 v(xarr.xs1_xr1_xc7_q)={vdd} v(xarr.xs1_xr1_xc7_qb)=0
.ic v(xarr.xs1_xr1_xc8_q)={vdd} v(xarr.xs1_xr1_xc8_qb)=0 v(xarr.xs1_xr1_xc9_q)={vdd} v(xarr.xs1_xr1_xc9_qb)=0 v(xarr.xs1_xr1_xc10_q)={vdd} v(xarr.xs1_xr1_xc10_qb)=0 v(xarr.xs1_xr1_xc11_q)={vdd} v(xarr.xs1_xr1_xc11_qb)=0
.ic v(xarr.xs1_xr1_xc12_q)={vdd} v(xarr.xs1_xr1_xc12_qb)=0 v(xarr.xs1_xr1_xc13_q)={vdd} v(xarr.xs1_xr1_xc13_qb)=0 v(xarr.xs1_xr1_xc14_q)={vdd} v(xarr.xs1_xr1_xc14_qb)=0 v(xarr.xs1_xr1_xc15_q)={vdd} v(xarr.xs1_xr1_xc15_qb)=0
.ic v(xarr.xs1_xr2_xc0_q)=0 v(xarr.xs1_xr2_xc0_qb)={vdd} v(xarr.xs1_xr2_xc1_q)=0 v(xarr.xs1_xr2_xc1_qb)={vdd} v(xarr.xs1_xr2_xc2_q)=0 v(xarr.xs1_xr2_xc2_qb)={vdd} v(xarr.xs1_xr2_xc3_q)=0 v(xarr.xs1_xr2_xc3_qb)={vdd}
.ic v(xarr.xs1_xr2_xc4_q)=0 v(xarr.xs1_xr2_xc4_qb)={vdd} v(xarr.xs1_xr2_xc5_q)=0 v(xarr.xs1_xr2_xc5_qb)={vdd} v(xarr.xs1_xr2_xc6_q)=0 v(xarr.xs1_xr2_xc6_qb)={vdd} v(xarr.xs1_xr2_xc7_q)=0 v(xarr.xs1_xr2_xc7_qb)={vdd}
.ic v(xarr.xs1_xr2_xc8_q)=0 v(xarr.xs1_xr2_xc8_qb)={vdd} v(xarr.xs1_xr2_xc9_q)=0 v(xarr.xs1_xr2_xc9_qb)={vdd} v(xarr.xs1_xr2_xc10_q)=0 v(xarr.xs1_xr2_xc10_qb)={vdd} v(xarr.xs1_xr2_xc11_q)=0 v(xarr.xs1_xr2_xc11_qb)={vdd}
.ic v(xarr.xs1_xr2_xc12_q)=0 v(xarr.xs1_xr2_xc12_qb)={vdd} v(xarr.xs1_xr2_xc13_q)=0 v(xarr.xs1_xr2_xc13_qb)={vdd} v(xarr.xs1_xr2_xc14_q)=0 v(xarr.xs1_xr2_xc14_qb)={vdd} v(xarr.xs1_xr2_xc15_q)=0 v(xarr.xs1_xr2_xc15_qb)={vdd}
.ic v(xarr.xs1_xr3_xc0_q)={vdd} v(xarr.xs1_xr3_xc0_qb)=0 v(xarr.xs1_xr3_xc1_q)={vdd} v(xarr.xs1_xr3_xc1_qb)=0 v(xarr.xs1_xr3_xc2_q)={vdd} v(xarr.xs1_xr3_xc2_qb)=0 v(xarr.xs1_xr3_xc3_q)={vdd} v(xarr.xs1_xr3_xc3_qb)=0
.ic v(xarr.xs1_xr3_xc4_q)={vdd} v(xarr.xs1_xr3_xc4_qb)=0 v(xarr.xs1_xr3_xc5_q)={vdd} v(xarr.xs1_xr3_xc5_qb)=0 v(xarr.xs1_xr3_xc6_q)={vdd} v(xarr.xs1_xr3_xc6_qb)=0 v(xarr.xs1_xr3_xc7_q)={vdd} v(xarr.xs1_xr3_xc7_qb)=0
.ic v(xarr.xs1_xr3_xc8_q)={vdd} v(xarr.xs1_xr3_xc8_qb)=0 v(xarr.xs1_xr3_xc9_q)={vdd} v(xarr.xs1_xr3_xc9_qb)=0 v(xarr.xs1_xr3_xc10_q)={vdd} v(xarr.xs1_xr3_xc10_qb)=0 v(xarr.xs1_xr3_xc11_q)={vdd} v(xarr.xs1_xr3_xc11_qb)=0
.ic v(xarr.xs1_xr3_xc12_q)={vdd} v(xarr.xs1_xr3_xc12_qb)=0 v(xarr.xs1_xr3_xc13_q)={vdd} v(xarr.xs1_xr3_xc13_qb)=0 v(xarr.xs1_xr3_xc14_q)={vdd} v(xarr.xs1_xr3_xc14_qb)=0 v(xarr.xs1_xr3_xc15_q)={vdd} v(xarr.xs1_xr3_xc15_qb)=0
.ic v(xarr.xs1_xr4_xc0_q)=0 v(xarr.xs1_xr4_xc0_qb)={vdd} v(xarr.xs1_xr4_xc1_q)=0 v(xarr.xs1_xr4_xc1_qb)={vdd} v(xarr.xs1_xr4_xc2_q)=0 v(xarr.xs1_xr4_xc2_qb)={vdd} v(xarr.xs1_xr4_xc3_q)=0 v(xarr.xs1_xr4_xc3_qb)={vdd}
.ic v(xarr.xs1_xr4_xc4_q)=0 v(xarr.xs1_xr4_xc4_qb)={vdd} v(xarr.xs1_xr4_xc5_q)=0 v(xarr.xs1_xr4_xc5_qb)={vdd} v(xarr.xs1_xr4_xc6_q)=0 v(xarr.xs1_xr4_xc6_qb)={vdd} v(xarr.xs1_xr4_xc7_q)=0 v(xarr.xs1_xr4_xc7_qb)={vdd}
.ic v(xarr.xs1_xr4_xc8_q)=0 v(xarr.xs1_xr4_xc8_qb)={vdd} v(xarr.xs1_xr4_xc9_q)=0 v(xarr.xs1_xr4_xc9_qb)={vdd} v(xarr.xs1_xr4_xc10_q)=0 v(xarr.xs1_xr4_xc10_qb)={vdd} v(xarr.xs1_xr4_xc11_q)=0 v(xarr.xs1_xr4_xc11_qb)={vdd}
.ic v(xarr.xs1_xr4_xc12_q)=0 v(xarr.xs1_xr4_xc12_qb)={vdd} v(xarr.xs1_xr4_xc13_q)=0 v(xarr.xs1_xr4_xc13_qb)={vdd} v(xarr.xs1_xr4_xc14_q)=0 v(xarr.xs1_xr4_xc14_qb)={vdd} v(xarr.xs1_xr4_xc15_q)=0 v(xarr.xs1_xr4_xc15_qb)={vdd}
.ic v(xarr.xs1_xr5_xc0_q)={vdd} v(xarr.xs1_xr5_xc0_qb)=0 v(xarr.xs1_xr5_xc1_q)={vdd} v(xarr.xs1_xr5_xc1_qb)=0 v(xarr.xs1_xr5_xc2_q)={vdd} v(xarr.xs1_xr5_xc2_qb)=0 v(xarr.xs1_xr5_xc3_q)={vdd} v(xarr.xs1_xr5_xc3_qb)=0
.ic v(xarr.xs1_xr5_xc4_q)={vdd} v(xarr.xs1_xr5_xc4_qb)=0 v(xarr.xs1_xr5_xc5_q)={vdd} v(xarr.xs1_xr5_xc5_qb)=0 v(xarr.xs1_xr5_xc6_q)={vdd} v(xarr.xs1_xr5_xc6_qb)=0 v(xarr.xs1_xr5_xc7_q)={vdd} v(xarr.xs1_xr5_xc7_qb)=0
.ic v(xarr.xs1_xr5_xc8_q)={vdd} v(xarr.xs1_xr5_xc8_qb)=0 v(xarr.xs1_xr5_xc9_q)={vdd} v(xarr.xs1_xr5_xc9_qb)=0 v(xarr.xs1_xr5_xc10_q)={vdd} v(xarr.xs1_xr5_xc10_qb)=0 v(xarr.xs1_xr5_xc11_q)={vdd} v(xarr.xs1_xr5_xc11_qb)=0
.ic v(xarr.xs1_xr5_xc12_q)={vdd} v(xarr.xs1_xr5_xc12_qb)=0 v(xarr.xs1_xr5_xc13_q)={vdd} v(xarr.xs1_xr5_xc13_qb)=0 v(xarr.xs1_xr5_xc14_q)={vdd} v(xarr.xs1_xr5_xc14_qb)=0 v(xarr.xs1_xr5_xc15_q)={vdd} v(xarr.xs1_xr5_xc15_qb)=0
.ic v(xarr.xs1_xr6_xc0_q)=0 v(xarr.xs1_xr6_xc0_qb)={vdd} v(xarr.xs1_xr6_xc1_q)=0 v(xarr.xs1_xr6_xc1_qb)={vdd} v(xarr.xs1_xr6_xc2_q)=0 v(xarr.xs1_xr6_xc2_qb)={vdd} v(xarr.xs1_xr6_xc3_q)=0 v(xarr.xs1_xr6_xc3_qb)={vdd}
.ic v(xarr.xs1_xr6_xc4_q)=0 v(xarr.xs1_xr6_xc4_qb)={vdd} v(xarr.xs1_xr6_xc5_q)=0 v(xarr.xs1_xr6_xc5_qb)={vdd} v(xarr.xs1_xr6_xc6_q)=0 v(xarr.xs1_xr6_xc6_qb)={vdd} v(xarr.xs1_xr6_xc7_q)=0 v(xarr.xs1_xr6_xc7_qb)={vdd}
.ic v(xarr.xs1_xr6_xc8_q)=0 v(xarr.xs1_xr6_xc8_qb)={vdd} v(xarr.xs1_xr6_xc9_q)=0 v(xarr.xs1_xr6_xc9_qb)={vdd} v(xarr.xs1_xr6_xc10_q)=0 v(xarr.xs1_xr6_xc10_qb)={vdd} v(xarr.xs1_xr6_xc11_q)=0 v(xarr.xs1_xr6_xc11_qb)={vdd}
.ic v(xarr.xs1_xr6_xc12_q)=0 v(xarr.xs1_xr6_xc12_qb)={vdd} v(xarr.xs1_xr6_xc13_q)=0 v(xarr.xs1_xr6_xc13_qb)={vdd} v(xarr.xs1_xr6_xc14_q)=0 v(xarr.xs1_xr6_xc14_qb)={vdd} v(xarr.xs1_xr6_xc15_q)=0 v(xarr.xs1_xr6_xc15_qb)={vdd}
.ic v(xarr.xs1_xr7_xc0_q)={vdd} v(xarr.xs1_xr7_xc0_qb)=0 v(xarr.xs1_xr7_xc1_q)={vdd} v(xarr.xs1_xr7_xc1_qb)=0 v(xarr.xs1_xr7_xc2_q)={vdd} v(xarr.xs1_xr7_xc2_qb)=0 v(xarr.xs1_xr7_xc3_q)={vdd} v(xarr.xs1_xr7_xc3_qb)=0
.ic v(xarr.xs1_xr7_xc4_q)={vdd} v(xarr.xs1_xr7_xc4_qb)=0 v(xarr.xs1_xr7_xc5_q)={vdd} v(xarr.xs1_xr7_xc5_qb)=0 v(xarr.xs1_xr7_xc6_q)={vdd} v(xarr.xs1_xr7_xc6_qb)=0 v(xarr.xs1_xr7_xc7_q)={vdd} v(xarr.xs1_xr7_xc7_qb)=0
.ic v(xarr.xs1_xr7_xc8_q)={vdd} v(xarr.xs1_xr7_xc8_qb)=0 v(xarr.xs1_xr7_xc9_q)={vdd} v(xarr.xs1_xr7_xc9_qb)=0 v(xarr.xs1_xr7_xc10_q)={vdd} v(xarr.xs1_xr7_xc10_qb)=0 v(xarr.xs1_xr7_xc11_q)={vdd} v(xarr.xs1_xr7_xc11_qb)=0
.ic v(xarr.xs1_xr7_xc12_q)={vdd} v(xarr.xs1_xr7_xc12_qb)=0 v(xarr.xs1_xr7_xc13_q)={vdd} v(xarr.xs1_xr7_xc13_qb)=0 v(xarr.xs1_xr7_xc14_q)={vdd} v(xarr.xs1_xr7_xc14_qb)=0 v(xarr.xs1_xr7_xc15_q)={vdd} v(xarr.xs1_xr7_xc15_qb)=0

.save v(vdd) v(sae) v(wl3) v(wl4) v(q0) v(q1) v(q2) v(q3)
.save v(xb0.dl) v(xb0.dlb) v(xb1.dl) v(xb1.dlb) v(xb2.dl) v(xb2.dlb) v(xb3.dl) v(xb3.dlb)
.control
tran 20p 210n 0 1n
meas tran vv find v(vdd) at=1n
let hv = 0.5 * vv
meas tran ts1 when v(sae)=$&hv rise=1
meas tran ts2 when v(sae)=$&hv rise=2
* Q after each read (read 1 word 1111, read 2 word 0000), 20 ns after SAE falls
let q_errors = 0
let dec1 = 1
let dec2 = 1
foreach b 0 1 2 3
  meas tran qr1 find v(q$b) at=100n
  meas tran qr2 find v(q$b) at=200n
  let q_errors = q_errors + (qr1 lt hv) + (qr2 gt hv)
  if (qr1 gt 0.1 * vv) & (qr1 lt 0.9 * vv)
    let dec1 = 0
  end
  if (qr2 gt 0.1 * vv) & (qr2 lt 0.9 * vv)
    let dec2 = 0
  end
end
* |DL - DLB| of each bit at each SAE half rise
let dd0 = abs(v(xb0.dl) - v(xb0.dlb))
let dd1 = abs(v(xb1.dl) - v(xb1.dlb))
let dd2 = abs(v(xb2.dl) - v(xb2.dlb))
let dd3 = abs(v(xb3.dl) - v(xb3.dlb))
let dmin = vv
foreach d dd0 dd1 dd2 dd3
  meas tran dr1 find $d at=$&ts1
  meas tran dr2 find $d at=$&ts2
  if dr1 lt dmin
    let dmin = dr1
  end
  if dr2 lt dmin
    let dmin = dr2
  end
end
* the slowest development, for comparison with other patterns: wordline half rise to 120 mV on
* DL - DLB (the sense amplifier's 12 mV offset ten times over)
let tdev = 0
foreach d dd0 dd1 dd2 dd3
  meas tran dv1 trig v(wl3) val=$&hv rise=1 targ $d val=0.12 rise=1 td=40n
  meas tran dv2 trig v(wl4) val=$&hv rise=1 targ $d val=0.12 rise=1 td=140n
  if dv1 gt tdev
    let tdev = dv1
  end
  if dv2 gt tdev
    let tdev = dv2
  end
end
let reads = dec1 + dec2
let sae_diff_min_mv = 1000 * dmin
let develop_ns = 1e9 * tdev
print q_errors
print reads
print sae_diff_min_mv
print develop_ns
.endc
.end
