# CAVSEL: 64 x 4 SRAM periphery with bitline segmentation (SKY130)

CAVSEL is the read/write periphery and 6T array of a 64-word by 4-bit SRAM for the always-on domain
of a power-management chip (trim and event log), on SKY130 nfet_01v8 and pfet_01v8 only, from 1.62
to 1.98 V and -40 to 85 C. Its headline figure is at most 6 pJ per 4-bit read at every corner. The
technique is bitline segmentation: the 16 x 16 array is split into two 8-row segments whose local
bitlines reach short global bitlines through transmission-gate segment switches; only the selected
segment is released from precharge, and only the selected column's switch closes. The 6T cell and
the column slice are drawn (Magic Tcl, one script a cell under `layout/`) and every macro bench
simulates them as extracted. A retention mode (pin RET) holds the data at a quarter of the standby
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

From the CI run of this landing (`.ci/run` on a fresh clone with an empty HOME, 2026-12-25, commit
6e517d5; `signoff run` on `signoff/cavsel.toml`: SIGNOFF OPEN, 76 of 79 rows met, the three open rows
in `signoff/pending`; `signoff/cavsel_bitcell.toml` and `signoff/cavsel_colslice.toml`: SIGNOFF PASS;
the five faults of the macro's configuration and the cell's layout fault caught). "Extracted" means the
macro with the drawn bitcell (all 256) and the drawn column slice (all four) extracted from their
layouts (capacitance only), the row decoder, control and retention leaves from their schematics
(signoff's table says "on the schematic" for every row of this kind-models configuration). Worst over
the corners the row names (tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 85 C; sf 1.62 V -40 C; fs 1.62 V
85 C). Energies are the **worst access**: every address bit changes from the access before, CE rises
and falls inside the window (C0 to 5 ns after CE's fall), every Q bit or every cell changes; the
last landing's figures were the cheapest access (the same word back to back). The datasheet,
`doc/datasheet.md`, gives every figure corner by corner.

| row (the specification's) | limit | worst | where | source | status |
|---|---|---|---|---|---|
| function_typical: pattern errors at tt | 0 bits | 0 | tt | extracted | met |
| function: pattern errors | 0 bits | 0 | all five | extracted | met |
| function_accesses | at least 32 | 32 | all five | extracted | met |
| no_flips: cells that ever left their start value | 0 cells | 0 | all five | extracted | met |
| bitline_develop | at most 1.5 ns | 0.390 ns | ss | extracted | met |
| sense_delay: SAE to Q, worst read | at most 5 ns | 1.751 ns | ss | extracted | met |
| sa_offset: one sigma, 100 samples, on its real input lines | at most 12 mV | 6.82 mV | tt | schematic (as the specification sets it) | met |
| read_energy, worst read | at most 6 pJ | 4.752 pJ | ff (2.917 to 3.781 elsewhere; cheapest read 1.887 to 3.110) | extracted | met |
| write_energy, worst write | at most 8 pJ | 3.978 pJ | ff (2.434 to 3.104 elsewhere) | extracted | met |
| standby (gmin 1e-15) | at most 300 nA | 1.49 nA | tt | extracted | met |
| average_power | at most 70 uW | 28.07 uW | tt | extracted | met |
| standby_fast (stretch, gmin 1e-15) | at most 5000 nA | 16.5 nA | ff | extracted | met |
| segment_saving (stretch), one settled read | at most 75 % | 49.98 % | fs (49.2 to 49.5 elsewhere) | extracted | met |
| model_agreement: model worst read against the transistors | at most 15 % | 2.01 % | ss (0.25 to 1.41 elsewhere) | model against extracted | met |
| logic_bench, logic_checks, logic_reset | 0, at least 32, 0 | 0 failures, 142,853 checks, 0 unknown | Icarus | RTL and model | met |
| flow_violations | 0 | 0 | stock flow, sky130hd | routed | met |
| flow_slack_slow, flow_slack_fast (5 % derate) | at least 0 ns | 0.190 ns, 0.080 ns (hold) | ss_n40C_1v60, ff_n40C_1v95 | routed, SPEF | met |
| flow_derate | at least 5 % | 5 % (read back from the timer) | | | met |

The project's retention rows, all met in the same run (extracted; at ff and fs the entry into
retention is simulated over an 8 ms hold, at tt, ss and sf the hold starts from the settled level
that a DC continuation of a replica finds, since the rail reaches it only over seconds to minutes
there):

| row (the project's) | limit | figure | where |
|---|---|---|---|
| ret_current_ff: settled retention current over the same run's standby | at most 35 % | 23.0 % (3.62 against 15.7 nA) | ff |
| ret_current_tt | at most 100 % | 4.1 % (0.0515 against 1.24 nA) | tt |
| switch_drop: the array ground in the worst write | at most 10 mV | 4.19 mV | ss (10.8 mV at ff, no row) |
| wake: RET's fall to the array ground within 10 mV of rest | at most 50 ns | 1.76 ns | ss |
| ret_cell_voltage_*, retention_cell_voltage: the cells' voltage in retention | at least 600 mV | 903 mV | fs |
| ret_cells_*, ret_reads_*: cells changed, read errors in two reads of opposite words | 0, 0 | 0, 0 | all five |
| retention_hold_margin: hold noise margin at the retention level | at least 200 mV | 333 mV | fs |
| retention_hold_mismatch: the same, 30 mismatch samples | sigma/mean at most 0.13 | 0.075 | fs |
| ret_cell_share: one cell's leakage with the ground at 0.4 V over its normal | at most 25 % | 13.3 % | ff |

The scheme was chosen by one cell's leakage by path at ff (bench ret_paths): with the array ground
raised to 0.4 V a cell leaks 13 % of its normal 53 pA (the access device above its 0 node falls from
13.4 to 0.28 pA); a lowered array supply of 1.0 V leaves 55 %, or 40 % with the bitlines parked at
it, and the periphery's 2.2 nA (14 % of standby at ff) stays in either. The entry takes 0.88 ms at ff
and 2.52 ms at fs; at fs the retention current is 79 % of standby (the junctions of the nodes held
high are the cells' floor there). Entry costs 0.04 to 0.07 pJ and exit 2.5 to 3.6 pJ (the model
bench's block runs): at ff retention pays for itself after about 0.15 ms.

Open in `signoff/pending` (three rows of the project, none of the specification): the energy
budget's lines for the row decoder (0.637 pJ at ff against 0.583), the sense and control terms
(2.62 against 1.98) and the dynamic read (4.73 against 3.96). They were met on the read of one word
back to back; the worst access moves the address buffers, predecode lines, column selects, segment
enables and switch lines (0.24 pJ for the address bits, 0.89 pJ for CE's rise and fall at ff). The
periphery's energy diet, which sizes the line drivers and buffer chains for the 25 ns phases, is
their fix.

The model (`rtl/cavsel_model.sv`) and its bench, at each corner (the CI run): worst read error 0.25 to
2.01 %, worst write 0.23 to 3.57 %, cheapest read 0.28 to 1.40 %, standby against the settled macro
0.11 to 6.34 %, bitline development 0.44 to 7.93 % (ff). The model now carries the address, data and
CE terms of each access and the retention current against temperature; its retention current is
within 3 % of the retention benches at tt and ff. Every planted fault is caught: fault_circuit
(3 read errors), fault_circuit_model (the wordline driver's pull-up at minimum length: periphery
leakage 1527 nA at ff against 1200), fault_logic (2288 failures), fault_retention (the clamp's
upper gate on VSS: the cells lose their state at fs, cell voltage 301 mV), fault_wiring (A0 and A1
swapped in the macro's composition: 24 bits wrong in the wiring check, every one found in a cell
check) and the cell configuration's layout fault.

The drawn cells, from the same run (`signoff/cavsel_bitcell.toml`, `signoff/cavsel_colslice.toml`,
both SIGNOFF PASS: zero errors in the kit's KLayout deck and in Magic's full rules, LVS match):

| cell | size | own rows (extracted) |
|---|---|---|
| cavsel_bitcell | 3.00 x 3.65 um pitch (10.95 um2; the drawn box with its implant and well overhang is the sign-off's 12.85 um2); six ports, the pull-downs' sources on a 0.5 um met2 array-ground line at the column's centre, the p-tap on VSS | read current into a precharged line, its segment's seven other cells as load: 84.2 uA at worst (fs 85 C; 97.0 at ss -40 C, 144.4 at tt; row at least 20 uA) |
| cavsel_colslice | 12.00 x 59.7 um (731 um2), four cell columns | SAE to Q reading a cell through the slice: 1.031 ns at worst (ss; row at most 1.5); systematic offset of the drawn sense amplifier, the slice reading its own drawn cells, no mismatch: 3.18 mV at worst (sf; row at most 6) |

A tile of the cell is not clean in the kit's deck (nsdm.1 at the column boundaries, DR-16, as the
failure log now says); implants and taps to the cell's edges come with the drawn array. The column
pitch is 3.0 um rather than the 2.57 um the cell's core needs: the slice's sense block needs 12 um.

![bitcell](doc/img/cavsel_bitcell.png) ![column slice](doc/img/cavsel_colslice.png)

(The pictures are made by `make pictures`, layout/pictures.py, from the GDS the build writes.)

The project's own rows (the review table, `doc/design_review.rst`, gives each with its finding), all
met in the same run: row decoder at five corners (0 wrong wordlines, 16 addresses; wordline rise
0.951 ns at ss against the 1 ns budget, its enable now from the WLE pin through the input buffer and
the interlock, whose series pull-up was widened for it), wordline at rest, clock stop inside C1 at
fs, reset in each access phase at tt and fs, static write margin at sf on the drawn cell (652.3 mV;
sigma/mean 0.085 over 30 samples, now held to 0.13), read noise margin at fs (sigma/mean 0.050, held
to 0.13), the wiring check (0 of 48 bits), the pattern's eight words after every access (0 wrong),
per-um off currents at tt and ff, the sense amplifier alone on its real lines, its high input after
SAE at ss and ff (lowest 1162.8 mV, DR-15), the model's rows and the energy budget's lines other than
the three open ones. The crossings beyond the corners (`make crossings`, outside CI, not run again in
this landing) are in `doc/crossings.md`; the design failures met, with cause and fix, in
`doc/failures.md`.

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
| `xschem/cavsel_*.sch` | leaf cells, one block a file, the reason for each size beside the device (the retention switch `cavsel_retsw`, the clamp `cavsel_retclamp`) |
| `layout/cavsel_{bitcell,colslice,sense}.tcl` | the drawn cells, one Magic script each (the sense block is a subcell of the slice); `layout/pictures.py` |
| `spice/cavsel_{array,rowdec,colslice,macro}.spice` | compositions; the slice's is its LVS schematic, the macro takes the slice from the sign-off |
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
| `signoff/cavsel_bitcell.toml`, `signoff/cavsel_colslice.toml` | the drawn cells (kind analog) |
| `doc/` | the datasheet, the review table, the failures, the crossings, the model's results and sweeps (`doc/sweeps/`), the pictures and the scripts that make them (`datasheet.py`, `sweeps.py`) |

## Run notes

From the CI run of 6e517d5 on this 8-core machine (`.ci/run` on a fresh clone with an empty HOME, 5
runs at once, nothing else running on the machine): passed in 2412 s (40.2 min). CPU-minutes per
bench, from its run folders' times (each run's first file to its last; the faults' runs under
`faults/*`), against the last landing's run of bf11ae4 (whose totals, over three runs, were 175.7,
178.9 and 194.6):

| bench | runs | CPU-min | longest run, min | last landing (bf11ae4) |
|---|---|---|---|---|
| pattern | 5 | 68.1 | 14.1 | 74.2 |
| segment (one settled read a macro, was two reads) | 5 | 22.7 | 6.6 | 30.3 |
| model (five accesses, address and CE terms, retention runs) | 5 | 18.0 | 4.2 | 15.2 |
| access (five accesses, was three) | 5 | 13.8 | 3.1 | 8.8 |
| rowdec (enable through the interlock) | 5 | 12.1 | 2.7 | 9.3 |
| reset_phase | 2 | 10.6 | 5.4 | 10.6 |
| retention (new; tt, ss, sf) | 3 | 6.5 | 2.4 | |
| ret_entry (new; ff, fs, 8 ms holds) | 2 | 4.5 | 2.4 | |
| average (the wiring check folded in) | 1 | 3.4 | 3.4 | 3.7 |
| fault_wiring (the average bench at tt) | 1 | 3.3 | 3.3 | |
| fault_circuit_model (the model bench at ff) | 1 | 3.2 | 3.2 | 2.6 |
| sa_offset (on its real lines) | 100 | 3.3 | 0.04 | 3.6 |
| write_margin | 31 | 2.8 | 0.3 | 4.2 |
| bitline | 1 | 2.8 | 2.8 | 2.8 |
| clockstop | 1 | 2.6 | 2.6 | 2.4 |
| standby | 2 | 2.4 | 1.3 | 2.7 |
| hold_margin (new) | 35 | 1.3 | 0.05 | |
| flow (one thread) | 1 | 1.3 | 1.3 | 1.9 |
| cell_margin, sa_delay, leak_um, logic, ret_paths, fault_circuit, fault_logic, fault_retention | 50 | 1.4 | 0.2 | 0.9 |
| signoff/cavsel_colslice.toml (its offset bench on drawn cells), signoff/cavsel_bitcell.toml | 13 | 3.8 | 0.7 | 2.6 |

Sum: 187.7 CPU-minutes against the budget of 200. What paid for the new work: the segment bench reads
once from settled lines (-7.6), and the bench host's bridges show the macro at rest to the operating
point (an operating point at vdd/2 on every pin took gmin stepping: the segment bench's operating
point at tt fell from 4.1 to 2.9 minutes); the new retention, hold-margin and wiring runs and the
longer access and model runs added the rest. Two earlier runs of this landing's decks, before the
array ground's strap load was added, took 195.6 (ec80ebe, 2535 s) and 191.6 CPU-minutes (d7bc27d,
2469 s): the margin is 4 to 12 CPU-minutes, and the next change that adds a bench must take time off
first (the pattern bench holds 68 of it). On two cores, two runs at once, expect about 95 minutes of
sign-off plus 2 of build and tests, within 120.

- Those two earlier runs gave the same figures as this one but for the entry times (0.87 and 2.47 ms
  at ff and fs) and changes under 1 % elsewhere; the strap load (32 fF on the array ground) moved the
  entry by 2 %.
- The model bench, per corner at tt: block runs (with the address, data and CE events) about 64 s,
  rest runs at three temperatures 12 s, retention runs under 1 s, the whole macro's five accesses
  and 200 us of clock stop about 140 s, the model in Icarus under a second.
- The retention entry bench holds 8 ms at ff and fs with steps up to 20 us while nothing switches
  (the array ground moved less than 0.001 mV over the last 1.6 ms at both).
- The flow: synthesis to routed GDS, the KLayout DRC, timing at two corners and the DR-2 gate-level
  runs at two corners on one thread in 1.3 minutes.
- Sweeps outside CI (`make dr14`, `make sweeps`, 2026-12-25, on the model parameters of the CI run of
  ec80ebe; the strap load moved none of them by more than 1 %): `doc/sweeps/`. The datasheet's model
  curves are drawn from this run's parameters.
