CAVSEL controller smoke bench: cavsel_ctrl in d_cosim through kit buffers, two writes and two reads
* The access controller drives 20 fF on every macro input through the d_cosim harness, with no
* macro: its Q pins are tied to 1010. Prints the PCH fall and WLE rise of the first access and their
* skew, the done pulses, the read errors against 1010 and the time the program finished; exits
* with an error when the co-simulation did not run (no .vvp, no program, no FIN).
* Needs build/rtl/cavsel_host.vvp (make rtl).
* Run: under signoff, signoff sim signoff/ctrl_wip.toml ctrl_smoke --corner tt (it replaces $ROOT
*      with the project root and supplies models, cells, vdd and temperature);
*      plain, from anywhere: ROOT=/path/to/project ngspice -b benches/ctrl_smoke.sp
*      ($ROOT in .include and control lines is read from the environment).
* ngspice lower-cases sim_args, so the d_cosim paths below are relative to the project root (all
* lower case), and the control block changes to $ROOT before the transient loads the .vvp.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lib/cavsel_host.spice
.param vdd=1.8
* no .temp: signoff sets each corner's; plain ngspice runs at its default, 27 C

* the controller and its program (d_cosim delay 100 ps; the default is 1 ns)
.model cavsel_host_sim d_cosim simulation="ivlng" delay=100p
+ sim_args=["build/rtl/cavsel_host.vvp" "+prog:tests/cases/ctrl_smoke.prog"]

vbuf vbuf 0 {vdd}

* 40 MHz clock, rising edges at 12.5 + 25k ns: an inverted pulse through 1 kOhm into a kit inverter
vclk clks 0 pulse({vdd} 0 12.4n 200p 200p 12.3n 25n)
rclk clks clki 1k
xclk clki 0 0 vbuf vbuf clk sky130_fd_sc_hd__inv_2
cclk clk 0 10f

* reset low for the first two cycles (edges at 12.5 and 37.5 ns), released at 50 ns, through 1 kOhm
vrst rsts 0 pwl(0 0 50n 0 50.2n {vdd})
rrst rsts rst_n 1k
crst rst_n 0 10f

* no macro: Q tied to 1010 through 1 kOhm
rq3 vbuf q3 1k
rq2 0 q2 1k
rq1 vbuf q1 1k
rq0 0 q0 1k

xhost clk rst_n q0 q1 q2 q3 a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ce pch wle sae we
+ rd0 rd1 rd2 rd3 done busy fin vbuf 0 cavsel_host vdd={vdd}

* 20 fF on each macro input
ca0 a0 0 20f
ca1 a1 0 20f
ca2 a2 0 20f
ca3 a3 0 20f
ca4 a4 0 20f
ca5 a5 0 20f
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cce ce 0 20f
cpch pch 0 20f
cwle wle 0 20f
csae sae 0 20f
cwe we 0 20f

.control
set num_threads=1
* the run works in the project root from here: write nothing there (no bsim4v5.out model-check
* file, as under signoff)
set ng_nomodcheck
cd $ROOT
save v(vbuf) v(pch) v(wle) v(done) v(fin) v(rd0) v(rd1) v(rd2) v(rd3)
* step limit: with the default (tstop/50, 12.4 ns) the co-simulated transient stopped at 49.9 ns,
* a clock-source breakpoint, with "timestep too small"; limits of 20 ps to 3 ns all ran
tran 10p 620n 0 200p
let supply_v = mean(v(vbuf))
let half = 0.5*supply_v
* the co-simulation must have run the program to its end
let finmax = vecmax(v(fin))
if finmax < half
  echo "ERROR: FIN never rose: d_cosim did not load build/rtl/cavsel_host.vvp or the program"
  quit 1
end
meas tran t_fin when v(fin)=$&half rise=1
meas tran t_pch when v(pch)=$&half fall=1
meas tran t_wle when v(wle)=$&half rise=1
let pch_fall_ns = t_pch*1e9
let wle_rise_ns = t_wle*1e9
let pch_wle_skew_ps = abs(t_pch - t_wle)*1e12
let fin_ns = t_fin*1e9
* done pulses: rising crossings of half supply
let dhi = v(done) gt half
let np = length(dhi)
let dnow = dhi[1,np-1]
let dbefore = dhi[0,np-2]
let done_pulses = mean(dnow gt dbefore)*(np-1)
* reads: rdata at the fall of the 3rd and 4th done must be 1010
let read_errors = 0
let k = 3
while k <= 4
  meas tran r3 find v(rd3) when v(done)=$&half fall=$&k
  meas tran r2 find v(rd2) when v(done)=$&half fall=$&k
  meas tran r1 find v(rd1) when v(done)=$&half fall=$&k
  meas tran r0 find v(rd0) when v(done)=$&half fall=$&k
  let read_errors = read_errors + (r3 lt half) + (r2 gt half) + (r1 lt half) + (r0 gt half)
  let k = k + 1
end
echo "supply_v = $&supply_v"
echo "pch_fall_ns = $&pch_fall_ns"
echo "wle_rise_ns = $&wle_rise_ns"
echo "pch_wle_skew_ps = $&pch_wle_skew_ps"
echo "done_pulses = $&done_pulses"
echo "read_errors = $&read_errors"
echo "fin_ns = $&fin_ns"
.endc
.end
