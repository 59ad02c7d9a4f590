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
199e58c; `signoff run signoff/cavsel.toml -j 5`: SIGNOFF OPEN, with only the model, logic and flow
rows open; `signoff/cavsel_bitcell.toml` and `signoff/cavsel_colslice.toml`: SIGNOFF PASS). "Extracted"
means the macro with the drawn bitcell (all 256) and the drawn column slice (all four) extracted
from their layouts (capacitance only), the row decoder and control leaves from their schematics.
Worst over the corners the row names (tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 85 C; sf 1.62 V
-40 C; fs 1.62 V 85 C); the last landing's schematic figure in brackets.

| row (the specification's) | limit | worst | where | source | status |
|---|---|---|---|---|---|
| function_typical: pattern errors at tt | 0 bits | 0 | tt | extracted | met |
| function: pattern errors | 0 bits | 0 | all five | extracted | met |
| function_accesses | at least 32 | 32 | all five | extracted | met |
| no_flips: cells that ever left their start value | 0 cells | 0 | all five | extracted | met |
| bitline_develop | at most 1.5 ns | 0.402 ns (0.243) | ss | extracted | met |
| sense_delay: SAE to Q | at most 5 ns | 1.777 ns (1.168) | ss | extracted | met |
| sa_offset: one sigma, 100 samples | at most 12 mV | 8.42 mV (8.42) | tt | schematic (as the specification sets it) | met |
| read_energy | at most 6 pJ | 3.538 pJ (2.700) | ff (2.164 to 2.811 elsewhere) | extracted | met |
| write_energy | at most 8 pJ | 2.973 pJ (2.065) | ff | extracted | met |
| standby | at most 300 nA | 4.49 nA (3.43) | tt | extracted | met |
| average_power | at most 70 uW | 28.56 uW (20.58) | tt | extracted | met |
| standby_fast (stretch) | at most 5000 nA | 19.87 nA (19.46) | ff | extracted | met |
| segment_saving (stretch) | at most 75 % | 49.37 % (48.13) | ss (48.53 to 49.19 elsewhere) | extracted | met |
| model_agreement, logic_bench, logic_checks, logic_reset | | | | | not built (signoff/pending) |
| flow_violations, flow_slack_slow, flow_slack_fast, flow_derate | | | | | not built (signoff/pending) |

Read energy at tt is 2.811 pJ extracted against 2.11 pJ on the last landing's schematic, and at ff
3.538 pJ against 2.70: the drawn slice carries 211 fF of wiring (data lines 10.4 fF each against the
2.25 fF estimate, global lines 8 to 10 fF against 3 fF), which the schematic's estimates missed.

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
bench at the crossings, `make signoff` runs the macro's sign-off. `.ci/run` installs what the project
uses, builds from source, runs `make test`, then `signoff run` on each configuration in `signoff/`,
and prints the pending list.

## Layout of the repository

| path | what |
|---|---|
| `xschem/cavsel_*.sch` | leaf cells, one block a file, the reason for each size beside the device |
| `layout/cavsel_{bitcell,colslice,sense}.tcl` | the drawn cells, one Magic script each (the sense block is a subcell of the slice); `layout/pictures.py` |
| `spice/cavsel_{array,rowdec,colslice,macro}.spice` | compositions; the slice's is its LVS schematic, the macro takes the slice from the sign-off |
| `rtl/cavsel_ctrl.sv` | the access controller (synthesisable SystemVerilog) |
| `benches/*.sp`, `benches/*.py` | plain ngspice decks and their Python posts; `benches/crossings.sh` |
| `benches/lib/`, `benches/rtl/` | bench-side wrappers: the controller in d_cosim through kit buffers |
| `meas/` | measurement package: energy from supply current, crossings, data checks |
| `tests/` | pytest tests; `tests/cases/` test inputs written here (some generated, as they say); `tests/faults/` the planted faults |
| `signoff/cavsel.toml` | the macro's sign-off configuration (kind models), including the locked limits |
| `signoff/cavsel_bitcell.toml`, `signoff/cavsel_colslice.toml` | the drawn cells (kind analog) |
| `doc/` | the review table, the failures, the crossings, the layout pictures |

## Run notes

From the CI runs of this landing on this 8-core machine (`.ci/run` on fresh clones with an empty
HOME, 5 runs at once). The last, on 199e58c, passed in 1674 s (28 min). CPU-minutes per bench, from
its run folders' times (each run's first file to its last), against the previous landing's second
run (014dc5d):

| bench | runs | CPU-min | longest run, min | previous landing |
|---|---|---|---|---|
| pattern | 5 | 61.7 | 13.1 | 81.8 |
| segment | 5 | 24.3 | 6.4 | 56.6 |
| reset_phase | 2 | 10.3 | 5.4 | 12.1 |
| rowdec | 5 | 9.9 | 2.7 | 11.0 |
| access | 5 | 7.8 | 2.0 | 9.6 |
| write_margin | 31 | 5.4 | 0.7 | 3.7 |
| sa_offset | 100 | 3.5 | 0.1 | 3.0 |
| average | 1 | 3.3 | 3.3 | 3.8 |
| standby | 2 | 2.5 | 1.3 | 6.6 |
| bitline | 1 | 2.2 | 2.2 | 3.1 |
| clockstop | 1 | 2.0 | 2.0 | 6.8 |
| cell_margin, sa_delay, leak_um | 37 | 1.0 | 0.0 | 0.7 |
| signoff/cavsel_colslice.toml, signoff/cavsel_bitcell.toml | 8 | 3.1 | 0.5 | 2.2 |

Sum: 137.2 CPU-minutes (134.1 for the macro's configuration), against the budget of 200 and the
previous landing's 200.8. A second run of the same decks, on bb1b20a (which adds only this text and
the review table's), passed in 2053 s with 166.3 CPU-minutes (pattern 70.4, segment 37.6, the
figures equal to the digit): the same work takes some 20% longer when the machine is busier. On two
cores, two runs at once, expect about 137 / 2 to 166 / 2, so 69 to 83 minutes of sign-off plus 2 of
build and tests, within 120. What took the time off, each checked against the old
setting on the same corner (all other figures of the CI run equal to the previous landing's to the
printed digit):

- Every macro bench starts its cells from `.ic` on q alone (`tests/cases/cells_ic.spice`, written by
  `benches/pattern_def.py`; the row decoder bench likewise). ngspice clears the matrix row of each
  `.ic` node against every node at each operating-point iteration, so the operating point cost time
  in proportion to held nodes times circuit size: about 1.6 s an iteration for the segment bench's
  two macros, with several hundred iterations where the operating point needs gmin stepping (ff, sf
  and fs). The cell sets qb itself; the segment ratio at sf, the pattern at sf, the access figures
  at ff and the row decoder at sf were unchanged.
- The segment bench holds reset for one clock cycle instead of two and ends 3 ns after the second
  read's window (316 instead of 370 ns); its post fails if the window is not wholly simulated. Ratio
  48.84% at tt and 49.37% at ss, as before.
- The pattern bench ends at 3375 ns, 12 ns after the program's end (was 3450).
- The standby bench's clock source stops after its 18th pulse, in which the clock enable falls,
  so the hold is quiet and takes a 25 ns step cap: 4.4927 against 4.4898 nA at tt (0.06%).
- The clock-stop bench takes a 50 ns step cap (was 5 ns): every figure within 0.01% at fs.
- The row decoder's enable-low run takes a 2 ns step cap (was 0.5 ns): the same counts and rise
  time at ss; 0.2 ns on the enable-high run moved the rise time 2.7%, so that run keeps 0.1 ns.
- Tried and not kept: one read instead of two in the segment bench (from the operating point the
  global and data lines sit near half supply, and the first read's ratio is 54.50% at tt against the
  second's 48.84%; with those lines set by `.ic`, tried in the previous landing's work, 49.33%, 1.0%
  off); a relative tolerance of 2e-3 on the pattern bench (15% fewer
  iterations, but a looser simulation); an earlier end of the reset bench (its last read's output is
  sampled after the program's FIN).
- An intermediate CI run on d7ff6a6 (everything above but the `.ic` change) passed in 2387 s with
  192.3 CPU-minutes: the segment bench was still 56.7, its operating point the cost.

- One access at tt, run once by hand (`make walltime`, no longer in CI): 106.8 s wall for 480 ns
  simulated, 22.3 s per 100 ns access (the drawn slice extracted, a 1 ns step cap).
- Budget check against the plan (Budgets), extracted: read energy 2.81 pJ at tt and 3.54 pJ at ff
  against the plan's 4.5 pJ (6 pJ limit); standby 4.49 nA at tt and 19.9 nA at ff against 100 nA and
  2.5 uA; bitline development 0.402 ns at ss against 0.9 ns (1.5 ns limit); wordline rise 0.910 ns at
  ss against 1 ns.
- Not yet built, and listed in `signoff/pending`: the real-number model and its bench, the logic
  bench around the model, the controller's stock flow, and the model's and the logic's planted
  faults.
