# CAVSEL: 64 x 4 SRAM periphery with bitline segmentation (SKY130)

CAVSEL is the read/write periphery and 6T array of a 64-word by 4-bit SRAM for the always-on domain
of a power-management chip (trim and event log), on SKY130 nfet_01v8 and pfet_01v8 only, from 1.62
to 1.98 V and -40 to 85 C. Its headline figure is at most 6 pJ per 4-bit read at every corner. The
technique is bitline segmentation: the 16 x 16 array is split into two 8-row segments whose local
bitlines reach short global bitlines through transmission-gate segment switches; only the selected
segment is released from precharge, and only the selected column's switch closes.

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

From the CI run of this landing (`.ci/run` on a fresh clone with an empty HOME, 2026-12-24,
`signoff run signoff/cavsel.toml -j 5`: SIGNOFF OPEN). Every figure is from the schematic. Worst over
the corners the row names (tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 85 C; sf 1.62 V -40 C; fs
1.62 V 85 C).

| row (the specification's) | limit | worst | where | status |
|---|---|---|---|---|
| function_typical: pattern errors at tt | 0 bits | 0 | tt | met (schematic) |
| function: pattern errors | 0 bits | 0 | all five | met (schematic) |
| function_accesses | at least 32 | 32 | all five | met (schematic) |
| no_flips: cells that ever left their start value | 0 cells | 0 | all five | met (schematic) |
| bitline_develop | at most 1.5 ns | 0.243 ns | ss | met (schematic) |
| sense_delay: SAE to Q | at most 5 ns | 1.168 ns | ss (0.588 ff) | met (schematic) |
| sa_offset: one sigma, 100 samples | at most 12 mV | 8.42 mV | tt | met (schematic) |
| read_energy | at most 6 pJ | 2.700 pJ | ff (1.602 to 2.107 elsewhere) | met (schematic) |
| write_energy | at most 8 pJ | 2.065 pJ | ff | met (schematic) |
| standby | at most 300 nA | 3.43 nA | tt | met (schematic) |
| average_power | at most 70 uW | 20.58 uW | tt | met (schematic) |
| standby_fast (stretch) | at most 5000 nA | 19.46 nA | ff | met (schematic) |
| segment_saving (stretch) | at most 75 % | 48.13 % | ss (46.85 to 47.89 elsewhere) | met (schematic) |
| model_agreement, logic_bench, logic_checks, logic_reset | | | | not built (signoff/pending) |
| flow_violations, flow_slack_slow, flow_slack_fast, flow_derate | | | | not built (signoff/pending) |

The project's own rows (the review table gives each with its finding): row decoder states at all
five corners (0 wrong wordlines, 16 addresses, wordline rise 0.82 ns at ss), wordline at rest
(4.3e-6 mV at ff), clock stop inside C1 at fs (0 cells changed, 0.53 uA while stopped), reset in
each access phase at tt and fs (0 cells changed, 8 resets), static write margin at sf (661 mV; with
30 mismatch samples sigma/mean 0.086), read noise margin at fs with 30 samples (sigma/mean 0.054),
per-um off currents at tt and ff, SA and output latch alone (0.87 ns at ss): all met on the schematic.

Every figure above is from the schematic (xschem leaf cells composed in SPICE, with junction areas
and estimated wire loads); nothing is drawn or extracted yet, so no figure is from an extracted
layout, and the specification's rows that ask for extraction stay open (`signoff/pending`).

## Sign-off

`signoff` is a tool this project needs: it is the project's sign-off, installed on the machine, and
is not part of this repository. `signoff run signoff/cavsel.toml` runs every bench at the corners of
the specification and holds each figure to its limit. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`.

## Two commands on a fresh machine

    make sim     # the main job: the pattern bench (macro + controller, 32 accesses) at tt
    make test    # the tests (pytest: measurement known answers, generated inputs, controller bench)

`make netlist` netlists the xschem leaf cells into `build/xschem/` (the kit's xschemrc; it makes
`$HOME/.xschem` first), `make rtl` compiles the controller and bench host for ngspice's d_cosim,
`make walltime` times one access bench at tt (DR-8), `make signoff` runs the whole sign-off. `.ci/run` installs what the project uses, builds from source,
runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints the pending list.

## Layout of the repository

| path | what |
|---|---|
| `xschem/cavsel_*.sch` | leaf cells, one block a file, the reason for each size beside the device |
| `spice/cavsel_{array,rowdec,colslice,macro}.spice` | compositions, with `cw_*` wire loads and the lengths they estimate |
| `rtl/cavsel_ctrl.sv` | the access controller (synthesisable SystemVerilog) |
| `benches/*.sp`, `benches/*.py` | plain ngspice decks and their Python posts |
| `benches/lib/`, `benches/rtl/` | bench-side wrappers: the controller in d_cosim through kit buffers |
| `meas/` | measurement package: energy from supply current, crossings, data checks |
| `tests/` | pytest tests; `tests/cases/` test inputs written here (some generated, as they say) |
| `signoff/cavsel.toml` | the sign-off configuration (kind models); includes the locked limits |
| `docs/design-review.md`, `docs/failures.md` | the review table (the plan's review and a second review); design failures with cause and fix |
| `doc/design_review.rst` | the second review's cases that held for the plan, in brief |

## Run notes

From the CI runs of this landing, on this 8-core machine: `.ci/run` on fresh clones with an empty
HOME, of commit 1a44c3a and again of a8f1462 (which changed only this README and the wording of a
pending row). Both ended SIGNOFF OPEN with the same figures to the last digit; the times differ:

- One access at tt (DR-8): `make walltime` ran the access bench (reset, then three 100 ns accesses,
  480 ns simulated, one ngspice thread) in 162.0 s and 194.8 s wall: 33.8 and 40.6 s per 100 ns access.
- `signoff run signoff/cavsel.toml -j 5` took 2582 s and 2673 s; the whole of `.ci/run` took 2751 s
  and 2877 s (46 and 48 min; aim 30 min, limit 120). By the run folders' file times in the first run,
  the longest benches were pattern (5 runs, 64 CPU-min, 14.1 min the longest run) and segment (5 runs,
  53 CPU-min, 17.5 min the longest with five runs sharing the machine); the 30 write-margin mismatch
  samples took 31 CPU-min.
- Budget check against the plan (Budgets), schematic: read energy 2.11 pJ at tt and 2.70 pJ at ff
  against the plan's 4.5 pJ (6 pJ limit); standby 3.43 nA at tt and 19.5 nA at ff against 100 nA and
  2.5 uA; bitline development 0.243 ns at ss against 0.9 ns (1.5 ns limit).
- Not yet built, and listed in `signoff/pending`: the real-number model and its bench, the logic
  bench around the model, the controller's stock flow, the drawn slice and bitcell, and the four
  planted faults.
