CAVSEL sa_delay: sense enable to output on the real input lines, SAE at half supply to Q at half supply, +-120 mV input

* {vdd} and the temperature come from the sign-off corner.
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
* released 1 ns into each read and back on at 8 ns; its segment switch closed and the other
* segment's switch on the same global pair open (its local pair precharged); the 4:1 mux at position
* 1, the other three global pairs at their precharged level; the write driver off. Selects held by
* their rails, as in a read.
vpcb pcb 0 pulse(0 {vdd} 1n 100p 100p 6.9n 10n)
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

* --- The reads: cell B in reads 1 and 3 (DL falls: Q = 0), cell A in read 2 (DLB falls: Q = 1), each
* for a 0.4 ns wordline window 1.5 to 1.9 ns into its read, at the level at which a replica of the
* stack (drain at VDD) draws |d| x 6 uA; a servo (vd, bsv) sets that level in an operating point
* and is idle (vd = 0) through the transient. The differential is proportional to the current: a
* first run at 21 uA measures it, and d is scaled so that the second run's differentials at SAE
* average 120 mV (the smallest of the three 117.7 to 118.2 mV over the corners). The wordline closes 2.1 ns before SAE, so the lines float with a settled differential
* when the decision starts, as in sa_offset (the product keeps the wordline open, which only adds).
vd dn 0 3.5
vrep vdd rd 0
xra rd wr rn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrn rn vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
bsv 0 wr i = 1m * tanh(1e7 * (6u * abs(v(dn)) - i(vrep)))
rsv wr 0 2.5k
vlev lev 0 0
vwina wina 0 pwl(0 0 11.5n 0 11.55n 1 11.85n 1 11.9n 0)
vwinb winb 0 pwl(0 0 1.5n 0 1.55n 1 1.85n 1 1.9n 0 21.5n 0 21.55n 1 21.85n 1 21.9n 0)
bwa wla 0 v = v(wina) * min(max(v(lev), 0), {vdd})
bwb wlb 0 v = v(winb) * min(max(v(lev), 0), {vdd})

* SAE: a 150 ps edge through an inverter of the kit's inv_1 widths (0.65 and 1.0 um); high 4..7 ns in each read
VSB saeb 0 PULSE({vdd} 0 4n 150p 150p 3n 10n)
XIP sae saeb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XIN sae saeb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1

XSA dl dlb sae outp outn vdd 0 cavsel_sa
XDO outp outn q vdd 0 cavsel_dout
* Q load: a kit standard-cell input and 20 fF of wire
CQ q 0 22f

.save v(sae) v(q) v(vdd) v(dl) v(dlb) v(wr)
* How the figures are taken:
* One cavsel_sa loaded by its cavsel_dout and Q by a kit cell input plus 20 fF of wire; its inputs on
* the column's real lines (above), SAE through an inverter. Three reads 10 ns apart: -120 mV (sets
* Q = 0), +120 mV (Q rises: sense_rise_ns), -120 mV (Q falls: sense_fall_ns), the differential
* DL - DLB at SAE's start. In each read both lines start at VPC (precharged), the precharge lets go
* at 1 ns, a cell pulls one line 1.5 to 1.9 ns, SAE rises at 4 ns and falls 3 ns later, the precharge
* returns at 8 ns. Figures: read_errors (Q read back wrong 2 ns after SAE falls, of three);
* sense_rise_ns, sense_fall_ns, sense_ns (the larger); input_mv, the smallest |DL - DLB| at SAE of the
* three reads. {vdd} and the temperature come from the sign-off corner.
.control
* first run: the differential that 21 uA makes; second run: d scaled to 120 mV
foreach pass 1 2
  op
  let lv = v(wr)
  alter vlev dc = $&lv
  alter vd dc = 0
  tran 5p 30n 0 20p
  let dd = v(dl) - v(dlb)
  meas tran i1 find dd at=4n
  meas tran i2 find dd at=14n
  meas tran i3 find dd at=24n
  if $pass = 1
    let dnew = 3.5 * 0.12 / ((abs(i1) + abs(i2) + abs(i3)) / 3)
    set dnew_s = $&dnew
    destroy all
    alter vd dc = $dnew_s
  end
end
meas tran vv find v(vdd) at=1n
let hv = 0.5 * vv
meas tran q1 find v(q) at=9n
meas tran q2 find v(q) at=19n
meas tran q3 find v(q) at=29n
let bad = (q1 gt hv) + (q2 lt hv) + (q3 gt hv)
let read_errors = bad
let input_mv = 1000 * min(abs(i1), min(abs(i2), abs(i3)))
print read_errors
print input_mv
if bad = 0
  meas tran tr trig v(sae) val=$&hv rise=1 td=10n targ v(q) val=$&hv rise=1 td=10n
  meas tran tf trig v(sae) val=$&hv rise=1 td=20n targ v(q) val=$&hv fall=1 td=20n
  let sense_rise_ns = tr * 1e9
  let sense_fall_ns = tf * 1e9
  let sense_ns = sense_rise_ns
  if sense_fall_ns gt sense_rise_ns
    let sense_ns = sense_fall_ns
  end
  print sense_rise_ns
  print sense_fall_ns
  print sense_ns
else
  echo "sa_delay: Q read back wrong in $&bad of 3 reads: no figure"
end
.endc
.end
