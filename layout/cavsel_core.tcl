# CAVSEL core: the drawn array with the four column slices in its gap, side by side at 12.00 (bit b
# on columns 4b..4b+3), as the macro places them; the check of how they abut. The slices' control
# lines, VPC and their met3 lines join by abutment; their local lines meet the cells' BL and BLB at
# the slices' top and bottom edges. The straps are the array's: one VDD and one VSS line of the
# slices (met1, edge to edge) runs out to the array's VDD and VSS straps on the right. Every
# position is read from the two cells' boxes and labels.
# Coordinates in um on the 5 nm grid.
snap internal
load cavsel_core -force
box -100um -100um 200um 200um
select area
delete
erase labels

proc g {v} { expr {round($v * 200.0) / 200.0} }
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc lab {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
# every top-level label of the loaded cell called name: {x1 y1 x2 y2 layer}, in um
proc labels {name} {
    set out {}
    for {set i 0} {![catch {findlabel $name $i}]} {incr i} {
        lassign [box values] a b c d
        select clear
        select area labels
        set layer [lindex [lindex [lindex [what -list] 1] 0] 1]
        select clear
        set e [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}] $layer]
        if {$e in $out} break
        lappend out $e
    }
    return $out
}

# ---------------------------------------------------------------- what the cells give
set wl {}
for {set r 0} {$r < 16} {incr r} { lappend wl WL$r }
set ctl {PCB0 PCB1 SAE WEN VPC}
foreach s {0 1} { foreach c {0 1 2 3} { lappend ctl S${s}_$c SB${s}_$c } }
foreach c {0 1 2 3} { lappend ctl CS$c CSB$c }

load cavsel_array
box 0 0 0 0
foreach p [concat $wl VDD VSS VSSA L0_0] { set alab($p) [lindex [labels $p] 0] }
# the slice's box: its fixed box if it sets one, else its bounding box (as the array takes its gap);
# it must be four cell columns wide, or the local lines would miss the bitlines
load cavsel_colslice
select top cell
lassign [box values] a b c d
if {![catch {property FIXED_BBOX} fb] && $fb ne ""} { lassign $fb a b c d }
set sw [expr {($c - $a) / 200.0}]
if {abs($sw - 4 * 3.0) > 0.001} { error "the slice's box is $sw wide, not four columns (12.0)" }
set sll [list $a $b]
box 0 0 0 0
foreach p [concat $ctl D Q] { set slab($p) [lindex [labels $p] 0] }
foreach p {VDD VSS} { set slab($p) [labels $p] }
load cavsel_core

# ---------------------------------------------------------------- placement
# the array at the origin; the slices' lower edges on segment 0's top edge (where its L0_0 port ends)
box 0 0 0 0
getcell cavsel_array child 0 0 parent 0 0
set Y0 [lindex $alab(L0_0) 3]
for {set b 0} {$b < 4} {incr b} {
    box 0 0 0 0
    getcell cavsel_colslice child {*}$sll parent [g [expr {$b * $sw}]]um [g $Y0]um
}
set dx0 [expr {[lindex $sll 0] / -200.0}]
set dy0 [expr {$Y0 - [lindex $sll 1] / 200.0}]

# ---------------------------------------------------------------- VDD and VSS of the slices
# the first met1 line of each that starts at the slice's left edge runs on from the last slice's
# right edge to the array's strap (met2), via1 there; the line is 0.06 taller at the via (via.5a)
set xe [expr {4 * $sw}]
foreach p {VDD VSS} {
    set done 0
    foreach e $slab($p) {
        lassign $e x1 y1 x2 y2 layer
        if {$layer ne "metal1" || abs($x1 + $dx0) > 0.001} continue
        lassign $alab($p) sx1 - sx2 -
        set ya [expr {$y1 + $dy0}]
        set yb [expr {$y2 + $dy0}]
        set ym [expr {($ya + $yb) / 2}]
        r m1 [expr {$xe - 0.1}] $ya $sx2 $yb
        r m1 $sx1 [expr {min($ya, $ym - 0.16)}] $sx2 [expr {max($yb, $ym + 0.16)}]
        r via1 [expr {($sx1 + $sx2) / 2 - 0.13}] [expr {$ym - 0.13}] [expr {($sx1 + $sx2) / 2 + 0.13}] [expr {$ym + 0.13}]
        set done 1
        break
    }
    if {!$done} { error "the slice has no $p line on metal1 at its left edge" }
}

# ---------------------------------------------------------------- ports, on metal in the top cell
foreach p [concat $wl VDD VSS VSSA] {
    lassign $alab($p) x1 y1 x2 y2 layer
    lab $p $layer $x1 $y1 $x2 $y2
}
# the slices' shared lines at the first slice's left edge; D and Q of each slice at its own pad
foreach p $ctl {
    lassign $slab($p) x1 y1 x2 y2 layer
    lab $p $layer [expr {$x1 + $dx0}] [expr {$y1 + $dy0}] [expr {$x2 + $dx0}] [expr {$y2 + $dy0}]
}
for {set b 0} {$b < 4} {incr b} {
    set ox [expr {$b * $sw + $dx0}]
    foreach p {D Q} {
        lassign $slab($p) x1 y1 x2 y2 layer
        lab $p$b $layer [expr {$x1 + $ox}] [expr {$y1 + $dy0}] [expr {$x2 + $ox}] [expr {$y2 + $dy0}]
    }
}

save cavsel_core
gds write ../gds/cavsel_core.gds
quit -noprompt
