CAVSEL retention entry bench: standby, entry into retention, the settled hold, wake and reads
.include $ROOT/spice/cavsel_macro.spice
.include $ROOT/benches/lib/cavsel_host.spice
.include $ROOT/benches/lib/cavsel_tb.spice
.include $ROOT/tests/cases/cells_ic.spice
.include $ROOT/tests/cases/cells_save.spice

* KLU: the sparse default is about 1.5x slower on the macro
.options klu

.model cavsel_host_sim d_cosim simulation="ivlng" delay=100p
+ sim_args=["host.vvp" "+prog:ret_entry.prog"]

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}
vbuf vbuf 0 {vdd}
* The 40 MHz clock in three bursts, quiet between them (the NAND inverts: CLK rises at 12.5 + 25k ns,
* and is low while the source rests high): 10 pulses from the start (reset and idle cycles), 6 from
* 2 us (the last idle cycles and the entry), 24 from 8 ms (exit, wake and reads)
vclka clks cka pulse({vdd} 0 12.4n 200p 200p 12.3n 25n 10)
vclkb cka ckb pulse(0 {-vdd} 2012.4n 200p 200p 12.3n 25n 6)
vclkc ckb 0 pulse(0 {-vdd} 8000012.4n 200p 200p 12.3n 25n 24)
vcke cken 0 {vdd}
vrst rsts 0 pwl(0 0 50n 0 50.2n {vdd})
xtb clks cken rsts vdd vpc vbuf 0 rd0 rd1 rd2 rd3 done busy fin cavsel_tb vdd={vdd}

* How the figures are taken (benches/ret_post.py entry):
* The whole circuit (cavsel_tb: the macro with the drawn cells and slices as extracted, the controller
* in d_cosim through kit buffers), every cell at its start value (.ic), RET low. Program
* (tests/cases/ret_entry.prog): idle cycles, retention, exit, two reads of opposite words; nothing is
* written. The clock stops from 250 ns to 2 us with RET low (the standby window, 1.6..2.0 us, as the
* standby bench takes it), and from about 2.1 us to 8 ms with RET high (entry and hold). Figures:
* standby_na; entry_us (RET's rise at the pin to the array ground within 10 mV of its level at the
* end of the hold); ret_na (VDD plus VPC, mean over 6.4..8 ms), ret_vdd_na and ret_vpc_na,
* vssa_ret_mv and its drift over that window (a larger drift than 2 mV is no settled figure),
* cell_v_min_mv; ret_ratio_pct (ret_na over standby_na); wake_ns (RET's fall to the array ground
* within 10 mV of its level in the standby window); read_errors and reads; cells_changed (every cell
* against its start value at the end of the hold, read against the array ground, and at the end).
.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/ret_entry.prog ret_entry.prog
save v(fin) v(busy) v(done) v(vdd) i(vdd) i(vpc) v(xtb.ret) v(xtb.pch) v(xtb.xdut.vssa)
+ v(rd0) v(rd1) v(rd2) v(rd3)
* a rest-current run: ngspice's default gmin puts 1e-12 S across every junction (about 2 pA each at
* 1.8 V, a large share of the retention current); 1e-15 S keeps that artefact under 0.1%
option gmin=1e-15
* the hold is quiet: steps up to 20 us; the third burst ends at 8000.6 us
tran 1n 8000700n 0 20u
set wr_singlescale
set wr_vecnames
wrdata ret_entry.dat all
.endc
.end
