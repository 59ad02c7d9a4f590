load cavsel_colslice -force
# CAVSEL column slice: four columns at the bitcell pitch, segment 1 at the top, segment 0 at the
# bottom. Each half from its outer edge inwards: L/LB enter on met2, precharge (VPC well), VSS tap,
# S lines, segment switch N row, then in the VDD well the switch P row, SB lines and VDD tap. Between
# the halves: segment 1's 4:1 mux (CSB lines, DL track, P row, VSS shield, N row, DLB track, CS lines)
# and the sense block. Vertical lines are met2, horizontal control lines met1 (edge to edge), the sense
# block's lines met3, and over the sense block the global lines on met4 with a supply strap between
# the two lines of each column (G to GB 3.3 fF before, a pair 1.0 um apart with nothing between).
# Taps, implants and wells run to the left and right edges, so that slices side by side merge them.
# Coordinates in um on the 5 nm grid; "d" is the distance from the slice's outer edge of that half.
snap internal
box -100um -100um 100um 100um
select area
delete
erase labels

# device widths (um)
set w_pc 0.42   ;# precharge MP1, MP2 and the equaliser MEQ
set w_sw 0.42   ;# segment switch, N and P
set w_mx 0.42   ;# 4:1 mux, N and P

# bitcell pitch (layout/cavsel_bitcell.tcl): columns repeat unmirrored, BL/BLB 0.14 wide
set cell_w 3.0
set bl_x 0.495
set blb_x 2.505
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

# column tracks: T1 = xc - 0.9 (G), T2 = xc - 0.45 (L, DL), T3 = xc + 0.45 (LB, DLB), T4 = xc + 0.9
# (GB): 0.45 from contact to contact across a 0.15 gate; the two islands of a switch or mux row 0.61
# apart at xc (the data lines' stubs 0.9 apart), 0.91 from the next column's
proc tracks {c} {
    set xc [expr {($c + 0.5) * $::cell_w}]
    list $xc [expr {$xc - 0.9}] [expr {$xc - 0.45}] [expr {$xc + 0.45}] [expr {$xc + 0.9}]
}
# diffusion contact at x over the diffusion d0..d1: li 0.08 past it, mcon, met1 pad, via1 to met2
# (v1 0: no via1; -1: li only)
proc dcon {type x d0 d1 {v1 1}} {
    set m [expr {($d0 + $d1) / 2.0}]
    rd $type [expr {$x - 0.085}] [expr {$d0 + 0.06}] [expr {$x + 0.085}] [expr {$d1 - 0.06}]
    rd li [expr {$x - 0.085}] [expr {$d0 - 0.02}] [expr {$x + 0.085}] [expr {$d1 + 0.02}]
    if {$v1 < 0} return
    rd mcon [expr {$x - 0.085}] [expr {$m - 0.085}] [expr {$x + 0.085}] [expr {$m + 0.085}]
    rd m1 [expr {$x - 0.13}] [expr {$m - 0.17}] [expr {$x + 0.13}] [expr {$m + 0.17}]
    if {$v1} {
        rd via1 [expr {$x - 0.13}] [expr {$m - 0.13}] [expr {$x + 0.13}] [expr {$m + 0.13}]
        rd m2 [expr {$x - 0.13}] [expr {$m - 0.16}] [expr {$x + 0.13}] [expr {$m + 0.16}]
    }
}
# a row of two transmission-gate halves in column c: T1|g|T2 and T3|g|T4, W along d (d0 < d1); vias:
# which of the four contacts get a via1 to met2
proc tgrow {c diff ctype d0 d1 {vias {1 1 1 1}}} {
    lassign [tracks $c] xc x1 x2 x3 x4
    rd $diff [expr {$x1 - 0.145}] $d0 [expr {$x2 + 0.145}] $d1
    rd $diff [expr {$x3 - 0.145}] $d0 [expr {$x4 + 0.145}] $d1
    foreach x [list $x1 $x2 $x3 $x4] v $vias { dcon $ctype $x $d0 $d1 $v }
}
# the row's two gates (at xc -+ 0.675) joined by a poly bar on one side (side -1: towards smaller d),
# poly contact at xc, e from the diffusion (0.28 for N, 0.31 for P: the contact clears the islands'
# inner corners by licon.14 / licon.9), li from it to the control line at dl (mcon there)
proc tggate {c d0 d1 side e dl} {
    lassign [tracks $c] xc x1 x2 x3 x4
    set edge [expr {$side < 0 ? $d0 : $d1}]
    set p [expr {$edge + $side * $e}]
    foreach gx [list [expr {$xc - 0.675}] [expr {$xc + 0.675}]] {
        rd poly [expr {$gx - 0.075}] [expr {$side < 0 ? $p : $d0 - 0.13}] [expr {$gx + 0.075}] [expr {$side < 0 ? $d1 + 0.13 : $p}]
    }
    rd poly [expr {$xc - 0.75}] [expr {$p - 0.165}] [expr {$xc + 0.75}] [expr {$p + 0.165}]
    rd pc [expr {$xc - 0.085}] [expr {$p - 0.085}] [expr {$xc + 0.085}] [expr {$p + 0.085}]
    rd li [expr {$xc - 0.165}] [expr {$p - 0.085}] [expr {$xc + 0.165}] [expr {$p + 0.085}]
    rd li [expr {$xc - 0.085}] [expr {min($p, $dl) - 0.085}] [expr {$xc + 0.085}] [expr {max($p, $dl) + 0.085}]
    rd mcon [expr {$xc - 0.085}] [expr {$dl - 0.085}] [expr {$xc + 0.085}] [expr {$dl + 0.085}]
}
# met1 line edge to edge, 0.23 wide, centred at d
proc hline {d {name ""} {w 0.23}} {
    rd m1 0 [expr {$d - $w/2.0}] $::W [expr {$d + $w/2.0}]
    if {$name ne ""} { lab $name metal1 0 [Y [expr {$d - $w/2.0}]] 0.3 [Y [expr {$d + $w/2.0}]] }
}
# a control line: met1 w_ctl wide edge to edge at d, a 0.23 pad over each mcon at xs (the line alone
# cannot enclose it)
proc cline {d name xs} {
    hline $d $name $::w_ctl
    foreach x $xs { rd m1 [expr {$x - 0.145}] [expr {$d - 0.115}] [expr {$x + 0.145}] [expr {$d + 0.115}] }
}
# tap strip edge to edge under a met1 rail at d (0.3 wide): neighbours' taps and implants merge;
# contacts at xc -+ 0.75 of every column
proc taprow {d tap tc {name ""}} {
    rd $tap 0 [expr {$d - 0.15}] $::W [expr {$d + 0.15}]
    for {set c 0} {$c < 4} {incr c} {
        set xc [lindex [tracks $c] 0]
        foreach x [list [expr {$xc - 0.75}] [expr {$xc + 0.75}]] {
            rd $tc [expr {$x - 0.085}] [expr {$d - 0.085}] [expr {$x + 0.085}] [expr {$d + 0.085}]
            rd li [expr {$x - 0.17}] [expr {$d - 0.085}] [expr {$x + 0.17}] [expr {$d + 0.085}]
            rd mcon [expr {$x - 0.085}] [expr {$d - 0.085}] [expr {$x + 0.085}] [expr {$d + 0.085}]
        }
    }
    hline $d $name 0.3
}
# via stack from a met1 rail at (x, d) up to met4 at xs: via1, via2 at x, met3 over to xs, via3
proc stack {x d xs} {
    rd m1 [expr {$x - 0.19}] [expr {$d - 0.13}] [expr {$x + 0.19}] [expr {$d + 0.13}]
    rd via1 [expr {$x - 0.13}] [expr {$d - 0.13}] [expr {$x + 0.13}] [expr {$d + 0.13}]
    rd m2 [expr {$x - 0.19}] [expr {$d - 0.16}] [expr {$x + 0.19}] [expr {$d + 0.16}]
    rd via2 [expr {$x - 0.14}] [expr {$d - 0.14}] [expr {$x + 0.14}] [expr {$d + 0.14}]
    set h [expr {$x == $xs ? 0.31 : 0.2}]
    rd m3 [expr {min($x, $xs) - 0.2}] [expr {$d - $h}] [expr {max($x, $xs) + 0.2}] [expr {$d + $h}]
    rd via3 [expr {$xs - 0.16}] [expr {$d - 0.16}] [expr {$xs + 0.16}] [expr {$d + 0.16}]
    rd m4 [expr {$xs - 0.2}] [expr {$d - 0.2}] [expr {$xs + 0.2}] [expr {$d + 0.2}]
}
# a global line's step from met2 up to met4 at (x, d): via2, met3 towards dir (+1: larger d), via3
proc gstep {x d dir} {
    rd m2 [expr {$x - 0.14}] [expr {$d - 0.2}] [expr {$x + 0.14}] [expr {$d + 0.2}]
    rd via2 [expr {$x - 0.14}] [expr {$d - 0.14}] [expr {$x + 0.14}] [expr {$d + 0.14}]
    rd m3 [expr {$x - 0.2}] [expr {$d - $dir * 0.2}] [expr {$x + 0.2}] [expr {$d + $dir * 0.8}]
    rd via3 [expr {$x - 0.16}] [expr {$d + $dir * 0.6 - 0.16}] [expr {$x + 0.16}] [expr {$d + $dir * 0.6 + 0.16}]
    rd m4 [expr {$x - 0.2}] [expr {$d + $dir * 0.6 - 0.2}] [expr {$x + 0.2}] [expr {$d + $dir * 0.6 + 0.2}]
}

# ---------------------------------------------------------------- the sense block
load cavsel_sense
set sh [property height]
# getcell puts the cell's bounding box (its wells run 0.18 past its sides) at the box
select top cell
lassign [box values] bx0 by0
set bx0 [expr {$bx0 / 200.0}]
set by0 [expr {$by0 / 200.0}]
foreach {n x y} [property pads] { lappend spad($n) [list $x $y] }
load cavsel_colslice

# the halves' rows, d from the edge: line entry 0..1.6 (met2 only), VPC well from 1.6 (precharge row,
# PCB, VPC tap), VSS tap, S lines, switch N row, VDD well (P row, SB lines, VDD tap); the mux's rows,
# d from the top edge: CSB lines in segment 1's VDD well, DL track, P row (gate CSB, bar outwards),
# N row (gate CS, bar inwards), DLB track, CS lines, then the sense block's top VSS rail (its tap
# serves the N row). The control lines that cross the slices edge to edge carry more wire than gate,
# so they are drawn 0.14 wide (a pad only at each contact) at a pitch of p_ctl: at 0.23 wide each
# carried 3.0 to 4.1 fF, 1.4 to each neighbour; at 0.14 wide 2.6 to 3.4 (extracted). A wider pitch
# (0.70, the rails 0.77 away) took them to 2.2 to 2.8 but lengthened the local, global and data lines
# that cross the bands (the global lines 0.3 fF more), so the bands keep their height.
set w_ctl 0.14
set p_ctl 0.37
set d_pc 1.85
set d_pcb [expr {$d_pc + $w_pc + 0.32}]
set d_vpc [expr {max(3.10, $d_pcb + 0.51)}]
set d_vss [expr {$d_vpc + 0.70}]
proc sline {c} { expr {$::d_vss + 0.42 + $::p_ctl * $c} }
set d_n [expr {[sline 3] + 0.47}]
set d_p [expr {$d_n + $w_sw + 0.52}]
proc sbline {c} { expr {$::d_p + $::w_sw + 0.54 + $::p_ctl * $c} }
set d_vdd [expr {[sbline 3] + 0.44}]
proc csbline {c} { expr {$::d_vdd + 0.45 + $::p_ctl * $c} }
set d_dl [expr {[csbline 3] + 0.44}]
set dm_p [expr {$d_dl + 0.35}]
set dm_n [expr {$dm_p + $w_mx + 0.53}]
set d_dlb [expr {$dm_n + $w_mx + 0.28}]
proc csline {c} { expr {$::d_dlb + 0.44 + $::p_ctl * $c} }
set dmux [expr {[csline 3] + 0.26}]
set sy [expr {$d_vdd + 0.45}]
set H [expr {$sy + $sh + $dmux}]
box [g $bx0]um [g [expr {$sy + $by0}]]um [g $bx0]um [g [expr {$sy + $by0}]]um
getcell cavsel_sense
proc at {n {i 0}} {
    lassign [lindex $::spad($n) $i] x y
    list $x [expr {$::sy + $y}]
}

# ---------------------------------------------------------------- one half's columns
proc colend {seg} {
    global w_pc w_sw w_mx d_pc d_pcb d_vpc d_vss d_n d_p d_vdd dm_p W cell_w
    set ::S [expr {$seg ? -1 : 1}]
    set ::Y0 [expr {$seg ? $::H : 0}]
    for {set c 0} {$c < 4} {incr c} {
        lassign [tracks $c] xc x1 x2 x3 x4
        set x0 [expr {$c * $cell_w}]
        # local lines: bitline stubs at the cell's x, a jog on met2 to T2 / T3 at d 0.8, then inwards
        # (0.14 wide between their vias, as the global lines: less wire where they cross the bands)
        foreach {n bx tx} [list L${seg}_$c [expr {$x0 + $::bl_x}] $x2 L${seg}B_$c [expr {$x0 + $::blb_x}] $x3] {
            rd m2 [expr {$bx - 0.07}] 0 [expr {$bx + 0.07}] 0.93
            if {$bx < $tx} { rd m2 [expr {$bx - 0.07}] 0.67 [expr {$tx + 0.13}] 0.93 } else { rd m2 [expr {$tx - 0.13}] 0.67 [expr {$bx + 0.07}] 0.93 }
            rd m2 [expr {$tx - 0.13}] 0.67 [expr {$tx + 0.13}] 0.93
            rd m2 [expr {$tx - 0.07}] 0.93 [expr {$tx + 0.07}] [expr {$d_p + $w_sw/2.0}]
            lab $n metal2 [expr {$bx - 0.07}] [Y 0] [expr {$bx + 0.07}] [Y 0.3]
        }
        # precharge: VPC | MP1 | L | MEQ | LB | MP2 | VPC, one row of three gates, W w_pc; L and LB
        # contacts at xc -+ 0.225 on met1 pads to the met2 lines at T2 / T3
        set d1 [expr {$d_pc + $w_pc}]
        rd pdiff [expr {$xc - 0.80}] $d_pc [expr {$xc + 0.80}] $d1
        foreach x [list [expr {$xc - 0.655}] [expr {$xc + 0.655}]] {
            rd pdc [expr {$x - 0.085}] [expr {$d_pc + 0.06}] [expr {$x + 0.085}] [expr {$d1 - 0.06}]
            rd li [expr {$x - 0.085}] [expr {$d_pc - 0.02}] [expr {$x + 0.085}] [expr {$d_vpc}]
        }
        set dm [expr {($d_pc + $d1) / 2.0}]
        foreach x [list [expr {$xc - 0.225}] [expr {$xc + 0.225}]] t [list $x2 $x3] {
            rd pdc [expr {$x - 0.085}] [expr {$d_pc + 0.06}] [expr {$x + 0.085}] [expr {$d1 - 0.06}]
            rd li [expr {$x - 0.085}] [expr {$d_pc - 0.02}] [expr {$x + 0.085}] [expr {$d1 + 0.02}]
            rd mcon [expr {$x - 0.085}] [expr {$dm - 0.085}] [expr {$x + 0.085}] [expr {$dm + 0.085}]
            rd m1 [expr {min($x, $t) - 0.13}] [expr {$dm - 0.16}] [expr {max($x, $t) + 0.13}] [expr {$dm + 0.16}]
            rd via1 [expr {$t - 0.13}] [expr {$dm - 0.13}] [expr {$t + 0.13}] [expr {$dm + 0.13}]
            rd m2 [expr {$t - 0.13}] [expr {$dm - 0.16}] [expr {$t + 0.13}] [expr {$dm + 0.16}]
        }
        foreach gx [list [expr {$xc - 0.44}] $xc [expr {$xc + 0.44}]] {
            rd poly [expr {$gx - 0.075}] [expr {$d_pc - 0.13}] [expr {$gx + 0.075}] [expr {$d_pcb}]
        }
        rd poly [expr {$xc - 0.515}] [expr {$d_pcb - 0.165}] [expr {$xc + 0.515}] [expr {$d_pcb + 0.165}]
        rd pc [expr {$xc - 0.085}] [expr {$d_pcb - 0.085}] [expr {$xc + 0.085}] [expr {$d_pcb + 0.085}]
        rd li [expr {$xc - 0.165}] [expr {$d_pcb - 0.085}] [expr {$xc + 0.165}] [expr {$d_pcb + 0.085}]
        rd mcon [expr {$xc - 0.085}] [expr {$d_pcb - 0.085}] [expr {$xc + 0.085}] [expr {$d_pcb + 0.085}]
        # segment switch: N row (gate S, bar towards the S lines), P row (gate SB, bar inwards)
        tgrow $c ndiff ndc $d_n [expr {$d_n + $w_sw}]
        tggate $c $d_n [expr {$d_n + $w_sw}] -1 0.28 [sline $c]
        tgrow $c pdiff pdc $d_p [expr {$d_p + $w_sw}]
        tggate $c $d_p [expr {$d_p + $w_sw}] 1 0.31 [sbline $c]
        # the global lines start at the N row and run inwards
        foreach x [list $x1 $x4] {
            rd m2 [expr {$x - 0.07}] [expr {$d_n + $w_sw/2.0}] [expr {$x + 0.07}] [expr {$d_vdd + 0.2}]
        }
    }
    # wells, taps, rails and edge-to-edge control lines of the half; the wells run 0.18 past the
    # slice's sides (their taps' enclosure; neighbours' overlap)
    rd nwell -0.18 1.6 [expr {$W + 0.18}] [expr {$d_vpc + 0.33}]
    rd nwell -0.18 [expr {$d_n + $w_sw + 0.34}] [expr {$W + 0.18}] [expr {$seg ? $dm_p + $w_mx + 0.18 : $d_vdd + 0.33}]
    taprow $d_vpc nsd nsc [expr {$seg ? "" : "VPC"}]
    taprow $d_vss psd psc [expr {$seg ? "" : "VSS"}]
    taprow $d_vdd nsd nsc [expr {$seg ? "" : "VDD"}]
    set xcs {1.5 4.5 7.5 10.5}
    cline $d_pcb PCB$seg $xcs
    for {set c 0} {$c < 4} {incr c} {
        set xc [lindex $xcs $c]
        cline [sline $c] S${seg}_$c $xc
        cline [sbline $c] SB${seg}_$c $xc
    }
    # rail straps to the met4 lines at the column centres: VSS at xc0 and xc3, VPC at xc1, VDD at xc2
    stack 3.0 $d_vss 1.5
    stack 9.0 $d_vss 10.5
    stack 6.0 $d_vpc 4.5
    stack 7.5 $d_vdd 7.5
}
colend 0
colend 1

# ---------------------------------------------------------------- 4:1 mux (segment 1's side)
# DL on T2 and DLB on T3 of each column, each line's track on its own side of the rows so that only
# short stubs between the rows run side by side; the global lines through on T1 / T4
set S -1; set Y0 $H
set d_sh [expr {($dm_p + $w_mx + $dm_n) / 2.0}]
for {set c 0} {$c < 4} {incr c} {
    lassign [tracks $c] xc x1 x2 x3 x4
    tgrow $c pdiff pdc $dm_p [expr {$dm_p + $w_mx}] [list 1 1 -1 1]
    tggate $c $dm_p [expr {$dm_p + $w_mx}] -1 0.31 [csbline $c]
    tgrow $c ndiff ndc $dm_n [expr {$dm_n + $w_mx}] [list 1 [expr {$c % 2 ? 1 : -1}] 1 1]
    tggate $c $dm_n [expr {$dm_n + $w_mx}] 1 0.28 [csline $c]
    # DL on met2 from its track to the P row, DLB from the N row to its track, each joined to the
    # other row on li, and no met1 pad on a contact that needs no via: DL to DLB was 1.18 fF with met2
    # stubs between the rows and a pad on every contact, 0.74 so and with the VSS line (extracted)
    rd m2 [expr {$x2 - 0.13}] [expr {$d_dl - 0.16}] [expr {$x2 + 0.13}] [expr {$dm_p + $w_mx/2.0 + 0.17}]
    rd m2 [expr {$x3 - 0.13}] [expr {$dm_n + $w_mx/2.0 - 0.17}] [expr {$x3 + 0.13}] [expr {$d_dlb + 0.16}]
    foreach x [list $x2 $x3] {
        rd li [expr {$x - 0.085}] [expr {$dm_p + $w_mx}] [expr {$x + 0.085}] $dm_n
    }
    foreach x [list $x2 $x3] dt [list $d_dl $d_dlb] {
        rd via1 [expr {$x - 0.13}] [expr {$dt - 0.13}] [expr {$x + 0.13}] [expr {$dt + 0.13}]
        rd m1 [expr {$x - 0.13}] [expr {$dt - 0.16}] [expr {$x + 0.13}] [expr {$dt + 0.16}]
    }
    # global lines through the mux, up to met4 above the sense block (the step's met3 towards segment 1)
    foreach x [list $x1 $x4] {
        rd m2 [expr {$x - 0.07}] [expr {$d_vdd}] [expr {$x + 0.07}] [expr {$dmux - 0.51}]
        gstep $x [expr {$dmux - 0.71}] -1
    }
    lab G$c metal2 [expr {$x1 - 0.13}] [Y [expr {$d_sh - 0.1}]] [expr {$x1 + 0.13}] [Y [expr {$d_sh + 0.1}]] 0
    lab GB$c metal2 [expr {$x4 - 0.13}] [Y [expr {$d_sh - 0.1}]] [expr {$x4 + 0.13}] [Y [expr {$d_sh + 0.1}]] 0
    cline [csbline $c] CSB$c $xc
    cline [csline $c] CS$c $xc
}
# a VSS line on met1 between the two rows, edge to edge: it shields the DL track and the P row's DL
# contacts from the DLB track and the N row's (DL to DLB 0.89 fF without it, 0.74 with it, extracted)
hline $d_sh "" 0.20
stack 3.0 $d_sh 1.5
stack 9.0 $d_sh 10.5
# DL and DLB tracks on met1 across the four columns (not to the edges: the next slice has its own)
rd m1 [expr {1.05 - 0.13}] [expr {$d_dl - 0.115}] [expr {10.05 + 0.13}] [expr {$d_dl + 0.115}]
rd m1 [expr {1.95 - 0.13}] [expr {$d_dlb - 0.115}] [expr {10.95 + 0.13}] [expr {$d_dlb + 0.115}]
lab DL metal1 2.5 [Y [expr {$d_dl - 0.1}]] 2.6 [Y [expr {$d_dl + 0.1}]] 0
lab DLB metal1 2.5 [Y [expr {$d_dlb - 0.1}]] 2.6 [Y [expr {$d_dlb + 0.1}]] 0
# DL on columns 1 and 3 continues from the N row's contact down into the sense block's lines, DLB on
# columns 0 and 2 from the P row's level: from its track, DLB carried 8.78 fF against DL's 9.24
# (extracted), and 0.46 fF more on DLB moved the slice's offset by 2.6 mV at tt; so, 9.11 against 9.26
set ytop [expr {$sy + $sh}]
foreach x {4.05 10.05} {
    r m2 [expr {$x - 0.13}] [expr {$ytop - 0.3}] [expr {$x + 0.13}] [Y [expr {$dm_n + $w_mx/2.0 - 0.17}]]
}
foreach x {1.95 7.95} {
    r m2 [expr {$x - 0.13}] [expr {$ytop - 0.3}] [expr {$x + 0.13}] [Y [expr {$dm_p + $w_mx/2.0}]]
}
# segment 0's global lines: up to met4 over its VDD tap (the step's met3 towards the sense block)
set S 1; set Y0 0
for {set c 0} {$c < 4} {incr c} {
    lassign [tracks $c] xc x1 x2 x3 x4
    foreach x [list $x1 $x4] { gstep $x $d_vdd 1 }
}
# met4 over the sense block: each column's G and GB, the supply strap between them
for {set c 0} {$c < 4} {incr c} {
    lassign [tracks $c] xc x1 x2 x3 x4
    foreach x [list $x1 $x4] {
        r m4 [expr {$x - 0.15}] [expr {$d_vdd + 0.4}] [expr {$x + 0.15}] [expr {$H - $dmux + 1.51}]
    }
}
foreach xs {1.5 4.5 7.5 10.5} {
    r m4 [expr {$xs - 0.15}] [expr {$d_vpc - 0.2}] [expr {$xs + 0.15}] [expr {$H - $d_vpc + 0.2}]
}

# ---------------------------------------------------------------- the sense block's lines
proc v2pad {x y} {
    r m2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc m3line {y x0 x1} { r m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }
# SAE and WEN: met3 edge to edge, via2 on the sense block's pads
foreach p {SAE WEN} {
    set ly [lindex [at $p] 1]
    m3line $ly 0 $W
    foreach pt $spad($p) { lassign $pt x y ; v2pad $x [expr {$sy + $y}] }
    lab $p metal3 0 [expr {$ly - 0.15}] 0.3 [expr {$ly + 0.15}]
}
# D and Q: this slice's own pads on met3
foreach p {D Q} {
    lassign [at $p] px py
    v2pad $px $py
    r m3 [expr {$px - 0.25}] [expr {$py - 0.25}] [expr {$px + 0.25}] [expr {$py + 0.25}]
    lab $p metal3 [expr {$px - 0.25}] [expr {$py - 0.25}] [expr {$px + 0.25}] [expr {$py + 0.25}]
}
# the sense block's supplies to the straps: its VDD rail to the VDD strap, its top VSS rail to both
# VSS straps
lassign [at VDDR] x y
set S 1; set Y0 0
stack $x $y 7.5
lassign [at VSST 0] x y ; stack $x $y 1.5
lassign [at VSST 1] x y ; stack $x $y 10.5
# inner nets named in the top cell
foreach p {XP XN OUTP OUTN} {
    lassign [at $p] px py
    lab $p metal1 [expr {$px - 0.01}] [expr {$py - 0.01}] [expr {$px + 0.01}] [expr {$py + 0.01}] 0
}

# the slice's box: four cell columns by its height (its wells run 0.18 past its sides), which the
# array takes for its gap and the core for the slices' placement
property FIXED_BBOX "0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]"
save cavsel_colslice
gds write ../gds/cavsel_colslice.gds
quit -noprompt
