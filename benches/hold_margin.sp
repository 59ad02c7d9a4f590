CAVSEL hold_margin: the cells' hold noise margin at the retention level, one mismatch sample a run

* fq, fqb: 1 connects the bench source that forces Q, or QB (1 mOhm), 0 leaves it on 1 TOhm;
* vlev: the array ground of the cell under test (set from the retention level found below)
.param fq=0 fqb=0 vlev=0

vdd vdd 0 {vdd}
* RET: swept from low to high below
vret ret 0 0

* --- the retention level: the array's 256 cells at rest on the rail VSSA, RET high (the footer
* open), the clamp holding VSSA; bitlines at the precharge level, wordlines low. Eight groups of
* 32 cells (m = 32 shares one mismatch draw within a group, so the level's spread over samples is
* wider than 256 independent cells would give), half storing 0 and half 1.
xsw ret vssa vdd 0 cavsel_retsw
xcl vssa 0 cavsel_retclamp
xg0 vdd vdd 0 vdd 0 vssa cavsel_bitcell m=32
xg1 vdd vdd 0 vdd 0 vssa cavsel_bitcell m=32
xg2 vdd vdd 0 vdd 0 vssa cavsel_bitcell m=32
xg3 vdd vdd 0 vdd 0 vssa cavsel_bitcell m=32
xg4 vdd vdd 0 vdd 0 vssa cavsel_bitcell m=32
xg5 vdd vdd 0 vdd 0 vssa cavsel_bitcell m=32
xg6 vdd vdd 0 vdd 0 vssa cavsel_bitcell m=32
xg7 vdd vdd 0 vdd 0 vssa cavsel_bitcell m=32
.nodeset v(xg0.q)=0 v(xg1.q)=0 v(xg2.q)=0 v(xg3.q)=0 v(xg0.qb)={vdd} v(xg1.qb)={vdd} v(xg2.qb)={vdd} v(xg3.qb)={vdd}
.nodeset v(xg4.q)={vdd} v(xg5.q)={vdd} v(xg6.q)={vdd} v(xg7.q)={vdd} v(xg4.qb)=0 v(xg5.qb)=0 v(xg6.qb)=0 v(xg7.qb)=0

* --- the cell under test, in hold: wordline low, bitlines at the precharge level, its array ground
* on a source at the level the array settles at (the butterfly's forcing currents must not move it)
vcg cg 0 {vlev}
xc vdd vdd 0 vdd 0 cg cavsel_bitcell
.nodeset v(xc.q)=0 v(xc.qb)={vdd}

* rotated-frame forcing, as in the read-margin bench: c = v(cc); xc.q from QB + c, xc.qb from Q - c
vcc cc 0 0
bfq sq 0 v=v(xc.qb)+v(cc)
bfqb sqb 0 v=v(xc.q)-v(cc)
rfq sq xc.q {fq*1m + (1-fq)*1T}
rfqb sqb xc.qb {fqb*1m + (1-fqb)*1T}

* How the figures are taken:
* Each signoff sample run draws its own fixed-seed mismatch (the retention switch, the clamp, the
* array's cells and the cell under test), kept across the alterparam and reset below.
*   ret_level_mv   VSSA with RET high: the settled retention level, a DC solution (the rail reaches
*                  it at the array's leakage rate, DR-28), found by continuation: a DC sweep of RET
*                  from 0 (footer on, VSSA at VSS, every cell at its start value) to VDD in 32
*                  steps, each point solved from the last, so no cell is left metastable (an
*                  operating point from guesses alone fell onto the metastable state at ss)
*   cell_v_mv      the cells' voltage in retention, VDD less that level
*   cells_kept     1 if the array's cells kept their state into retention (every group's nodes at
*                  least half the cells' voltage apart at the last point), else 0
*   hold_snm_mv    static hold noise margin of the cell under test at that level (wordline low,
*                  bitlines at VDD): the smaller lobe's largest square, from the two halves' transfer
*                  curves traced in the rotated frame (c = Q - QB swept over the cell's voltage
*                  and 100 mV beyond on each side, in 5 mV steps), as benches/cell_margin.sp takes the read margin
* hold_snm_mv prints only when the cells kept their state and its curves cross three times or more
* (an odd count); otherwise the run prints why and the margin's rows fail for want of it.
* {vdd} and the temperature come from the sign-off corner.
.control
* a rest level: the array's leakage against the clamp, nA or less (gmin's default would be 2 pA a
* junction, a large share of that)
option gmin=1e-15
op
let vh = v(vdd)
set vsup = $&vh
let dv = vh / 32
set vstep = $&dv
dc vret 0 $vsup $vstep
let vh = v(vdd)[0]
let n = length(v(vssa)) - 1
let lev = v(vssa)[n]
* cells_kept: 1 if every group of the array kept its state into retention (its two nodes at least
* half the cells' voltage apart), else 0, and then no margin is taken
let span0 = vh - lev
let cells_kept = 1
* groups 0..3 store 0 (q low), 4..7 store 1
if v(xg0.qb)[n] - v(xg0.q)[n] < 0.5 * span0
  let cells_kept = 0
end
if v(xg1.qb)[n] - v(xg1.q)[n] < 0.5 * span0
  let cells_kept = 0
end
if v(xg2.qb)[n] - v(xg2.q)[n] < 0.5 * span0
  let cells_kept = 0
end
if v(xg3.qb)[n] - v(xg3.q)[n] < 0.5 * span0
  let cells_kept = 0
end
if v(xg4.q)[n] - v(xg4.qb)[n] < 0.5 * span0
  let cells_kept = 0
end
if v(xg5.q)[n] - v(xg5.qb)[n] < 0.5 * span0
  let cells_kept = 0
end
if v(xg6.q)[n] - v(xg6.qb)[n] < 0.5 * span0
  let cells_kept = 0
end
if v(xg7.q)[n] - v(xg7.qb)[n] < 0.5 * span0
  let cells_kept = 0
end
let ret_level_mv = 1000 * lev
let cell_v_mv = 1000 * (vh - lev)
print ret_level_mv
print cell_v_mv
print cells_kept
if cells_kept = 0
  echo "hold_margin: the array's cells did not keep their state into retention: no hold margin"
  quit 0
end
set vlev = $&lev
alterparam vlev = $vlev
* the stable points sit at the rails in hold: the sweep runs 100 mV past them on each side
let span = vh - lev + 0.1
set vsup = $&span
let vm = -span
set vneg = $&vm

alterparam fqb = 1
alterparam fq = 0
reset
dc vcc $vneg $vsup 5m
let s1 = v(xc.q) + v(xc.qb)
alterparam fqb = 0
alterparam fq = 1
reset
dc vcc $vneg $vsup 5m
let s2 = v(xc.q) + v(xc.qb)
let d = dc2.s1 - s2
let n = length(d)
let sg = d gt 0
let nz = 0
let z1 = 0
let z2 = 0
let zp = 0
let zl = 0
let i = 0
while i < n - 1
  if sg[i] ne sg[i+1]
    let nz = nz + 1
    if nz = 1
      let z1 = i
    end
    if nz = 2
      let z2 = i
    end
    let zp = zl
    let zl = i
  end
  let i = i + 1
end
if nz >= 3 & nz - 2 * floor(nz / 2) = 1
  let lobe1 = vecmax(abs(d[z1+1,z2])) / 2
  let lobe2 = vecmax(abs(d[zp+1,zl])) / 2
  let snm = lobe1
  if lobe2 < lobe1
    let snm = lobe2
  end
  let hold_snm_mv = 1000 * snm
  print hold_snm_mv
else
  echo "hold_margin: the butterfly curves cross $&nz times, not an odd number of 3 or more: no hold_snm_mv"
  quit 1
end
.endc
.end
