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
014dc5d; `signoff run signoff/cavsel.toml -j 5`: SIGNOFF OPEN, with only the model, logic and flow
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
| standby_fast (stretch) | at most 5000 nA | 19.88 nA (19.46) | ff | extracted | met |
| segment_saving (stretch) | at most 75 % | 49.37 % (48.13) | ss (48.52 to 49.19 elsewhere) | extracted | met |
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

From the two CI runs of this landing, on this 8-core machine (`.ci/run` on fresh clones with an
empty HOME, 5 runs at once): a12cca4 (2427 s, passed) and 014dc5d (2454 s, passed; the same figures
but the row decoder's rise time, which its two-run bench moved from 0.9114 to 0.9098 ns at ss).
CPU-minutes per bench of the second, from its run folders' times (each run's first file to its last):

| bench | runs | CPU-min | longest run, min |
|---|---|---|---|
| pattern | 5 | 81.8 | 17.3 |
| segment | 5 | 56.6 | 16.8 |
| reset_phase | 2 | 12.1 | 6.4 |
| rowdec | 5 | 11.0 | 3.1 |
| access | 5 | 9.6 | 2.5 |
| clockstop | 1 | 6.8 | 6.8 |
| standby | 2 | 6.6 | 3.4 |
| average | 1 | 3.8 | 3.8 |
| write_margin | 31 | 3.7 | 0.4 |
| bitline | 1 | 3.1 | 3.1 |
| sa_offset | 100 | 3.0 | 0.0 |
| cell_margin, sa_delay, leak_um | 37 | 0.7 | 0.0 |
| signoff/cavsel_colslice.toml, signoff/cavsel_bitcell.toml | 8 | 2.2 | 0.5 |

Sum: 200.8 CPU-minutes (198.6 for the macro's configuration), at the budget of 200; the first run
summed 196.5 with the row decoder at 17.2. The pattern bench alone moved from 69.4 to 81.8 between the
two runs on the same decks, so the figure varies by some 10% with what else the machine runs; the
sign-off is at its budget and the next landing must take more off (the segment bench's second read,
the pattern bench). `.ci/run`'s wall time was 2427 and 2454 s (40 and 41 min; aim 30, limit 120). On
two cores, two runs at once, expect about 200 / 2 = 100 minutes of sign-off plus 2 of build and
tests: within 120, with little room.

- One access at tt, run once by hand (`make walltime`, no longer in CI): 106.8 s wall for 480 ns
  simulated, 22.3 s per 100 ns access (the drawn slice extracted, a 1 ns step cap).
- Budget check against the plan (Budgets), extracted: read energy 2.81 pJ at tt and 3.54 pJ at ff
  against the plan's 4.5 pJ (6 pJ limit); standby 4.49 nA at tt and 19.9 nA at ff against 100 nA and
  2.5 uA; bitline development 0.402 ns at ss against 0.9 ns (1.5 ns limit); wordline rise 0.910 ns at
  ss against 1 ns.
- Not yet built, and listed in `signoff/pending`: the real-number model and its bench, the logic
  bench around the model, the controller's stock flow, and the model's and the logic's planted
  faults.
