CAVSEL clock-stop bench: the clock stopped for 10 us inside C1 of a read and of a write
.include $ROOT/spice/cavsel_macro.spice
.include $ROOT/benches/lib/cavsel_host.spice
.include $ROOT/benches/lib/cavsel_tb.spice
.include $ROOT/tests/cases/cells_ic.spice

* KLU, as the other macro benches
.options klu

.model cavsel_host_sim d_cosim simulation="ivlng" delay=100p
+ sim_args=["host.vvp" "+prog:clockstop.prog"]

* stop length (10 us, 400 clock periods); C1 rise of the read at 162.5 ns (reset released at 50 ns,
* first C0 rise at 137.5 ns), of the write 100 ns later plus the read's two stops
.param tstop = 10u
.param r1 = 162.5n
.param w1 = {262.5n + 2*tstop}

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}
vbuf vbuf 0 {vdd}
* 40 MHz clock source: pulse trains in series under a DC level, each pulse a low phase of 12.3 ns with
* 200 ps edges, so CLK = NAND(source, CKEN) rises at 12.5 + 25k ns as in the other benches. Inside a
* stop A the source runs for the first and last four of its 400 periods (CKEN holds CLK high against
* its edges) and rests low in between (its edges would only cost time steps); at a stop B it stalls
* high for tstop. Trains, in time order:
*   ck1  11 low phases from 12.4 ns: the read's C0 to C1 rise, and four under CKEN
*   ck2  one long low phase: rest of the read's stop A, to 12.5 ns before its last four periods
*   ck3  4 low phases: the read's stop A ends (CKEN rises inside the last), then C1 fall and stop B
*   ck4  8 low phases from the read's C2 rise: C2, C3, the write's C0, C1 rise, and four under CKEN
*   ck5  one long low phase: rest of the write's stop A
*   ck6  4 low phases: the write's stop A ends, then C1 fall and stop B
*   ck7  from the write's C2 rise to the end
vck0 ck0 0 {vdd}
vck1 ck1 ck0 pulse(0 {-vdd} 12.4n 200p 200p 12.3n 25n 11)
vck2 ck2 ck1 pulse(0 {-vdd} 287.4n 200p 200p {tstop - 212.7n} {2*tstop} 1)
vck3 ck3 ck2 pulse(0 {-vdd} {87.4n + tstop} 200p 200p 12.3n 25n 4)
vck4 ck4 ck3 pulse(0 {-vdd} {187.4n + 2*tstop} 200p 200p 12.3n 25n 8)
vck5 ck5 ck4 pulse(0 {-vdd} {387.4n + 2*tstop} 200p 200p {tstop - 212.7n} {2*tstop} 1)
vck6 ck6 ck5 pulse(0 {-vdd} {187.4n + 3*tstop} 200p 200p 12.3n 25n 4)
vck7 clks ck6 pulse(0 {-vdd} {287.4n + 4*tstop} 200p 200p 12.3n 25n)
* stop A: CKEN low from C1 rise + 3.5 ns for tstop, falling and rising while the source is low
vcke cken 0 pwl(0 {vdd}
+ {r1 + 3.5n} {vdd} {r1 + 3.7n} 0 {r1 + tstop + 3.5n} 0 {r1 + tstop + 3.7n} {vdd}
+ {w1 + 3.5n} {vdd} {w1 + 3.7n} 0 {w1 + tstop + 3.5n} 0 {w1 + tstop + 3.7n} {vdd})
vrst rsts 0 pwl(0 0 50n 0 50.2n {vdd})
xtb clks cken rsts vdd vpc vbuf 0 rd0 rd1 rd2 rd3 done busy fin cavsel_tb vdd={vdd}

* How the figures are taken:
* The whole circuit (cavsel_tb: macro and controller in d_cosim through kit buffers), all cells at
* their start values. Program (tests/cases/clockstop.prog): read row 5 position 1 (holds a), write 5
* to it, read it back. The controller changes PCH and WLE on the same
* falling edge of C1, so a clock stopped in C1 finds the macro in one of two states, and the bench
* stops it in both, 10 us each, in the read and again in the write:
*   stop A, C1 high half (CLK high, 3.5 ns after C1 rise): precharge still on, CE high, the segment
*     switch and mux input closed; in the write WE is already high and must stay gated off inside
*     the macro (a fight with precharge would show in the supply current);
*     made by the bench NAND's enable CKEN, which falls while the clock source is low, so CLK stays
*     high and no edge is made; CKEN rises 10 us later with the source low again, and the next edge
*     is C1 fall.
*   stop B, just after C1 fall (CLK low, from the edge where PCH falls and WLE rises): the risky
*     point, precharge released and the row open on lines that the cells (read) or the write driver
*     (write) drive, half-selected columns floating on their cells; the NAND cannot hold CLK low, so
*     the clock source itself stalls high for 10 us more (a stopped oscillator), making no edge.
* 10 us is 400 clock periods, so the clock resumes in its own phase. The post (benches/clockstop_post.py)
* prints row_changed (cells of row 5 that left their expected value at any check), read_errors (bits),
* stop_mean_ua (highest mean VDD + VPC current over a stop), c1_peak_ua and c3_peak_ua (highest VDD +
* VPC current in the C1 and C3 windows, 0.5 ns mean). Meant for fs, 1.62 V, 85 C.
.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/clockstop.prog clockstop.prog
* supplies, macro pins, the row's wordline, interlock and precharge line, the accessed column 1 and
* a half-selected column 0 of segment 0, and the 16 cells of row 5
save v(fin) v(busy) v(vdd) i(vdd) i(vpc) v(xtb.clk) v(cken)
+ v(xtb.ce) v(xtb.pch) v(xtb.wle) v(xtb.sae) v(xtb.we) v(xtb.q0) v(xtb.q1) v(xtb.q2) v(xtb.q3)
+ v(xtb.xdut.wl5) v(xtb.xdut.wlen) v(xtb.xdut.wen) v(xtb.xdut.pcb0)
+ v(xtb.xdut.l0_1) v(xtb.xdut.l0b_1) v(xtb.xdut.l0_0) v(xtb.xdut.l0b_0)
+ v(xtb.xdut.xarr.xs0_xr5_xc0_q) v(xtb.xdut.xarr.xs0_xr5_xc1_q) v(xtb.xdut.xarr.xs0_xr5_xc2_q)
+ v(xtb.xdut.xarr.xs0_xr5_xc3_q) v(xtb.xdut.xarr.xs0_xr5_xc4_q) v(xtb.xdut.xarr.xs0_xr5_xc5_q)
+ v(xtb.xdut.xarr.xs0_xr5_xc6_q) v(xtb.xdut.xarr.xs0_xr5_xc7_q) v(xtb.xdut.xarr.xs0_xr5_xc8_q)
+ v(xtb.xdut.xarr.xs0_xr5_xc9_q) v(xtb.xdut.xarr.xs0_xr5_xc10_q) v(xtb.xdut.xarr.xs0_xr5_xc11_q)
+ v(xtb.xdut.xarr.xs0_xr5_xc12_q) v(xtb.xdut.xarr.xs0_xr5_xc13_q) v(xtb.xdut.xarr.xs0_xr5_xc14_q)
+ v(xtb.xdut.xarr.xs0_xr5_xc15_q)
* steps of at most 50 ns: the sources' breakpoints and the truncation error resolve every edge, and
* the stops are quiet (at fs every figure agreed within 0.01% with 5 ns steps, which agreed within
* 0.1% with 0.5 ns steps on a 1 us stop)
tran 0.1n 40.5u 0 50n
if vecmax(v(fin)) < 0.5*v(vdd)[0]
  echo "ERROR: FIN never rose: the program did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata clockstop.dat all
.endc
.end
