CAVSEL cell_margin: read noise margin and write margin of one bitcell, one mismatch sample a run

* fq, fqb: 1 connects the bench source that forces Q, or QB (1 mOhm), 0 leaves it on 1 TOhm
* (at most 2 pA into a node that carries microamps); hq: the side that holds 1 at the start
.param fq=0 fqb=0 hq=1

vdd vdd 0 {vdd}
* the read condition: bitlines clamped at the precharge level; swept one at a time for the write
vbl bl 0 {vdd}
vblb blb 0 {vdd}
* wordline: a kit buffer (A VGND VNB VPB VPWR X) holding WL at vdd
vwl wls 0 {vdd}
xbwl wls 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2

xc bl blb wl vdd 0 0 cavsel_bitcell
.nodeset v(xc.q)={hq*vdd} v(xc.qb)={(1-hq)*vdd}

* rotated-frame forcing: c = v(cc); node xc.q from QB + c, node xc.qb from Q - c
vcc cc 0 0
bfq sq 0 v=v(xc.qb)+v(cc)
bfqb sqb 0 v=v(xc.q)-v(cc)
rfq sq xc.q {fq*1m + (1-fq)*1T}
rfqb sqb xc.qb {fqb*1m + (1-fqb)*1T}

* How the figures are taken:
* One cavsel_bitcell; each signoff sample run draws its own fixed-seed mismatch, kept across the
* alterparam and reset below, so every figure of a run belongs to the same cell.
* Figures:
*   read_snm_mv      static read noise margin at the read condition (WL at vdd through a kit
*                    buffer, BL and BLB clamped at vdd): the side of the largest square inside each
*                    lobe of the butterfly, the smaller lobe. The two halves' transfer curves are
*                    traced on the intact cell in the rotated frame: for each c = Q - QB (swept
*                    -vdd..vdd in 5 mV steps) one node is forced from the other by a bench source,
*                    Q = QB + c (curve of the QB half) or QB = Q - c (curve of the Q half), and the
*                    cell sets the other node. Along a line of constant c the two curves lie
*                    (s1 - s2)/2 apart in each axis, s = Q + QB: the largest square's side in a lobe
*                    is the largest |s1 - s2|/2 between two crossings of the curves.
*   write_margin_mv  static write margin, bitline sweep: with WL at vdd and one bitline at vdd, the
*                    other bitline is swept down from vdd in 2 mV steps by an ideal source against
*                    the side that holds 1; the level at which Q and QB cross is that side's write
*                    trip level. The smaller of the two sides (writing 0 through BL, through BLB).
* A figure prints only when its curves cross as counted: three crossings of the butterfly, a flip in
* each bitline sweep; otherwise the run prints why and exits non-zero.
* {vdd} and the temperature come from the sign-off corner.
.control
set nfail = 0
set wq_ok = 0
op
let vh = v(vdd)
set vsup = $&vh
let vm = -vh
set vneg = $&vm

* --- read butterfly: curve of the Q half (QB forced from Q), then of the QB half (Q forced from QB)
alterparam fqb = 1
alterparam fq = 0
reset
dc vcc $vneg $vsup 5m
let s1 = v(xc.q) + v(xc.qb)
* (this first sweep after the operating point is the plot dc1)
alterparam fqb = 0
alterparam fq = 1
reset
dc vcc $vneg $vsup 5m
let s2 = v(xc.q) + v(xc.qb)
let d = dc1.s1 - s2
let n = length(d)
* the crossings of the two curves: the sign of d changes between points i and i + 1. Three are
* expected (stable, metastable, stable). Where the half-cells' gain is near 1 in the middle (sf cold)
* the curves nearly coincide there and mismatch can add pairs of crossings around the metastable
* point, with lobes of a few mV between them; the two lobes that hold data are the outer ones, from
* the first crossing to the second and from the last but one to the last.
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
  let read_snm_mv = 1000 * snm
  let lobe_a_mv = 1000 * lobe1
  let lobe_b_mv = 1000 * lobe2
  let crossings = nz
  print crossings
  print lobe_a_mv
  print lobe_b_mv
  print read_snm_mv
else
  echo "cell_margin: the butterfly curves cross $&nz times, not an odd number of 3 or more: no read_snm_mv"
  set nfail = 1
end

* --- write: both forcing sources off
alterparam fq = 0
alterparam fqb = 0
* Q holds 1: BL swept down
alterparam hq = 1
reset
dc vbl $vsup 0 -2m
let dq = v(xc.q) - v(xc.qb)
let n = length(dq)
* k: the first point at which Q no longer holds above QB (n if it always does)
let k = 0
while k < n
  if dq[k] le 0
    break
  end
  let k = k + 1
end
if k > 0 & k < n
  let a = k - 1
  let wq = v(bl)[a] + (v(bl)[a+1] - v(bl)[a]) * dq[a] / (dq[a] - dq[a+1])
  let write_q_mv = 1000 * wq
  print write_q_mv
  set wq_s = $&write_q_mv
  set wq_ok = 1
else
  echo "cell_margin: writing 0 through BL saw no flip (or Q did not start at 1): no write_margin_mv"
  set nfail = 1
end
* QB holds 1: BLB swept down
alterparam hq = 0
reset
dc vblb $vsup 0 -2m
let dq = v(xc.qb) - v(xc.q)
let n = length(dq)
let k = 0
while k < n
  if dq[k] le 0
    break
  end
  let k = k + 1
end
if k > 0 & k < n
  let a = k - 1
  let wqb = v(blb)[a] + (v(blb)[a+1] - v(blb)[a]) * dq[a] / (dq[a] - dq[a+1])
  let write_qb_mv = 1000 * wqb
  print write_qb_mv
  if $wq_ok = 1
    let write_margin_mv = $wq_s
    if write_qb_mv < write_margin_mv
      let write_margin_mv = write_qb_mv
    end
    print write_margin_mv
  end
else
  echo "cell_margin: writing 0 through BLB saw no flip (or QB did not start at 1): no write_margin_mv"
  set nfail = 1
end
if $nfail = 1
  quit 1
end
.endc
.end
