# CAVSEL: 64 x 4 SRAM periphery with bitline segmentation (SKY130)

CAVSEL is the read/write periphery and 6T array of a 64-word by 4-bit SRAM for the always-on domain
of a power-management chip (trim and event log), on SKY130 nfet_01v8 and pfet_01v8 only, from 1.62
to 1.98 V and -40 to 85 C. Its headline figure is at most 6 pJ per 4-bit read at every corner. The
technique is bitline segmentation: the 16 x 16 array is split into two 8-row segments whose local
bitlines reach short global bitlines through transmission-gate segment switches; only the selected
segment is released from precharge, and only the selected column's switch closes. The 6T cell, the
column slice and the 16 x 16 array are drawn (Magic Tcl, one script a block under `layout/`), and
every macro bench simulates the array extracted as a whole (the coupling between columns included)
and the four slices extracted. A retention mode (pin RET) holds the data at a quarter of the standby
current hot: the cells' pull-down sources sit on an array ground VSSA, which a footer ties to VSS in
normal operation and releases in retention, when the cells' own leakage raises it until a two-diode
clamp holds it.

```
            A[5:0] D[3:0] CE PCH WLE SAE WE RET              Q[3:0]
                 |                                               ^
   +-------------+---- control: input buffers, column and segment x column decode (CE-gated),
   |             |     precharge control per segment, precharge-off interlock (far end of PCB),
   |             |     SAE buffer; retention switch (footer VSSA-VSS) and clamp
 row decoder   +------------------------------------------------+
 2x NAND 2:4   | segment 1: rows 8..15, 16 columns of 6T cells   |  local BL/BLB
 predecoders   +------------------------------------------------+
 16 NOR2 + 2   | 4 column slices, one per data bit:              |
 inverters     |  precharge x4 + segment switches x4 (segment 1) |
               |  global BL x4 -> 4:1 TG mux -> DL/DLB           |
               |  StrongARM SA -> output latch -> Q; write driver |
               |  segment switches x4 + precharge x4 (segment 0) |
               +------------------------------------------------+
               | segment 0: rows 0..7, 16 columns of 6T cells    |  cells' sources on VSSA
               +------------------------------------------------+
```

No block is a feedback amplifier or self-biased, so no stability or start-up row applies. The
retention clamp is two diode-connected NMOS in series: a passive element with one operating point,
off in normal operation; its level at every corner is a DC solution that the retention benches find
(and the entry simulated at ff and fs shows the rail reaching it).

## Results

From the CI run of aedd3a6 (`.ci/run` on a fresh clone with an empty HOME, 2026-12-25; `signoff run`
on `signoff/cavsel.toml`: SIGNOFF OPEN, 80 of 84 rows met, the four open rows in `signoff/pending`;
`signoff/cavsel_bitcell.toml`, `signoff/cavsel_colslice.toml` and `signoff/cavsel_array.toml`:
SIGNOFF PASS; the five faults of the macro's configuration and the cell's and the array's layout
faults caught). "Extracted" means the macro with its drawn array (256 cells and their straps,
extracted as one block) and its four drawn column slices, extracted from their layouts (capacitance
only), the row decoder, control and retention leaves from their schematics (signoff's table says "on
the schematic" for every row of this kind-models configuration). The CI run of this landing, f837a88
(its circuits, layouts and benches the same but for the model bench's run of the model with no
parameter file), gave SIGNOFF OPEN with 83 of 87 rows met, the same four open, and the same figures
in every row compared with the tables below (the energies, delays, offset, standby, average power,
segment saving, model, logic and flow rows). Worst over the corners the row names (tt 1.8 V 27 C; ss
1.62 V -40 C; ff 1.98 V 85 C; sf 1.62 V -40 C; fs 1.62 V 85 C). Energies are the **worst access**:
every address bit changes from the access before, CE rises and falls inside the window (C0 to 5 ns
after CE's fall), every Q bit or every cell changes. The datasheet, `doc/datasheet.md`, gives every
figure corner by corner.

| row (the specification's) | limit | worst | where | source | status |
|---|---|---|---|---|---|
| function_typical: pattern errors at tt | 0 bits | 0 | tt | extracted | met |
| function: pattern errors | 0 bits | 0 | all five | extracted | met |
| function_accesses | at least 32 | 32 | all five | extracted | met |
| no_flips: cells that ever left their start value | 0 cells | 0 | all five | extracted | met |
| bitline_develop | at most 1.5 ns | 0.460 ns | ss | extracted | met |
| sense_delay: SAE to Q, worst read | at most 5 ns | 2.591 ns | ss | extracted | met |
| sa_offset: one sigma, 100 samples, on its real input lines | at most 12 mV | 7.98 mV | tt | schematic (as the specification sets it) | met |
| read_energy, worst read | at most 6 pJ | 3.618 pJ | ff (2.255 to 2.921 elsewhere; cheapest read 1.501 to 2.419) | extracted | met |
| write_energy, worst write | at most 8 pJ | 3.065 pJ | ff (1.873 to 2.447 elsewhere) | extracted | met |
| standby (gmin 1e-15) | at most 300 nA | 0.97 nA | tt | extracted | met |
| average_power: writes and reads alternating at 10 MHz, each of four words written and then read straight back (the address changes at every second access) | at most 70 uW | 22.19 uW | tt | extracted | met |
| standby_fast (stretch, gmin 1e-15) | at most 5000 nA | 15.8 nA | ff | extracted | met |
| segment_saving (stretch), one settled read | at most 75 % | 53.48 % | fs (53.08 to 53.32 elsewhere) | extracted | met |
| model_agreement: model worst read against the transistors | at most 15 % | 1.83 % | sf (0.19 to 1.15 elsewhere) | model against extracted | met |
| logic_bench, logic_checks, logic_reset | 0, at least 32, 0 | 0 failures, 142,853 checks, 0 unknown | Icarus | RTL and model | met |
| flow_violations | 0 | 0 | stock flow, sky130hd | routed | met |
| flow_slack_slow, flow_slack_fast (5 % derate) | at least 0 ns | 0.190 ns, 0.080 ns (hold) | ss_n40C_1v60, ff_n40C_1v95 | routed, SPEF | met |
| flow_derate | at least 5 % | 5 % (read back from the timer) | | | met |

**The periphery's energy diet** (the project's rows diet_read_tt, diet_read_ff, diet_write_tt,
diet_write_ff: at least 40 % below the figures of the CI run before it, commit 6e517d5, extracted,
which are these rows' reference):

| access | tt before | tt now | row at tt | ff before | ff now | row at ff | status |
|---|---|---|---|---|---|---|---|
| worst read (pJ) | 3.781 | 2.921 (-22.7 %) | at most 2.268 | 4.752 | 3.618 (-23.9 %) | at most 2.851 | open |
| worst write (pJ) | 3.104 | 2.447 (-21.2 %) | at most 1.862 | 3.978 | 3.065 (-23.0 %) | at most 2.386 | open |

The four rows stand in `signoff/pending` with their best figures after three recorded attempts
(`doc/failures.md`, "Energy diet"): the control's drivers sized for the 25 ns phases and the
slice-crossing lines' wire no longer counted twice; the slice's devices resized and the slice redrawn
40.47 um tall (from 59.7) with short, spaced data lines; the crossing lines thinner and the
predecoder's pull-ups at minimum width. What is left is load that no resize reaches: the 16 local
lines that discharge fully in every read (0.53 pJ at tt, the model's term), and by estimate Q's pin
load (about 0.19 pJ for two rising bits), the wordline (about 0.1 pJ), the four sense amplifiers with
their input pairs held at the offset row's area (about 0.4 pJ) and the crossing lines' drawn wire
(about 0.3 pJ); a further step down of every driver moved the read by 1 % on the schematic. The
next steps are structural (a self-timed sense that stops the swing, or the segment switch acting as
the column mux). Every line the periphery drives settles within 2.66 ns at ss (row line_settle, at
most a third of the 25 ns phase), and every other row holds: the energy budget's lines, which the
worst access missed before, are now met at ff (row 0.566 pJ of 0.583, sense and control 1.874 of
1.98, dynamic 3.631 of 3.96; the datasheet gives each term before and after).

The project's retention rows, all met in the same run (extracted; at ff and fs the entry into
retention is simulated over an 8 ms hold, at tt, ss and sf the hold starts from the settled level
that a DC continuation of a replica finds, since the rail reaches it only over seconds to minutes
there):

| row (the project's) | limit | figure | where |
|---|---|---|---|
| ret_current_ff: settled retention current over the same run's standby | at most 35 % | 21.5 % (3.31 against 15.4 nA) | ff |
| ret_current_tt | at most 100 % | 8.8 % (0.0583 against 0.661 nA) | tt |
| switch_drop: the array ground in the worst write | at most 10 mV | 3.72 mV | ss (10.3 mV at ff, no row) |
| wake: RET's fall to the array ground within 10 mV of rest | at most 50 ns | 1.76 ns | ss |
| ret_cell_voltage_*, retention_cell_voltage: the cells' voltage in retention | at least 600 mV | 903 mV | fs |
| ret_cells_*, ret_reads_*: cells changed, read errors in two reads of opposite words | 0, 0 | 0, 0 | all five |
| retention_hold_margin: hold noise margin at the retention level | at least 200 mV | 333 mV | fs |
| retention_hold_mismatch: the same, 30 mismatch samples | sigma/mean at most 0.13 | 0.075 | fs |
| ret_cell_share: one cell's leakage with the ground at 0.4 V over its normal | at most 25 % | 13.3 % | ff |

The scheme was chosen by one cell's leakage by path at ff (bench ret_paths): with the array ground
raised to 0.4 V a cell leaks 13 % of its normal 53 pA (the access device above its 0 node falls from
13.4 to 0.28 pA); a lowered array supply of 1.0 V leaves 55 %, or 40 % with the bitlines parked at
it, and the periphery stays in either. The entry takes 0.87 ms at ff and 2.48 ms at fs; at fs the
retention current is 81 % of standby (the junctions of the nodes held high are the cells' floor
there). Entry costs 0.04 to 0.07 pJ and exit 2.5 to 3.6 pJ (the model bench's block runs): at ff
retention pays for itself after about 0.15 ms.

The model (`rtl/cavsel_model.sv`) and its bench, at each corner (the CI run): worst read error 0.19 to
1.83 %, worst write 0.12 to 4.42 %, cheapest read 1.36 to 2.04 %, standby against the settled macro
0.01 to 4.0 %, bitline development 5.0 to 17.4 % (sf; row at most 25 %). Run as delivered, with no
parameter file (its built-in parameters are the model bench's tt parameters), the model at tt is
0.19 % from the transistors' worst read and 0.65 % from their worst write (rows model_defaults and
model_defaults_write, the CI run of f837a88). Every planted fault is
caught: fault_circuit (3 read errors), fault_circuit_model (the wordline driver's pull-up at minimum
length: periphery leakage 1527 nA at ff against 1200), fault_logic (2288 failures), fault_retention
(the clamp's upper gate on VSS: the cell voltage falls to 301 mV at fs), fault_wiring (A0 and A1
swapped in the macro's composition: 24 bits wrong in the wiring check), and the cell's and the
array's layout faults (LVS: the cell's wordline contact; the array's mirrored rows' wordline labels).

The drawn blocks, from the same run (`signoff/cavsel_bitcell.toml`, `signoff/cavsel_colslice.toml`,
`signoff/cavsel_array.toml`, each SIGNOFF PASS: zero errors in the kit's KLayout deck and in Magic's
full rules, LVS match):

| block | size | own rows (extracted) |
|---|---|---|
| cavsel_bitcell | 3.00 x 3.65 um pitch (10.95 um2; with its n-well's overhang the sign-off's 13.29 um2); six ports, the pull-downs' sources on a 0.5 um met2 array-ground line at the column's centre, the p-tap on VSS; taps and implants to its edges, so that it tiles | read current into a precharged line, its segment's seven other cells as load: 84.2 uA at worst (fs 85 C; 97.0 at ss, 144.4 at tt; row at least 20 uA) |
| cavsel_colslice | 12.00 x 40.47 um (485.6 um2; was 59.7 um tall), four cell columns | SAE to Q reading a cell through the slice: 1.175 ns at worst (ss; row at most 1.5); systematic offset on its own drawn cells: 0.66 mV at worst (ff; row at most 6); local line's restore 4.48 ns at worst (sf; at most 8.33); coupling G to GB 0.26 fF (row at most 1.65, was 3.31), DL to DLB 0.77 fF (at most 1.05, was 2.09), SAE to XP and XN within 3.3 % (at most 10 %, was 59 %) |
| cavsel_array | 50.68 x 100.07 um (5071 um2): 16 x 16 cells in two segments (rows mirrored), the gap for the four slices between them, the straps (VDD and VSS down the right side, the array ground along both outer edges and down the right side) | through four extracted slices at ss: the review's checkerboard, Q right, 1542 mV between the data lines at SAE; rows of one value (the pattern that stresses unmirrored columns), Q right, development to 120 mV 0.327 ns (row at most 1.5) |
| cavsel_core (the abutment check) | the array with the four slices in its gap: 50.68 x 100.07 um (5071 um2; the core was about 5,700 um2 before the diet) | DRC clean in both decks and LVS matched as one block |

![bitcell](doc/img/cavsel_bitcell.png) ![column slice](doc/img/cavsel_colslice.png) ![array](doc/img/cavsel_array.png) ![core](doc/img/cavsel_core.png)

(The pictures are made by `make pictures`, layout/pictures.py, from the GDS the build writes.)

The project's own rows (the review table, `doc/design_review.rst`, gives each with its finding), all
met in the same run but the four diet rows: row decoder at five corners (0 wrong wordlines, 16
addresses; wordline rise 0.957 ns at ss against the 1 ns budget, its enable from the WLE pin through
the input buffer and the interlock), wordline at rest, clock stop inside C1 at fs, reset in each
access phase at tt and fs, static write margin at sf on the drawn cell (590.6 mV through the
minimum-width switch and mux, a 6.53 kOhm path; sigma/mean 0.088 over 30 samples, held to 0.13),
read noise margin at fs (sigma/mean 0.050, held to 0.13), the wiring check (0 of 48 bits), the
pattern's eight words after every access (0 wrong), per-um off currents at tt and ff, the sense
amplifier alone on its real lines, its high input after SAE at ss and ff (lowest 1147.0 mV, DR-15),
the lines' settling at ss, the model's rows and the energy budget's lines. The crossings beyond the
corners (`make crossings`, outside CI, not run again in this landing) are in `doc/crossings.md`; the
design failures met, with cause and fix, in `doc/failures.md`.

## Sign-off

`signoff` is a tool this project needs: it is the project's sign-off, installed on the machine, and
is not part of this repository. `signoff run signoff/cavsel.toml` runs every bench at the corners of
the specification and holds each figure to its limit; `signoff/cavsel_bitcell.toml`,
`signoff/cavsel_colslice.toml` and `signoff/cavsel_array.toml` check the drawn blocks (DRC, LVS,
extraction) and their own rows; the last also checks the core, the array with the four slices in its
gap, as the abutment of the drawn blocks. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that
failed stands in `signoff/pending`.

## Two commands on a fresh machine

    make sim     # the main job: the pattern bench (macro + controller, 32 accesses) at tt
    make test    # the tests (pytest: measurement known answers, generated inputs, controller bench)

`make netlist` netlists the xschem leaf cells into `build/xschem/` (the kit's xschemrc; it makes
`$HOME/.xschem` first), `make rtl` compiles the controller and bench host for ngspice's d_cosim,
`make layout` runs the layout scripts into `build/gds/`, `make pictures` redraws the layout
pictures, `make walltime` times one access bench at tt, `make crossings` runs each block's shortest
bench at the crossings, `make signoff` runs the macro's sign-off. `make logic` and `make flow` run
the controller's logic bench and its stock flow; `make model-params` runs the model bench at every
corner and keeps its parameters, from which `make datasheet` draws the model's curves (it needs
matplotlib, `pip install matplotlib`); `make dr14` and `make sweeps` check the model against the
transistors outside CI (`doc/sweeps/`). `.ci/run` installs what the project
uses, builds from source, runs `make test`, then `signoff run` on each configuration in `signoff/`,
and prints the pending list.

## Layout of the repository

| path | what |
|---|---|
| `xschem/cavsel_*.sch` | leaf cells, one block a file, the reason for each size beside the device (the retention switch `cavsel_retsw`, the clamp `cavsel_retclamp`) |
| `layout/cavsel_{bitcell,colslice,sense,array,core}.tcl` | the drawn blocks, one Magic script each (the sense block is a subcell of the slice; the array places the cell, the core places the array and four slices); `layout/pictures.py` |
| `spice/cavsel_{array,core,rowdec,colslice,macro}.spice` | compositions; the array's, the core's and the slice's are their LVS schematics, the macro takes the array and the slice from the sign-off (extracted) |
| `rtl/cavsel_ctrl.sv` | the access controller (synthesisable SystemVerilog) |
| `rtl/cavsel_model.sv` | the macro's real-number model (SystemVerilog, pin-compatible with the macro) |
| `benches/model.py`, `benches/model/` | the model bench: block runs (the composition `core.spice`), the whole macro's read and write, the model in Icarus |
| `benches/logic.sh`, `benches/rtl/tb_logic.sv` | the controller's logic bench around the model |
| `flow/` | the controller through the stock OpenROAD flow (`config.mk`, `constraint.sdc`, `run.sh`), its timing and the DR-2 gate-level test |
| `benches/*.sp`, `benches/*.py` | plain ngspice decks and their Python posts; `benches/crossings.sh` |
| `benches/retention.py`, `benches/ret/`, `benches/ret_entry.sp`, `benches/ret_post.py` | the retention benches: cold corners held from the settled level (a replica's DC continuation, then the macro), hot corners with the entry simulated; their post |
| `benches/hold_margin.sp`, `benches/ret_paths.sp` | the hold margin at the retention level (with the level found by DC continuation), one cell's leakage by path under three ways of retention |
| `benches/lib/`, `benches/rtl/` | bench-side wrappers: the controller in d_cosim through kit buffers |
| `meas/` | measurement package: energy from supply current, crossings, data checks |
| `tests/` | pytest tests; `tests/cases/` test inputs written here (some generated, as they say); `tests/faults/` faults planted in copies by the sign-off |
| `signoff/cavsel.toml` | the macro's sign-off configuration (kind models), including the locked limits |
| `signoff/cavsel_bitcell.toml`, `signoff/cavsel_colslice.toml`, `signoff/cavsel_array.toml` | the drawn blocks (kind analog): the cell, the slice (with its coupling bench), the array and the core (with the aggressor reads) |
| `doc/` | the datasheet, the review table, the failures, the crossings, the model's results and sweeps (`doc/sweeps/`), the pictures and the scripts that make them (`datasheet.py`, `sweeps.py`) |

## Run notes

From the CI run of f837a88 on this 8-core machine (`.ci/run` on a fresh clone with an empty HOME, 5
runs at once, nothing else running on the machine): passed in 4830 s (80.5 min); `.ci/run`'s user
time was 362.9 CPU-minutes, and the run folders' spans (as counted below) sum to 370.2 CPU-minutes,
against 190.4 for the same work in the aedd3a6 run. This landing adds one Icarus run of the model
(about a second) to each model bench run; everything else is the same work. The machine is slower:
`make walltime` (the access bench at tt, one thread, alone on the machine) took 274.4 s here, where
the same bench took 142 s in a scratch run of the aedd3a6 session (below), a factor of 1.93, and the
large benches grew by about that factor (pattern 67.3 to 123.6 CPU-minutes, model 20.5 to 39.7,
segment 19.5 to 33.2, rowdec 12.4 to 26.4, access 13.7 to 23.9). Divided by that factor the sign-off
is about 192 CPU-minutes of the aedd3a6 machine. On a machine this slow the budget of 200 is
exceeded as counted, and two cores would need about 185 minutes for the sign-off, beyond CI's 120:
the pattern bench (123.6 CPU-minutes here) is where to cut first.

From the CI run of aedd3a6 on the 8-core machine of its session (`.ci/run` on a fresh clone with an
empty HOME, 5 runs at once, nothing else running on the machine): passed in 2464 s (41.1 min).
CPU-minutes per bench, from its run folders' times (each run's first file to its last; the faults'
runs under `faults/*`), against the last landing's run of 6e517d5:

| bench | runs | CPU-min | longest run, min | last landing (6e517d5) |
|---|---|---|---|---|
| pattern | 5 | 67.3 | 14.4 | 68.1 |
| model (the macro's run on the array extracted as a whole) | 5 | 20.5 | 4.5 | 18.0 |
| segment | 5 | 19.5 | 6.7 | 22.7 |
| access (the lines' settling figure added) | 5 | 13.7 | 3.2 | 13.8 |
| rowdec | 5 | 12.4 | 2.9 | 12.1 |
| reset_phase | 2 | 11.8 | 6.0 | 10.6 |
| retention (tt, ss, sf) | 3 | 6.4 | 2.4 | 6.5 |
| ret_entry (ff, fs, 8 ms holds) | 2 | 4.5 | 2.3 | 4.5 |
| average | 1 | 3.8 | 3.8 | 3.4 |
| fault_wiring (the average bench at tt) | 1 | 3.6 | 3.6 | 3.3 |
| fault_circuit_model (the model bench at ff) | 1 | 3.6 | 3.6 | 3.2 |
| sa_offset | 100 | 3.4 | 0.04 | 3.3 |
| standby | 2 | 3.0 | 1.6 | 2.4 |
| bitline | 1 | 2.9 | 2.9 | 2.8 |
| write_margin | 31 | 2.7 | 0.2 | 2.8 |
| clockstop | 1 | 2.6 | 2.6 | 2.6 |
| flow (one thread) | 1 | 1.6 | 1.6 | 1.3 |
| hold_margin | 35 | 1.4 | 0.05 | 1.3 |
| cell_margin, sa_delay, leak_um, logic, ret_paths, fault_circuit, fault_logic, fault_retention | 50 | 1.0 | 0.3 | 1.4 |
| signoff/cavsel_colslice.toml (its offset bench on drawn cells, the new coupling bench), signoff/cavsel_bitcell.toml | 19 | 3.7 | 0.7 | 3.8 |
| signoff/cavsel_array.toml (new: the two aggressor reads at ss, the array's layout fault) | 3 | 0.9 | 0.4 | |

Sum: 190.4 CPU-minutes against the budget of 200 (187.7 in the last landing). The array extracted as
a whole costs the macro benches nothing measurable (the access bench at tt took 142 s against 156 s
with the cells extracted one by one, scratch runs; the pattern bench 13.3 against 13.6 minutes): the
flat extraction has the same devices and nodes, and its coupling capacitors add little to the
matrix. The new configuration and the model bench's longer macro run add about 3.4 CPU-minutes,
and the segment bench runs 3.2 minutes shorter on the lighter periphery. The margin is about 10
CPU-minutes; the next change that adds a bench must take time off first (the pattern bench holds 67
of it). On two cores, two runs at once, expect about 96 minutes of sign-off plus 2 of build and
tests, within 120.

- The signoff/cavsel_array.toml configuration took 29 s of wall time (DRC in both decks, extraction
  and LVS of the array, the cell, the slice and the core, the two aggressor reads, the fault); the
  cell's 5 s, the slice's 49 s.
- The model bench, per corner: block runs, rest runs at three temperatures, retention runs, the
  whole macro's five accesses and 200 us of clock stop, the model in Icarus: 4.5 minutes at most.
- The retention entry bench holds 8 ms at ff and fs with steps up to 20 us while nothing switches
  (the array ground moved less than 0.001 mV over the last 1.6 ms at both).
- Sweeps outside CI (`make dr14`, `make sweeps`): `doc/sweeps/`, from the parameters of the CI run
  of ec80ebe, before the energy diet (not run again in this landing). The datasheet's model curves
  are drawn from the parameters of this landing's model bench (`make model-params`, then `make
  datasheet`, 2026-12-25, on aedd3a6).
