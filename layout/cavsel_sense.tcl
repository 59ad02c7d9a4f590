load cavsel_sense -force
# Sense block of the column slice: StrongARM (cavsel_sa), output latch (cavsel_dout), write driver
# (cavsel_wdrv). Drawn on li, met1 and met2 only: the slice runs its lines over it on met3/met4.
# Stack from the bottom: VSS rail, latch (N, P), VDD rail, SA PMOS, SA latch pair, SA input pair,
# tail, VSS rail, write driver (N, P), VDD rail. The SA is centred on x = 6.
snap internal
# start from an empty cell even when an earlier build left one
box -100um -100um 100um 100um
erase *
erase labels

proc f {v} {format %.3f [expr {$v}]}
proc r {l x0 y0 x1 y1} {
    box [f $x0]um [f $y0]um [f $x1]um [f $y1]um
    paint $l
}
# a diffusion strip from x at height y: seq alternates regions and gates {L h}; a region is its width
# (negative: no contact); each region takes the height of the gate beside it (a jog at the side of the narrower gate).
# Contacts and an li column in every contacted region; returns the centres of all elements.
proc strip {d x y seq} {
    set c [dict get {ndiff ndiffc pdiff pdiffc} $d]
    set n [llength $seq]
    set out {}
    set xs $x
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $seq $i]
        if {$i % 2} {
            lassign $s L h
            r $d $xs $y [expr {$xs+$L}] [expr {$y+$h}]
            r poly $xs [expr {$y-0.13}] [expr {$xs+$L}] [expr {$y+$h+0.13}]
            lappend out [expr {$xs+$L/2.0}]
            set xs [expr {$xs+$L}]
        } else {
            set w [expr {abs($s)}]
            set hl [expr {$i > 0 ? [lindex $seq $i-1 1] : [lindex $seq $i+1 1]}]
            set hr [expr {$i < $n-1 ? [lindex $seq $i+1 1] : $hl}]
            # the jog leaves 0.25 um of diffusion beside the wider gate (poly.7)
            set j [expr {max(0.25, $w/2.0)}]
            set xj [expr {$hl > $hr ? $xs+$j : $xs+$w-$j}]
            r $d $xs $y $xj [expr {$y+$hl}]
            r $d $xj $y [expr {$xs+$w}] [expr {$y+$hr}]
            set xc [expr {$xs+$w/2.0}]
            if {$s > 0} {
                set hm [expr {min($hl,$hr)}]
                r $c [expr {$xc-0.085}] [expr {$y+0.06}] [expr {$xc+0.085}] [expr {$y+$hm-0.06}]
                r li [expr {$xc-0.085}] [expr {$y-0.02}] [expr {$xc+0.085}] [expr {$y+$hm+0.02}]
            }
            lappend out $xc
            set xs [expr {$xs+$w}]
        }
    }
    return $out
}
# poly contact at (x, y) with its poly head and li pad (v: pad runs vertically, h: horizontally)
proc pc {x y {o v}} {
    r poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
    r polycont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    if {$o eq "v"} {
        r li [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    } else {
        r li [expr {$x-0.165}] [expr {$y-0.085}] [expr {$x+0.165}] [expr {$y+0.085}]
    }
}
# li to met1 contact (met1 pad longer along o)
proc mc {x y {o h}} {
    r li [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    if {$o eq "h"} {
        r m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
    } else {
        r m1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
    }
}
# met1 to met2 via; o1/o2: the direction in which each pad is longer
proc v1 {x y {o1 v} {o2 h}} {
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    foreach l {m1 m2} o [list $o1 $o2] {
        if {$o eq "v"} {
            r $l [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
        } else {
            r $l [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
        }
    }
}
# vertical and horizontal wires on a layer, centred on a line
proc wv {l x y0 y1 {w 0.17}} { r $l [expr {$x-$w/2.0}] $y0 [expr {$x+$w/2.0}] $y1 }
proc wh {l y x0 x1 {w 0.23}} { r $l $x0 [expr {$y-$w/2.0}] $x1 [expr {$y+$w/2.0}] }
# supply rail on met1 at y..y+0.48 with a tap row under it (ptap for VSS, ntap for VDD)
proc rail {y tap} {
    set tc [dict get {psubdiff psubdiffcont nsubdiff nsubdiffcont} $tap]
    r m1 0 $y 12.0 [expr {$y+0.48}]
    # the tap's implant (0.125 um round it) stays inside the cell at the bottom edge
    r $tap 0.3 [expr {$y+0.125}] 11.7 [expr {$y+0.42}]
    r $tc 0.45 [expr {$y+0.165}] 11.55 [expr {$y+0.335}]
    r li 0.37 [expr {$y+0.09}] 11.63 [expr {$y+0.39}]
    r mcon 0.5 [expr {$y+0.155}] 11.5 [expr {$y+0.325}]
}
proc pin {name l x y} {
    r $l [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    label $name c $l
    port make
}

set H 20.70
# wells: one n-well for the SA PMOS and the latch PMOS about the middle VDD rail, one for the driver
r nwell 0 3.37 12.0 6.48
r nwell 0 18.79 12.0 $H

# ---- rails; met2 straps join them at the edges (VSS both edges, VDD right)
rail 0 psubdiff
rail 4.60 nsubdiff
rail 14.75 psubdiff
rail 20.10 nsubdiff
wv m2 0.25 0 $H 0.30
wv m2 11.75 0 $H 0.30
wv m2 11.15 0 $H 0.30
foreach y {0.24 14.99} { v1 0.25 $y; v1 11.75 $y }
foreach y {4.84 20.34} { v1 11.15 $y }

# ---- output latch (cavsel_dout): gate columns QBI OUTN | OUTP QI at a 0.7 um pitch, so that a
# source/drain li column passes 0.18 um beside each gate's contact pad
set yn 0.75
set yp 3.55
set n [strip ndiff 3.925 $yn {0.55 {0.15 1.0} -0.55 {0.15 1.0} 1.35 {0.15 1.0} -0.55 {0.15 1.0} 0.55}]
lassign $n xQI c0 - c1 xVS c2 - c3 xQB
strip pdiff 3.975 $yp {0.45 {0.25 0.42} 0.45 {0.25 0.84} 0.45}
strip pdiff 6.175 $yp {0.45 {0.25 0.84} 0.45 {0.25 0.42} 0.45}
# Q inverter: MN5 and MP5 as three fingers (3 x 0.42 and 3 x 0.84) to keep both rows low
set q [strip ndiff 8.375 $yn {0.55 {0.15 0.42} 0.55 {0.15 0.42} 0.55 {0.15 0.42} 0.55}]
strip pdiff 8.425 $yp {0.45 {0.25 0.84} 0.45 {0.25 0.84} 0.45 {0.25 0.84} 0.45}
lassign $q xQ0 q0 - q1 xQ1 q2 xQV
foreach x [list $c0 $c1 $c2 $c3 $q0 $q1 $q2] { wv poly $x 1.0 $yp 0.15 }
# supplies: N sources down to VSS, P sources up to VDD
wv li $xVS 0.09 [expr {$yn+1.02}]
foreach x [list [expr {$q0+0.35}] $xQV] { wv li $x 0.09 [expr {$yn+0.44}] }
foreach x {4.90 7.10 9.35 10.75} { wv li $x [expr {$yp-0.02}] 4.99 }
# QI and QBI: N drain columns join the two P drains of each side on li bars
wv li $xQI [expr {$yn+1.0}] 3.55
wv li $xQB [expr {$yn+1.0}] 3.55
foreach x {5.60 6.40} { wv li $x 3.165 3.55 }
wh li 3.25 4.115 5.685 0.17
wh li 3.25 6.315 7.885 0.17
# gates: one contact row; QBI -> c0 and the Q inverter on one track, QI -> c3 on the next
foreach x [list $c0 $c1 $c2 $c3] { pc $x 2.035 }
wv li $c0 1.87 2.535
wv li $c3 1.87 2.935
mc $c0 2.45 ; mc $xQB 2.45
r poly 8.925 2.285 10.885 2.615
pc 10.75 2.45
mc 10.75 2.45
wh m1 2.45 [expr {$c0-0.145}] 10.895
mc $xQI 2.85 ; mc $c3 2.85
wh m1 2.85 [expr {$xQI-0.145}] [expr {$c3+0.145}]
# Q: both drain columns on one li bar, out to the Q pad
foreach x [list $xQ0 $xQ1] { wv li $x [expr {$yn+0.42}] 3.55 }
wh li 3.25 8.565 10.135 0.17
mc 9.35 3.25
v1 9.35 3.25
pin Q m2 9.35 3.25
# OUTN / OUTP gates come up on met2 from the SA
foreach x [list $c1 $c2] { mc $x 2.035 ; v1 $x 2.035 h v }
wv m2 $c1 2.035 7.385 0.26
wv m2 $c2 2.035 6.985 0.26

# ---- SA PMOS row: XP | R3 | VDD | R1 | OUTN | M5 | VDD | M6 | OUTP | R2 | VDD | R4 | XN, mirror
# symmetric about x = 6 (reset devices 0.42 um, cross-coupled pair 1 um, jog in the drains)
set y0 5.30
set p [strip pdiff 3.755 $y0 {0.42 {0.15 0.42} 0.55 {0.15 0.42} 0.55 {0.15 1.0} 0.55 {0.15 1.0} 0.55 {0.15 0.42} 0.55 {0.15 0.42} 0.42}]
foreach x {4.60 6.0 7.40} { wv li $x 4.99 [expr {$y0+0.02}] }
# reset gates in pairs on poly bars, SAE track on their contacts
foreach {a b} {4.25 4.95 7.05 7.75} {
    foreach x [list $a $b] { wv poly $x 5.72 6.75 0.15 }
    r poly [expr {$a-0.075}] 6.42 [expr {$b+0.075}] 6.75
    pc [expr {($a+$b)/2.0}] 6.585 h
    mc [expr {($a+$b)/2.0}] 6.585
}
wh m1 6.585 0.77 7.545
# a second SAE track above the OUTN track, as the first runs below the OUTP track: each output line
# has one SAE neighbour 0.17 um away (SAE alone under OUTP gave OUTP 0.3 fF more to the clock)
wh m1 7.785 0.77 7.895 ; v1 0.90 7.785 h v
# cross-coupled gates 0.235 um clear of their diffusion (licon.9)
pc 5.65 6.62
pc 6.35 6.62
foreach x {5.65 6.35} { wv poly $x 6.3 6.62 0.15 }
wv li 5.65 6.455 7.07
wv li 6.35 6.455 7.47
mc 6.35 7.385
# XP and XN leave at the row ends on met1 to the met2 verticals at x = 1.7 and 10.3
mc [lindex $p 0] 5.51 ; wh m1 5.51 1.57 [lindex $p 0]
mc [lindex $p end] 5.51 ; wh m1 5.51 [lindex $p end] 10.43
v1 1.70 5.51 h v ; v1 10.30 5.51 h v
# VDD shields 0.14 um beside both verticals (XP's keeps SAE off it, XN's matches it)
foreach x {1.36 10.64} { v1 $x 4.84 h v ; wv m2 $x 4.84 10.90 0.14 }

# ---- SA latch pair XM3 (A, gate OUTP) / XM4 (B, gate OUTN): B A A B, one finger an island (they
# share no net, and a shared XP region would give XP less junction than XN): OUTP | B | XN,
# OUTN | A | XP, XP | A | OUTN, XN | B | OUTP; so OUTP, OUTN, XP and XN each carry two like ends. A
# dummy finger at each end on its own island, drain, gate and source on VSS (LVS drops a device whose
# three terminals share a net; one on XP or XN would load that side only), 0.67 um out from the
# OUTP ends that face them (OUTN faces none)
set y1 8.085
strip ndiff 3.59 $y1 {0.40 {0.3 2.0} 0.30}
strip ndiff 4.865 $y1 {0.40 {0.3 2.0} 0.30}
strip ndiff 6.135 $y1 {0.30 {0.3 2.0} 0.40}
strip ndiff 7.41 $y1 {0.30 {0.3 2.0} 0.40}
foreach x {2.02 9.08} { strip ndiff $x $y1 {0.30 {0.3 2.0} 0.30} }
foreach x {2.47 9.53} {
    pc $x 10.37 h
    r li [expr {$x-0.385}] 10.105 [expr {$x+0.385}] 10.455
    mc $x 10.19
}
wh m1 10.19 0.10 2.615 ; v1 0.25 10.19
wh m1 10.19 9.385 11.90 ; v1 11.75 10.19
# OUTN: the latch drains (5.065, 6.935) and the PMOS drain (5.3) meet on li at track tN
wv li 5.30 5.74 7.47
wv li 5.065 7.30 [expr {$y1+0.02}]
r li 4.98 7.30 5.385 7.47
wv li 6.935 7.30 [expr {$y1+0.02}]
wh li 7.385 6.265 7.02 0.17
mc 5.30 7.385
# OUTP: drains at 3.79 and 8.21 down to track tP; the PMOS drain at 6.7 up to it
foreach x {3.79 8.21} { wv li $x 6.90 [expr {$y1+0.02}] ; mc $x 6.985 }
wv li 6.70 [expr {$y0+0.44}] 7.07
mc 6.70 6.985
# gates: B to tN, the A pair on one poly bar to tP
# (contacts 0.17 um clear of the XN drains' li above)
foreach x {4.14 7.86} { pc $x 7.73 ; wv poly $x 7.73 8.0 0.3 ; wv li $x 7.30 7.895 ; mc $x 7.385 }
r poly 5.265 7.635 6.735 7.965
pc 6.0 7.80 h
wv li 6.0 6.90 7.885
wh li 6.985 5.565 6.085 0.17
mc 6.0 6.985
# the OUTN track as long as the OUTP track below it (same line over the substrate)
wh m1 7.385 3.645 8.355
wh m1 6.985 3.645 8.355
box 5.0um 7.30um 5.1um 7.45um
label OUTN c m1
box 5.0um 6.90um 5.1um 7.05um
label OUTP c m1
v1 $c1 7.385 h h
v1 $c2 6.985 h h
# XN: the inner ends up to the XN track; XP: the two centre sources joined above, up to the XP track
foreach x {4.44 7.56} { mc $x 10.19 v ; wv m1 $x 10.19 11.0 0.23 ; v1 $x 11.0 }
wh li 10.19 5.63 6.37 0.17
mc 6.0 10.19 v ; wv m1 6.0 10.19 10.55 0.23 ; v1 6.0 10.55

# ---- XP and XN tracks on met2, equal in length with their verticals and met1 ends (14.5 um each)
wh m2 10.55 1.57 8.50 0.26
wh m2 11.0 3.95 10.43 0.26
wv m2 1.70 5.51 10.68 0.26
wv m2 10.30 5.51 11.13 0.26

# ---- SA input pair XM1 (A, gate DL) / XM2 (B, gate DLB): D A A B B B B A A D, 1 um fingers, ABBA
# in pairs of fingers: each device's drains are two shared regions (XP at 3.66 and 8.34, XN at 5.22
# and 6.78) and the row ends on the tail node T, so the dummies sit with drain, gate and source on T,
# a node that both sides share. A gates contacted above (DL strap), B gates below (DLB strap)
set y2 11.70
set g [strip ndiff 1.94 $y2 {0.30 {0.5 1.0} 0.28 {0.5 1.0} 0.28 {0.5 1.0} 0.28 {0.5 1.0} 0.28 {0.5 1.0} 0.28 {0.5 1.0} 0.28 {0.5 1.0} 0.28 {0.5 1.0} 0.28 {0.5 1.0} 0.28 {0.5 1.0} 0.30}]
set gx {} ; set rx {}
foreach {a b} $g { lappend rx $a ; if {$b ne ""} { lappend gx $b } }
foreach i {1 2 7 8} { pc [lindex $gx $i] 12.985 h }
foreach i {3 4 5 6 0 9} { pc [lindex $gx $i] 11.415 h }
wh li 12.985 3.105 8.895 0.17
wh li 11.415 4.665 7.335 0.17
# dummy ends and dummy gates joined below on T
wh li 11.595 2.005 2.965 0.17
wh li 11.595 9.035 9.995 0.17
foreach i {0 9} { wv li [lindex $gx $i] 11.33 11.68 0.33 }
# XP: the two drains run down on li beside the DLB strap to the XP track
foreach x {3.66 8.34} { wv li $x 10.465 11.68 ; mc $x 10.55 ; v1 $x 10.55 }
# XN
foreach x {5.22 6.78} { mc $x 12.2 v ; wv m1 $x 11.0 12.2 0.23 ; v1 $x 11.0 }
# T: five sources up to the T track
foreach x {2.88 4.44 6.00 7.56 9.12} { mc $x 12.2 v ; wv m1 $x 12.2 13.45 0.23 }
wh m1 13.45 2.735 9.265
# DL and DLB gate straps to their met2 lines, which step across to the driver's drains
mc 5.22 12.985 v ; v1 5.22 12.985
wv m2 5.22 12.985 14.45 0.26 ; wh m2 14.45 5.09 6.06 0.26
mc 6.0 11.415 v ; v1 6.0 11.415
wv m2 6.0 11.415 13.9 0.26 ; wh m2 13.9 5.87 8.86 0.26

# ---- tail XMTAIL: W 1 drawn across (gate horizontal), T below, VSS above into the rail
r ndiff 5.5 13.70 6.5 14.45
r poly 5.37 14.0 6.63 14.15
r poly 4.865 14.0 5.37 14.15
pc 5.0 14.075 h
r ndiffc 5.56 13.76 6.44 13.93
r li 5.48 13.76 6.52 13.93
r ndiffc 5.56 14.22 6.44 14.39
r li 5.48 14.22 6.52 14.84
mc 6.0 13.845 v ; wv m1 6.0 13.45 13.845 0.23
mc 5.0 14.075
wh m1 14.075 0.77 5.145
v1 0.90 14.075 h v ; v1 0.90 6.585 h v
wv m2 0.90 6.585 14.075 0.26
pin SAE m2 0.90 10.0

# ---- write driver (cavsel_wdrv): main stack DL | WE | X1 | DB | VSS | D | X2 | WE | DLB (N) under
# DL | WEB | Y1 | DB | VDD | D | Y2 | WEB | DLB (P); the two inverters DB | D | VSS/VDD | WE | WEB to
# its left. Gate rows in the channel: WE, D, DB, WEB
set y3 15.55
set y4 19.01
strip ndiff 5.655 $y3 {0.55 {0.15 1.5} -0.55 {0.15 1.5} 0.55 {0.15 1.5} -0.55 {0.15 1.5} 0.55}
strip pdiff 5.655 $y4 {0.55 {0.15 0.84} -0.55 {0.15 0.84} 0.55 {0.15 0.84} -0.55 {0.15 0.84} 0.55}
strip ndiff 3.425 $y3 {0.55 {0.15 0.42} 0.55 {0.15 0.42} 0.55}
strip pdiff 3.475 $y4 {0.45 {0.25 0.42} 0.50 {0.15 0.42} 0.55}
# supplies
foreach x {4.40 7.33} { wv li $x 15.14 [expr {$y3+0.02}] }
foreach x {4.425 7.33} { wv li $x [expr {$y4+0.02}] 20.39 }
# outputs DL, DLB and the inverters' DB, WEB: one li column from N to P each
foreach x {5.93 8.73} { wv li $x [expr {$y3+1.5}] $y4 }
foreach x {3.70 5.10} { wv li $x [expr {$y3+0.42}] $y4 }
# continuous gates: DB (6.98), D (7.68), D (4.2, L 0.25 in P), WE (4.9)
foreach x {6.98 7.68} { wv poly $x 17.0 19.0 0.15 }
wv poly 4.75 15.9 19.0 0.15
wv poly 4.05 15.9 17.785 0.15
wv poly 4.05 17.785 19.0 0.25
# split gates: WE below and WEB above at 6.28 and 8.38
foreach x {6.28 8.38} { wv poly $x 17.0 17.335 0.15 ; wv poly $x 18.685 19.0 0.15 }
foreach {x y} {4.75 17.335 6.28 17.335 8.38 17.335 4.05 17.785 7.68 17.785 6.98 18.235 6.28 18.685 8.38 18.685} {
    pc $x $y
    mc $x $y
}
mc 3.70 18.235 ; mc 5.10 18.685
wh m1 17.335 1.74 8.525
wh m1 17.785 2.74 7.825
wh m1 18.235 3.555 7.125
wh m1 18.685 4.955 8.525
v1 1.90 17.335 h v
pin WEN m2 1.90 17.335
v1 2.90 17.785 h v
pin D m2 2.90 17.785
# DL and DLB: met2 from the N drains down to the SA gate straps and up to the pins
mc 5.93 16.3 v ; v1 5.93 16.3
mc 8.73 16.3 v ; v1 8.73 16.3
wv m2 5.93 14.45 20.35 0.26
wv m2 8.73 13.9 20.35 0.26
pin DL m2 5.93 20.35
pin DLB m2 8.73 20.35

pin VSS m2 0.35 2.0
pin VDD m2 11.15 12.0

select top cell
save cavsel_sense
gds write ../gds/cavsel_sense.gds
quit -noprompt
