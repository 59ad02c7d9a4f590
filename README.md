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

RESULTS_TABLE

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

RUN_NOTES
