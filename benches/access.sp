CAVSEL access bench: read and write energy of the worst and the cheapest access, SAE to Q
.include $ROOT/spice/cavsel_macro.spice
.include $ROOT/benches/lib/cavsel_host.spice
.include $ROOT/benches/lib/cavsel_tb.spice
.include $ROOT/tests/cases/cells_ic.spice

* KLU: the sparse default is about 1.5x slower on the macro
.options klu

.model cavsel_host_sim d_cosim simulation="ivlng" delay=100p
+ sim_args=["host.vvp" "+prog:access.prog"]

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}
vbuf vbuf 0 {vdd}
vclk clks 0 pulse({vdd} 0 12.4n 200p 200p 12.3n 25n)
vcke cken 0 {vdd}
vrst rsts 0 pwl(0 0 50n 0 50.2n {vdd})
xtb clks cken rsts vdd vpc vbuf 0 rd0 rd1 rd2 rd3 done busy fin cavsel_tb vdd={vdd}

* How the figures are taken:
* The whole circuit (cavsel_tb: macro and controller in d_cosim through kit buffers), all cells at
* their start values. Program (tests/cases/access.prog): write 42 with a, write 21 with 5 (the worst
* write: every address bit, every D bit and every one of its cells changes), read 42 twice back to
* back (the second is the cheapest read), read 21 (the worst read: every address bit and every Q bit
* changes), with an idle cycle before and after each worst access so that CE rises and falls inside
* its window. The post (benches/post.py access) integrates VDD and VPC energy over each worst access
* from C0 rise (37.5 ns before its PCH fall) to 5 ns after CE's fall at the macro pin, and over the
* cheapest read from C0 rise for 100 ns; times SAE at half supply to the slowest Q at half supply in
* the worst read; takes the lowest level of the sense amplifier's high input after SAE (kickback) and
* the highest level of the array ground VSSA in each worst window (the footer's drop). Prints
* read_pj, write_pj, read_cheap_pj (pJ per 4-bit word), sense_ns, high_input_min_mv, vssa_write_mv
* and vssa_read_mv; and line_settle_ns, the slowest 10 to 90 % transition over the worst read's and
* the worst write's windows of the lines the periphery drives (address and CE lines after the input
* buffers, column selects, segment enables, switch lines, precharge lines, SAE, the write and
* wordline enables, the two wordlines of the program) and of the four data line pairs: each must
* settle within a third of its 25 ns phase at ss (the periphery's energy diet).
.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/access.prog access.prog
save v(fin) v(done) v(vdd) i(vdd) i(vpc) v(xtb.pch) v(xtb.ce) v(xtb.sae) v(xtb.q0) v(xtb.q1) v(xtb.q2) v(xtb.q3)
save v(xtb.xdut.vssa)
* the lines the periphery drives, for the settling figure (line_settle_ns)
save v(xtb.xdut.cs0) v(xtb.xdut.cs1) v(xtb.xdut.cs2) v(xtb.xdut.cs3) v(xtb.xdut.csb0) v(xtb.xdut.csb1) v(xtb.xdut.csb2) v(xtb.xdut.csb3) v(xtb.xdut.seg0) v(xtb.xdut.seg1) v(xtb.xdut.pcb0) v(xtb.xdut.pcb1) v(xtb.xdut.saei) v(xtb.xdut.wen) v(xtb.xdut.wlen)
save v(xtb.xdut.s0_0) v(xtb.xdut.s0_1) v(xtb.xdut.s0_2) v(xtb.xdut.s0_3) v(xtb.xdut.sb0_0) v(xtb.xdut.sb0_1) v(xtb.xdut.sb0_2) v(xtb.xdut.sb0_3) v(xtb.xdut.s1_0) v(xtb.xdut.s1_1) v(xtb.xdut.s1_2) v(xtb.xdut.s1_3) v(xtb.xdut.sb1_0) v(xtb.xdut.sb1_1) v(xtb.xdut.sb1_2) v(xtb.xdut.sb1_3)
save v(xtb.xdut.wl5) v(xtb.xdut.wl10) v(xtb.xdut.a0t) v(xtb.xdut.a1t) v(xtb.xdut.a2t) v(xtb.xdut.a3t) v(xtb.xdut.a4t) v(xtb.xdut.a5t) v(xtb.xdut.cet)
save v(xtb.xdut.xb0.dl) v(xtb.xdut.xb0.dlb) v(xtb.xdut.xb1.dl) v(xtb.xdut.xb1.dlb)
save v(xtb.xdut.xb2.dl) v(xtb.xdut.xb2.dlb) v(xtb.xdut.xb3.dl) v(xtb.xdut.xb3.dlb)
* the worst read's C0 is at 612.5 ns and its CE falls at 712.5 ns
tran 0.1n 722n 0 1n
if vecmax(v(fin)) < 0.5*v(vdd)[0]
  echo "ERROR: FIN never rose: the program did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata access.dat all
.endc
.end
