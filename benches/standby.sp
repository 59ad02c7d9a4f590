CAVSEL standby bench: macro current with the clock stopped and data held
.include $ROOT/spice/cavsel_macro.spice
.include $ROOT/benches/lib/cavsel_host.spice
.include $ROOT/benches/lib/cavsel_tb.spice
.include $ROOT/tests/cases/cells_ic.spice

* KLU: the sparse default is about 1.5x slower on the macro
.options klu

.model cavsel_host_sim d_cosim simulation="ivlng" delay=100p
+ sim_args=["host.vvp" "+prog:standby.prog"]

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}
vbuf vbuf 0 {vdd}
* 18 pulses: the source itself stops high after the one in which the enable falls (a stopped
* oscillator), so the hold is quiet and the steps may grow to 25 ns (current within 0.1% of a
* free-running source with 1 ns steps, at tt)
vclk clks 0 pulse({vdd} 0 12.4n 200p 200p 12.3n 25n 18)
* clock enable falls at 440 ns, while the clock source is low and CLK already high: no edge is made
vcke cken 0 pwl(0 {vdd} 440n {vdd} 440.2n 0)
vrst rsts 0 pwl(0 0 50n 0 50.2n {vdd})
xtb clks cken rsts vdd vpc vbuf 0 rd0 rd1 rd2 rd3 done busy fin cavsel_tb vdd={vdd}

* How the figures are taken:
* The whole circuit (cavsel_tb: macro and controller in d_cosim through kit buffers), all cells at
* their start values. Program: a write and a read; the bench clock then stops (its NAND gate's
* enable falls at 440 ns, with the controller at rest: busy = 0) and the macro holds its data. The
* post (benches/post.py standby) takes the mean of the VDD plus VPC current over 1.6..2.0 us, from
* the transient (never from .op), and the highest of the 16 wordlines over the same window.
* Prints current_na and wl_rest_max_mv.
.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/standby.prog standby.prog
save v(fin) v(busy) v(vdd) i(vdd) i(vpc)
+ v(xtb.xdut.wl0) v(xtb.xdut.wl1) v(xtb.xdut.wl2) v(xtb.xdut.wl3) v(xtb.xdut.wl4) v(xtb.xdut.wl5)
+ v(xtb.xdut.wl6) v(xtb.xdut.wl7) v(xtb.xdut.wl8) v(xtb.xdut.wl9) v(xtb.xdut.wl10) v(xtb.xdut.wl11)
+ v(xtb.xdut.wl12) v(xtb.xdut.wl13) v(xtb.xdut.wl14) v(xtb.xdut.wl15)
* a rest-current run: ngspice's default gmin puts 1e-12 S across every junction (about 2 pA each at
* 1.8 V, two thirds of the macro's standby at tt); 1e-15 S keeps that artefact under 0.1%
option gmin=1e-15
tran 1n 2000n 0 25n
if vecmax(v(fin)) < 0.5*v(vdd)[0]
  echo "ERROR: FIN never rose: the program did not finish before the clock stopped"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata standby.dat all
.endc
.end
