CAVSEL average-power bench: writes and reads alternating at 10 MHz, each word read straight back
.include $ROOT/spice/cavsel_macro.spice
.include $ROOT/benches/lib/cavsel_host.spice
.include $ROOT/benches/lib/cavsel_tb.spice
.include $ROOT/tests/cases/cells_ic.spice

* KLU: the sparse default is about 1.5x slower on the macro
.options klu

.model cavsel_host_sim d_cosim simulation="ivlng" delay=100p
+ sim_args=["host.vvp" "+prog:average.prog"]

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}
vbuf vbuf 0 {vdd}
vclk clks 0 pulse({vdd} 0 12.4n 200p 200p 12.3n 25n)
vcke cken 0 {vdd}
vrst rsts 0 pwl(0 0 50n 0 50.2n {vdd})
xtb clks cken rsts vdd vpc vbuf 0 rd0 rd1 rd2 rd3 done busy fin cavsel_tb vdd={vdd}

* How the figures are taken:
* The whole circuit (cavsel_tb: macro and controller in d_cosim through kit buffers), all cells at
* their start values. Program (tests/cases/average.prog): eight accesses back to back, write and read
* alternating, on four words in both segments, each word written and then read straight back (the
* address changes at every second access). The post (benches/post.py average) integrates VDD plus
* VPC energy from the first access's C0 rise to the end of the eighth (800 ns) and prints power_uw.
* The same run is the wiring check (the review's DR-23): words 56, 38 and 21 tell every pair of
* address bits and every pair of data bits apart, so a swap of two address lines, data lines or
* slices in the macro's composition moves a written bit to another cell or another Q. The post
* checks each read's Q, and each written word's four cells where its address and bit place them
* (row address div 4, column 4 bit + address mod 4), after the write and at the end: wiring_errors
* (bits wrong, read or stored), wiring_checks (bits checked).
.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/average.prog average.prog
* only what the post needs: supplies, PCH, done, rdata, Q, and the written words' cells
save v(fin) v(done) v(vdd) i(vdd) i(vpc) v(xtb.pch) v(rd0) v(rd1) v(rd2) v(rd3)
save v(xtb.q0) v(xtb.q1) v(xtb.q2) v(xtb.q3)
save v(xtb.xdut.xarr.xs1_xr6_xc0_q) v(xtb.xdut.xarr.xs1_xr6_xc4_q) v(xtb.xdut.xarr.xs1_xr6_xc8_q) v(xtb.xdut.xarr.xs1_xr6_xc12_q)
save v(xtb.xdut.xarr.xs1_xr1_xc2_q) v(xtb.xdut.xarr.xs1_xr1_xc6_q) v(xtb.xdut.xarr.xs1_xr1_xc10_q) v(xtb.xdut.xarr.xs1_xr1_xc14_q)
save v(xtb.xdut.xarr.xs0_xr5_xc1_q) v(xtb.xdut.xarr.xs0_xr5_xc5_q) v(xtb.xdut.xarr.xs0_xr5_xc9_q) v(xtb.xdut.xarr.xs0_xr5_xc13_q)
save v(xtb.xdut.xarr.xs1_xr2_xc2_q) v(xtb.xdut.xarr.xs1_xr2_xc6_q) v(xtb.xdut.xarr.xs1_xr2_xc10_q) v(xtb.xdut.xarr.xs1_xr2_xc14_q)
tran 0.1n 1000n 0 1n
if vecmax(v(fin)) < 0.5*v(vdd)[0]
  echo "ERROR: FIN never rose: the program did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata average.dat all
.endc
.end
