CAVSEL model bench: one transistor read and write of the whole macro, then the clock stopped
.include $ROOT/spice/cavsel_macro.spice
.include $ROOT/benches/lib/cavsel_host.spice
.include $ROOT/benches/lib/cavsel_tb.spice
.include $ROOT/tests/cases/cells_ic.spice

.options klu

.model cavsel_host_sim d_cosim simulation="ivlng" delay=100p
+ sim_args=["host.vvp" "+prog:access.prog"]

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}
vbuf vbuf 0 {vdd}
* 30 pulses, and the clock enable falls at 740 ns while the source is low and CLK high, after the
* program's last access (its CE falls at 712.5 ns): the clock stops with no edge and the macro holds
* its data
vclk clks 0 pulse({vdd} 0 12.4n 200p 200p 12.3n 25n 30)
vcke cken 0 pwl(0 {vdd} 740n {vdd} 740.2n 0)
vrst rsts 0 pwl(0 0 50n 0 50.2n {vdd})
xtb clks cken rsts vdd vpc vbuf 0 rd0 rd1 rd2 rd3 done busy fin cavsel_tb vdd={vdd}

* How the figures are taken (benches/model.py): the whole circuit (controller in d_cosim through
* kit buffers), all cells at their start values; the access bench's program (tests/cases/access.prog:
* write 42, write 21, read 42 twice, read 21), as the model's own run does. Energy of VDD and VPC as
* the access bench takes it (benches/post.py access): over the worst write (second access) and the
* worst read (fifth) from C0 rise to 5 ns after CE's fall at the macro pin, and over the cheapest read
* (fourth) from C0 rise for 100 ns; bitline development in the worst read, wordline 5 at half supply
* to 120 mV between the sense-amplifier inputs (slowest bit); the standby current, VDD and VPC,
* with the clock stopped: over 1.6..2.0 us (as the standby bench) and settled, over 180..200 us (the
* model's leakage is the settled state; with gmin 1e-15 the nodes left off the rails by the last
* access relax over tens of microseconds when cold: at ss the macro drew 0.206 nA at 16..20 us,
* 0.147 at 80..100 us and 0.139 at 180..200 us, against the model's 0.135).
* Step cap 2 us: the accesses' figures are the same as with a 500 ns cap at ss (the clock edges
* set the step there); against a 1 ns cap at tt the 500 ns cap moved the read and write energies by
* 0.04% and 0.02%, the bitline development by 2.3% (runs of 2026-12-24).
.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/access.prog access.prog
save v(fin) v(busy) v(vdd) i(vdd) i(vpc) v(xtb.pch) v(xtb.ce) v(xtb.sae) v(xtb.q0) v(xtb.q1) v(xtb.q2) v(xtb.q3)
+ v(xtb.xdut.wl5) v(xtb.xdut.xb0.dl) v(xtb.xdut.xb0.dlb) v(xtb.xdut.xb1.dl) v(xtb.xdut.xb1.dlb)
+ v(xtb.xdut.xb2.dl) v(xtb.xdut.xb2.dlb) v(xtb.xdut.xb3.dl) v(xtb.xdut.xb3.dlb)
* a rest-current run: ngspice's default gmin puts 1e-12 S across every junction (about 2 pA each at
* 1.8 V, two thirds of the macro's standby at tt); 1e-15 S keeps that artefact under 0.1%
option gmin=1e-15
tran 1n 200000n 0 2000n
if vecmax(v(fin)) < 0.5*v(vdd)[0]
  echo "ERROR: FIN never rose: the program did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata macro.dat all
.endc
.end
