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
* and vssa_read_mv.
.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/access.prog access.prog
save v(fin) v(done) v(vdd) i(vdd) i(vpc) v(xtb.pch) v(xtb.ce) v(xtb.sae) v(xtb.q0) v(xtb.q1) v(xtb.q2) v(xtb.q3)
save v(xtb.xdut.vssa)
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
