CAVSEL access bench: read and write energy of one 100 ns access, SAE to Q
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
* their start values. Program: read row 5 position 1 (holds a), write 5, read it back (Q changes on
* every bit). The post (benches/post.py access) integrates VDD and VPC energy over the 100 ns of the
* write (second access) and of the second read (third access), each window from C0 rise (37.5 ns
* before its PCH fall), and times SAE at half supply to the slowest Q at half supply in the third
* access. Prints read_pj, write_pj (pJ per 4-bit word) and sense_ns.
.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/access.prog access.prog
save v(fin) v(done) v(vdd) i(vdd) i(vpc) v(xtb.pch) v(xtb.sae) v(xtb.q0) v(xtb.q1) v(xtb.q2) v(xtb.q3)
save v(xtb.xdut.xb0.dl) v(xtb.xdut.xb0.dlb) v(xtb.xdut.xb1.dl) v(xtb.xdut.xb1.dlb)
save v(xtb.xdut.xb2.dl) v(xtb.xdut.xb2.dlb) v(xtb.xdut.xb3.dl) v(xtb.xdut.xb3.dlb)
tran 0.1n 480n 0 1n
if vecmax(v(fin)) < 0.5*v(vdd)[0]
  echo "ERROR: FIN never rose: the program did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata access.dat all
.endc
.end
