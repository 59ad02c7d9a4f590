CAVSEL model bench: retention mode blocks: the array ground's level, the retention current, entry and exit
* The retention switch (footer and its driver) and the clamp as the macro has them, with the array
* on the array ground VSSA: the extracted cell twice, m = 128 each, one holding 0 and one holding 1
* (the array's 256 cells are half of each; m scales every device and capacitor of the cell, so the
* pair carries the array's whole leakage and its whole VSSA load). Wordlines low, bitlines at the
* precharge level, as in the macro at rest. Each block on a supply of its own:
*   VDDW  the switch's driver (three inverters and the footer's gate)
*   VDDA  the cells' VDD
*   VLB   the cells' bitlines (VPC in the macro)
* VAM, 0 V between the cells' VSSA and the switch and clamp, carries the array ground's charge.
* RET enters through a kit buf_2 on VBUF (not counted), as the macro pins do in core.spice.
.param lev=0 q0=0 q1={vdd}

vddw VDDW 0 {vdd}
vdda VDDA 0 {vdd}
vlb VLB 0 {vdd}
vbuf VBUF 0 {vdd}
* RET: swept by the DC analysis; in the transients the pwl (r0 to r1 at 2 ns), set by alterparam
.param r0=0 r1=0
vret P_RET 0 pwl(0 {r0} 2n {r0} 2.1n {r1})
xbr P_RET 0 0 VBUF VBUF RET sky130_fd_sc_hd__buf_2
* RET pin to the switch's first stage, about 30 um (as in the macro)
cw_ret RET 0 4.5f

xsw RET VSSW VDDW 0 cavsel_retsw
xcl VSSW 0 cavsel_retclamp
vam VSSA VSSW 0
* the array ground's straps to the switch: the macro has them drawn in the array (extracted with it)
* and 3 fF to the footer; these cells are lone cells, so the straps' 48 + 48 + 120 um of met3 stand
* here as 32 fF, the estimate the macro used before the array was drawn
cw_vssa VSSA 0 32f
xa0 VLB VLB 0 VDDA 0 VSSA cavsel_bitcell m=128
xa1 VLB VLB 0 VDDA 0 VSSA cavsel_bitcell m=128
.nodeset v(xa0.q)=0 v(xa0.qb)={vdd} v(xa1.q)={vdd} v(xa1.qb)=0
* the transients start from the state the DC continuation found (lev, q0: the '0' nodes; q1: the
* '1' nodes), never from an operating point alone
.ic v(VSSA)={lev} v(VSSW)={lev} v(xa0.q)={q0} v(xa0.qb)={q1} v(xa1.q)={q1} v(xa1.qb)={q0}

* How the figures are taken (benches/model.py), at each of -40, 27 and 85 C:
*   ret_T.dat   the settled level as a DC solution by continuation (the rail reaches it at the array's
*               leakage rate, 0.1 ms at ff and never in simulation when cold, DR-28): a DC sweep of RET
*               from 0 (footer on, VSSA at VSS, every cell at its start value) to VDD in 32 steps,
*               each point solved from the last, as benches/hold_margin.sp finds it; then a 10 ns
*               transient with RET high from that level (.ic): each block's mean current over 2..10 ns
*   retl_T.dat  a 10 ns transient with RET low (footer on): the switch's driver at rest
* and at the corner's own temperature:
*   entry.dat   RET rising at 2 ns from RET low: the driver's supply charge over 2..22 ns
*   exit.dat    RET falling at 2 ns from the settled level: the driver's supply charge (its stages and
*               the footer's gate) and the charge VSSA returns to VSS through VAM over 2..42 ns; the
*               cells' and lines' own charge at exit is what their plates gave back at entry, so it
*               is not counted (over an entry and an exit it cancels)
.control
save v(VDDA) v(VSSA) v(RET) v(xa0.q) v(xa0.qb) v(xa1.q) v(xa1.qb) i(vddw) i(vdda) i(vlb) i(vam)
set wr_singlescale
set wr_vecnames
* a rest-current run: ngspice's default gmin puts 1e-12 S across every junction (about 2 pA each at
* 1.8 V); the array's leakage against the clamp is nA or less. reset restores the deck's options,
* so gmin and the temperature are set again after each
option gmin=1e-15
op
let vh = v(vdda)
set vsup = $&vh
let dv = vh / 32
set vstep = $&dv
* the corner's temperature, written in by benches/model.py
set ctemp = $TEMP
foreach t -40 27 85
  * RET low: the switch's driver at rest, footer on
  alterparam lev = 0
  alterparam q0 = 0
  alterparam q1 = $vsup
  alterparam r0 = 0
  alterparam r1 = 0
  reset
  option gmin=1e-15
  option temp=$t
  tran 0.1n 10n 0 1n
  wrdata retl_{$t}.dat all
  * the retention level by continuation
  op
  dc vret 0 $vsup $vstep
  let n = length(v(vssa)) - 1
  let lev = v(vssa)[n]
  let lo = v(xa0.q)[n]
  let hi = v(xa0.qb)[n]
  let lo1 = v(xa1.qb)[n]
  let hi1 = v(xa1.q)[n]
  if hi - lo < 0.5 * ($vsup - lev) | hi1 - lo1 < 0.5 * ($vsup - lev)
    echo "ERROR: the cells did not keep their state into retention at $t C"
    quit 1
  end
  set slev = $&lev
  set slo = $&lo
  set shi = $&hi
  echo "retention level at $t C: $slev V"
  alterparam lev = $slev
  alterparam q0 = $slo
  alterparam q1 = $shi
  alterparam r0 = $vsup
  alterparam r1 = $vsup
  reset
  option gmin=1e-15
  option temp=$t
  tran 0.1n 10n 0 1n
  wrdata ret_{$t}.dat all
  if $t = $ctemp
    * exit: RET falls at 2 ns from the settled level
    alterparam r1 = 0
    reset
    option gmin=1e-15
    option temp=$t
    tran 0.02n 42n 0 0.2n
    wrdata exit.dat all
    * entry: RET rises at 2 ns from rest
    alterparam lev = 0
    alterparam q0 = 0
    alterparam q1 = $vsup
    alterparam r0 = 0
    alterparam r1 = $vsup
    reset
    option gmin=1e-15
    option temp=$t
    tran 0.02n 22n 0 0.2n
    wrdata entry.dat all
  end
end
.endc
.end
