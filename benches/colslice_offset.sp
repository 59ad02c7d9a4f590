CAVSEL colslice_offset: the drawn slice's sense amplifier offset, read from its own cells, binary search

* {vdd} and the temperature come from the sign-off corner.
* bit read before the decision: 0 or 1
.param hist=0

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}

* Eight drawn cells on every local line pair, as in the array and in colslice_read: the seven unread
* cells of a column load its line, and the other columns' cells on the same wordlines read their own
* lines beside the selected one. Cell (row r, column c) holds Q = (r + c) mod 2: in column 1, row 0
* holds 1 (it pulls L0B_1, a read of 1) and row 5 holds 0 (it pulls L0_1).
.subckt seg8 BL BLB W0 W1 W2 W3 W4 W5 W6 W7 VDD VSS
x0 BL BLB W0 VDD VSS VSS cavsel_bitcell
x1 BL BLB W1 VDD VSS VSS cavsel_bitcell
x2 BL BLB W2 VDD VSS VSS cavsel_bitcell
x3 BL BLB W3 VDD VSS VSS cavsel_bitcell
x4 BL BLB W4 VDD VSS VSS cavsel_bitcell
x5 BL BLB W5 VDD VSS VSS cavsel_bitcell
x6 BL BLB W6 VDD VSS VSS cavsel_bitcell
x7 BL BLB W7 VDD VSS VSS cavsel_bitcell
.ends seg8

* column 1 of segment 0 selected for the whole run (switch and mux closed), every other select held
* off by its rail; segment 0's precharge released for each read, segment 1's on; the write driver
* off (WEN 0)
xsl l00 l01 l02 l03 l0b0 l0b1 l0b2 l0b3 l10 l11 l12 l13 l1b0 l1b1 l1b2 l1b3 pcb0 0
+ 0 vdd 0 0 vdd 0 vdd vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 0 vdd 0 vdd vdd sae 0 0 q vdd vpc 0 cavsel_colslice
* Q drives a kit cell input and 20 um of wire in the macro
cq q 0 5f

xs0c0 l00 l0b0 wl0 0 0 0 0 wl5 0 0 vdd 0 seg8
xs0c1 l01 l0b1 wl0 0 0 0 0 wl5 0 0 vdd 0 seg8
xs0c2 l02 l0b2 wl0 0 0 0 0 wl5 0 0 vdd 0 seg8
xs0c3 l03 l0b3 wl0 0 0 0 0 wl5 0 0 vdd 0 seg8
xs1c0 l10 l1b0 0 0 0 0 0 0 0 0 vdd 0 seg8
xs1c1 l11 l1b1 0 0 0 0 0 0 0 0 vdd 0 seg8
xs1c2 l12 l1b2 0 0 0 0 0 0 0 0 vdd 0 seg8
xs1c3 l13 l1b3 0 0 0 0 0 0 0 0 vdd 0 seg8
.ic v(xs0c0.x0.q)=0 v(xs0c0.x0.qb)={vdd} v(xs0c0.x1.q)={vdd} v(xs0c0.x1.qb)=0 v(xs0c0.x2.q)=0 v(xs0c0.x2.qb)={vdd} v(xs0c0.x3.q)={vdd} v(xs0c0.x3.qb)=0
+ v(xs0c0.x4.q)=0 v(xs0c0.x4.qb)={vdd} v(xs0c0.x5.q)={vdd} v(xs0c0.x5.qb)=0 v(xs0c0.x6.q)=0 v(xs0c0.x6.qb)={vdd} v(xs0c0.x7.q)={vdd} v(xs0c0.x7.qb)=0
.ic v(xs0c1.x0.q)={vdd} v(xs0c1.x0.qb)=0 v(xs0c1.x1.q)=0 v(xs0c1.x1.qb)={vdd} v(xs0c1.x2.q)={vdd} v(xs0c1.x2.qb)=0 v(xs0c1.x3.q)=0 v(xs0c1.x3.qb)={vdd}
+ v(xs0c1.x4.q)={vdd} v(xs0c1.x4.qb)=0 v(xs0c1.x5.q)=0 v(xs0c1.x5.qb)={vdd} v(xs0c1.x6.q)={vdd} v(xs0c1.x6.qb)=0 v(xs0c1.x7.q)=0 v(xs0c1.x7.qb)={vdd}
.ic v(xs0c2.x0.q)=0 v(xs0c2.x0.qb)={vdd} v(xs0c2.x1.q)={vdd} v(xs0c2.x1.qb)=0 v(xs0c2.x2.q)=0 v(xs0c2.x2.qb)={vdd} v(xs0c2.x3.q)={vdd} v(xs0c2.x3.qb)=0
+ v(xs0c2.x4.q)=0 v(xs0c2.x4.qb)={vdd} v(xs0c2.x5.q)={vdd} v(xs0c2.x5.qb)=0 v(xs0c2.x6.q)=0 v(xs0c2.x6.qb)={vdd} v(xs0c2.x7.q)={vdd} v(xs0c2.x7.qb)=0
.ic v(xs0c3.x0.q)={vdd} v(xs0c3.x0.qb)=0 v(xs0c3.x1.q)=0 v(xs0c3.x1.qb)={vdd} v(xs0c3.x2.q)={vdd} v(xs0c3.x2.qb)=0 v(xs0c3.x3.q)=0 v(xs0c3.x3.qb)={vdd}
+ v(xs0c3.x4.q)={vdd} v(xs0c3.x4.qb)=0 v(xs0c3.x5.q)=0 v(xs0c3.x5.qb)={vdd} v(xs0c3.x6.q)={vdd} v(xs0c3.x6.qb)=0 v(xs0c3.x7.q)=0 v(xs0c3.x7.qb)={vdd}
.ic v(xs1c0.x0.q)=0 v(xs1c0.x0.qb)={vdd} v(xs1c0.x1.q)={vdd} v(xs1c0.x1.qb)=0 v(xs1c0.x2.q)=0 v(xs1c0.x2.qb)={vdd} v(xs1c0.x3.q)={vdd} v(xs1c0.x3.qb)=0
+ v(xs1c0.x4.q)=0 v(xs1c0.x4.qb)={vdd} v(xs1c0.x5.q)={vdd} v(xs1c0.x5.qb)=0 v(xs1c0.x6.q)=0 v(xs1c0.x6.qb)={vdd} v(xs1c0.x7.q)={vdd} v(xs1c0.x7.qb)=0
.ic v(xs1c1.x0.q)={vdd} v(xs1c1.x0.qb)=0 v(xs1c1.x1.q)=0 v(xs1c1.x1.qb)={vdd} v(xs1c1.x2.q)={vdd} v(xs1c1.x2.qb)=0 v(xs1c1.x3.q)=0 v(xs1c1.x3.qb)={vdd}
+ v(xs1c1.x4.q)={vdd} v(xs1c1.x4.qb)=0 v(xs1c1.x5.q)=0 v(xs1c1.x5.qb)={vdd} v(xs1c1.x6.q)={vdd} v(xs1c1.x6.qb)=0 v(xs1c1.x7.q)=0 v(xs1c1.x7.qb)={vdd}
.ic v(xs1c2.x0.q)=0 v(xs1c2.x0.qb)={vdd} v(xs1c2.x1.q)={vdd} v(xs1c2.x1.qb)=0 v(xs1c2.x2.q)=0 v(xs1c2.x2.qb)={vdd} v(xs1c2.x3.q)={vdd} v(xs1c2.x3.qb)=0
+ v(xs1c2.x4.q)=0 v(xs1c2.x4.qb)={vdd} v(xs1c2.x5.q)={vdd} v(xs1c2.x5.qb)=0 v(xs1c2.x6.q)=0 v(xs1c2.x6.qb)={vdd} v(xs1c2.x7.q)={vdd} v(xs1c2.x7.qb)=0
.ic v(xs1c3.x0.q)={vdd} v(xs1c3.x0.qb)=0 v(xs1c3.x1.q)=0 v(xs1c3.x1.qb)={vdd} v(xs1c3.x2.q)={vdd} v(xs1c3.x2.qb)=0 v(xs1c3.x3.q)=0 v(xs1c3.x3.qb)={vdd}
+ v(xs1c3.x4.q)={vdd} v(xs1c3.x4.qb)=0 v(xs1c3.x5.q)=0 v(xs1c3.x5.qb)={vdd} v(xs1c3.x6.q)={vdd} v(xs1c3.x6.qb)=0 v(xs1c3.x7.q)=0 v(xs1c3.x7.qb)={vdd}

* Two reads: the first, at 1 ns, leaves the bit hist in the output latch (row 0 for 1, row 5 for 0, a
* 0.1 ns wordline pulse at VDD, about 160 mV on the local pair at tt); the second, at 5.2 ns, is the
* decision. The precharge lets go at 0.2 and 4.2 ns and returns at 2.6 ns (PCB0 high = off); SAE
* rises at 1 and 5.2 ns. 100 ps source edges into kit buffers as the controller drives them; A VGND
* VNB VPB VPWR X.
vpcb pcbs 0 pwl(0 0 0.2n 0 0.3n {vdd} 2.6n {vdd} 2.7n 0 4.2n 0 4.3n {vdd})
vsae saes 0 pwl(0 0 1n 0 1.1n {vdd} 2.4n {vdd} 2.5n 0 5.2n 0 5.3n {vdd})
xbpc pcbs 0 0 vdd vdd pcb0 sky130_fd_sc_hd__buf_2
xbsa saes 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* The decision's read: the search variable d (-12..12) sets the read current of row 0 (d > 0) or row
* 5 (d < 0), |d| x 6 uA, for a 0.4 ns wordline window (4.4 to 4.8 ns) that closes 0.4 ns before SAE,
* so the lines float with a settled differential when the decision starts. The wordline level for
* that current is the gate of a replica of the cell's access and pull-down stack (drain at VDD) that a
* servo (vd, bsv) holds at |d| x 6 uA in an operating point before each run; the level is then a
* source of its own (vlev, sign vsg) and the servo idle (vd = 0) through the transient. The
* differential is proportional to d; the precharge leaves about 4 mV of the first read on the lines
* (the way of the stored bit, at tt), which is in the differential measured at SAE.
vd dn 0 0
vrep vdd rd 0
xra rd wr rn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrn rn vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
bsv 0 wr i = 1m * tanh(1e7 * (6u * abs(v(dn)) - i(vrep)))
rsv wr 0 2.5k
vlev lev 0 0
vsg sg 0 0
vwin1 win1 0 pwl(0 0 0.4n 0 0.43n 1 0.47n 1 0.5n 0)
vwin2 win2 0 pwl(0 0 4.4n 0 4.45n 1 4.75n 1 4.8n 0)
bw0 wl0 0 v = {vdd} * v(win1) * ({hist}) + v(win2) * min(max(v(lev), 0), {vdd}) * (v(sg) > 0 ? 1 : 0)
bw5 wl5 0 v = {vdd} * v(win1) * ({1 - hist}) + v(win2) * min(max(v(lev), 0), {vdd}) * (v(sg) < 0 ? 1 : 0)

* How the figures are taken:
* offset_mv: the differential of the selected local pair, L0_1 - L0B_1 (mV, signed), when SAE starts
* to rise for the decision, at which Q flips (Q = 1 above it): measured on the lines, not taken from
* d. It is the mean of the flip points found from both stored bits (the output latch loads OUTP and
* OUTN by the bit it holds); history_mv half their difference; offset_abs_mv its size. Decision: Q
* above half supply 2 ns after SAE starts to rise. Search as sa_offset's: a bracket in d, +-1.8 for
* the first stored bit and the first flip +-0.3 for the second, an end that gives the other decision
* becoming the other end while the step doubles outwards (to |d| = 12), then bisection until the
* differentials of the two reads that bracket the flip are within 0.05 mV. No figure unless both
* searches see Q flip. The lines are held by nothing but the cells, the precharge and the slice's own
* devices, as in a read; the other columns' lines are read by their own cells on the same wordlines.
.save v(l01) v(l0b1) v(q) v(vdd) v(wr)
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
    alter vd dc = $&dnow
    op
    let lv = v(wr)
    alter vlev dc = $&lv
    alter vsg dc = $&dnow
    alter vd dc = 0
    tran 40p 7.2n
    let dd = v(l01) - v(l0b1)
    meas tran dm find dd at=5.2n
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
        echo "colslice_offset: stored bit $h: the read's differential jumps by $&dhi - $&dlo mV at d = $&dnow"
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
      echo "colslice_offset: stored bit $h: Q flips at $&flip mV (between $&dlo and $&dhi mV, $&n reads)"
    end
  end
  if $nfound = $h
    echo "colslice_offset: stored bit $h: no flip of Q found (read current to 72 uA either way)"
    break
  end
end
if $nfound = 2
  let offset_mv = 0.5 * ($flip0 + $flip1)
  let offset_abs_mv = abs(offset_mv)
  let history_mv = 0.5 * ($flip1 - $flip0)
  print offset_mv
  print offset_abs_mv
  print history_mv
else
  echo "colslice_offset: a search saw no flip: no figure"
end
.endc
.end
