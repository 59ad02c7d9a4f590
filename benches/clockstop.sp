CAVSEL clock-stop bench (DR-3): the clock stopped for 10 us inside C1 of a read and of a write
* The whole circuit (cavsel_tb: macro and controller in d_cosim through kit buffers), all cells at
* their start values. Program (tests/cases/clockstop.prog): read row 5 position 1 (holds a), write 5
* to it, read it back. The controller (the plan, Access sequence) changes PCH and WLE on the same
* falling edge of C1, so a clock stopped in C1 finds the macro in one of two states, and the bench
* stops it in both, 10 us each, in the read and again in the write:
*   stop A, C1 high half (CLK high, 3.5 ns after C1 rise): precharge still on, CE high, the segment
*     switch and mux input closed; in the write WE is already high and must stay gated off inside
*     the macro (a fight with precharge would show in the supply current);
*     made by the bench NAND's enable CKEN, which falls while the clock source is low, so CLK stays
*     high and no edge is made; CKEN rises 10 us later at the same phase, and the next edge is C1 fall.
*   stop B, just after C1 fall (CLK low, 2 ns after the edge where PCH falls and WLE rises): the
*     risky point, precharge released and the row open on lines that the cells (read) or the write
*     driver (write) drive, half-selected columns floating on their cells; the NAND cannot hold CLK
*     low, so the clock source itself stalls high (a stopped oscillator): HOLD is or-ed into the
*     source for 10 us, rising and falling while the source is already high, so no edge is made.
* 10 us is 400 clock periods, so the clock resumes in its own phase. The post (benches/clockstop_post.py)
* prints row_changed (cells of row 5 that left their expected value at any check), read_errors (bits),
* stop_mean_ua (highest mean VDD + VPC current over a stop), c1_peak_ua and c3_peak_ua (highest VDD +
* VPC current in the C1 and C3 windows, 0.5 ns mean). Meant for fs, 1.62 V, 85 C (DR-3).
.include $ROOT/spice/cavsel_macro.spice
.include $ROOT/benches/lib/cavsel_host.spice
.include $ROOT/benches/lib/cavsel_tb.spice
.include $ROOT/tests/cases/cells_ic.spice

* KLU, as the other macro benches (the plan, Views: keep KLU for transients)
.options klu

.model cavsel_host_sim d_cosim simulation="ivlng" delay=100p
+ sim_args=["host.vvp" "+prog:clockstop.prog"]

* stop length; C1 rise of the read at 162.5 ns, of the write at 262.5 ns + 2 stops (the controller's
* handshake with reset released at 50 ns: the first C0 rise is at 137.5 ns)
.param tstop = 10u
.param r1 = 162.5n
.param w1 = {262.5n + 2*tstop}

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}
vbuf vbuf 0 {vdd}
* 40 MHz source: CLK = NAND(source, CKEN) rises at 12.5 + 25k ns; 200 ps source edges
vck ck0 0 pulse({vdd} 0 12.4n 200p 200p 12.3n 25n)
* stop B: the source held high from C1 fall + 2 ns for tstop (the read's after its stop A)
vhold hold 0 pwl(0 0
+ {r1 + tstop + 14.5n} 0 {r1 + tstop + 14.7n} {vdd} {r1 + 2*tstop + 14.5n} {vdd} {r1 + 2*tstop + 14.7n} 0
+ {w1 + tstop + 14.5n} 0 {w1 + tstop + 14.7n} {vdd} {w1 + 2*tstop + 14.5n} {vdd} {w1 + 2*tstop + 14.7n} 0)
bck clks 0 v = max(v(ck0), v(hold))
* stop A: CKEN low from C1 rise + 3.5 ns for tstop, while the source is low
vcke cken 0 pwl(0 {vdd}
+ {r1 + 3.5n} {vdd} {r1 + 3.7n} 0 {r1 + tstop + 3.5n} 0 {r1 + tstop + 3.7n} {vdd}
+ {w1 + 3.5n} {vdd} {w1 + 3.7n} 0 {w1 + tstop + 3.5n} 0 {w1 + tstop + 3.7n} {vdd})
vrst rsts 0 pwl(0 0 50n 0 50.2n {vdd})
xtb clks cken rsts vdd vpc vbuf 0 rd0 rd1 rd2 rd3 done busy fin cavsel_tb vdd={vdd}

.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/clockstop.prog clockstop.prog
* supplies, macro pins, the row's wordline, interlock and precharge line, the accessed column 1 and
* a half-selected column 0 of segment 0, and the 16 cells of row 5
save v(fin) v(busy) v(vdd) i(vdd) i(vpc) v(xtb.clk) v(cken) v(hold)
+ v(xtb.ce) v(xtb.pch) v(xtb.wle) v(xtb.sae) v(xtb.we) v(xtb.q0) v(xtb.q1) v(xtb.q2) v(xtb.q3)
+ v(xtb.xdut.wl5) v(xtb.xdut.wlen) v(xtb.xdut.wen) v(xtb.xdut.pcb0)
+ v(xtb.xdut.l0_1) v(xtb.xdut.l0b_1) v(xtb.xdut.l0_0) v(xtb.xdut.l0b_0)
+ v(xtb.xdut.xarr.xs0.xr5.xc0.q) v(xtb.xdut.xarr.xs0.xr5.xc1.q) v(xtb.xdut.xarr.xs0.xr5.xc2.q)
+ v(xtb.xdut.xarr.xs0.xr5.xc3.q) v(xtb.xdut.xarr.xs0.xr5.xc4.q) v(xtb.xdut.xarr.xs0.xr5.xc5.q)
+ v(xtb.xdut.xarr.xs0.xr5.xc6.q) v(xtb.xdut.xarr.xs0.xr5.xc7.q) v(xtb.xdut.xarr.xs0.xr5.xc8.q)
+ v(xtb.xdut.xarr.xs0.xr5.xc9.q) v(xtb.xdut.xarr.xs0.xr5.xc10.q) v(xtb.xdut.xarr.xs0.xr5.xc11.q)
+ v(xtb.xdut.xarr.xs0.xr5.xc12.q) v(xtb.xdut.xarr.xs0.xr5.xc13.q) v(xtb.xdut.xarr.xs0.xr5.xc14.q)
+ v(xtb.xdut.xarr.xs0.xr5.xc15.q)
* steps of at most 0.5 ns; breakpoints at every source edge resolve the clock edges
tran 0.1n 40.5u 0 0.5n
if vecmax(v(fin)) < 0.5*v(vdd)[0]
  echo "ERROR: FIN never rose: the program did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata clockstop.dat all
.endc
.end
