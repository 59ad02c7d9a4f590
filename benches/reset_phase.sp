CAVSEL reset bench: reset asserted in each phase of a read and of a write, every cell checked after
.include $ROOT/spice/cavsel_macro.spice
.include $ROOT/benches/lib/cavsel_host.spice
.include $ROOT/benches/lib/cavsel_tb.spice
.include $ROOT/tests/cases/cells_ic.spice
.include $ROOT/tests/cases/cells_save.spice

* KLU, as the other macro benches
.options klu

.model cavsel_host_sim d_cosim simulation="ivlng" delay=100p
+ sim_args=["host.vvp" "+prog:reset_phase.prog"]

* reset length
.param trst = 55n

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}
vbuf vbuf 0 {vdd}
* 40 MHz: the NAND inverts, so CLK rises at 12.5 + 25k ns; 200 ps source edges
vclk clks 0 pulse({vdd} 0 12.4n 200p 200p 12.3n 25n)
vcke cken 0 {vdd}
* power-on reset to 50 ns, then one reset in each access: reads at C0 + 6, 48, 56, 81 ns, writes the same
vrst rsts 0 pwl(0 0 50n 0 50.2n {vdd}
+ 143.5n {vdd} 143.7n 0 {143.5n + trst} 0 {143.7n + trst} {vdd}
+ 360.5n {vdd} 360.7n 0 {360.5n + trst} 0 {360.7n + trst} {vdd}
+ 593.5n {vdd} 593.7n 0 {593.5n + trst} 0 {593.7n + trst} {vdd}
+ 843.5n {vdd} 843.7n 0 {843.5n + trst} 0 {843.7n + trst} {vdd}
+ 1043.5n {vdd} 1043.7n 0 {1043.5n + trst} 0 {1043.7n + trst} {vdd}
+ 1260.5n {vdd} 1260.7n 0 {1260.5n + trst} 0 {1260.7n + trst} {vdd}
+ 1493.5n {vdd} 1493.7n 0 {1493.5n + trst} 0 {1493.7n + trst} {vdd}
+ 1743.5n {vdd} 1743.7n 0 {1743.5n + trst} 0 {1743.7n + trst} {vdd})
xtb clks cken rsts vdd vpc vbuf 0 rd0 rd1 rd2 rd3 done busy fin cavsel_tb vdd={vdd}

* How the figures are taken:
* The whole circuit (cavsel_tb: macro and controller in d_cosim through kit buffers), all cells at
* their start values. Program (tests/cases/reset_phase.prog): four reads of row 3 position 0 (address
* 12; the read swings one line of each pair of segment 0 to ground), four writes of row 3 (addresses
* 12..15, each the inverse of its start value), then a read of address 12. Each of the eight accesses is
* cut by a reset (RSTS low for 55 ns, more than the controller's two cycles) at one point:
*   C0 + 6 ns    C0 high half: CE high, A registered, switch and mux input closed, precharge on
*   C0 + 48 ns   C1 low half, 2 ns before C2 rise: precharge off, row 3 open (reads: lines developing;
*                writes: driver on); A and CE are cleared two edges later, to row 0 of the same segment
*   C0 + 56 ns   C2 high half: row 3 open, SAE high (read) or WE high (write)
*   C0 + 81 ns   C3 high half: row closed, precharge still off (read: Q latched; write: WE fallen)
* The controller forces WLE, WE, SAE low and PCH high at once (rtl, cavsel_ctrl, Reset). The C0 rise
* times follow from the controller's handshake (reset released at 50 ns, one idle cycle after each
* cut access, two after a C3 cut): 137.5, 312.5, 537.5, 762.5 ns (reads), 1037.5, 1212.5, 1437.5,
* 1662.5 ns (writes), 1937.5 ns (the last read). The post (benches/reset_post.py) checks that each
* reset fell in the phase meant, samples every cell before the first access, before each access after a
* reset and at the end, and prints cells_changed (cells that left their expected value at any check),
* resets (resets that fell where meant) and read_errors (bits of the last read).
.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/reset_phase.prog reset_phase.prog
* with every cell's q node (cells_save): supplies, macro pins, rows 3 and 0 wordlines, the interlock
save v(fin) v(vdd) v(rsts) v(xtb.clk) v(xtb.ce) v(xtb.pch) v(xtb.wle) v(xtb.sae) v(xtb.we)
+ v(xtb.a0) v(xtb.a2) v(xtb.q0) v(xtb.q1) v(xtb.q2) v(xtb.q3)
+ v(xtb.xdut.wl3) v(xtb.xdut.wl0) v(xtb.xdut.wlen) v(xtb.xdut.wen) v(xtb.xdut.pcb0)
+ v(xtb.xdut.l0_0) v(xtb.xdut.l0b_0)
tran 0.1n 2050n 0 1n
if vecmax(v(fin)) < 0.5*v(vdd)[0]
  echo "ERROR: FIN never rose: the program did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata reset_phase.dat all
.endc
.end
