CAVSEL segment bench: bitline energy of a read against the same cells with segmentation defeated
.include $ROOT/spice/cavsel_macro.spice
.include $ROOT/benches/lib/cavsel_segref.spice
.include $ROOT/benches/lib/cavsel_host.spice
.include $ROOT/benches/lib/cavsel_tb2.spice
.include $ROOT/tests/cases/cells_ic.spice

* The global and data lines float on their switches and the mux between reads; from the operating
* point they would sit near half supply, and the first read would first charge them (54.5% against
* 48.8% at tt). They start at the precharge level they hold after any read's restore, so the one
* read is a settled one.
.ic v(xtb.xdut.xb0.g0)={vdd} v(xtb.xdut.xb0.g1)={vdd} v(xtb.xdut.xb0.g2)={vdd} v(xtb.xdut.xb0.g3)={vdd} v(xtb.xdut.xb0.gb0)={vdd} v(xtb.xdut.xb0.gb1)={vdd} v(xtb.xdut.xb0.gb2)={vdd} v(xtb.xdut.xb0.gb3)={vdd} v(xtb.xdut.xb0.dl)={vdd} v(xtb.xdut.xb0.dlb)={vdd}
.ic v(xtb.xdut.xb1.g0)={vdd} v(xtb.xdut.xb1.g1)={vdd} v(xtb.xdut.xb1.g2)={vdd} v(xtb.xdut.xb1.g3)={vdd} v(xtb.xdut.xb1.gb0)={vdd} v(xtb.xdut.xb1.gb1)={vdd} v(xtb.xdut.xb1.gb2)={vdd} v(xtb.xdut.xb1.gb3)={vdd} v(xtb.xdut.xb1.dl)={vdd} v(xtb.xdut.xb1.dlb)={vdd}
.ic v(xtb.xdut.xb2.g0)={vdd} v(xtb.xdut.xb2.g1)={vdd} v(xtb.xdut.xb2.g2)={vdd} v(xtb.xdut.xb2.g3)={vdd} v(xtb.xdut.xb2.gb0)={vdd} v(xtb.xdut.xb2.gb1)={vdd} v(xtb.xdut.xb2.gb2)={vdd} v(xtb.xdut.xb2.gb3)={vdd} v(xtb.xdut.xb2.dl)={vdd} v(xtb.xdut.xb2.dlb)={vdd}
.ic v(xtb.xdut.xb3.g0)={vdd} v(xtb.xdut.xb3.g1)={vdd} v(xtb.xdut.xb3.g2)={vdd} v(xtb.xdut.xb3.g3)={vdd} v(xtb.xdut.xb3.gb0)={vdd} v(xtb.xdut.xb3.gb1)={vdd} v(xtb.xdut.xb3.gb2)={vdd} v(xtb.xdut.xb3.gb3)={vdd} v(xtb.xdut.xb3.dl)={vdd} v(xtb.xdut.xb3.dlb)={vdd}
.ic v(xref.xtb.xdut.xb0.g0)={vdd} v(xref.xtb.xdut.xb0.g1)={vdd} v(xref.xtb.xdut.xb0.g2)={vdd} v(xref.xtb.xdut.xb0.g3)={vdd} v(xref.xtb.xdut.xb0.gb0)={vdd} v(xref.xtb.xdut.xb0.gb1)={vdd} v(xref.xtb.xdut.xb0.gb2)={vdd} v(xref.xtb.xdut.xb0.gb3)={vdd} v(xref.xtb.xdut.xb0.dl)={vdd} v(xref.xtb.xdut.xb0.dlb)={vdd}
.ic v(xref.xtb.xdut.xb1.g0)={vdd} v(xref.xtb.xdut.xb1.g1)={vdd} v(xref.xtb.xdut.xb1.g2)={vdd} v(xref.xtb.xdut.xb1.g3)={vdd} v(xref.xtb.xdut.xb1.gb0)={vdd} v(xref.xtb.xdut.xb1.gb1)={vdd} v(xref.xtb.xdut.xb1.gb2)={vdd} v(xref.xtb.xdut.xb1.gb3)={vdd} v(xref.xtb.xdut.xb1.dl)={vdd} v(xref.xtb.xdut.xb1.dlb)={vdd}
.ic v(xref.xtb.xdut.xb2.g0)={vdd} v(xref.xtb.xdut.xb2.g1)={vdd} v(xref.xtb.xdut.xb2.g2)={vdd} v(xref.xtb.xdut.xb2.g3)={vdd} v(xref.xtb.xdut.xb2.gb0)={vdd} v(xref.xtb.xdut.xb2.gb1)={vdd} v(xref.xtb.xdut.xb2.gb2)={vdd} v(xref.xtb.xdut.xb2.gb3)={vdd} v(xref.xtb.xdut.xb2.dl)={vdd} v(xref.xtb.xdut.xb2.dlb)={vdd}
.ic v(xref.xtb.xdut.xb3.g0)={vdd} v(xref.xtb.xdut.xb3.g1)={vdd} v(xref.xtb.xdut.xb3.g2)={vdd} v(xref.xtb.xdut.xb3.g3)={vdd} v(xref.xtb.xdut.xb3.gb0)={vdd} v(xref.xtb.xdut.xb3.gb1)={vdd} v(xref.xtb.xdut.xb3.gb2)={vdd} v(xref.xtb.xdut.xb3.gb3)={vdd} v(xref.xtb.xdut.xb3.dl)={vdd} v(xref.xtb.xdut.xb3.dlb)={vdd}

* KLU: the sparse default is about 1.5x slower on the macro
.options klu

* ngspice lower-cases sim_args: the control block links the host and the program into the run folder
.model cavsel_host_sim d_cosim simulation="ivlng" delay=100p
+ sim_args=["host.vvp" "+prog:segment.prog"]

* the product's supplies, the reference's supplies, the controller's buffers
vdd vdd 0 {vdd}
vpc vpc 0 {vdd}
vddr vddr 0 {vdd}
vpcr vpcr 0 {vdd}
vbuf vbuf 0 {vdd}
* 40 MHz: the NAND inverts, so CLK rises at 12.5 + 25k ns; 200 ps source edges
vclk clks 0 pulse({vdd} 0 12.4n 200p 200p 12.3n 25n)
vcke cken 0 {vdd}
* reset low for the first clock cycle (the lines precharge from 0.3 ns on, long before the first read)
vrst rsts 0 pwl(0 0 25n 0 25.2n {vdd})
xtb clks cken rsts vdd vpc vbuf 0 rd0 rd1 rd2 rd3 done busy fin
+ ra0 ra1 ra2 ra3 ra4 ra5 rdi0 rdi1 rdi2 rdi3 rce rpch rwle rsae rwe rret cavsel_tb2 vdd={vdd}
xref vddr vpcr vbuf 0 ra0 ra1 ra2 ra3 ra4 ra5 rdi0 rdi1 rdi2 rdi3 rce rpch rwle rsae rwe rret rq0 rq1 rq2 rq3
+ cavsel_segref_shell

* only what the post measures: supplies, the two PCH pins, both Q words, and both segments' local
* lines of the four selected columns in both macros
.save v(fin) v(vdd) v(vpc) v(vpcr) i(vdd) i(vpc) i(vddr) i(vpcr) v(xtb.pch) v(rpch)
.save v(xtb.q0) v(xtb.q1) v(xtb.q2) v(xtb.q3) v(rq0) v(rq1) v(rq2) v(rq3)
.save v(xtb.xdut.l0_1) v(xtb.xdut.l0_5) v(xtb.xdut.l0_9) v(xtb.xdut.l0_13)
.save v(xtb.xdut.l0b_1) v(xtb.xdut.l0b_5) v(xtb.xdut.l0b_9) v(xtb.xdut.l0b_13)
.save v(xtb.xdut.l1_1) v(xtb.xdut.l1_5) v(xtb.xdut.l1_9) v(xtb.xdut.l1_13)
.save v(xtb.xdut.l1b_1) v(xtb.xdut.l1b_5) v(xtb.xdut.l1b_9) v(xtb.xdut.l1b_13)
.save v(xref.xtb.xdut.l0_1) v(xref.xtb.xdut.l0_5) v(xref.xtb.xdut.l0_9) v(xref.xtb.xdut.l0_13)
.save v(xref.xtb.xdut.l0b_1) v(xref.xtb.xdut.l0b_5) v(xref.xtb.xdut.l0b_9) v(xref.xtb.xdut.l0b_13)
.save v(xref.xtb.xdut.l1_1) v(xref.xtb.xdut.l1_5) v(xref.xtb.xdut.l1_9) v(xref.xtb.xdut.l1_13)
.save v(xref.xtb.xdut.l1b_1) v(xref.xtb.xdut.l1b_5) v(xref.xtb.xdut.l1b_9) v(xref.xtb.xdut.l1b_13)

* How the figures are taken:
* The stretch row of the specification, taken as the design review fixed it: bitline energy is
* the energy of the precharge rail VPC over one 100 ns read; the reference is the same leaf cells with
* every segment switch closed and both segments released by the same PCH (cavsel_segref, bench-side).
* Both macros run in this one deck, each on its own VDD and VPC sources, driven by one controller in
* d_cosim whose outputs fan out through kit buffers to both (cavsel_tb2). Every cell of both starts at
* the project's start values, and their global and data lines at the precharge level; both read
* address 21 (row 5, mux position 1, columns 1 5 9 13), which holds a, once. The post
* (benches/segment_post.py) takes the read's window, from C0 rise
* (37.5 ns before the product's PCH fall) for 100 ns, checks both Q words, and prints prod_vpc_pj,
* ref_vpc_pj, ratio_pct and the reference's swings ref_seg0_min_mv and ref_seg1_min_mv (the highest
* low of the discharging local line over the four selected columns, each segment); it prints no ratio
* unless both swings come within 10% of ground. Needs build/rtl/cavsel_host.vvp (make rtl).
.control
shell ln -sf $ROOT/build/rtl/cavsel_host.vvp host.vvp
shell cp $ROOT/tests/cases/segment.prog segment.prog
* the run ends 3 ns after the read's window (PCH falls at 150.4 ns, the window ends at 212.9 ns);
* the post fails if the window is not wholly simulated and checks both Q words itself
tran 0.1n 216n 0 1n
set wr_singlescale
set wr_vecnames
wrdata segment.dat all
.endc
.end
