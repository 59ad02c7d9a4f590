CAVSEL write_margin: static write margin of the bitcell against the real write path

* w0: the wordline level before 1 ns in units of vdd: 1 for the DC sweeps, 0 for the transient write
.param w0=1

vdd vdd 0 {vdd}

* one column's write path, from the local bitline pair to the write driver
.subckt wm_path LBL LBLB D WE PCB VDD VSS
* the local line's precharge, held off (PCB high) during the write
xpc LBL LBLB PCB VDD cavsel_precharge
* selected segment's switch closed; the other segment's switch on the same global line open, its
* local lines precharged at vdd
xss LBL LBLB G0 GB0 VDD VSS VDD VSS cavsel_segsw
xso VDD VDD G0 GB0 VSS VDD VDD VSS cavsel_segsw
* 4:1 mux, position 0 selected; unselected global lines at their precharged level
xm G0 VDD VDD VDD GB0 VDD VDD VDD VDD VSS VSS VSS VSS VDD VDD VDD DL DLB VDD VSS cavsel_colmux
xwd D WE DL DLB VDD VSS cavsel_wdrv
* sense amplifier input gates on the data lines, SAE low
xsa DL DLB VSS OUTP OUTN VDD VSS cavsel_sa
* wires as the drawn slice's extraction gives them (`signoff extract signoff/cavsel_colslice.toml
* cavsel_colslice` on 934e8f6, each net's whole capacitance taken to ground): the local lines' run
* in the slice 2.1 fF (the drawn cells on them carry their own), global lines 9.5 fF, data lines
* 10.4 fF; sense outputs 5 um of wire
cwl LBL VSS 2.1f
cwlb LBLB VSS 2.1f
cwg G0 VSS 9.5f
cwgb GB0 VSS 9.6f
cwd DL VSS 10.4f
cwdb DLB VSS 10.1f
cwop OUTP VSS 0.75f
cwon OUTN VSS 0.75f
.ends wm_path

* wordline: 100 ps edge into a kit buffer (A VGND VNB VPB VPWR X), 16 cells of wire (48 um)
vwl wls 0 pwl(0 {w0*vdd} 1n {w0*vdd} 1.1n {vdd})
xbwl wls 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2
cwwl wl 0 7.2f

* --- static copy: cell xc1 with BL on the ideal source vc; the path's local BL on the ideal source vp
* BL of the static copy: held at vdd for the DC sweeps; for the trip level it falls from vdd to 0
* over 1600 ns, slowly enough to be a static sweep (the cell regenerates in well under 1 ns)
vc blc 0 dc {vdd} pwl(0 {vdd} 2n {vdd} 1602n 0)
vp blp 0 {vdd}
xc1 blc lblb1 wl vdd 0 0 cavsel_bitcell
xp1 blp lblb1 0 vdd vdd vdd 0 wm_path
.ic v(xc1.q)={vdd} v(xc1.qb)=0

* --- transient copy: cell xc2 on the path's local bitline, with seven other cells of the column
xc2 lbl2 lblb2 wl vdd 0 0 cavsel_bitcell
xo1 lbl2 lblb2 0 vdd 0 0 cavsel_bitcell
xo2 lbl2 lblb2 0 vdd 0 0 cavsel_bitcell
xo3 lbl2 lblb2 0 vdd 0 0 cavsel_bitcell
xo4 lbl2 lblb2 0 vdd 0 0 cavsel_bitcell
xo5 lbl2 lblb2 0 vdd 0 0 cavsel_bitcell
xo6 lbl2 lblb2 0 vdd 0 0 cavsel_bitcell
xo7 lbl2 lblb2 0 vdd 0 0 cavsel_bitcell
xp2 lbl2 lblb2 0 vdd vdd vdd 0 wm_path
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xo1.q)=0 v(xo1.qb)={vdd} v(xo2.q)={vdd} v(xo2.qb)=0 v(xo3.q)=0 v(xo3.qb)={vdd}
.ic v(xo4.q)={vdd} v(xo4.qb)=0 v(xo5.q)=0 v(xo5.qb)={vdd} v(xo6.q)={vdd} v(xo6.qb)=0
.ic v(xo7.q)=0 v(xo7.qb)={vdd}

* How the figures are taken:
* Writing a 0 into a cell that holds 1 on its BL side (node Q) is a DC ratio at sf, -40 C, 1.62 V:
* the write path must hold BL below the level at which the cell flips, while the cell's access and
* pull-up devices push current back into BL. Three runs on one deck:
*   flip_mv  quasi-static: the cell alone on an ideal source at BL, ramped from vdd to 0 over 1.6 us
*            from the cell's held state (a DC sweep's operating point of the bistable cell with its
*            wordline open was found on the wrong branch in 2 of 30 mismatch samples), WL at
*            vdd, BLB held high by the real write path: the BL level at which Q and QB cross (the
*            cell's trip level on BL). On the way down the cell pushes a current into BL that grows
*            as BL falls; icell_ua is the largest it reaches while Q still holds.
*   path_mv  DC: the real write path alone (segment switch and column mux TGs closed, write driver
*            with D = 0 and WE high), its local bitline on an ideal source swept up from 0: the BL
*            level at which the path sinks icell_ua. This is the lowest level at which the path can
*            hold BL against a cell that still holds 1; if it is below flip_mv, no BL level at which
*            the cell holds 1 is a balance of the two currents, and the write completes.
*   margin_mv = flip_mv - path_mv, the static write margin (must be positive).
*   path_kohm = path_mv / icell_ua, the write path's resistance at that point (the budget,
*            Budgets: at most 1.5 kOhm at sf cold).
*   tran_flipped  a transient write of the same path into a second copy of the cell on its local
*            bitline (with the seven other cells of the column, the column's precharge held off, the
*            other segment's switch open): 1 if the cell holds 0 at 8 ns, a check of the figures.
* The write path (bench-local subcircuit wm_path) holds the slice's blocks on one column as in a write:
* the other segment's switch on the same global line is open with its local lines precharged, the
* three unselected mux inputs are open with their global lines at vdd, the sense amplifier (SAE low)
* loads the data lines; wire loads as the column-slice composition gives them. The selects are gates
* tied to their rails, as their drivers hold them in a write; the wordline comes through a kit
* sky130_fd_sc_hd__buf_2. Figures print only when each sweep sees its crossing.
* {vdd} and the temperature come from the sign-off corner.
.control
set nfig = 0
* (a) from a transient that starts from the cell's held state (.ic), so no operating point of the
* bistable cell with its wordline open has to be found
tran 0.1n 1602n 0 1n
let vh = v(vdd)[0]
* each analysis makes a new plot: carry numbers across as variables
set vsup = $&vh
* (a) the cell's trip level on BL, WL high
let dq = v(xc1.q) - v(xc1.qb)
let n = length(dq)
* the sweep starts with Q high and runs down: kf is the first point at which Q no longer holds
* above QB (n if it always does)
let kf = 0
while kf < n
  if dq[kf] le 0
    break
  end
  let kf = kf + 1
end
if kf > 0 & kf < n
  let a = kf - 1
  let vflip = v(blc)[a] + (v(blc)[a+1] - v(blc)[a]) * dq[a] / (dq[a] - dq[a+1])
  let flip_mv = 1000 * vflip
  * the largest current the cell pushes into BL while it still holds 1
  let icell = vecmax(i(vc)[0,a])
  let icell_ua = 1e6 * icell
  print flip_mv
  print icell_ua
  set flip_s = $&flip_mv
  set icell_s = $&icell
  set nfig = 1
else
  if kf = 0
    echo "write_margin: the cell did not start holding 1 on its BL side: no flip_mv"
  else
    echo "write_margin: the cell never flipped with BL swept to 0: no flip_mv"
  end
end
* (b) the path's level at that current
if $nfig = 1
  dc vp 0 $vsup 5m
  let icell = $icell_s
  let ipath = -i(vp)
  let n = length(ipath)
  * kp: the first point at which the path sinks the cell's current (n if it never does)
  let kp = 0
  while kp < n
    if ipath[kp] ge icell
      break
    end
    let kp = kp + 1
  end
  if kp > 0 & kp < n
    let a = kp - 1
    let vpath = v(blp)[a] + (v(blp)[a+1] - v(blp)[a]) * (icell - ipath[a]) / (ipath[a+1] - ipath[a])
    let path_mv = 1000 * vpath
    let margin_mv = $flip_s - path_mv
    let path_kohm = path_mv / $icell_s / 1e6
    print path_mv
    print margin_mv
    print path_kohm
    set nfig = 2
  else
    echo "write_margin: the path never sinks the cell's current between 0 and vdd: no path_mv"
  end
end
* (c) a transient write through the path into the second copy: WL rises at 1 ns
alterparam w0 = 0
reset
tran 5p 8n
let tran_flipped = v(xc2.qb)[length(time)-1] gt v(xc2.q)[length(time)-1]
print tran_flipped
if $nfig < 2
  quit 1
end
.endc
.end
