# Sign-off timing of the routed controller at one corner, then its SDF and (once) the list of the
# driver of each macro input. Run by flow/run.sh as 'openroad -no_init -exit flow/sta.tcl' with:
#   CAVSEL_RESULTS  the flow's results folder (6_final.odb, 6_final.spef from OpenRCX)
#   CAVSEL_LIB      the Liberty of this corner, the only one loaded
#   CAVSEL_SDC      flow/constraint.sdc (its 5% derates, early and late, on cells and nets)
#   CAVSEL_OUT      the file that receives lines 'name = value' for run.sh
#   CAVSEL_SDF      the SDF to write
#   CAVSEL_DRIVERS  optional: the file that receives the driver of each macro input
# Extraction is the flow's single RC model (the platform's OpenRCX rules) at both corners.
foreach v {CAVSEL_RESULTS CAVSEL_LIB CAVSEL_SDC CAVSEL_OUT CAVSEL_SDF} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { error "sta.tcl: $v is not set" }
}
set results $::env(CAVSEL_RESULTS)
set out [open $::env(CAVSEL_OUT) w]

read_liberty $::env(CAVSEL_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(CAVSEL_SDC)
# set_load in the SDC is timed right only once the SPEF is read again
read_spef $results/6_final.spef

# Every endpoint constrained, every input and output delayed, no loop: else the slack means nothing.
set check [file rootname $::env(CAVSEL_OUT)].check_setup.txt
check_setup -verbose > $check
puts $out "check_setup_lines = [llength [split [string trim [read [set f [open $check]]][close $f]] \n]]"

# Worst slack of setup (with recovery) and of hold (with removal), derated; paths kept beside.
set report [file rootname $::env(CAVSEL_OUT)].paths.txt
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 > $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $report
puts $out "setup_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $out "hold_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# The derate as applied, read back from the timer: a register's clock-to-Q (a cell delay) and the
# longest wire between two cells (a net delay), late and early, against the same with no derate.
set reg [lindex [all_registers -edge_triggered -rise_clock clk -cells] 0]
set ck [get_pins -of_objects $reg -filter "direction == input && is_clock == 1"]
set q  [get_pins -of_objects $reg -filter "direction == output"]
if {[llength $ck] != 1 || [llength $q] != 1} { error "sta.tcl: no single clock pin and output on [get_full_name $reg]" }
set wires {}
foreach drv [get_pins -hierarchical * -filter "direction == output"] {
    if {[$drv net] eq "NULL"} continue
    foreach load [get_pins -of_objects [get_nets -of_objects $drv] -filter "direction == input"] {
        lappend wires [list $drv $load]
    }
}
proc arrivals {ck q wires} {
    set a [dict create]
    foreach side {max min} {
        dict set a cell_$side [expr {[get_property $q arrival_${side}_rise] - [get_property $ck arrival_${side}_rise]}]
        set i 0
        foreach w $wires {
            lassign $w drv load
            set t0 [get_property $drv arrival_${side}_rise]
            set t1 [get_property $load arrival_${side}_rise]
            if {[string is double -strict $t0] && [string is double -strict $t1]} { dict set a net_${side}_$i [expr {$t1 - $t0}] }
            incr i
        }
    }
    return $a
}
set derated [arrivals $ck $q $wires]
unset_timing_derate
set plain [arrivals $ck $q $wires]
set longest -1; set net0 0.0
dict for {key t} $plain {
    if {[regexp {^net_max_(\d+)$} $key -> i] && $t > $net0 && [dict exists $derated net_min_$i]} { set longest $i; set net0 $t }
}
set cell0 [dict get $plain cell_max]
if {$cell0 < 0.05 || $net0 < 0.005} { error "sta.tcl: delays too small to read the derate from ($cell0, $net0 ns)" }
puts $out "derate_cell_late_pct = [format %.3f [expr {100.0 * ([dict get $derated cell_max] / $cell0 - 1)}]]"
puts $out "derate_cell_early_pct = [format %.3f [expr {100.0 * (1 - [dict get $derated cell_min] / $cell0)}]]"
puts $out "derate_net_late_pct = [format %.3f [expr {100.0 * ([dict get $derated net_max_$longest] / $net0 - 1)}]]"
puts $out "derate_net_early_pct = [format %.3f [expr {100.0 * (1 - [dict get $derated net_min_$longest] / $net0)}]]"
puts "derate read on [get_full_name $q] ($cell0 ns) and the wire [join [lmap p [lindex $wires $longest] {get_full_name $p}] { to }] ($net0 ns)"

# The kit's delays at this corner with this extraction, not derated, for the gate-level test.
# Icarus picks the typical of min:typ:max, so the typical is written; the header's voltage and
# temperature get theirs too, or Icarus stops at them.
write_sdf -include_typ -no_timestamp -digits 4 $::env(CAVSEL_SDF)
set f [open $::env(CAVSEL_SDF)]; set sdf [read $f]; close $f
set sdf [regsub -all {\((VOLTAGE|TEMPERATURE) ([-0-9.]+)::([-0-9.]+)\)} $sdf {(\1 \2:\2:\3)}]
set f [open $::env(CAVSEL_SDF) w]; puts -nonewline $f $sdf; close $f

# DR-2: the driver of each macro input, walked back from the port through buffers and inverters.
if {[info exists ::env(CAVSEL_DRIVERS)] && $::env(CAVSEL_DRIVERS) ne ""} {
    set flops {}
    foreach r [all_registers -edge_triggered -cells] { dict set flops [[sta::sta_to_db_inst $r] getName] 1 }
    set block [ord::get_db_block]
    set list [open $::env(CAVSEL_DRIVERS) w]
    set nonflop 0
    foreach port {A[0] A[1] A[2] A[3] A[4] A[5] D[0] D[1] D[2] D[3] CE PCH WLE SAE WE RET} {
        set bterm [$block findBTerm $port]
        if {$bterm eq "NULL"} { error "sta.tcl: no port $port" }
        set net [$bterm getNet]
        set chain {}
        set end "none"
        for {set depth 0} {$depth < 16} {incr depth} {
            set drivers {}
            foreach it [$net getITerms] { if {[$it isOutputSignal]} { lappend drivers $it } }
            if {[llength $drivers] != 1} { set end "[llength $drivers] drivers on [$net getName]"; break }
            set inst [[lindex $drivers 0] getInst]
            set name [$inst getName]
            set master [[$inst getMaster] getName]
            set lib [get_lib_cells */$master]
            if {[dict exists $flops $name]} { lappend chain "$name ($master)"; set end flop; break }
            if {[get_property $lib is_buffer] || [get_property $lib is_inverter]} {
                lappend chain "$name ($master)"
                set inputs {}
                foreach it [$inst getITerms] {
                    if {[$it isInputSignal]} { lappend inputs $it }
                }
                if {[llength $inputs] != 1} { set end "$name has [llength $inputs] inputs"; break }
                set net [[lindex $inputs 0] getNet]
                continue
            }
            lappend chain "$name ($master)"
            set end "logic"
            break
        }
        if {$end ne "flop"} { incr nonflop }
        puts $list [string map {\\ {}} "$port <- [join $chain { <- }]: $end"]
    }
    close $list
    puts $out "nonflop_drivers = $nonflop"
}
close $out
