CAVSEL retention bench: the macro held in retention from its settled level, woken and read
.include $ROOT/spice/cavsel_macro.spice
.include $ROOT/benches/lib/cavsel_host.spice
.include $ROOT/benches/lib/cavsel_tb.spice
.include $ROOT/tests/cases/cells_ic.spice
.include $ROOT/tests/cases/cells_save.spice

* KLU: the sparse default is about 1.5x slower on the macro
.options klu

.model cavsel_host_sim d_cosim simulation="ivlng" delay=100p
+ sim_args=["host.vvp" "+prog:retention.prog"]

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}
vbuf vbuf 0 {vdd}
* The 40 MHz clock in two bursts, quiet between them (the NAND inverts: CLK rises at 12.5 + 25k ns,
* and is low while the source rests high): 10 pulses from the start, then 24 from 20 us
vclka clks cka pulse({vdd} 0 12.4n 200p 200p 12.3n 25n 10)
vclkb cka 0 pulse(0 {-vdd} 20012.4n 200p 200p 12.3n 25n 24)
vcke cken 0 {vdd}
vrst rsts 0 pwl(0 0 50n 0 50.2n {vdd})
xtb clks cken rsts vdd vpc vbuf 0 rd0 rd1 rd2 rd3 done busy fin cavsel_tb vdd={vdd}

* The initial condition (bench-side, not IP): the array ground is held at vlev, the settled level
* that benches/retention.py finds by DC continuation of a replica (benches/ret/level.sp), through
* 1 mOhm from the operating point until 300 ns, after the controller has raised RET (by about 140 ns)
* and the footer has opened (the source feeds the footer until then). The rail would reach the level
* only over minutes at these temperatures (DR-28).
.param vlev=0
vfix fix 0 {vlev}
sfix fix xtb.xdut.vssa fixc 0 swfix
vfixc fixc 0 pwl(0 1 300n 1 300.2n 0)
.model swfix sw vt=0.5 vh=0.1 ron=1m roff=1e15

* How the figures are taken (benches/retention.py, with benches/ret_post.py):
* The whole circuit (cavsel_tb: the macro with the drawn cells and slices as extracted, the controller
* in d_cosim through kit buffers), every cell at its start value (.ic), the array ground at vlev.
* Program (tests/cases/retention.prog): retention, then exit and two reads of opposite words;
* nothing is written. The clock stops from 250 ns to 20 us with RET high (the hold), and again after
* the reads. Figures: ret_na (VDD plus VPC, mean over 16..20 us), ret_vdd_na and ret_vpc_na,
* vssa_ret_mv (the array ground over the same window) and its drift over it, cell_v_min_mv (VDD less
* the highest array ground in the hold), wake_ns (RET's fall at the pin to the array ground within
* 10 mV of its level at rest after the reads), read_errors and reads, cells_changed (every cell
* against its start value at the end of the hold, read against the array ground, and after the
* reads), standby_na (VDD plus VPC, the clock stopped after the reads, over 1.6..2.0 us after the
* stop, as the standby bench takes it) and ret_ratio_pct (ret_na over standby_na).
.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/retention.prog retention.prog
save v(fin) v(busy) v(done) v(vdd) i(vdd) i(vpc) v(xtb.ret) v(xtb.pch) v(xtb.xdut.vssa)
+ v(rd0) v(rd1) v(rd2) v(rd3)
* a rest-current run: ngspice's default gmin puts 1e-12 S across every junction (about 2 pA each at
* 1.8 V, more than the retention current when cold); 1e-15 S keeps that artefact under 0.1%
option gmin=1e-15
* the second burst ends at 20.6 us; the standby window is 22.2..22.6 us
tran 1n 22600n 0 500n
set wr_singlescale
set wr_vecnames
wrdata retention.dat all
.endc
.end
