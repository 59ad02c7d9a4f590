CAVSEL colslice_offset: the drawn slice's sense amplifier offset, binary search on the local pair

* {vdd} and the temperature come from the sign-off corner.
.param d=0
* bit read before the decision: 0 or 1
.param hist=0

vdd vdd 0 {vdd}
vpc vpc 0 {vdd}

* The selected local pair L0_1 / L0B_1, held by ideal sources: the upper line at VDD, the other
* lowered by |d| (d > 0 lowers L0B_1 and reads 1). Before 3.5 ns they hold 200 mV the way of the
* stored bit, so that a first read leaves it in the output latch; then they step to d.
vl l01 0 pwl(0 {vdd + min(0.4*hist - 0.2, 0)} 3.5n {vdd + min(0.4*hist - 0.2, 0)} 3.6n {vdd + min(d, 0)})
vlb l0b1 0 pwl(0 {vdd - max(0.4*hist - 0.2, 0)} 3.5n {vdd - max(0.4*hist - 0.2, 0)} 3.6n {vdd - max(d, 0)})

* SAE: two reads, at 1 ns (stores the bit) and 6.5 ns (the decision), 100 ps source edges into a
* kit buffer as the controller drives it; A VGND VNB VPB VPWR X
vsae saes 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 6.5n 0 6.6n {vdd})
xbsa saes 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* column 1 of segment 0 selected (S0_1 and CS1 on, PCB0 released), every other select held off by
* its rail, segment 1 precharged; the write driver off (WEN 0)
xsl vdd l01 vdd vdd vdd l0b1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0
+ 0 vdd 0 0 vdd 0 vdd vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 0 vdd 0 vdd vdd sae 0 0 q vdd vpc 0 cavsel_colslice
* Q drives a kit cell input and 20 um of wire in the macro
cq q 0 5f

* How the figures are taken:
* offset_mv: the local pair's differential L0_1 - L0B_1 (mV, signed) at which Q flips, the mean of
* the flip points found from both stored bits (the output latch loads OUTP and OUTN by the bit it
* holds); history_mv half their difference. Decision: Q above half supply 2 ns after SAE rises.
* The other local lines sit at VDD, where their precharge holds them.
.control
set nfound = 0
foreach h 0 1
  alterparam hist = $h
  let lo = -0.15
  let hi = 0.15
  alterparam d = $&lo
  reset
  tran 10p 8.6n
  meas tran vq find v(q) at=8.5n
  meas tran vv find v(vdd) at=8.5n
  let dec = vq gt 0.5 * vv
  set declo = $&dec
  destroy all
  alterparam d = $&hi
  reset
  tran 10p 8.6n
  meas tran vq find v(q) at=8.5n
  meas tran vv find v(vdd) at=8.5n
  let dec = vq gt 0.5 * vv
  set dechi = $&dec
  destroy all
  if $declo = 0
    if $dechi = 1
      * 11 halvings of 300 mV: 0.15 mV resolution
      repeat 11
        let mid = 0.5 * (lo + hi)
        alterparam d = $&mid
        reset
        tran 10p 8.6n
        meas tran vq find v(q) at=8.5n
        meas tran vv find v(vdd) at=8.5n
        let dec = vq gt 0.5 * vv
        set decm = $&dec
        destroy all
        let mid = 0.5 * (lo + hi)
        if $decm = 1
          let hi = mid
        else
          let lo = mid
        end
      end
      let flip = 1000 * 0.5 * (lo + hi)
      set flip$h = $&flip
      let nf = $nfound + 1
      set nfound = $&nf
    else
      echo "colslice_offset: stored bit $h: Q was 0 at both ends (+-150 mV), no decision flip"
    end
  else
    echo "colslice_offset: stored bit $h: Q was 1 at -150 mV, no decision flip"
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
  echo "colslice_offset: a search saw only one decision: no figure"
end
.endc
.end
