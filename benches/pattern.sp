CAVSEL pattern bench: checkerboard and inverse on eight words, 32 accesses at 10 MHz
.include $ROOT/spice/cavsel_macro.spice
.include $ROOT/benches/lib/cavsel_host.spice
.include $ROOT/benches/lib/cavsel_tb.spice
.include $ROOT/tests/cases/cells_ic.spice
.include $ROOT/tests/cases/cells_save.spice

* ngspice lower-cases sim_args: the control block links the host and the program into the run folder
* KLU: the sparse default is about 1.5x slower on the macro
.options klu

.model cavsel_host_sim d_cosim simulation="ivlng" delay=100p
+ sim_args=["host.vvp" "+prog:pattern.prog"]

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}
vbuf vbuf 0 {vdd}
* 40 MHz: the NAND inverts, so CLK rises at 12.5 + 25k ns; 200 ps source edges
vclk clks 0 pulse({vdd} 0 12.4n 200p 200p 12.3n 25n)
vcke cken 0 {vdd}
* reset low for the first two clock cycles
vrst rsts 0 pwl(0 0 50n 0 50.2n {vdd})
xtb clks cken rsts vdd vpc vbuf 0 rd0 rd1 rd2 rd3 done busy fin cavsel_tb vdd={vdd}

* How the figures are taken:
* The whole circuit: the macro at transistor level (cavsel_tb: leaf cells from the schematics, the
* compositions with their wire loads) and the access controller acting in d_cosim through kit
* buffers. Words: rows 0, 7, 8, 15 at mux positions 0 and 3; write the checkerboard to all eight,
* read them, write the inverse, read them (benches/pattern_def.py defines the order, the data and
* every cell's start value, the opposite of the first pattern). The post (benches/pattern_post.py)
* checks every read's rdata and every cell outside the eight words after every access, and prints
* errors (bits), accesses (accesses completed and checked), flips (cells that ever left their
* start value) and word_errors (samples of the eight words' cells, after every access, that do not
* hold what was last written to them). Needs build/rtl/cavsel_host.vvp (make rtl).
.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/pattern.prog pattern.prog
save v(fin) v(done) v(rd0) v(rd1) v(rd2) v(rd3) v(vdd)
* the program ends (FIN) at 3362.6 ns at every corner; the run stops 12 ns later
tran 1n 3375n 0 1n
let half = 0.5*v(vdd)[0]
if vecmax(v(fin)) < half
  echo "ERROR: FIN never rose: the program did not finish (d_cosim not loaded, or accesses hung)"
  quit 1
end
linearize
set wr_singlescale
set wr_vecnames
wrdata pattern.dat all
.endc
.end
