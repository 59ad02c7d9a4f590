load cavsel_bitcell
# CAVSEL 6T bitcell, drawn under the kit's logic rules (no SRAM-rule relaxation).
# Rows of diffusion as in a logic cell: NMOS row BL|A1|Q|N1|VSSA|N2|QB|A2|BLB above the VSS rail,
# PMOS row Q|P1|VDD|P2|QB under the VDD rail; gates vertical. Q and QB cross-couple on two li tracks
# between the rows. WL is met1 edge to edge under the NMOS row, with a poly contact for each access
# gate. Met2 runs edge to edge: BL and BLB at the sides, and at the centre the array ground
# VSSA (the pull-downs' sources, raised in retention); the p-tap alone is on the VSS rail. Tiling:
# columns repeat at cell_w unmirrored; rows mirror about the horizontal edges (VSS rail and p-tap
# shared below, VDD rail, n-tap and n-well above). Both taps and their implants run to the left and
# right edges, so neighbours' taps merge into one strip. What crosses the left and right edges: the
# VDD and VSS rails, WL (met1) and the n-well (VDD); VSSA crosses only the top and bottom edges.
# Coordinates in um on the 5 nm grid; x is left-right symmetric except the cross-coupling pads.
box -2um -2um 6um 6um
erase *
erase labels
snap internal

# a rectangle of the core, which is drawn in its own x and centred in the column pitch
proc r {layer x1 y1 x2 y2} {
    global dx
    box [expr {$x1 + $dx}]um ${y1}um [expr {$x2 + $dx}]um ${y2}um
    paint $layer
}
# the same rectangle and its mirror about the cell's vertical centre line
proc rr {layer x1 y1 x2 y2} {
    global Wc
    r $layer $x1 $y1 $x2 $y2
    r $layer [expr {$Wc - $x2}] $y1 [expr {$Wc - $x1}] $y2
}
# a rectangle in the cell's own x (rails, wells and taps that run edge to edge)
proc re {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# core width: 0.135 of margin each side would keep 0.27 diff-to-diff to the next column; the column
# pitch is 3.0, set by the sense amplifier of the column slice (its common-centroid input pair with
# dummies needs 12 um, four columns), so the core sits 0.215 further from each edge
set Wc 2.57
set W 3.0
set dx [expr {($W - $Wc) / 2}]
set c [expr {$Wc / 2}]
# row pitch: p-tap/VSS rail, WL strip, NMOS row, cross-coupling gap, PMOS row, n-tap/VDD rail
set H 3.65

# --- NMOS row: pull-downs 0.84 tall (y 0.835..1.675), access devices 0.42 tall, tops aligned so
# the access gates run down to the WL poly below; the pull-downs' diffusion starts 0.075 past A1's
# poly and 0.25 before their own gate
rr ndiff 0.135 1.255 0.645 1.675
r  ndiff 0.645 0.835 [expr {$Wc - 0.645}] 1.675
# access gates A1/A2 (L 0.15), from their WL contact up to a 0.13 end cap over the diffusion
rr poly 0.42 0.455 0.57 1.805
# g1 (gate QB: N1, P1) and its mirror g2 (gate Q: N2, P2), 0.63 apart so the two long PMOS gates
# leave room for the VDD contact between them; L 0.35 from 0.13 below the p-diffusion
rr poly 0.895 0.705 1.045 2.56
rr poly 0.795 2.56 1.145 3.24
# diffusion contacts BL/BLB, Q/QB and VSSA; li runs 0.08 past each contact along one axis (li.5)
rr ndc 0.195 1.40 0.365 1.57
rr ndc 0.625 1.40 0.795 1.57
r  ndc [expr {$c - 0.085}] 1.17 [expr {$c + 0.085}] 1.34

# --- PMOS row (W 0.42), 0.235 above the last poly contact (licon.9 + psdm.5a), 0.18 inside the n-well
r  pdiff 0.51 2.69 [expr {$Wc - 0.51}] 3.11
rr pdc 0.57 2.815 0.74 2.985
r  pdc [expr {$c - 0.085}] 2.815 [expr {$c + 0.085}] 2.985
re nwell -0.18 2.2 [expr {$W + 0.18}] [expr {$H + 0.18}]

# --- taps: p-tap strip on the bottom edge, n-tap strip on the top edge (0.27 from the PMOS gates,
# diff/tap.3), both edge to edge: the n-tap inset 0.18 from the sides left its implant 0.11 from the
# next column's (nsdm.1, 0.38), so the n-well runs 0.18 past the sides (its enclosure of the tap,
# shared with the neighbour's) and past the top edge into the mirrored row; one contact each at the
# centre, 0.095 inside the edge so that the mirrored row's contacts, li and mcon keep 0.19 from them
# (mcon.2)
re psd 0 0 $W 0.27
r  psc [expr {$c - 0.085}] 0.095 [expr {$c + 0.085}] 0.265
re nsd 0 [expr {$H - 0.27}] $W $H
r  nsc [expr {$c - 0.085}] [expr {$H - 0.265}] [expr {$c + 0.085}] [expr {$H - 0.095}]

# --- VSS and VDD: the p-tap's li (li.6 area) to the VSS rail; li from the PMOS source contact to
# the n-tap and the VDD rail; rails on met1
r  li [expr {$c - 0.165}] 0.095 [expr {$c + 0.165}] 0.265
r  mcon [expr {$c - 0.085}] 0.095 [expr {$c + 0.085}] 0.265
re m1 0 0 $W 0.295
r  li [expr {$c - 0.085}] 2.735 [expr {$c + 0.085}] [expr {$H - 0.095}]
r  li [expr {$c - 0.165}] [expr {$H - 0.265}] [expr {$c + 0.165}] [expr {$H - 0.095}]
r  mcon [expr {$c - 0.085}] [expr {$H - 0.265}] [expr {$c + 0.085}] [expr {$H - 0.095}]
re m1 0 [expr {$H - 0.295}] $W $H

# --- WL: met1 edge to edge; each access gate ends in its own poly contact under its bitline
# contact (0.235 from the p-tap, licon.9 + psdm.5a)
rr poly 0.115 0.455 0.57 0.725
rr pc 0.195 0.505 0.365 0.675
rr li 0.115 0.495 0.445 0.685
rr mcon 0.195 0.505 0.365 0.675
re m1 0 0.475 $W 0.735

# --- cross-coupling: Q on the low track to a pad on g2, QB on the high track to a pad on g1;
# the pads sit 0.17 (li) from the far node's vertical li
r  li 0.625 1.32 0.795 3.065
r  li 0.57 2.735 0.795 3.065
r  li 0.625 1.865 1.605 2.035
r  li 1.435 1.785 1.605 2.115
r  poly 1.385 1.785 1.655 2.115
r  pc 1.435 1.865 1.605 2.035
r  li [expr {$Wc - 0.795}] 1.32 [expr {$Wc - 0.625}] 3.065
r  li [expr {$Wc - 0.795}] 2.735 [expr {$Wc - 0.57}] 3.065
r  li 0.965 2.285 [expr {$Wc - 0.625}] 2.455
r  li 0.965 2.205 1.135 2.535
r  poly 0.915 2.205 1.185 2.56
r  pc 0.965 2.285 1.135 2.455

# --- BL/BLB: li, mcon, met1 pad, via1 (drawn 0.26 with its enclosure) to the met2 lines, 0.14 wide
rr li 0.195 1.32 0.365 1.65
rr mcon 0.195 1.40 0.365 1.57
rr m1 0.15 1.325 0.41 1.645
rr via1 0.15 1.355 0.41 1.615
rr m2 0.15 1.325 0.41 1.645
rr m2 0.21 0 0.35 $H

# --- VSSA: the pull-downs' source contact up the same stack to a met2 line edge to edge, 0.5 wide at
# the centre: 0.69 from BL and BLB, so the bitlines gain little coupling (at 1.47 wide, 0.2 from them,
# they gained 0.21 fF a cell, +16% of the local line); 0.9 Ohm a cell, under 2 mV down a column
# at a cell's read current
r  li [expr {$c - 0.085}] 1.09 [expr {$c + 0.085}] 1.42
r  mcon [expr {$c - 0.085}] 1.17 [expr {$c + 0.085}] 1.34
r  m1 [expr {$c - 0.13}] 1.095 [expr {$c + 0.13}] 1.415
r  via1 [expr {$c - 0.13}] 1.125 [expr {$c + 0.13}] 1.385
r  m2 [expr {$c - 0.25}] 0 [expr {$c + 0.25}] $H

# --- ports, labelled on metal in the top cell
proc port_label {name layer x1 y1 x2 y2 n} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $n
}
port_label BL  metal2 [expr {$dx + 0.21}] 0 [expr {$dx + 0.35}] $H 1
port_label BLB metal2 [expr {$dx + $Wc - 0.35}] 0 [expr {$dx + $Wc - 0.21}] $H 2
port_label WL  metal1 0 0.475 $W 0.735 3
port_label VDD metal1 0 [expr {$H - 0.295}] $W $H 4
port_label VSS metal1 0 0 $W 0.295 5
port_label VSSA metal2 [expr {$dx + $c - 0.25}] 0 [expr {$dx + $c + 0.25}] $H 6

save cavsel_bitcell
gds write ../gds/cavsel_bitcell.gds
quit -noprompt
