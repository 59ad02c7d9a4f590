CAVSEL sa_offset: StrongARM input offset, binary search on the input differential

* {vdd} and the temperature come from the sign-off corner.
.param d=0
* stored bit before the decision: 0 or 1
.param hist=0
.ic v(xdo.qi)={hist*vdd} v(xdo.qbi)={(1-hist)*vdd}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/cavsel_sa.spice
.include build/xschem/cavsel_dout.spice

VDD vdd 0 {vdd}

* data lines: about 2 kOhm of mux and switch resistance and 27 fF each side
VP sp 0 {vdd + min(d, 0)}
RP sp inp 2k
CP inp 0 27f
VN sn 0 {vdd - max(d, 0)}
RN sn inn 2k
CN inn 0 27f

* SAE: a 150 ps edge through an inverter of the kit's inv_1 widths (0.65 and 1.0 um)
VSB saeb 0 PULSE({vdd} 0 1n 150p 150p 4n 10n)
XIP sae saeb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XIN sae saeb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1

XSA inp inn sae outp outn vdd 0 cavsel_sa
XDO outp outn q vdd 0 cavsel_dout
* Q load: a kit standard-cell input and 20 fF of wire
CQ q 0 22f

* How the figures are taken:
* One cavsel_sa loaded by its cavsel_dout, inputs through data-line stand-ins, SAE through an inverter.
* Figure: offset_mv, the differential INP - INN (mV, signed) at which Q flips; Q = 1 above it.
* Common mode: the upper input stays at VDD and the other is lowered by |d|, which is the read
* condition itself (data lines precharged to VDD, the read pulls one down), common mode VDD - |d|/2.
* The output latch loads OUTP and OUTN a little unequally according to the bit it holds, so the flip
* point moves with the previous read; the search runs from both stored states and offset_mv is their
* mean, history_mv half their difference. Mismatch is drawn once for a run and kept across
* alterparam and reset, so both searches see the same sample.
.control
* decision: Q above half supply 2 ns after SAE rises (SAE to Q is 0.6 ns at tt with 120 mV)
set nfound = 0
foreach h 0 1
  alterparam hist = $h
  let lo = -0.06
  let hi = 0.06
  alterparam d = $&lo
  reset
  tran 10p 3.1n
  meas tran vq find v(q) at=3n
  meas tran vv find v(vdd) at=3n
  let dec = vq gt 0.5 * vv
  set declo = $&dec
  destroy all
  alterparam d = $&hi
  reset
  tran 10p 3.1n
  meas tran vq find v(q) at=3n
  meas tran vv find v(vdd) at=3n
  let dec = vq gt 0.5 * vv
  set dechi = $&dec
  destroy all
  if $declo = 0
    if $dechi = 1
      * both decisions seen at the ends: 12 halvings of 120 mV, 0.03 mV resolution
      repeat 12
        let mid = 0.5 * (lo + hi)
        alterparam d = $&mid
        reset
        tran 10p 3.1n
        meas tran vq find v(q) at=3n
        meas tran vv find v(vdd) at=3n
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
      echo "sa_offset: stored bit $h: Q was 0 at both ends (+-60 mV), no decision flip"
    end
  else
    echo "sa_offset: stored bit $h: Q was 1 at -60 mV, no decision flip"
  end
end
if $nfound = 2
  let offset_mv = 0.5 * ($flip0 + $flip1)
  let history_mv = 0.5 * ($flip1 - $flip0)
  print offset_mv
  print history_mv
else
  echo "sa_offset: a search saw only one decision: no figure"
end
.endc
.end
