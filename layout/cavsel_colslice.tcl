load cavsel_colslice -force
# CAVSEL column slice: four columns at the bitcell pitch, segment 1 at the top, segment 0 at the
# bottom, mirrored. From the top edge down: L1/L1B enter on met2, precharge (VPC well), segment
# switch N then P (VDD well), 4:1 mux P then N, the sense block, then segment 0's switch and
# precharge mirrored, L0/L0B leaving at the bottom edge. Vertical lines are met2, horizontal control
# lines met1 (edge to edge), the sense block's lines met3, global lines and rail straps met4 over it.
# Coordinates in um on the 5 nm grid; "d" is the distance from the slice's outer edge of that half.
snap internal
box -100um -100um 100um 100um
select area
delete
erase labels

# bitcell pitch (layout/cavsel_bitcell.tcl): columns repeat unmirrored, BL/BLB 0.14 wide
set cell_w 3.0
set bl_x 0.495
set blb_x 2.505
set bl_layer metal2
set W [expr {4 * $cell_w}]

proc g {v} { expr {round($v * 200.0) / 200.0} }
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc lab {name layer x1 y1 x2 y2 {port 1}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    if {$port} { port make }
}
# half being drawn: y = Y0 + S * d (S = -1 for segment 1 from the top edge, +1 for segment 0)
proc Y {d} { expr {$::Y0 + $::S * $d} }
proc rd {layer x1 d1 x2 d2} { r $layer $x1 [Y $d1] $x2 [Y $d2] }

# column tracks: L at x1, G at x2, GB at x3, LB at x4; 0.45 from contact to contact across a
# 0.15 gate (0.065 contact to gate), 1.0 between G and GB (0.27 diffusion spacing inside the
# column); diffusion spans xc +- 1.095, which leaves 0.38 between columns at 2.57
proc tracks {c} {
    set xc [expr {($c + 0.5) * $::cell_w}]
    list $xc [expr {$xc - 0.95}] [expr {$xc - 0.5}] [expr {$xc + 0.5}] [expr {$xc + 0.95}]
}
# diffusion contact at x over the diffusion d0..d1: li 0.08 past it, mcon, met1 pad, via1 to met2
proc dcon {type x d0 d1 {v1 1}} {
    set m [expr {($d0 + $d1) / 2.0}]
    rd $type [expr {$x - 0.085}] [expr {$d0 + 0.06}] [expr {$x + 0.085}] [expr {$d1 - 0.06}]
    rd li [expr {$x - 0.085}] [expr {$d0 - 0.02}] [expr {$x + 0.085}] [expr {$d1 + 0.02}]
    rd mcon [expr {$x - 0.085}] [expr {$m - 0.085}] [expr {$x + 0.085}] [expr {$m + 0.085}]
    rd m1 [expr {$x - 0.13}] [expr {$m - 0.17}] [expr {$x + 0.13}] [expr {$m + 0.17}]
    if {$v1} { rd via1 [expr {$x - 0.13}] [expr {$m - 0.13}] [expr {$x + 0.13}] [expr {$m + 0.13}] }
}
# a row of two transmission-gate halves in column c: L|g|G and GB|g|LB, W along d
proc tgrow {c diff ctype d0 d1} {
    lassign [tracks $c] xc x1 x2 x3 x4
    rd $diff [expr {$x1 - 0.145}] $d0 [expr {$x2 + 0.145}] $d1
    rd $diff [expr {$x3 - 0.145}] $d0 [expr {$x4 + 0.145}] $d1
    foreach x [list $x1 $x2 $x3 $x4] { dcon $ctype $x $d0 $d1 }
}
# the row's two gates joined by a poly bar on one side, poly contact at xc 0.24 from the
# diffusion (licon to p-diffusion 0.235), li from it to the control line at dl (mcon there)
proc tggate {c d0 d1 side dl} {
    lassign [tracks $c] xc x1 x2 x3 x4
    set dir [expr {$side eq "out" ? -1 : 1}]
    set e [expr {$side eq "out" ? $d0 : $d1}]
    set b0 [expr {$e + $dir * 0.18}]
    set b1 [expr {$e + $dir * 0.33}]
    set p0 [expr {$e + $dir * 0.24}]
    set p1 [expr {$e + $dir * 0.41}]
    set far [expr {$side eq "out" ? $d1 + 0.13 : $d0 - 0.13}]
    foreach gx [list [expr {$x1 + 0.225}] [expr {$x4 - 0.225}]] {
        rd poly [expr {$gx - 0.075}] $far [expr {$gx + 0.075}] $b1
    }
    rd poly [expr {$x1 + 0.15}] $b0 [expr {$x4 - 0.15}] $b1
    rd poly [expr {$xc - 0.165}] [expr {min($p0, $p1) - 0.05}] [expr {$xc + 0.165}] [expr {max($p0, $p1) + 0.05}]
    rd pc [expr {$xc - 0.085}] $p0 [expr {$xc + 0.085}] $p1
    rd li [expr {$xc - 0.165}] $p0 [expr {$xc + 0.165}] $p1
    set pm [expr {($p0 + $p1) / 2.0}]
    rd li [expr {$xc - 0.085}] $pm [expr {$xc + 0.085}] [expr {$dl + $dir * 0.085}]
    rd mcon [expr {$xc - 0.085}] [expr {$dl - 0.085}] [expr {$xc + 0.085}] [expr {$dl + 0.085}]
}
# met1 line edge to edge, 0.26 wide, centred at d
proc hline {d {name ""}} {
    rd m1 0 [expr {$d - 0.13}] $::W [expr {$d + 0.13}]
    if {$name ne ""} { lab $name metal1 0 [Y [expr {$d - 0.13}]] 0.3 [Y [expr {$d + 0.13}]] }
}
# tap strip under a met1 rail at d: contacts at xc +- 0.75 of every column (clear of the li stubs
# at xc), li and mcon on each
proc taprow {d tap tc} {
    set e [expr {$tap eq "nsd" ? 0.2 : 0}]
    rd $tap $e [expr {$d - 0.2}] [expr {$::W - $e}] [expr {$d + 0.2}]
    for {set c 0} {$c < 4} {incr c} {
        set xc [lindex [tracks $c] 0]
        foreach x [list [expr {$xc - 0.75}] [expr {$xc + 0.75}]] {
            rd $tc [expr {$x - 0.085}] [expr {$d - 0.085}] [expr {$x + 0.085}] [expr {$d + 0.085}]
            rd li [expr {$x - 0.085}] [expr {$d - 0.17}] [expr {$x + 0.085}] [expr {$d + 0.17}]
            rd mcon [expr {$x - 0.085}] [expr {$d - 0.085}] [expr {$x + 0.085}] [expr {$d + 0.085}]
        }
    }
    rd m1 0 [expr {$d - 0.15}] $::W [expr {$d + 0.15}]
}
# a rail's strap: via1 at column c's centre (free met2 between G and GB), via2 0.45 towards the
# outer edge, met3 over to the strap's met4 line at xs, via3
proc strap {c d xs} {
    set xc [lindex [tracks $c] 0]
    set v [expr {$d - 0.45}]
    rd via1 [expr {$xc - 0.13}] [expr {$d - 0.13}] [expr {$xc + 0.13}] [expr {$d + 0.13}]
    rd m2 [expr {$xc - 0.185}] [expr {$v - 0.185}] [expr {$xc + 0.185}] [expr {$d + 0.16}]
    rd via2 [expr {$xc - 0.14}] [expr {$v - 0.14}] [expr {$xc + 0.14}] [expr {$v + 0.14}]
    rd m3 [expr {$xc - 0.2}] [expr {$v - 0.2}] [expr {$xs + 0.2}] [expr {$v + 0.2}]
    rd via3 [expr {$xs - 0.16}] [expr {$v - 0.16}] [expr {$xs + 0.16}] [expr {$v + 0.16}]
}
# a global line's step from met2 up to met4: via2 at d, via3 0.6 further in
proc gstep {x d} {
    rd m2 [expr {$x - 0.14}] [expr {$d - 0.2}] [expr {$x + 0.14}] [expr {$d + 0.2}]
    rd via2 [expr {$x - 0.14}] [expr {$d - 0.14}] [expr {$x + 0.14}] [expr {$d + 0.14}]
    rd m3 [expr {$x - 0.2}] [expr {$d - 0.2}] [expr {$x + 0.2}] [expr {$d + 0.84}]
    rd via3 [expr {$x - 0.16}] [expr {$d + 0.44}] [expr {$x + 0.16}] [expr {$d + 0.76}]
}

# ---------------------------------------------------------------- sense block and its pins
# pads read from the sense cell's labels (centres, from its lower-left corner)
set sense_pins {DL DLB SAE WEN D Q VDD VSS OUTP OUTN}
load cavsel_sense
select top cell
lassign [box values] a b c d
set sw [expr {($c - $a) / 200.0}]
set sh [expr {($d - $b) / 200.0}]
foreach p $sense_pins {
    findlabel $p
    lassign [box values] a2 b2 c2 d2
    set pin($p) [list [expr {($a2 + $c2) / 400.0 - $a / 200.0}] [expr {($b2 + $d2) / 400.0 - $b / 200.0}]]
}
load cavsel_colslice

# the halves: segment 0 from d = 0 at the bottom, the sense block 14.5 above it, the mux half
# 24.5 tall above the sense block (room for the data lines' two met3 jogs)
set sy 14.5
set H [expr {$sy + $sh + 24.5}]
set sx [expr {($W - $sw) / 2.0}]
box [g $sx]um [g $sy]um [g $sx]um [g $sy]um
getcell cavsel_sense
foreach p $sense_pins {
    lassign $pin($p) px py
    set at($p) [list [expr {$sx + $px}] [expr {$sy + $py}]]
}

# ---------------------------------------------------------------- one half's columns
# d values: line entry 0..1.13, VPC tap 2.0, precharge rows, VSS tap 4.8, S lines, switch N row,
# switch P row in the VDD well, SB lines, VDD tap 12.4
proc colend {seg} {
    set ::S [expr {$seg ? -1 : 1}]
    set ::Y0 [expr {$seg ? $::H : 0}]
    for {set c 0} {$c < 4} {incr c} {
        lassign [tracks $c] xc x1 x2 x3 x4
        set x0 [expr {$c * $::cell_w}]
        # local lines: bitline stubs at the cell's x, jogs to x1/x4 at two depths
        foreach {n bx tx dj} [list L${seg}_$c $::bl_x $x1 0.5 L${seg}B_$c $::blb_x $x4 1.0] {
            set bx [expr {$x0 + $bx}]
            rd $::bl_layer [expr {$bx - 0.07}] 0 [expr {$bx + 0.07}] [expr {$dj + 0.13}]
            if {![string match *2 $::bl_layer]} {
                rd m1 [expr {$bx - 0.13}] [expr {$dj - 0.16}] [expr {$bx + 0.13}] [expr {$dj + 0.16}]
                rd via1 [expr {$bx - 0.13}] [expr {$dj - 0.13}] [expr {$bx + 0.13}] [expr {$dj + 0.13}]
            }
            rd m2 [expr {min($bx, $tx) - 0.13}] [expr {$dj - 0.13}] [expr {max($bx, $tx) + 0.13}] [expr {$dj + 0.13}]
            rd m2 [expr {$tx - 0.13}] [expr {$dj - 0.13}] [expr {$tx + 0.13}] 9.55
            lab $n $::bl_layer [expr {$bx - 0.07}] [Y 0] [expr {$bx + 0.07}] [Y 0.3]
        }
        # precharge row A: L|MP1|VPC|MP2|LB, W 0.55; VPC contact over xc +- 0.3, li up to the tap
        rd pdiff [expr {$x1 - 0.145}] 2.6 [expr {$x4 + 0.145}] 3.15
        dcon pdc $x1 2.6 3.15
        dcon pdc $x4 2.6 3.15
        rd pdc [expr {$xc - 0.3}] 2.66 [expr {$xc + 0.3}] 3.09
        rd li [expr {$xc - 0.38}] 2.66 [expr {$xc + 0.38}] 3.09
        rd li [expr {$xc - 0.085}] 1.83 [expr {$xc + 0.085}] 2.66
        rd nsc [expr {$xc - 0.085}] 1.915 [expr {$xc + 0.085}] 2.085
        rd mcon [expr {$xc - 0.085}] 1.915 [expr {$xc + 0.085}] 2.085
        # precharge row B: L|MEQ|LB, W 0.42, long source/drain to the line contacts
        rd pdiff [expr {$x1 - 0.145}] 3.79 [expr {$x4 + 0.145}] 4.21
        dcon pdc $x1 3.79 4.21
        dcon pdc $x4 3.79 4.21
        # PCB gates: MP1/MP2 down from row A, MEQ up from row B, a bar between with the poly
        # contact at xc, 0.235 from both rows (licon.9 + psdm.5a)
        foreach gx [list [expr {$x1 + 0.225}] [expr {$x4 - 0.225}]] {
            rd poly [expr {$gx - 0.075}] 2.47 [expr {$gx + 0.075}] 3.55
        }
        rd poly [expr {$xc - 0.075}] 3.40 [expr {$xc + 0.075}] 4.34
        rd poly [expr {$x1 + 0.15}] 3.40 [expr {$x4 - 0.15}] 3.55
        rd poly [expr {$xc - 0.165}] 3.335 [expr {$xc + 0.165}] 3.605
        rd pc [expr {$xc - 0.085}] 3.385 [expr {$xc + 0.085}] 3.555
        rd li [expr {$xc - 0.165}] 3.385 [expr {$xc + 0.165}] 3.555
        rd mcon [expr {$xc - 0.085}] 3.385 [expr {$xc + 0.085}] 3.555
        # segment switch: N row (gate S, bar towards the S lines), P row (gate SB, bar inwards)
        tgrow $c ndiff ndc 7.3 8.14
        tggate $c 7.3 8.14 out [expr {5.35 + 0.46 * $c}]
        tgrow $c pdiff pdc 8.8 9.64
        tggate $c 8.8 9.64 in [expr {10.45 + 0.46 * $c}]
        # the global lines start at the N row and run inwards
        rd m2 [expr {$x2 - 0.13}] 7.55 [expr {$x2 + 0.13}] 13.3
        rd m2 [expr {$x3 - 0.13}] 7.55 [expr {$x3 + 0.13}] 13.3
    }
    # rails, wells and edge-to-edge control lines of the half
    rd nwell 0 1.6 $::W 4.45
    taprow 2.0 nsd nsc
    taprow 4.8 psd psc
    rd nwell 0 8.5 $::W [expr {$seg ? 16.05 : 12.8}]
    taprow 12.4 nsd nsc
    hline 2.0 [expr {$seg ? "" : "VPC"}]
    hline 3.47 PCB$seg
    hline 4.8 [expr {$seg ? "" : "VSS"}]
    hline 12.4 [expr {$seg ? "" : "VDD"}]
    for {set c 0} {$c < 4} {incr c} {
        hline [expr {5.35 + 0.46 * $c}] S${seg}_$c
        hline [expr {10.45 + 0.46 * $c}] SB${seg}_$c
    }
    # rail straps to the met4 lines at the column edges: VPC at cell_w, VSS at 2, VDD at 3
    strap 0 2.0 $::cell_w
    strap 1 4.8 [expr {2 * $::cell_w}]
    strap 2 12.4 [expr {3 * $::cell_w}]
}
colend 0
# segment 0: the global lines step up to met4 before the sense block
for {set c 0} {$c < 4} {incr c} {
    lassign [tracks $c] xc x1 x2 x3 x4
    gstep $x2 13.1
    gstep $x3 13.1
}
colend 1

# ---------------------------------------------------------------- 4:1 mux (segment 1's half)
# P row in the VDD well below the SB lines (gate CSB, bar outwards to the CSB lines), DL/DLB
# lines, N row (gate CS, bar inwards to the CS lines), VSS tap; DL on x1, DLB on x4 of each column
for {set c 0} {$c < 4} {incr c} {
    lassign [tracks $c] xc x1 x2 x3 x4
    tgrow $c pdiff pdc 15.0 15.84
    tggate $c 15.0 15.84 out [expr {13.0 + 0.46 * $c}]
    tgrow $c ndiff ndc 17.1 17.94
    tggate $c 17.1 17.94 in [expr {18.8 + 0.46 * $c}]
    rd m2 [expr {$x1 - 0.13}] 15.25 [expr {$x1 + 0.13}] 17.69
    rd m2 [expr {$x4 - 0.13}] 15.25 [expr {$x4 + 0.13}] 17.69
    rd via1 [expr {$x1 - 0.13}] 16.05 [expr {$x1 + 0.13}] 16.31
    rd via1 [expr {$x4 - 0.13}] 16.55 [expr {$x4 + 0.13}] 16.81
    # globals through the mux, then up to met4 and over the sense block to segment 0
    rd m2 [expr {$x2 - 0.13}] 13.0 [expr {$x2 + 0.13}] 21.8
    rd m2 [expr {$x3 - 0.13}] 13.0 [expr {$x3 + 0.13}] 21.8
    gstep $x2 21.6
    gstep $x3 21.6
    foreach x [list $x2 $x3] { r m4 [expr {$x - 0.2}] [Y 21.98] [expr {$x + 0.2}] 13.48 }
    lab G$c metal2 [expr {$x2 - 0.13}] [Y 18.5] [expr {$x2 + 0.13}] [Y 18.8] 0
    lab GB$c metal2 [expr {$x3 - 0.13}] [Y 18.5] [expr {$x3 + 0.13}] [Y 18.8] 0
    hline [expr {13.0 + 0.46 * $c}] CSB$c
    hline [expr {18.8 + 0.46 * $c}] CS$c
}
# DL and DLB on met1 inside the slice (not to the edges: the next slice has its own)
lassign [tracks 0] - a1 - - a4
lassign [tracks 3] - b1 - - b4
rd m1 [expr {$a1 - 0.23}] 16.05 [expr {$b1 + 0.23}] 16.31
rd m1 [expr {$a4 - 0.23}] 16.55 [expr {$b4 + 0.23}] 16.81
lab DL metal1 [expr {$a1 + 0.2}] [Y 16.05] [expr {$a1 + 0.3}] [Y 16.31] 0
lab DLB metal1 [expr {$a4 + 0.2}] [Y 16.55] [expr {$a4 + 0.3}] [Y 16.81] 0
taprow 20.7 psd psc
hline 20.7
strap 1 20.7 [expr {2 * $cell_w}]

# ---------------------------------------------------------------- data lines to the sense block
# DL from the column whose x1 is nearest its pad: met2 down to 23.0, via2, met3 jog and drop onto
# the pad; DLB likewise from the nearest x4 at 23.75 (0.3 met3 spacing to the steps and each other)
foreach {p k dj} {DL 1 23.0 DLB 4 23.75} {
    lassign $at($p) px py
    set best 1e9
    for {set c 0} {$c < 4} {incr c} {
        set x [lindex [tracks $c] $k]
        if {abs($x - $px) < $best} { set best [expr {abs($x - $px)}]; set xs $x }
    }
    rd m2 [expr {$xs - 0.13}] 17.5 [expr {$xs + 0.13}] [expr {$dj + 0.2}]
    rd m2 [expr {$xs - 0.14}] [expr {$dj - 0.2}] [expr {$xs + 0.14}] [expr {$dj + 0.2}]
    rd via2 [expr {$xs - 0.14}] [expr {$dj - 0.14}] [expr {$xs + 0.14}] [expr {$dj + 0.14}]
    rd m3 [expr {min($xs, $px) - 0.2}] [expr {$dj - 0.2}] [expr {max($xs, $px) + 0.2}] [expr {$dj + 0.2}]
    r m3 [expr {$px - 0.2}] [Y $dj] [expr {$px + 0.2}] [expr {$py - 0.2}]
    r via2 [expr {$px - 0.14}] [expr {$py - 0.14}] [expr {$px + 0.14}] [expr {$py + 0.14}]
}

# ---------------------------------------------------------------- sense block's lines on met3
# SAE, VDD, VSS: met3 edge to edge at the pad (via2); VDD and VSS strap to their met4 lines.
# WEN drops 0.935 below its pad first, clear of D's pad; D and Q are this slice's own pads.
proc m3line {y x0 x1} { r m3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}] }
proc v2pad {x y} {
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
set S 1; set Y0 0
foreach p {SAE VDD VSS WEN D Q} {
    lassign $at($p) px py
    v2pad $px $py
    set ly $py
    if {$p eq "WEN"} {
        set ly [expr {$py - 0.935}]
        r m3 [expr {$px - 0.2}] $ly [expr {$px + 0.2}] $py
    }
    if {$p in {SAE VDD VSS WEN}} {
        set x0 [expr {min(0, $px - 0.25)}]
        set x1 [expr {max($W, $px + 0.25)}]
        m3line $ly $x0 $x1
        lab $p metal3 $x0 [expr {$ly - 0.2}] [expr {$x0 + 0.3}] [expr {$ly + 0.2}]
    } else {
        lab $p metal3 [expr {$px - 0.25}] [expr {$py - 0.25}] [expr {$px + 0.25}] [expr {$py + 0.25}]
    }
}
foreach {p xs} [list VSS [expr {2 * $cell_w}] VDD [expr {3 * $cell_w}]] {
    set ly [lindex $at($p) 1]
    r via3 [expr {$xs - 0.16}] [expr {$ly - 0.16}] [expr {$xs + 0.16}] [expr {$ly + 0.16}]
}
foreach p {OUTP OUTN} {
    lassign $at($p) px py
    lab $p metal1 [expr {$px - 0.01}] [expr {$py - 0.01}] [expr {$px + 0.01}] [expr {$py + 0.01}] 0
}
# met4 straps: VPC, VSS, VDD at the column edges, from one half's outermost rail to the other's
foreach k {1 2 3} d {1.55 4.35 4.35} {
    set xs [expr {$k * $cell_w}]
    r m4 [expr {$xs - 0.2}] [expr {$d - 0.2}] [expr {$xs + 0.2}] [expr {$H - $d + 0.2}]
}

save cavsel_colslice
gds write ../gds/cavsel_colslice.gds
quit -noprompt
