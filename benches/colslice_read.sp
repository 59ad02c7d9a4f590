CAVSEL colslice_read: the drawn column slice reading cells of segment 0, column 1, through SAE to Q
.param T=25n

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}

* Eight cells on every local line pair, as in the array: the seven unread cells of a column load its
* line with their access junctions, and the other columns' cells load the shared wordlines.
.subckt seg8 BL BLB W0 W1 W2 W3 W4 W5 W6 W7 VDD VSS
x0 BL BLB W0 VDD VSS VSS cavsel_bitcell
x1 BL BLB W1 VDD VSS VSS cavsel_bitcell
x2 BL BLB W2 VDD VSS VSS cavsel_bitcell
x3 BL BLB W3 VDD VSS VSS cavsel_bitcell
x4 BL BLB W4 VDD VSS VSS cavsel_bitcell
x5 BL BLB W5 VDD VSS VSS cavsel_bitcell
x6 BL BLB W6 VDD VSS VSS cavsel_bitcell
x7 BL BLB W7 VDD VSS VSS cavsel_bitcell
.ends seg8

* Three reads, T apart: row 0 (holds 1 in column 1), row 5 (holds 0: Q falls), row 0 again (Q rises).
* In each: precharge off at 2 ns, wordline at 2.5 ns, SAE at 7.5 ns, wordline off at 10 ns, SAE off and
* precharge back at 12 ns, the controller's order; 100 ps source edges into kit buffers.
vpcb pcbs 0 pulse(0 {vdd} 2n 100p 100p 10n {T})
vsae saes 0 pulse(0 {vdd} 7.5n 100p 100p 4.5n {T})
vw0 w0s 0 pwl(0 0 2.5n 0 2.6n {vdd} 10n {vdd} 10.1n 0 52.5n 0 52.6n {vdd} 60n {vdd} 60.1n 0)
vw5 w5s 0 pwl(0 0 27.5n 0 27.6n {vdd} 35n {vdd} 35.1n 0)
* kit buffers: A VGND VNB VPB VPWR X
xbpc pcbs 0 0 vdd vdd pcb0 sky130_fd_sc_hd__buf_2
xbsa saes 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
xbw0 w0s 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_2
xbw5 w5s 0 0 vdd vdd wl5 sky130_fd_sc_hd__buf_2

* column 1 of segment 0 selected for the whole run (its switch and mux input close in C0, with the
* precharge still on); every other select held off by its driver's rail; segment 1 precharged
xsl l00 l01 l02 l03 l0b0 l0b1 l0b2 l0b3 l10 l11 l12 l13 l1b0 l1b1 l1b2 l1b3 pcb0 0
+ 0 vdd 0 0 vdd 0 vdd vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 0 vdd 0 vdd vdd sae 0 0 q vdd vpc 0 cavsel_colslice
* Q drives a kit cell input and 20 um of wire in the macro
cq q 0 5f

xs0c0 l00 l0b0 wl0 0 0 0 0 wl5 0 0 vdd 0 seg8
xs0c1 l01 l0b1 wl0 0 0 0 0 wl5 0 0 vdd 0 seg8
xs0c2 l02 l0b2 wl0 0 0 0 0 wl5 0 0 vdd 0 seg8
xs0c3 l03 l0b3 wl0 0 0 0 0 wl5 0 0 vdd 0 seg8
xs1c0 l10 l1b0 0 0 0 0 0 0 0 0 vdd 0 seg8
xs1c1 l11 l1b1 0 0 0 0 0 0 0 0 vdd 0 seg8
xs1c2 l12 l1b2 0 0 0 0 0 0 0 0 vdd 0 seg8
xs1c3 l13 l1b3 0 0 0 0 0 0 0 0 vdd 0 seg8
* cell (row r, column c) starts at Q = (r + c) mod 2, a checkerboard
.ic v(xs0c0.x0.q)=0 v(xs0c0.x0.qb)={vdd} v(xs0c0.x1.q)={vdd} v(xs0c0.x1.qb)=0 v(xs0c0.x2.q)=0 v(xs0c0.x2.qb)={vdd} v(xs0c0.x3.q)={vdd} v(xs0c0.x3.qb)=0
+ v(xs0c0.x4.q)=0 v(xs0c0.x4.qb)={vdd} v(xs0c0.x5.q)={vdd} v(xs0c0.x5.qb)=0 v(xs0c0.x6.q)=0 v(xs0c0.x6.qb)={vdd} v(xs0c0.x7.q)={vdd} v(xs0c0.x7.qb)=0
.ic v(xs0c1.x0.q)={vdd} v(xs0c1.x0.qb)=0 v(xs0c1.x1.q)=0 v(xs0c1.x1.qb)={vdd} v(xs0c1.x2.q)={vdd} v(xs0c1.x2.qb)=0 v(xs0c1.x3.q)=0 v(xs0c1.x3.qb)={vdd}
+ v(xs0c1.x4.q)={vdd} v(xs0c1.x4.qb)=0 v(xs0c1.x5.q)=0 v(xs0c1.x5.qb)={vdd} v(xs0c1.x6.q)={vdd} v(xs0c1.x6.qb)=0 v(xs0c1.x7.q)=0 v(xs0c1.x7.qb)={vdd}
.ic v(xs0c2.x0.q)=0 v(xs0c2.x0.qb)={vdd} v(xs0c2.x1.q)={vdd} v(xs0c2.x1.qb)=0 v(xs0c2.x2.q)=0 v(xs0c2.x2.qb)={vdd} v(xs0c2.x3.q)={vdd} v(xs0c2.x3.qb)=0
+ v(xs0c2.x4.q)=0 v(xs0c2.x4.qb)={vdd} v(xs0c2.x5.q)={vdd} v(xs0c2.x5.qb)=0 v(xs0c2.x6.q)=0 v(xs0c2.x6.qb)={vdd} v(xs0c2.x7.q)={vdd} v(xs0c2.x7.qb)=0
.ic v(xs0c3.x0.q)={vdd} v(xs0c3.x0.qb)=0 v(xs0c3.x1.q)=0 v(xs0c3.x1.qb)={vdd} v(xs0c3.x2.q)={vdd} v(xs0c3.x2.qb)=0 v(xs0c3.x3.q)=0 v(xs0c3.x3.qb)={vdd}
+ v(xs0c3.x4.q)={vdd} v(xs0c3.x4.qb)=0 v(xs0c3.x5.q)=0 v(xs0c3.x5.qb)={vdd} v(xs0c3.x6.q)={vdd} v(xs0c3.x6.qb)=0 v(xs0c3.x7.q)=0 v(xs0c3.x7.qb)={vdd}
.ic v(xs1c0.x0.q)=0 v(xs1c0.x0.qb)={vdd} v(xs1c0.x1.q)={vdd} v(xs1c0.x1.qb)=0 v(xs1c0.x2.q)=0 v(xs1c0.x2.qb)={vdd} v(xs1c0.x3.q)={vdd} v(xs1c0.x3.qb)=0
+ v(xs1c0.x4.q)=0 v(xs1c0.x4.qb)={vdd} v(xs1c0.x5.q)={vdd} v(xs1c0.x5.qb)=0 v(xs1c0.x6.q)=0 v(xs1c0.x6.qb)={vdd} v(xs1c0.x7.q)={vdd} v(xs1c0.x7.qb)=0
.ic v(xs1c1.x0.q)={vdd} v(xs1c1.x0.qb)=0 v(xs1c1.x1.q)=0 v(xs1c1.x1.qb)={vdd} v(xs1c1.x2.q)={vdd} v(xs1c1.x2.qb)=0 v(xs1c1.x3.q)=0 v(xs1c1.x3.qb)={vdd}
+ v(xs1c1.x4.q)={vdd} v(xs1c1.x4.qb)=0 v(xs1c1.x5.q)=0 v(xs1c1.x5.qb)={vdd} v(xs1c1.x6.q)={vdd} v(xs1c1.x6.qb)=0 v(xs1c1.x7.q)=0 v(xs1c1.x7.qb)={vdd}
.ic v(xs1c2.x0.q)=0 v(xs1c2.x0.qb)={vdd} v(xs1c2.x1.q)={vdd} v(xs1c2.x1.qb)=0 v(xs1c2.x2.q)=0 v(xs1c2.x2.qb)={vdd} v(xs1c2.x3.q)={vdd} v(xs1c2.x3.qb)=0
+ v(xs1c2.x4.q)=0 v(xs1c2.x4.qb)={vdd} v(xs1c2.x5.q)={vdd} v(xs1c2.x5.qb)=0 v(xs1c2.x6.q)=0 v(xs1c2.x6.qb)={vdd} v(xs1c2.x7.q)={vdd} v(xs1c2.x7.qb)=0
.ic v(xs1c3.x0.q)={vdd} v(xs1c3.x0.qb)=0 v(xs1c3.x1.q)=0 v(xs1c3.x1.qb)={vdd} v(xs1c3.x2.q)={vdd} v(xs1c3.x2.qb)=0 v(xs1c3.x3.q)=0 v(xs1c3.x3.qb)={vdd}
+ v(xs1c3.x4.q)={vdd} v(xs1c3.x4.qb)=0 v(xs1c3.x5.q)=0 v(xs1c3.x5.qb)={vdd} v(xs1c3.x6.q)={vdd} v(xs1c3.x6.qb)=0 v(xs1c3.x7.q)=0 v(xs1c3.x7.qb)={vdd}

.save v(vdd) v(sae) v(q) v(wl5) v(xsl.dl) v(xsl.dlb) v(pcb0) v(l01) v(l0b1) v(xsl.g1) v(xsl.gb1)
.control
tran 10p 75n 0 0.1n
meas tran vv find v(vdd) at=1n
let hv = 0.5 * vv
meas tran q1 find v(q) at=20n
meas tran q2 find v(q) at=45n
meas tran q3 find v(q) at=70n
let read_errors = (q1 lt hv) + (q2 gt hv) + (q3 lt hv)
print read_errors
if read_errors = 0
  meas tran tf trig v(sae) val=$&hv rise=2 targ v(q) val=$&hv fall=1 td=25n
  meas tran tr trig v(sae) val=$&hv rise=3 targ v(q) val=$&hv rise=1 td=50n
  let ddl = v(xsl.dlb) - v(xsl.dl)
  meas tran td trig v(wl5) val=$&hv rise=1 targ ddl val=0.12 rise=1 td=25n
  let sense_fall_ns = tf * 1e9
  let sense_rise_ns = tr * 1e9
  let sense_ns = sense_fall_ns
  if sense_rise_ns gt sense_fall_ns
    let sense_ns = sense_rise_ns
  end
  let develop_ns = td * 1e9
  * restore: from PCB0 falling through half supply after the first and second reads (the first read
  * pulls L0B_1, GB1 and DLB to ground, the second L0_1, G1 and DL) to the line at 99% of VPC
  let lv = 0.99 * vv
  meas tran tlb trig v(pcb0) val=$&hv fall=1 td=11n targ v(l0b1) val=$&lv rise=1 td=11n
  meas tran tgb trig v(pcb0) val=$&hv fall=1 td=11n targ v(xsl.gb1) val=$&lv rise=1 td=11n
  meas tran tdb trig v(pcb0) val=$&hv fall=1 td=11n targ v(xsl.dlb) val=$&lv rise=1 td=11n
  meas tran tl trig v(pcb0) val=$&hv fall=1 td=36n targ v(l01) val=$&lv rise=1 td=36n
  meas tran tg trig v(pcb0) val=$&hv fall=1 td=36n targ v(xsl.g1) val=$&lv rise=1 td=36n
  meas tran tdd trig v(pcb0) val=$&hv fall=1 td=36n targ v(xsl.dl) val=$&lv rise=1 td=36n
  let restore_local_ns = 1e9 * max(tlb, tl)
  let restore_global_ns = 1e9 * max(tgb, tg)
  let restore_data_ns = 1e9 * max(tdb, tdd)
  let restore_ns = max(restore_local_ns, max(restore_global_ns, restore_data_ns))
  print restore_local_ns restore_global_ns restore_data_ns restore_ns
  print sense_fall_ns
  print sense_rise_ns
  print sense_ns
  print develop_ns
else
  echo "colslice_read: Q read back wrong in $&read_errors of 3 reads: no sense_ns"
end
.endc
.end
