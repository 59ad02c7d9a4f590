CAVSEL retention bench: the settled level of the array ground, by DC continuation of a replica

* The blocks that set the level, as the macro has them: the retention switch and clamp and the 256
* cells (two groups of 128, storing 0 and 1; no mismatch in this bench, so a group stands for its
* cells), bitlines at VDD (the precharge level), wordlines low, bodies on VSS.
vdd vdd 0 {vdd}
* RET: VDD times the swept fraction k
vkk kk 0 0
bret ret 0 v={vdd}*v(kk)
xsw ret vssa vdd 0 cavsel_retsw
xcl vssa 0 cavsel_retclamp
xg0 vdd vdd 0 vdd 0 vssa cavsel_bitcell m=128
xg1 vdd vdd 0 vdd 0 vssa cavsel_bitcell m=128
.nodeset v(xg0.q)=0 v(xg0.qb)={vdd} v(xg1.q)={vdd} v(xg1.qb)=0
* 1 GOhm from each storage node to the rail it rests at: fA at the solution, but the first point's
* operating point, if it takes gmin stepping and drops the guesses, cannot leave a cell of this
* symmetric replica on its metastable point
rq0 xg0.q vssa 1g
rqb0 xg0.qb vdd 1g
rq1 xg1.qb vssa 1g
rqb1 xg1.q vdd 1g

* How the figure is taken: RET swept from 0 (footer on, the array ground at VSS) to VDD in 25 steps,
* each point solved from the last, so the cells keep their state as the ground rises (an operating
* point from guesses alone, RET high, fell onto the cells' metastable state); the array ground at
* the last point is the settled level, a DC solution. Prints ret_level_v, and fails if a group's
* nodes end less than half the cell's voltage apart.
.control
* a rest level: gmin's default 1e-12 S a junction is a large share of the currents that set it
option gmin=1e-15
dc vkk 0 1 0.04
let n = length(v(vssa)) - 1
let ret_level_v = v(vssa)[n]
let span = v(vdd)[n] - ret_level_v
if abs(v(xg0.qb)[n] - v(xg0.q)[n]) < 0.5 * span | abs(v(xg1.q)[n] - v(xg1.qb)[n]) < 0.5 * span
  echo "ERROR: the replica's cells did not keep their state into retention"
  quit 1
end
print ret_level_v
.endc
.end
