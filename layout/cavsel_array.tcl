# CAVSEL array: 16 x 16 drawn bitcells in two 8-row segments, segment 0 (rows 0..7, local lines
# L0_k/L0B_k) at the bottom and segment 1 (rows 8..15, L1_k/L1B_k) above a gap that the four
# column slices fill. Columns repeat unmirrored at the cell's 3.00 pitch; rows mirror about their
# horizontal edges at 3.65, so each segment starts and ends on a VSS rail (the edges facing the
# slices and the outer edges) with four VDD rails between. The gap is the slice's height, read from
# its layout. The straps join each net into one, as the array's schematic has it; the row decoder
# will sit on the left, so every strap is on the right.
#
# Rails at the edges (DR-27): the met1 rails and the n-well that reach the left and right edges are
# VDD and VSS (and the wordlines, met1, at the left). The array ground VSSA is the met2 line at each
# column's centre: it never reaches the left edge (column 0's line is 1.25 in), and reaches the
# right only through its own met3 strap; it reaches the outer edge of each segment, where 0.6 of
# met2 carries it to a met3 strap below segment 0 and above segment 1 (the floorplan's place for the
# retention switch and clamp), and it ends at the segment edges facing the slices. There the slice
# must keep its met2 0.14 (met2 spacing) from the line's end: the slice drawn now has none within
# 1.365 of its edge at the line's x, and the core's DRC checks the abutment.
# Coordinates in um on the 5 nm grid.
snap internal
load cavsel_array -force
box -100um -100um 200um 200um
select area
delete
erase labels

set W 3.0
set H 3.65
set ncol 16

# the gap: the slice's height, from its fixed box if it sets one, else its bounding box
load cavsel_colslice
select top cell
lassign [box values] a b c d
if {![catch {property FIXED_BBOX} fb] && $fb ne ""} { lassign $fb a b c d }
set Hs [expr {($d - $b) / 200.0}]
load cavsel_array
set Y1 [expr {8 * $H + $Hs}]
set Ytop [expr {$Y1 + 8 * $H}]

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
# the lower edge of row r (the odd rows of each segment are the mirrored ones)
proc rowy {r} {
    set base [expr {$r < 8 ? 0 : $::Y1}]
    expr {$base + ($r % 8) * $::H}
}

# ---------------------------------------------------------------- the cells
for {set r 0} {$r < 16} {incr r} {
    set y [rowy $r]
    for {set k 0} {$k < $ncol} {incr k} {
        set x [expr {$k * $W}]
        box 0 0 0 0
        if {$r % 2} {
            getcell cavsel_bitcell v child 0 0 parent [g $x]um [g [expr {$y + $H}]]um
        } else {
            getcell cavsel_bitcell child 0 0 parent [g $x]um [g $y]um
        }
    }
}

# ---------------------------------------------------------------- VDD and VSS straps (right side)
# met2, 0.5 wide, across the gap: VDD at 48.4 (0.4 clear of the cells' edge), VSS 0.3 beyond it;
# each rail's met1 runs out to its strap (VSS under the VDD strap) with a via1. The VSS rails at
# the segments' ends are one cell's 0.295: their met1 widens under the strap, 0.2 past the edge.
set X [expr {$ncol * $W}]
set xdd [expr {$X + 0.4}]
set xss [expr {$xdd + 0.8}]
r m2 $xdd [expr {$H - 0.3}] [expr {$xdd + 0.5}] [expr {$Ytop - $H + 0.3}]
r m2 $xss -0.2 [expr {$xss + 0.5}] [expr {$Ytop + 0.2}]
foreach base [list 0 $Y1] {
    for {set j 0} {$j <= 8} {incr j} {
        set y [expr {$base + $j * $H}]
        if {$j % 2} {
            r m1 [expr {$X - 0.1}] [expr {$y - 0.295}] [expr {$xdd + 0.5}] [expr {$y + 0.295}]
            r via1 [expr {$xdd + 0.12}] [expr {$y - 0.13}] [expr {$xdd + 0.38}] [expr {$y + 0.13}]
        } else {
            set y0 [expr {$j == 0 ? $y : $y - 0.295}]
            set y1 [expr {$j == 8 ? $y : $y + 0.295}]
            r m1 [expr {$X - 0.1}] $y0 [expr {$xss + 0.5}] $y1
            set ym $y
            if {$j == 0} { set ym [expr {$y + 0.035}]; r m1 [expr {$xss - 0.1}] [expr {$y - 0.2}] [expr {$xss + 0.5}] $y1 }
            if {$j == 8} { set ym [expr {$y - 0.035}]; r m1 [expr {$xss - 0.1}] $y0 [expr {$xss + 0.5}] [expr {$y + 0.2}] }
            r via1 [expr {$xss + 0.12}] [expr {$ym - 0.13}] [expr {$xss + 0.38}] [expr {$ym + 0.13}]
        }
    }
}

# ---------------------------------------------------------------- VSSA straps
# each column line continues 0.6 past the segment's outer edge to a via2 under a met3 strap, 0.5
# wide; the two straps meet a met3 strap down the right side, 0.3 beyond the VSS strap
set xa [expr {$xss + 0.8}]
foreach {ye dir} [list 0 -1 $Ytop 1] {
    set yo [expr {$ye + $dir * 0.6}]
    for {set k 0} {$k < $ncol} {incr k} {
        set xc [expr {$k * $W + $W / 2}]
        r m2 [expr {$xc - 0.25}] $ye [expr {$xc + 0.25}] $yo
        r via2 [expr {$xc - 0.14}] [expr {$ye + $dir * 0.21}] [expr {$xc + 0.14}] [expr {$ye + $dir * 0.49}]
    }
    r m3 [expr {$W / 2 - 0.25}] [expr {$ye + $dir * 0.1}] [expr {$xa + 0.5}] $yo
}
r m3 $xa -0.6 [expr {$xa + 0.5}] [expr {$Ytop + 0.6}]

# ---------------------------------------------------------------- ports, on metal in the top cell
# wordlines at the left edge (met1, 0.475..0.735 from the row's VSS edge, which is the top edge of a
# mirrored row); local lines where the slice meets them (met2, BL 0.425..0.565 and BLB 2.435..2.575
# in the column)
for {set r 0} {$r < 16} {incr r} {
    set y [rowy $r]
    if {$r % 2} {
        lab WL$r metal1 0 [expr {$y + $H - 0.735}] 0.4 [expr {$y + $H - 0.475}]
    } else {
        lab WL$r metal1 0 [expr {$y + 0.475}] 0.4 [expr {$y + 0.735}]
    }
}
foreach {s y0 y1} [list 0 [expr {$Y1 - $Hs - 0.3}] [expr {$Y1 - $Hs}] 1 $Y1 [expr {$Y1 + 0.3}]] {
    for {set k 0} {$k < $ncol} {incr k} {
        set x [expr {$k * $W}]
        lab L${s}_$k metal2 [expr {$x + 0.425}] $y0 [expr {$x + 0.565}] $y1
        lab L${s}B_$k metal2 [expr {$x + 2.435}] $y0 [expr {$x + 2.575}] $y1
    }
}
lab VDD metal2 $xdd [expr {$H - 0.3}] [expr {$xdd + 0.5}] [expr {$H + 0.3}]
lab VSS metal2 $xss -0.2 [expr {$xss + 0.5}] 0.4
lab VSSA metal3 $xa -0.6 [expr {$xa + 0.5}] 0

save cavsel_array
gds write ../gds/cavsel_array.gds
quit -noprompt
