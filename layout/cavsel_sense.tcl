load cavsel_sense -force
# Sense block of the column slice: StrongARM (cavsel_sa), output latch (cavsel_dout), write driver
# (cavsel_wdrv), on li, met1 and met2; the slice runs its lines over it on met3 and met4.
# From the bottom: VSS rail, output latch (N, P), VDD rail, SA PMOS row, latch NMOS row, the input
# pair in two rows, the tail, VSS rail on the top edge. The write driver's two halves stand beside
# the input pair (the DLB half on the left, the DL half on the right), so that DL and DLB reach the
# input pair, the driver and the mux above in a few um. The SA is its own mirror image about x = 6
# with XP <-> XN, OUTP <-> OUTN, DL <-> DLB, except where a pair crosses; SAE reaches the tail and the
# resets by a met2 vertical on each side, far from XP and XN.
snap internal
box -100um -100um 100um 100um
erase *
erase labels

# device widths (um); the rows' heights follow them
set w_tail 0.6   ;# MTAIL, gate across the tail's diffusion
set w_in   1.0   ;# one finger of M1 or M2 (four each, L 0.5)
set w_lat  1.0   ;# one finger of M3 or M4 (two each, L 0.3)
set w_lp   0.5   ;# M5, M6
set w_rst  0.42  ;# MR1..MR4
set w_dn   0.64  ;# output latch MN1..MN4
set w_qn   0.42  ;# one finger of MN5 (two)
set w_dp   0.42  ;# MP1..MP4 (L 0.25)
set w_qp   0.84  ;# one finger of MP5 (two, L 0.25)
set w_wn   1.0   ;# write driver MN3..MN6
set w_wp   0.42  ;# write driver MP3..MP6
set w_inv  0.42  ;# write driver's inverters MN1, MP1, MN2, MP2 (a P strip holds MP1 or MP2 beside
                 ;# MP3..MP6 on a 0.29 region: keep w_inv = w_wp, or widen that region for the jog)
# balance of the two halves' wiring (um), set by extraction and the slice's offset bench
set xg2 0.41     ;# the lower input row's gate straps this much further from the XP track
set xtn 0.1      ;# the OUTN track runs this far past each end of the OUTP track

proc f {v} {format %.3f [expr {$v}]}
proc r {l x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [f $x0]um [f $y0]um [f $x1]um [f $y1]um
    paint $l
}
# a diffusion strip from x at height y: seq alternates regions and gates {L h}; a region is its width
# (negative: no contact); each region takes the height of the gate beside it (a jog at the side of the
# narrower gate). Contacts and an li column in every contacted region; returns the centres.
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
proc wv {l x y0 y1 {w 0.17}} { r $l [expr {$x-$w/2.0}] $y0 [expr {$x+$w/2.0}] $y1 }
proc wh {l y x0 x1 {w 0.23}} { r $l $x0 [expr {$y-$w/2.0}] $x1 [expr {$y+$w/2.0}] }
# supply rail on met1 at y..y+0.48 over a tap strip that runs to both edges (ptap for VSS, ntap
# for VDD), so that slices side by side merge their taps and implants
proc rail {y tap} {
    set tc [dict get {psubdiff psubdiffcont nsubdiff nsubdiffcont} $tap]
    r m1 0 $y 12.0 [expr {$y+0.48}]
    r $tap 0 [expr {$y+0.125}] 12.0 [expr {$y+0.42}]
    r $tc 0.25 [expr {$y+0.165}] 11.75 [expr {$y+0.335}]
    r li 0.17 [expr {$y+0.09}] 11.83 [expr {$y+0.39}]
    r mcon 0.3 [expr {$y+0.155}] 11.7 [expr {$y+0.325}]
}
# a labelled pad on met2 (lab: the net's name; pads of nets that the slice joins are listed in the
# cell's property "pads")
set pads {}
proc pad {name x y {lab 1}} {
    r m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    if {$lab} {
        box [f [expr {$x-0.05}]]um [f [expr {$y-0.05}]]um [f [expr {$x+0.05}]]um [f [expr {$y+0.05}]]um
        label $name c m2
    }
    lappend ::pads $name $x $y
}

rail 0 psubdiff

# ---------------------------------------------------------------- output latch (cavsel_dout)
# gate columns QBI OUTN | OUTP QI at a 0.7 um pitch, so that a source/drain li column passes 0.18 um
# beside each gate's contact pad; the Q inverter's two fingers on the right
set yn 0.75
set ypc [expr {$yn + $w_dn + 0.285}]
set yp [expr {$ypc + 1.515}]
# the VDD rail above the P row
set yV [expr {$yp + max($w_dp, $w_qp) + 0.21}]
rail $yV nsubdiff
set n [strip ndiff 3.925 $yn [list 0.55 [list 0.15 $w_dn] -0.55 [list 0.15 $w_dn] 1.35 [list 0.15 $w_dn] -0.55 [list 0.15 $w_dn] 0.55]]
lassign $n xQI c0 - c1 xVS c2 - c3 xQB
strip pdiff 3.975 $yp [list 0.45 [list 0.25 $w_dp] 0.45 [list 0.25 $w_dp] 0.45]
strip pdiff 6.175 $yp [list 0.45 [list 0.25 $w_dp] 0.45 [list 0.25 $w_dp] 0.45]
set q [strip ndiff 8.375 $yn [list 0.55 [list 0.15 $w_qn] 0.55 [list 0.15 $w_qn] 0.55]]
strip pdiff 8.425 $yp [list 0.45 [list 0.25 $w_qp] 0.45 [list 0.25 $w_qp] 0.45]
lassign $q xQV0 q0 xQ q1 xQV1
foreach x [list $c0 $c1 $c2 $c3 $q0 $q1] { wv poly $x [expr {$yn+0.25}] $yp 0.15 }
# supplies: N sources down to VSS, P sources up to VDD
wv li $xVS 0.09 [expr {$yn+$w_dn+0.02}]
foreach x [list $xQV0 $xQV1] { wv li $x 0.09 [expr {$yn+$w_qn+0.02}] }
foreach x {4.90 7.10 8.65 10.05} { wv li $x [expr {$yp-0.02}] [expr {$yV+0.39}] }
# QI and QBI: N drain columns join the two P drains of each side on li bars
set ylb [expr {$yp - 0.3}]
wv li $xQI [expr {$yn+$w_dn}] $yp
wv li $xQB [expr {$yn+$w_dn}] $yp
foreach x {5.60 6.40} { wv li $x [expr {$ylb-0.085}] $yp }
wh li $ylb 4.115 5.685 0.17
wh li $ylb 6.315 7.885 0.17
# gates: one contact row; QBI -> c0 and the Q inverter on one track, QI -> c3 on the next
set t1 [expr {$ypc + 0.415}]
set t2 [expr {$ypc + 0.815}]
foreach x [list $c0 $c1 $c2 $c3] { pc $x $ypc }
wv li $c0 [expr {$ypc-0.165}] [expr {$t1+0.085}]
wv li $c3 [expr {$ypc-0.165}] [expr {$t2+0.085}]
mc $c0 $t1 ; mc $xQB $t1
r poly [expr {$q0-0.075}] [expr {$t1-0.165}] [expr {$q1+0.135}] [expr {$t1+0.165}]
pc $q1 $t1
mc $q1 $t1
wh m1 $t1 [expr {$c0-0.145}] [expr {$q1+0.145}]
mc $xQI $t2 ; mc $c3 $t2
wh m1 $t2 [expr {$xQI-0.145}] [expr {$c3+0.145}]
# Q: the two P drains and the N drain on one li bar, out to the Q pad
wv li $xQ [expr {$yn+$w_qn}] $yp
mc 9.35 $ylb
v1 9.35 $ylb
box 9.30um [f [expr {$ylb-0.05}]]um 9.40um [f [expr {$ylb+0.05}]]um
label Q c m2
# OUTN / OUTP gates come up on met2 from the SA
foreach x [list $c1 $c2] { mc $x $ypc ; v1 $x $ypc h v }

# ---------------------------------------------------------------- SA PMOS row
# XP | R3 | VDD | R1 | OUTN | M5 | VDD | M6 | OUTP | R2 | VDD | R4 | XN, mirror symmetric about
# x = 6 (reset devices w_rst, cross-coupled pair w_lp)
set y0 [expr {$yV + 0.70}]
set p [strip pdiff 3.755 $y0 [list 0.42 [list 0.15 $w_rst] 0.55 [list 0.15 $w_rst] 0.55 [list 0.15 $w_lp] 0.55 [list 0.15 $w_lp] 0.55 [list 0.15 $w_rst] 0.55 [list 0.15 $w_rst] 0.42]]
set ytop [expr {$y0 + max($w_lp, $w_rst)}]
foreach x {4.60 6.0 7.40} { wv li $x [expr {$yV+0.39}] [expr {$y0+0.02}] }
# reset gates in pairs on poly bars, their contacts on the first SAE track
set ysa1 [expr {$y0 + $w_rst + 0.33}]
foreach {a b} {4.25 4.95 7.05 7.75} {
    foreach x [list $a $b] { wv poly $x [expr {$y0+$w_rst}] [expr {$ysa1+0.165}] 0.15 }
    r poly [expr {$a-0.075}] [expr {$ysa1-0.165}] [expr {$b+0.075}] [expr {$ysa1+0.165}]
    pc [expr {($a+$b)/2.0}] $ysa1 h
    mc [expr {($a+$b)/2.0}] $ysa1
}
# the OUTP and OUTN tracks, and a second SAE track above OUTN as the first runs below OUTP: each
# output line has one SAE neighbour; both SAE tracks run between the side verticals
set ytp [expr {$ytop + 0.69}]
set ytn [expr {$ytp + 0.40}]
set ysa2 [expr {$ytn + 0.40}]
foreach y [list $ysa1 $ysa2] {
    wh m1 $y 2.52 9.48
    v1 2.65 $y h v ; v1 9.35 $y h v
}
# cross-coupled gates 0.235 um clear of their diffusion (licon.9)
set ycc [expr {$y0 + $w_lp + 0.35}]
foreach x {5.65 6.35} { pc $x $ycc ; wv poly $x [expr {$y0+$w_lp}] $ycc 0.15 }
wv li 5.65 [expr {$ycc-0.165}] [expr {$ytp+0.085}]
wv li 6.35 [expr {$ycc-0.165}] [expr {$ytn+0.085}]
mc 6.35 $ytn
# XP and XN leave at the row ends on met1 to the met2 verticals at x = 1.2 and 10.8
set yx [expr {$y0 + 0.21}]
mc [lindex $p 0] $yx ; wh m1 $yx 1.07 [lindex $p 0]
mc [lindex $p end] $yx ; wh m1 $yx [lindex $p end] 10.93
v1 1.2 $yx h v ; v1 10.8 $yx h v

# ---------------------------------------------------------------- SA latch NMOS pair
# XM3 (A, gate OUTP) / XM4 (B, gate OUTN): B A A B, each finger an island (they share no net):
# OUTP | B | XN, OUTN | A | XP, XP | A | OUTN, XN | B | OUTP; a dummy island at each end with
# every terminal on VSS, at the islands' spacing (0.27)
set y1 [expr {$ytn + 0.70}]
strip ndiff 3.59 $y1 [list 0.40 [list 0.3 $w_lat] 0.30]
strip ndiff 4.865 $y1 [list 0.40 [list 0.3 $w_lat] 0.30]
strip ndiff 6.135 $y1 [list 0.30 [list 0.3 $w_lat] 0.40]
strip ndiff 7.41 $y1 [list 0.30 [list 0.3 $w_lat] 0.40]
set ylt [expr {$y1 + $w_lat}]
foreach x {2.42 8.68} { strip ndiff $x $y1 [list 0.30 [list 0.3 $w_lat] 0.30] }
set ydm [expr {$ylt + 0.275}]
foreach x {2.87 9.13} sx {-1 1} {
    pc $x $ydm h
    wv poly $x $ylt $ydm 0.3
    r li [expr {$x-0.385}] [expr {$ylt-0.02}] [expr {$x+0.385}] [expr {$ydm+0.085}]
    set xm [expr {$x + $sx*0.3}]
    mc $xm [expr {$ylt+0.12}]
    if {$sx < 0} { wh m1 [expr {$ylt+0.12}] 0.07 [expr {$xm+0.145}] } else { wh m1 [expr {$ylt+0.12}] [expr {$xm-0.145}] 11.93 }
}
v1 0.22 [expr {$ylt+0.12}] v v ; v1 11.78 [expr {$ylt+0.12}] v v
# OUTN: the latch drains (5.065, 6.935) and the PMOS drain (5.3) meet on li at the OUTN track
wv li 5.30 [expr {$y0+0.44}] [expr {$ytn+0.085}]
wv li 5.065 [expr {$ytn-0.085}] [expr {$y1+0.02}]
r li 4.98 [expr {$ytn-0.085}] 5.385 [expr {$ytn+0.085}]
wv li 6.935 [expr {$ytn-0.085}] [expr {$y1+0.02}]
wh li $ytn 6.265 7.02 0.17
mc 5.30 $ytn
# OUTP: drains at 3.79 and 8.21 down to the OUTP track; the PMOS drain at 6.7 up to it
foreach x {3.79 8.21} { wv li $x [expr {$ytp-0.085}] [expr {$y1+0.02}] ; mc $x $ytp }
wv li 6.70 [expr {$y0+0.44}] [expr {$ytp+0.085}]
mc 6.70 $ytp
# gates: B to the OUTN track, the A pair on one poly bar to the OUTP track
set yb [expr {$y1 - 0.355}]
foreach x {4.14 7.86} { pc $x $yb ; wv poly $x $yb [expr {$y1-0.085}] 0.3 ; wv li $x [expr {$ytn-0.085}] [expr {$yb+0.165}] ; mc $x $ytn }
r poly 5.265 [expr {$y1-0.45}] 6.735 [expr {$y1-0.12}]
pc 6.0 [expr {$y1-0.285}] h
wv li 6.0 [expr {$ytp-0.085}] [expr {$y1-0.20}]
wh li $ytp 5.565 6.085 0.17
mc 6.0 $ytp
# the OUTN track longer than the OUTP track: the OUTP drains at the latch's ends face the dummies;
# with the tracks equal the slice's systematic offset was -3.2 mV at tt and -4.0 at ff, with xtn = 0.1
# -0.2 and -0.7 (colslice_offset); 0.2 overshot to +2.7 and +2.6
wh m1 $ytn [expr {3.645 - $xtn}] [expr {8.355 + $xtn}]
wh m1 $ytp 3.645 8.355
box 5.0um [f [expr {$ytn-0.05}]]um 5.1um [f [expr {$ytn+0.05}]]um
label OUTN c m1
box 5.0um [f [expr {$ytp-0.05}]]um 5.1um [f [expr {$ytp+0.05}]]um
label OUTP c m1
wv m2 $c1 $ypc $ytn 0.26
wv m2 $c2 $ypc $ytp 0.26
v1 $c1 $ytn h h
v1 $c2 $ytp h h

# a VSS line on met1 over the latch row, joined to the dummies: it shields the XP and XN tracks above
# from the SAE track below (without it SAE saw XN's track, the nearer, 16% more than XP's)
set ysh [expr {$y1 + 0.5}]
wh m1 $ysh 2.44 9.56
mc 2.57 $ysh v ; mc 9.43 $ysh v

# ---------------------------------------------------------------- XP and XN tracks
# XN (lower) and XP (upper) on met1 above the latch, equal in length and mirror images of each other;
# the side verticals on met2 run down to the PMOS row's ends
set yxn [expr {$ylt + 0.57}]
set yxp [expr {$yxn + 0.40}]
wh m1 $yxn 4.355 10.93
wh m1 $yxp 1.07 7.645
wv m2 1.2 $yx $yxp 0.26 ; v1 1.2 $yxp h v
wv m2 10.8 $yx $yxn 0.26 ; v1 10.8 $yxn h v
# latch sources: XN up to its track, XP's two joined above and up to its track
foreach x {4.44 7.56} { wv li $x $ylt [expr {$yxn+0.085}] ; mc $x $yxn }
wh li [expr {$ylt+0.105}] 5.63 6.37 0.17
wv li 6.0 [expr {$ylt+0.02}] [expr {$yxp+0.085}]
mc 6.0 $yxp

# ---------------------------------------------------------------- input pair
# XM1 (A, gate DL) / XM2 (B, gate DLB): two rows of four 1 um fingers (L 0.5), A A B B over B B A A:
# each device's centroid lies at the quad's centre in both directions, and each row is the other's
# mirror image. Regions T XP T XN T above T XN T XP T: the T regions line up and one li column joins
# them through both rows. XP and XN cross between the rows (XP on the upper met2 track, XN on the
# lower) and reach their tracks above the latch through the lower row's own regions. Gates: the
# upper row's contacted above it, the lower row's below it, each on a short met1 strap to DL or DLB.
# Dummies: an island at each row end, every terminal on VSS (not on T).
# the lower row's gate straps xg2 further above the XP track than the minimum, so that the XP and XN
# tracks see equal loads (with the straps 0.425 above it XP carried 4.24 fF against XN's 4.08,
# extracted; with xg2 = 0.41, 4.04 against 4.08)
set yg2 [expr {$yxp + 0.425 + $xg2}]
set y2 [expr {$yg2 + 0.275}]
set yr2t [expr {$y2 + $w_in}]
set yr1 [expr {$yr2t + 1.10}]
set yr1t [expr {$yr1 + $w_in}]
set yg1 [expr {$yr1t + 0.28}]
# the write driver's halves: the channel's three contact rows (WEB over the upper row's lower edge, D
# and WE above it) set by the upper row; the N strips above them, the P strips and taps below
set ycw [expr {$yr1 + 0.22}]
set ycd [expr {$ycw + 0.45}]
set yce [expr {$ycd + 0.6}]
set ywn [expr {$yce + 0.4}]
set ywp [expr {$ycw - 0.33 - $w_wp}]
set ytap [expr {$ywp - 0.6}]
# the top VSS rail above the tail (T bar 0.425 above the upper gate straps, the tail's diffusion 0.2
# above it and 0.73 tall, its tap 0.27 clear) and above the write driver's N strips, the cell's top
# edge on it
set yT [expr {max($yg1 + 1.54, $ywn + $w_wn + 0.145)}]
set H [expr {$yT + 0.48}]
rail $yT psubdiff
# VSS straps at both edges join the two VSS rails (0.09 inside: neighbours' stay 0.18 apart)
foreach x {0.22 11.78} {
    wv m2 $x 0 $H 0.26
    foreach y [list 0.24 [expr {$yT+0.24}]] { v1 $x $y v v }
}
set seqi [list 0.29 [list 0.5 $w_in] 0.29 [list 0.5 $w_in] 0.29 [list 0.5 $w_in] 0.29 [list 0.5 $w_in] 0.29]
set g [strip ndiff 4.275 $y2 $seqi]
strip ndiff 4.275 $yr1 $seqi
lassign $g rT0 f1 r1 f2 rT1 f3 r3 f4 rT2
foreach x [list $rT0 $rT1 $rT2] { wv li $x [expr {$y2-0.02}] [expr {$yg1+0.51}] }
# gates: poly up (upper row) or down (lower row) to a contact row
foreach x [list $f1 $f2 $f3 $f4] {
    wv poly $x $yr1t [expr {$yg1+0.165}] 0.5
    pc $x $yg1
    mc $x $yg1 v
    wv poly $x [expr {$yg2-0.165}] $y2 0.5
    pc $x $yg2
    mc $x $yg2 v
}
# upper row: A (f1, f2) to DL, B (f3, f4) to DLB; lower row: B (f1, f2) to DLB, A (f3, f4) to DL
wh m1 $yg1 3.92 [expr {$f2+0.115}]
wh m1 $yg1 [expr {$f3-0.115}] 8.08
wh m1 $yg2 1.82 [expr {$f2+0.115}]
wh m1 $yg2 [expr {$f3-0.115}] 10.18
# XP: upper r1 down to the upper met2 track, across, down on met1 to the lower row's r3
set ym [expr {$yr1 - 0.30}]
set ymn [expr {$yr1 - 0.80}]
wv li $r1 [expr {$ym-0.085}] [expr {$yr1+0.02}]
mc $r1 $ym ; v1 $r1 $ym v h
wh m2 $ym $r1 $r3 0.26
v1 $r3 $ym v h
wv m1 $r3 [expr {$yr2t-0.15}] $ym 0.23
mc $r3 [expr {$yr2t-0.15}] v
# XN: upper r3 down to the lower met2 track (a jog to 6.4 clears XP's met1), across to the lower row's r1
wv li $r3 [expr {$ymn-0.085}] [expr {$yr1+0.02}]
wh li $ymn 6.315 [expr {$r3+0.085}] 0.17
mc 6.4 $ymn v ; v1 6.4 $ymn v h
wh m2 $ymn $r1 $r3 0.26
v1 $r1 $ymn v h
mc $r1 $ymn v
wv li $r1 [expr {$yxn-0.085}] [expr {$ymn+0.085}]
mc $r1 $yxn
# lower row's r3 (XP) down to the XP track
wv li $r3 [expr {$yxp-0.085}] [expr {$y2}]
mc $r3 $yxp
# dummies: islands 0.27 out from the row ends, drain, gate and source on VSS
foreach xd {2.925 7.995} sx {-1 1} {
    foreach yd [list $y2 $yr1] {
        strip ndiff $xd $yd [list 0.29 [list 0.5 $w_in] 0.29]
    }
    set xg [expr {$xd + 0.54}]
    # upper dummy: gate contact above, li up into the top rail
    wv poly $xg $yr1t [expr {$yg1+0.165}] 0.5
    pc $xg $yg1 h
    r li [expr {$xd+0.06}] [expr {$yr1t-0.02}] [expr {$xd+1.02}] [expr {$yg1+0.085}]
    set xo [expr {$sx < 0 ? $xd+0.145 : $xd+0.935}]
    wv li $xo [expr {$yr1t}] [expr {$yT+0.39}]
    # lower dummy: gate contact below, li down to the latch dummy's VSS
    wv poly $xg [expr {$yg2-0.165}] $y2 0.5
    pc $xg $yg2 h
    r li [expr {$xd+0.06}] [expr {$yg2-0.085}] [expr {$xd+1.02}] [expr {$y2+0.02}]
    set xo2 [expr {$sx < 0 ? $xd+0.145 : $xd+0.935}]
    wv li $xo2 [expr {$ylt-0.02}] [expr {$yg2}]
}

# ---------------------------------------------------------------- tail
# XMTAIL: W w_tail across x, gate horizontal, T below (to the T bar), VSS above (into the rail);
# the gate contacted at both ends, SAE on a met1 track between the side verticals
set yTb [expr {$yg1 + 0.425}]
wh li $yTb $rT0 $rT2 0.17
set ytl [expr {$yTb + 0.2}]
set xt0 [expr {6.0 - $w_tail/2.0}]
set xt1 [expr {6.0 + $w_tail/2.0}]
r ndiff $xt0 $ytl $xt1 [expr {$ytl+0.73}]
r ndiffc [expr {$xt0+0.06}] [expr {$ytl+0.06}] [expr {$xt1-0.06}] [expr {$ytl+0.23}]
r li [expr {$xt0+0.06}] [expr {$yTb-0.085}] [expr {$xt1-0.06}] [expr {$ytl+0.25}]
set ytg [expr {$ytl + 0.29}]
r poly [expr {$xt0-0.13}] $ytg [expr {$xt1+0.13}] [expr {$ytg+0.15}]
r ndiffc [expr {$xt0+0.06}] [expr {$ytg+0.21}] [expr {$xt1-0.06}] [expr {$ytg+0.38}]
r li [expr {$xt0+0.06}] [expr {$ytg+0.19}] [expr {$xt1-0.06}] [expr {$yT+0.39}]
set ysae [expr {$ytg + 0.075}]
foreach x [list [expr {$xt0-0.35}] [expr {$xt1+0.35}]] {
    pc $x $ysae h
    mc $x $ysae
}
r poly [expr {$xt0-0.35}] $ytg [expr {$xt1+0.35}] [expr {$ytg+0.15}]
wh m1 $ysae 2.52 9.48
foreach x {2.65 9.35} {
    v1 $x $ysae h v
    wv m2 $x $ysa1 $ysae 0.26
}
pad SAE 2.65 $ysae

# ---------------------------------------------------------------- write driver halves
# Left (DLB half and the WE inverter): N strip WEB | MN2 (WE) | VSS | MN6 (D) | X2 | MN5 (WE) | DLB,
# P strip WEB | MP2 (WE) | VDD | MP5 (D) | Y2 | MP6 (WEB) | DLB, gates in line; right (DL half and
# the D inverter), its near mirror image: DL | MN3 (WE) | X1 | MN4 (DB) | VSS | MN1 (D) | DB over
# DL | MP4 (WEB) | Y1 | MP3 (DB) | VDD | MP1 (D, L 0.25) | DB. Each P strip in an n-well that runs
# to the slice's edge (neighbours' merge), its tap strip to the edge too.
strip ndiff 0.415 $ywn [list -0.45 [list 0.15 $w_inv] 0.35 [list 0.15 $w_wn] -0.35 [list 0.15 $w_wn] 0.29]
strip pdiff 0.415 $ywp [list -0.45 [list 0.15 $w_inv] 0.35 [list 0.15 $w_wp] -0.35 [list 0.15 $w_wp] 0.29]
strip ndiff 9.695 $ywn [list 0.29 [list 0.15 $w_wn] -0.35 [list 0.15 $w_wn] 0.34 [list 0.15 $w_inv] -0.45]
strip pdiff 9.695 $ywp [list 0.29 [list 0.15 $w_wp] -0.35 [list 0.15 $w_wp] 0.29 [list 0.25 $w_inv] -0.40]
# gates through the channel: continuous columns (left 0.94 WE, 1.44 D; right 10.56 DB, 11.05 D),
# split columns (left 1.94: WE below, WEB above; right 10.06 likewise)
wv poly 0.94 [expr {$ywp+$w_inv}] $ywn 0.15
foreach x {1.44 10.56} { wv poly $x [expr {$ywp+$w_wp}] $ywn 0.15 }
wv poly 11.05 [expr {$ywp+$w_inv}] [expr {$ywn-0.5}] 0.25
wv poly 11.05 [expr {$ywn-0.5}] $ywn 0.15
foreach x {1.94 10.06} {
    wv poly $x [expr {$ywp+$w_wp}] [expr {$ycw+0.165}] 0.15
    wv poly $x [expr {$yce-0.165}] $ywn 0.15
}
# WEB: the left inverter's drains (one li column at 0.56), across to MP6 and over to MP4 on met1
wv li 0.56 [expr {$ywp-0.02}] [expr {$ywn+$w_inv+0.02}]
r ndiffc 0.475 [expr {$ywn+0.06}] 0.645 [expr {$ywn+$w_inv-0.06}]
r pdiffc 0.475 [expr {$ywp+0.06}] 0.645 [expr {$ywp+$w_inv-0.06}]
pc 1.94 $ycw h ; pc 10.06 $ycw h
wh li $ycw 0.56 1.94 0.17
mc 1.94 $ycw ; mc 10.06 $ycw
wh m1 $ycw 1.94 10.06
# D: left column 1.44, right column 11.05, on one met1 across; its pad at 1.19
pc 1.44 $ycd v ; pc 11.05 $ycd v
mc 1.44 $ycd v ; mc 11.05 $ycd v
wh m1 $ycd 1.06 11.165
r m1 1.06 [expr {$ycd-0.16}] 1.555 [expr {$ycd+0.16}]
v1 1.19 $ycd v v
wv m2 1.19 [expr {$ycd-0.46}] [expr {$ycd+0.16}] 0.26
pad D 1.19 [expr {$ycd-0.3}]
# WE: left columns 0.94 and 1.94 on met1 to the left pad; right column 10.06 to the right pad
pc 0.94 $yce v ; pc 1.94 $yce v ; pc 10.06 $yce v
mc 0.94 $yce ; mc 1.94 $yce ; mc 10.06 $yce
wh m1 $yce 0.795 2.085
wh m1 $yce 9.915 10.79
v1 1.19 $yce h v ; v1 10.66 $yce h h
pad WEN 1.19 $yce
lappend pads WEN 10.66 $yce
# DB: the right inverter's drains (li column at 11.41) over to MN4 / MP3's column at 10.56
wv li 11.41 [expr {$ywp-0.02}] [expr {$ywn+$w_inv+0.02}]
r ndiffc 11.325 [expr {$ywn+0.06}] 11.495 [expr {$ywn+$w_inv-0.06}]
r pdiffc 11.325 [expr {$ywp+0.06}] 11.495 [expr {$ywp+$w_inv-0.06}]
pc 10.56 $yce v
wh li $yce 10.56 11.41 0.17
# supplies: N strips' VSS regions up to the top rail, P strips' VDD regions down to the taps
foreach x {1.19 10.805} { wv li $x [expr {$ywn-0.02}] [expr {$yT+0.39}] }
foreach x {1.19 10.78} { wv li $x [expr {$ytap+0.15}] [expr {$ywp+0.02}] }
foreach x0 {0 9.8} x1 {2.2 12.0} {
    r nsubdiff $x0 $ytap $x1 [expr {$ytap+0.30}]
    set xa [expr {$x0 == 0 ? 0.35 : $x0}]
    set xb [expr {$x0 == 0 ? $x1 : 11.65}]
    r nsubdiffcont [expr {$xa+0.1}] [expr {$ytap+0.065}] [expr {$xb-0.1}] [expr {$ytap+0.235}]
    r li [expr {$xa+0.02}] [expr {$ytap-0.01}] [expr {$xb-0.02}] [expr {$ytap+0.31}]
    r mcon [expr {$xa+0.1}] [expr {$ytap+0.065}] [expr {$xb-0.1}] [expr {$ytap+0.235}]
    r m1 $xa $ytap $xb [expr {$ytap+0.30}]
}
# the wells run 0.18 past the edges (the taps' enclosure; neighbours' overlap)
r nwell -0.18 [expr {$ytap-0.18}] 2.585 [expr {$ywn-0.34}]
r nwell 9.415 [expr {$ytap-0.18}] 12.18 [expr {$ywn-0.34}]
# VDD: the rail joined to the side taps by met2 verticals beside the VSS straps
foreach x {0.65 11.35} {
    v1 $x [expr {$yV+0.24}] v v
    v1 $x [expr {$ytap+0.15}] v v
    wv m2 $x [expr {$yV+0.24}] [expr {$ytap+0.15}] 0.26
}
# DL and DLB: the right half's DL regions and the left half's DLB regions on the side verticals
foreach xr {2.16 9.84} xv {1.95 10.05} {
    foreach yy [list [expr {$ywn+0.5}] [expr {$ywp+0.21}]] {
        mc $xr $yy
        wh m1 $yy [expr {min($xr,$xv)-0.13}] [expr {max($xr,$xv)+0.13}] 0.26
        v1 $xv $yy h v
    }
    wv m2 $xv $yg2 $H 0.26
    v1 $xv $yg2 h v
}
foreach xv {4.05 7.95} {
    wv m2 $xv $yg1 $H 0.26
    v1 $xv $yg1 h v
}
pad DL 4.05 [expr {$H-0.16}]
pad DLB 7.95 [expr {$H-0.16}]
lappend pads DL 10.05 [expr {$H-0.16}] DLB 1.95 [expr {$H-0.16}]

# wells: the SA PMOS row and the output latch's P row share one n-well with the VDD rail
r nwell -0.18 [expr {$yp-0.18}] 12.18 [expr {$ytop+0.18}]

# XP and XN named on their tracks (the slice labels them again in its top cell)
box 2.95um [f [expr {$yxp-0.05}]]um 3.05um [f [expr {$yxp+0.05}]]um
label XP c m1
box 8.95um [f [expr {$yxn-0.05}]]um 9.05um [f [expr {$yxn+0.05}]]um
label XN c m1
lappend pads XP 3.0 $yxp XN 9.0 $yxn OUTP 5.05 $ytp OUTN 5.05 $ytn Q 9.35 $ylb VDDR 7.5 [expr {$yV+0.24}] VSST 3.0 [expr {$yT+0.24}] VSST 9.0 [expr {$yT+0.24}]
box 11.05um [f [expr {$yV+0.19}]]um 11.15um [f [expr {$yV+0.29}]]um
label VDD c m1
box 5.95um 0.19um 6.05um 0.29um
label VSS c m1

property pads $pads
property height $H
select top cell
save cavsel_sense
gds write ../gds/cavsel_sense.gds
quit -noprompt
