CAVSEL bitline bench: wordline at half supply to 120 mV between the sense-amplifier inputs
.include $ROOT/spice/cavsel_macro.spice
.include $ROOT/benches/lib/cavsel_host.spice
.include $ROOT/benches/lib/cavsel_tb.spice
.include $ROOT/tests/cases/cells_ic.spice

* KLU: the sparse default is about 1.5x slower on the macro
.options klu

.model cavsel_host_sim d_cosim simulation="ivlng" delay=100p
+ sim_args=["host.vvp" "+prog:bitline.prog"]

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}
vbuf vbuf 0 {vdd}
vclk clks 0 pulse({vdd} 0 12.4n 200p 200p 12.3n 25n)
vcke cken 0 {vdd}
vrst rsts 0 pwl(0 0 50n 0 50.2n {vdd})
xtb clks cken rsts vdd vpc vbuf 0 rd0 rd1 rd2 rd3 done busy fin cavsel_tb vdd={vdd}

* How the figures are taken:
* The whole circuit (cavsel_tb: macro and controller in d_cosim through kit buffers), all cells at
* their start values; its program (tests/cases/bitline.prog: read row 5 position 1, write, read back).
* The post (benches/post.py bitline) times the third access: row 5's wordline crossing half supply
* rising to |DL - DLB| >= 120 mV at each slice's sense-amplifier inputs, and prints the slowest bit
* as develop_ns. The specification sets the row at 1.62 V, slow process, -40 C.
.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/bitline.prog bitline.prog
save v(fin) v(vdd) v(xtb.pch) v(xtb.xdut.wl5) v(xtb.xdut.xb0.dl) v(xtb.xdut.xb0.dlb) v(xtb.xdut.xb1.dl) v(xtb.xdut.xb1.dlb) v(xtb.xdut.xb2.dl) v(xtb.xdut.xb2.dlb) v(xtb.xdut.xb3.dl) v(xtb.xdut.xb3.dlb)
tran 0.1n 480n 0 0.2n
if vecmax(v(fin)) < 0.5*v(vdd)[0]
  echo "ERROR: FIN never rose: the program did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata bitline.dat all
.endc
.end
