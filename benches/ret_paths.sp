CAVSEL ret_paths: one cell's leakage by path under the three ways of retention

* Four copies of one cell storing 0 (q low), wordline low, bodies on VSS, each path on a source of
* its own (cell supply, array ground, BL above the 0 node, BLB above the 1 node):
*   n   normal: supply VDD, ground VSS, bitlines at VDD (the precharge level)
*   g   array ground raised to vg (the scheme this macro uses; 0.4 V is about its level at ff and tt)
*   s   array supply lowered to vs = 1.0 V, bitlines left at VDD
*   p   array supply lowered to vs, bitlines parked at it
.param vg=0.4 vs=1.0
vdn dn 0 {vdd}
vbln bln 0 {vdd}
vblbn blbn 0 {vdd}
vgn gn 0 0
xn bln blbn 0 dn 0 gn cavsel_bitcell
vdg dg 0 {vdd}
vblg blg 0 {vdd}
vblbg blbg 0 {vdd}
vgg gg 0 {vg}
xg blg blbg 0 dg 0 gg cavsel_bitcell
vds ds 0 {vs}
vbls bls 0 {vdd}
vblbs blbs 0 {vdd}
vgs gs 0 0
xs bls blbs 0 ds 0 gs cavsel_bitcell
vdp dp 0 {vs}
vblp blp 0 {vs}
vblbp blbp 0 {vs}
vgp gp 0 0
xp blp blbp 0 dp 0 gp cavsel_bitcell
.ic v(xn.q)=0 v(xg.q)={vg} v(xs.q)=0 v(xp.q)=0

* How the figures are taken: a 2 us transient from the start values (never .op alone), each source's
* mean current over 1..2 us, in pA, delivered positive. For each copy: X_cell_pa (the cell supply:
* the off pull-down and pull-up, and the junctions of the nodes it holds high), X_access_pa (BL, the
* access device above the 0 node), X_total_pa (all that the copy's supply and bitlines deliver), and
* share_g_pct, share_s_pct, share_p_pct: each scheme's total over the normal cell's.
.control
* a leakage run: gmin 1e-15, not ngspice's 1e-12 S a junction (pA here)
option gmin=1e-15
save i(vdn) i(vbln) i(vblbn) i(vdg) i(vblg) i(vblbg) i(vds) i(vbls) i(vblbs) i(vdp) i(vblp) i(vblbp)
tran 10n 2u
foreach x n g s p
  meas tran c$x avg i(vd$x) from=1u to=2u
  meas tran a$x avg i(vbl$x) from=1u to=2u
  meas tran b$x avg i(vblb$x) from=1u to=2u
end
let n_cell_pa = -1e12 * cn
let n_access_pa = -1e12 * an
let n_total_pa = -1e12 * (cn + an + bn)
let g_cell_pa = -1e12 * cg
let g_access_pa = -1e12 * ag
let g_total_pa = -1e12 * (cg + ag + bg)
let s_cell_pa = -1e12 * cs
let s_access_pa = -1e12 * as
let s_total_pa = -1e12 * (cs + as + bs)
let p_cell_pa = -1e12 * cp
let p_access_pa = -1e12 * ap
let p_total_pa = -1e12 * (cp + ap + bp)
let share_g_pct = 100 * g_total_pa / n_total_pa
let share_s_pct = 100 * s_total_pa / n_total_pa
let share_p_pct = 100 * p_total_pa / n_total_pa
print n_cell_pa n_access_pa n_total_pa g_cell_pa g_access_pa g_total_pa
print s_cell_pa s_access_pa s_total_pa p_cell_pa p_access_pa p_total_pa
print share_g_pct share_s_pct share_p_pct
.endc
.end
