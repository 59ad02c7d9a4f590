# CAVSEL: 64 x 4 SRAM periphery with bitline segmentation (SKY130)

CAVSEL is the read/write periphery and 6T array of a 64-word by 4-bit SRAM for the always-on domain
of a power-management chip (trim and event log), on SKY130 nfet_01v8 and pfet_01v8 only, from 1.62
to 1.98 V and -40 to 85 C. Its headline figure is at most 6 pJ per 4-bit read at every corner. The
technique is bitline segmentation: the 16 x 16 array is split into two 8-row segments whose local
bitlines reach short global bitlines through transmission-gate segment switches; only the selected
segment is released from precharge, and only the selected column's switch closes. The 6T cell and
the column slice are drawn (Magic Tcl, one script a cell under `layout/`) and every macro bench
simulates them as extracted.

```
            A[5:0] D[3:0] CE PCH WLE SAE WE                    Q[3:0]
                 |                                               ^
   +-------------+---- control: input buffers, column and segment x column decode (CE-gated),
   |             |     precharge control per segment, precharge-off interlock (far end of PCB),
   |             |     SAE buffer
 row decoder   +------------------------------------------------+
 2x NAND 2:4   | segment 1: rows 8..15, 16 columns of 6T cells   |  local BL/BLB
 predecoders   +------------------------------------------------+
 16 NOR2 + 2   | 4 column slices, one per data bit:              |
 inverters     |  precharge x4 + segment switches x4 (segment 1) |
               |  global BL x4 -> 4:1 TG mux -> DL/DLB           |
               |  StrongARM SA -> output latch -> Q; write driver |
               |  segment switches x4 + precharge x4 (segment 0) |
               +------------------------------------------------+
               | segment 0: rows 0..7, 16 columns of 6T cells    |
               +------------------------------------------------+
```

## Results

From the CI run of this landing (`.ci/run` on a fresh clone with an empty HOME, 2026-12-24, commit
bf11ae4; `signoff run` on `signoff/cavsel.toml`, `signoff/cavsel_bitcell.toml` and
`signoff/cavsel_colslice.toml`: SIGNOFF PASS on all three, the pending list empty). "Extracted"
means the macro with the drawn bitcell (all 256) and the drawn column slice (all four) extracted
from their layouts (capacitance only), the row decoder and control leaves from their schematics
(signoff's table says "on the schematic" for every row of this kind-models configuration). Worst over
the corners the row names (tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 85 C; sf 1.62 V -40 C; fs 1.62 V
85 C); the last landing's figure in brackets where this landing moved it. The datasheet,
`doc/datasheet.md`, gives the figures corner by corner.

| row (the specification's) | limit | worst | where | source | status |
|---|---|---|---|---|---|
| function_typical: pattern errors at tt | 0 bits | 0 | tt | extracted | met |
| function: pattern errors | 0 bits | 0 | all five | extracted | met |
| function_accesses | at least 32 | 32 | all five | extracted | met |
| no_flips: cells that ever left their start value | 0 cells | 0 | all five | extracted | met |
| bitline_develop | at most 1.5 ns | 0.400 ns | ss | extracted | met |
| sense_delay: SAE to Q | at most 5 ns | 1.777 ns | ss | extracted | met |
| sa_offset: one sigma, 100 samples | at most 12 mV | 8.42 mV | tt | schematic (as the specification sets it) | met |
| read_energy | at most 6 pJ | 3.543 pJ | ff (2.170 to 2.818 elsewhere) | extracted | met |
| write_energy | at most 8 pJ | 2.652 pJ (2.973) | ff | extracted | met |
| standby | at most 300 nA | 4.49 nA | tt | extracted | met |
| average_power | at most 70 uW | 27.62 uW (28.56) | tt | extracted | met |
| standby_fast (stretch) | at most 5000 nA | 19.88 nA | ff | extracted | met |
| segment_saving (stretch) | at most 75 % | 49.36 % | ss (48.53 to 49.20 elsewhere) | extracted | met |
| model_agreement: model read energy against the transistors | at most 15 % | 2.69 % | ss (1.34 to 2.40 elsewhere) | model against extracted | met |
| logic_bench, logic_checks, logic_reset | 0, at least 32, 0 | 0 failures, 93650 checks, 0 unknown | Icarus | RTL and model | met |
| flow_violations | 0 | 0 | stock flow, sky130hd | routed | met |
| flow_slack_slow, flow_slack_fast (5 % derate) | at least 0 ns | 0.125 ns, 0.058 ns (hold) | ss_n40C_1v60, ff_n40C_1v95 | routed, SPEF | met |
| flow_derate | at least 5 % | 5 % (read back from the timer) | | | met |

The write energy fell from 2.97 to 2.65 pJ at ff because the interlock's write-enable pull-up was
widened: the model bench found the write driver fighting the cell through a slow enable edge
(`doc/failures.md`); the average power fell with it. The other transistor figures moved by less than
1 % from the last landing (read energy at ff 3.538 to 3.543 pJ, at tt 2.811 to 2.818 pJ; bitline
development at ss 0.402 to 0.400 ns).

The model (`rtl/cavsel_model.sv`) and its bench, at each corner (the CI run; the datasheet has the
table): read error 1.34 to 2.69 %, write error 0.09 to 2.23 %, standby error 0.11 to 2.75 % against the
settled macro, bitline development 1.6 to 10.7 % (ff, the equation's weakest point; from the CI run
of 4bce3c3, which corrected the bench's cell current at half wordline: 0.06 to 22.2 % before). Every term of the
equation is within its line of the plan's budget table at ff, and the leakage within its tt and ff
budgets. The planted faults are all caught: fault_circuit, fault_circuit_model (the wordline
driver's pull-up at minimum length: periphery leakage 1528 nA at ff against 1200), fault_logic (SAE
half a cycle early: 2083 failures) and the layout fault of the cell's configuration.

The drawn cells, from the same run (`signoff/cavsel_bitcell.toml`, `signoff/cavsel_colslice.toml`,
both SIGNOFF PASS: zero errors in the kit's KLayout deck and in Magic's full rules, LVS match):

| cell | size | against the plan | own rows (extracted) |
|---|---|---|---|
| cavsel_bitcell | 3.00 x 3.65 um pitch (10.95 um2; the drawn box with its implant and well overhang is the sign-off's 12.85 um2); core 2.57 um wide, centred | plan 3 x 3.5 um (10.5 um2) | read current into a precharged line, its segment's seven other cells as load: 84.2 uA at worst (fs 85 C; 97.0 at ss -40 C, 144.4 at tt; row at least 20 uA) |
| cavsel_colslice | 12.00 x 59.7 um (731 um2), four cell columns | | SAE to Q reading a cell through the slice: 1.052 ns at worst (row at most 1.5); systematic offset of the drawn sense amplifier, no mismatch: 2.71 mV at worst (row at most 6) |

The cell carries its own taps (a p-tap strip under VSS and an n-tap strip under VDD, shared with the
mirrored neighbour row, about 0.27 um of each edge); rows mirror about their horizontal edges and
columns repeat unmirrored (a 2 x 2 tiling with a third mirrored row is clean in both decks). The column
pitch is 3.0 um rather than the 2.57 um the cell's core needs: the slice's sense block (the input pair
as common-centroid fingers D A A B B B B A A D, the latch pair B A A B with dummies) needs 12 um.

![bitcell](doc/img/cavsel_bitcell.png) ![column slice](doc/img/cavsel_colslice.png)

(The pictures are made by `make pictures`, layout/pictures.py, from the GDS the build writes.)

The project's own rows (the review table, `doc/design_review.rst`, gives each with its finding), all
met in the same run: row decoder at five corners (0 wrong wordlines, 16 addresses, wordline rise
0.910 ns at ss against the plan's 1 ns), wordline at rest, clock stop inside C1 at fs, reset in each
access phase at tt and fs, static write margin at sf on the drawn cell (653.7 mV; 30 mismatch samples,
sigma/mean 0.085), read noise margin at fs with 30 samples (sigma/mean 0.050), per-um off currents at tt
and ff, the sense amplifier alone, and the sense amplifier's high input after SAE at ss and ff
(lowest 1133 mV, DR-15). The crossings beyond the corners (`make crossings`, outside CI) are in
`doc/crossings.md`; the design failures met, with cause and fix, in `doc/failures.md`.

## Sign-off

`signoff` is a tool this project needs: it is the project's sign-off, installed on the machine, and
is not part of this repository. `signoff run signoff/cavsel.toml` runs every bench at the corners of
the specification and holds each figure to its limit; `signoff/cavsel_bitcell.toml` and
`signoff/cavsel_colslice.toml` check the drawn cells (DRC, LVS, extraction) and their own rows. Its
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
| `xschem/cavsel_*.sch` | leaf cells, one block a file, the reason for each size beside the device |
| `layout/cavsel_{bitcell,colslice,sense}.tcl` | the drawn cells, one Magic script each (the sense block is a subcell of the slice); `layout/pictures.py` |
| `spice/cavsel_{array,rowdec,colslice,macro}.spice` | compositions; the slice's is its LVS schematic, the macro takes the slice from the sign-off |
| `rtl/cavsel_ctrl.sv` | the access controller (synthesisable SystemVerilog) |
| `rtl/cavsel_model.sv` | the macro's real-number model (SystemVerilog, pin-compatible with the macro) |
| `benches/model.py`, `benches/model/` | the model bench: block runs (the composition `core.spice`), the whole macro's read and write, the model in Icarus |
| `benches/logic.sh`, `benches/rtl/tb_logic.sv` | the controller's logic bench around the model |
| `flow/` | the controller through the stock OpenROAD flow (`config.mk`, `constraint.sdc`, `run.sh`), its timing and the DR-2 gate-level test |
| `benches/*.sp`, `benches/*.py` | plain ngspice decks and their Python posts; `benches/crossings.sh` |
| `benches/lib/`, `benches/rtl/` | bench-side wrappers: the controller in d_cosim through kit buffers |
| `meas/` | measurement package: energy from supply current, crossings, data checks |
| `tests/` | pytest tests; `tests/cases/` test inputs written here (some generated, as they say); `tests/faults/` the planted faults |
| `signoff/cavsel.toml` | the macro's sign-off configuration (kind models), including the locked limits |
| `signoff/cavsel_bitcell.toml`, `signoff/cavsel_colslice.toml` | the drawn cells (kind analog) |
| `doc/` | the datasheet, the review table, the failures, the crossings, the model's results and sweeps (`doc/sweeps/`), the pictures and the scripts that make them (`datasheet.py`, `sweeps.py`) |

## Run notes

From the CI run of bf11ae4 on this 8-core machine (`.ci/run` on a fresh clone with an empty HOME, 5
runs at once): passed in 2257 s (37.6 min). CPU-minutes per bench, from its run folders' times (each
run's first file to its last; the faults' runs under `faults/*/run`), against the last landing's
run of 199e58c:

| bench | runs | CPU-min | longest run, min | last landing |
|---|---|---|---|---|
| pattern | 5 | 74.2 | 15.6 | 61.7 |
| segment | 5 | 30.3 | 9.5 | 24.3 |
| model (new) | 5 | 15.2 | 3.8 | |
| reset_phase | 2 | 10.6 | 5.4 | 10.3 |
| rowdec | 5 | 9.3 | 2.5 | 9.9 |
| access | 5 | 8.8 | 2.3 | 7.8 |
| write_margin | 31 | 4.2 | 0.5 | 5.4 |
| average | 1 | 3.7 | 3.7 | 3.3 |
| sa_offset | 100 | 3.6 | 0.1 | 3.5 |
| bitline | 1 | 2.8 | 2.8 | 2.2 |
| standby | 2 | 2.7 | 1.4 | 2.5 |
| fault_circuit_model (the model bench at ff) | 1 | 2.6 | 2.6 | |
| clockstop | 1 | 2.4 | 2.4 | 2.0 |
| flow (new; one thread) | 1 | 1.9 | 1.9 | |
| cell_margin, sa_delay, leak_um, logic, fault_circuit, fault_logic | 44 | 0.9 | 0.1 | 1.0 |
| signoff/cavsel_colslice.toml, signoff/cavsel_bitcell.toml | 13 | 2.6 | 0.4 | 3.1 |

Sum: 175.7 CPU-minutes against the budget of 200 (the last landing's 137.2 on the same decks now
reads 156.0: this run shared the machine with other work at its start, as the last landing's second
run did at 166.3). The model bench adds 15.2, its fault 2.6, the flow 1.9 and the logic bench and its
fault under 0.1. On two cores, two runs at once, expect about 88 minutes of sign-off plus 2 of build
and tests, within 120; the margin is thinner than before (the 20% swing seen between two runs of the
same decks would take it to 105 minutes).

- A second CI run, on fa5a8a7 (this text's first version, the datasheet and its scripts, comments
  in the model), passed in 2310 s with 178.9 CPU-minutes and gave the same figures to the digit.
- A third, on 4bce3c3 (the model bench's cell current at half wordline corrected), passed in 2502 s
  with 194.6 CPU-minutes: every figure the same except the model's bitline development (1.6 to
  10.7 % from the transistors, was 0.06 to 22.2 %). Every bench took 5 to 15 % longer than in the
  first run (pattern 79.9 against 74.2); three model-bench runs of mine shared the machine during
  its first minutes. That is 5.4 CPU-minutes under the budget of 200: the next change that adds a
  bench must take time off first (the pattern and segment benches hold 115 of it). The commit
  after it changes only the docs.
- The model bench, per corner at tt: block runs 51 s (two slices with their cells, three slices as
  the control lines' load, the row decoder and control), rest runs at three temperatures 18 s, the
  whole macro's read, write and 20 us of clock stop 100 s (a 500 ns step cap; the access energies
  moved by 0.04% against a 1 ns cap), the model in Icarus under a second.
- The flow: synthesis to routed GDS, the KLayout DRC, timing at two corners and the DR-2 gate-level
  runs at two corners on one thread in 1.9 minutes.
- Sweeps outside CI (`make dr14`, `make sweeps`): `doc/sweeps/`.
