CAVSEL sa_offset: StrongARM input offset on its real input lines, binary search on a cell's read

* {vdd} and the temperature come from the sign-off corner.
* stored bit before the decision: 0 or 1
.param hist=0
.ic v(xdo.qi)={hist*vdd} v(xdo.qbi)={(1-hist)*vdd}
.include build/xschem/cavsel_sa.spice
.include build/xschem/cavsel_dout.spice
.include build/xschem/cavsel_precharge.spice
.include build/xschem/cavsel_segsw.spice
.include build/xschem/cavsel_colmux.spice
.include build/xschem/cavsel_wdrv.spice

VDD vdd 0 {vdd}
vpc vpc 0 {vdd}

* --- The sense amplifier's inputs as the drawn column slice presents them (spice/cavsel_colslice.spice),
* every leaf from its schematic: the selected local pair (segment 0, column 1) with its precharge,
* released at 0.1 ns; its segment switch closed and the other segment's switch on the same global
* pair open (its local pair precharged); the 4:1 mux at position 1, the other three global pairs at
* their precharged level; the write driver off. Selects held by their rails, as in a read.
vpcb pcb 0 pwl(0 0 0.05n 0 0.15n {vdd})
xpc l lb pcb vpc cavsel_precharge
xss l lb g1 gb1 vdd 0 vdd 0 cavsel_segsw
xso vpc vpc g1 gb1 0 vdd vdd 0 cavsel_segsw
xm vpc g1 vpc vpc vpc gb1 vpc vpc 0 vdd 0 0 vdd 0 vdd vdd dl dlb vdd 0 cavsel_colmux
xwd 0 0 dl dlb vdd 0 cavsel_wdrv
* Wire capacitance from the drawn slice's extraction: `signoff extract signoff/cavsel_colslice.toml
* cavsel_colslice` on 934e8f6 (build/extracted/cavsel_colslice.spice), summed per net, the coupling
* within each pair kept and all other coupling (to rails, static selects and the other columns'
* lines) taken to ground. Data lines 10.37 and 10.05 fF, 2.09 of it DL to DLB; global lines 9.52 and
* 9.64 fF, 3.28 between them; local lines in the slice 2.10 and 2.14 fF, 0.21 between them, plus their
* run over the segment's eight cells, 8 x 0.74 fF (the drawn cell's extraction, same run).
cd dl 0 8.28f
cdb dlb 0 7.96f
cdd dl dlb 2.09f
cg g1 0 6.24f
cgb gb1 0 6.36f
cgg g1 gb1 3.28f
cl l 0 7.83f
clb lb 0 7.86f
cll l lb 0.21f

* --- The segment's eight cells on the local pair, the cell's own devices (access 0.42/0.15, pull-down
* 0.84/0.15, sources on the array ground). Cell A holds 1: its access and pull-down stack on LB
* (the pull-down's gate on its node Q, at VDD), its other access on L to a node at VDD. Cell B holds 0,
* the mirror. The six unread cells: their access devices, off, on each line three to a node at 0 and
* three to a node at VDD (one draw for each three, which only load the line).
xaa lb wla na 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xan na vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xah l wla vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xba l wlb nb 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xbn nb vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xbh lb wlb vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xu0 l 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=3
xu1 l 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=3
xu2 lb 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=3
xu3 lb 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=3

* --- The read. The search variable d (-12..12) sets the read current, |d| x 6 uA, of cell A
* (d > 0) or cell B (d < 0) for a 0.4 ns wordline window (0.2 to 0.6 ns), which closes 0.4 ns before
* SAE: the differential is settled on the floating lines when the decision starts (the product keeps
* the wordline open, which only adds to it; the access bench reads so). The wordline
* level for that current is the gate of a replica of the stack, drain at VDD, that a servo (vd, bsv)
* holds at |d| x 6 uA in an operating point before each read; the level is then a source of its own
* (vlev, sign vsg) and the servo is idle (vd = 0) through the transient, where it would chatter. The
* differential is about 34 mV per unit of d at every corner without mismatch, and goes through zero
* with d; with mismatch the replica and the stacks differ, which only scales it.
vd dn 0 0
vrep vdd rd 0
xra rd wr rn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrn rn vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
bsv 0 wr i = 1m * tanh(1e7 * (6u * abs(v(dn)) - i(vrep)))
rsv wr 0 2.5k
vlev lev 0 0
vsg sg 0 0
vwin win 0 pwl(0 0 0.2n 0 0.25n 1 0.55n 1 0.6n 0)
bwa wla 0 v = v(win) * min(max(v(lev), 0), {vdd}) * (v(sg) > 0 ? 1 : 0)
bwb wlb 0 v = v(win) * min(max(v(lev), 0), {vdd}) * (v(sg) < 0 ? 1 : 0)

* SAE: a 150 ps edge at 1 ns through an inverter of the kit's inv_1 widths (0.65 and 1.0 um)
VSB saeb 0 PULSE({vdd} 0 1n 150p 150p 4n 10n)
XIP sae saeb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XIN sae saeb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1

XSA dl dlb sae outp outn vdd 0 cavsel_sa
XDO outp outn q vdd 0 cavsel_dout
* Q load: a kit standard-cell input and 20 fF of wire
CQ q 0 22f

* How the figures are taken:
* offset_mv: the differential DL - DLB at the sense amplifier's inputs (mV, signed) when SAE starts
* to rise, at which Q flips (Q = 1 above it); measured on the lines, not taken from d. The output
* latch loads OUTP and OUTN a little unequally according to the bit it holds, so the flip point moves
* with the previous read: the search runs from both stored states and offset_mv is their mean,
* history_mv half their difference. Decision: Q above half supply 2 ns after SAE starts.
* Search: a bracket in d, first +-1.8 (about +-60 mV) for the first stored bit and the first flip
* +-0.3 (about +-10 mV) for the second; an end that gives the other decision becomes the other end and
* the step doubles outwards, to |d| = 12 (72 uA, the wordline near VDD). Then bisection on d until the
* differentials of the two reads that bracket the flip are within 0.05 mV (about 12 halvings from
* +-60 mV, 9 from +-10 mV); the flip is their mean. No figure unless both searches see Q flip.
* Mismatch is drawn once for a run and kept across alter, alterparam and reset, so both searches see
* the same sample. A 40 ps step cap: against 10 ps, offset_mv moved by 0.01 mV at tt and 0.03 mV at ss.
* Against the ideal sources behind 2 kOhm and 27 fF that this bench had before (DR-22), at tt, seeds
* 1 to 100 (other draws than before, as the deck has more devices): sigma 6.82 mV (8.42 before), with
* --seed 2 6.30 mV (7.82). Nominal offset -2.3 mV at tt (-0.06 before): the pairs' unequal wire
* capacitance takes the kickback unequally (-0.05 mV with each pair's two lines made equal).
.save v(dl) v(dlb) v(q) v(vdd) v(wr)
.control
set nfound = 0
foreach h 0 1
  if $h = 1
    alterparam hist = 1
    reset
    let lo = $dflip0 - 0.3
    let hi = $dflip0 + 0.3
  else
    let lo = -1.8
    let hi = 1.8
  end
  * st 0: read at lo until Q = 0 there, 1: at hi until Q = 1, 2: bisection. A bracket end that
  * gives the other decision becomes the other end, and the step doubles outwards (to |d| = 12).
  let st = 0
  let hiok = 0
  let fail = 0
  let w = hi - lo
  let dlo = 0
  let dhi = 0
  let n = 0
  while n lt 40
    if st = 0
      let dnow = lo
    else
      if st = 1
        let dnow = hi
      else
        let dnow = 0.5 * (lo + hi)
      end
    end
    * the wordline level for |d| x 6 uA, then the read
    alter vd dc = $&dnow
    op
    let lv = v(wr)
    alter vlev dc = $&lv
    alter vsg dc = $&dnow
    alter vd dc = 0
    tran 40p 3n
    let dd = v(dl) - v(dlb)
    meas tran dm find dd at=1n
    let nt = length(time) - 1
    let dec = v(q)[nt] gt 0.5 * v(vdd)[nt]
    let dmv = 1000 * dm
    set decs = $&dec
    set dmvs = $&dmv
    destroy all
    let dec = $decs
    let dmv = $dmvs
    if st = 0
      if dec = 0
        let dlo = dmv
        let st = 1
        if hiok = 1
          let st = 2
        end
      else
        let hi = lo
        let dhi = dmv
        let hiok = 1
        let w = 2 * w
        let lo = lo - w
        if lo lt -12
          let fail = 1
          break
        end
      end
    else
      if st = 1
        if dec = 1
          let dhi = dmv
          let st = 2
        else
          let lo = hi
          let dlo = dmv
          let w = 2 * w
          let hi = hi + w
          if hi gt 12
            let fail = 1
            break
          end
        end
      else
        if dec = 1
          let hi = dnow
          let dhi = dmv
        else
          let lo = dnow
          let dlo = dmv
        end
      end
    end
    if st = 2
      if dhi - dlo lt 0.05
        break
      end
      if hi - lo lt 1e-5
        echo "sa_offset: stored bit $h: the read's differential jumps by $&dhi - $&dlo mV at d = $&dnow"
        break
      end
    end
    let n = n + 1
  end
  if st = 2
    if fail = 0
      let flip = 0.5 * (dlo + dhi)
      let dfl = 0.5 * (lo + hi)
      set flip$h = $&flip
      set dflip$h = $&dfl
      let nf = $nfound + 1
      set nfound = $&nf
      echo "sa_offset: stored bit $h: Q flips at $&flip mV (between $&dlo and $&dhi mV, $&n reads)"
    end
  end
  if $nfound = $h
    echo "sa_offset: stored bit $h: no flip of Q found (read current to 72 uA either way)"
    break
  end
end
if $nfound = 2
  let offset_mv = 0.5 * ($flip0 + $flip1)
  let history_mv = 0.5 * ($flip1 - $flip0)
  print offset_mv
  print history_mv
else
  echo "sa_offset: a search saw no flip: no figure"
end
.endc
.end
