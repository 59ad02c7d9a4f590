# Timing constraints of the CAVSEL access controller (cavsel_ctrl): one 40 MHz clock.
# Read by the flow before the clock tree (ideal clock) and again after it (flow/post_cts.tcl, with
# ::clock_tree_built 1: the clock propagates and port budgets count from the tree's mean arrival),
# and by flow/sta.tcl on the routed design, one corner at a time.
current_design cavsel_ctrl

set period 25.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
# jitter and the host's clock skew against ours
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# 5% on-chip variation on cell and net delays, early and late.
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

set host_in   [get_ports {req wr addr[*] wdata[*] ret_req rst_n}]
set macro_in  [get_ports {Q[*]}]
set host_out  [get_ports {rdata[*] done busy ret_ack ready}]
set macro_rise [get_ports {A[*] D[*] CE SAE WE RET}]
set macro_fall [get_ports {PCH WLE}]

# Drivers: the host's and the macro's output stages are taken as a 2x buffer, the clock as a 4x
# clock buffer. Loads: a macro input is an inverter of about 2 fF behind some 50 um of wire (8 fF);
# the host's inputs alike.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $host_in $macro_in]
set_load 0.010 [concat $host_out $macro_rise $macro_fall]
set_max_transition 1.5 [current_design]

# Port budgets from the mean clock arrival at the registers (plain '-clock clk' before the tree).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Host inputs (req, wr, addr, wdata, ret_req, rst_n) come from the host's flops on the same clock: at
# most 40% of the period after the edge (its clock to Q and wiring), at least 0.5 ns (its fastest
# clock to Q beyond the skew between the two trees). rst_n is timed alike: assertion is asynchronous,
# but release reaches seven flops directly, so recovery and removal keep a bound.
set_input_delay {*}$outside -max [expr {0.4 * $period}] $host_in
set_input_delay {*}$outside -min 0.5 $host_in

# Q from the macro changes only while SAE is high (SAE rises at C2 rise): SAE's clock to Q, about
# 1 ns, plus the macro's sense delay, 5 ns at most by its specification, and wiring: 8 ns after the
# edge at most. Its output latch holds Q from SAE's fall, which is the edge that samples it, so
# the earliest change after any edge is SAE's clock to Q and the sense amplifier's own delay: 1 ns.
set_input_delay {*}$outside -max 8.0 $macro_in
set_input_delay {*}$outside -min 1.0 $macro_in

# Host outputs (rdata, done, busy, ret_ack, ready) go to the host's flops on the next rising edge:
# 40% of the period for its wiring and setup; no hold beyond its clock-to-Q.
set_output_delay {*}$outside -max [expr {0.4 * $period}] $host_out
set_output_delay {*}$outside -min 0.0 $host_out

# Macro inputs: the macro has no clock; it sequences on the levels of its inputs, which change a
# half period apart at the closest (CE, A, D, SAE, WE, RET on the rising edge, PCH and WLE on the
# falling one). Each must reach the macro within 3 ns of its own edge, so events a half cycle apart stay at
# least 9.5 ns apart: a budget of the period less 3 ns from that edge to the next like it. No hold.
set_output_delay {*}$outside -max [expr {$period - 3.0}] $macro_rise
set_output_delay {*}$outside -min 0.0 $macro_rise
set_output_delay {*}$outside -clock_fall -max [expr {$period - 3.0}] $macro_fall
set_output_delay {*}$outside -clock_fall -min 0.0 $macro_fall
