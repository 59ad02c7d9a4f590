# CAVSEL datasheet: 64 x 4 SRAM macro for the always-on domain (SKY130)

Preliminary. Every figure names the run that made it and says what it was simulated on:
**extracted** (the macro with its drawn 6T cells and column slices extracted from their layouts,
capacitance only; the row decoder and control from their schematics), **schematic** (a leaf from its
schematic alone), or **model** (the real-number model `rtl/cavsel_model.sv` alone). "The CI run" is
`.ci/run` of commit bf11ae4 on a fresh clone with an empty HOME (2026-12-24, SIGNOFF PASS on all three
configurations); a later run of 4bce3c3 gave the same figures but the model's bitline development,
whose figures below are that run's.

## 1. Design

CAVSEL is the read/write periphery and the 6T array of a 64-word by 4-bit static RAM, for the trim
values and event log of a power-management chip's always-on domain. It runs from 1.62 to 1.98 V and
from -40 to 85 C, on the kit's nfet_01v8 and pfet_01v8 only. Its headline figure is at most 6 pJ for a
4-bit read at every corner, reached by bitline segmentation:

- The 16-row by 16-column array is split into two segments of 8 rows. Their local bitlines reach
  short global bitlines through transmission-gate segment switches.
- Only the selected segment is released from precharge. Only the selected column's switch and mux
  input close, so 16 local lines, 4 global lines and 4 data lines swing in a read, not 32 full
  columns.

```
            A[5:0] D[3:0] CE PCH WLE SAE WE                    Q[3:0]
                 |                                               ^
   +-------------+---- control: input buffers, column and segment x column decode (CE-gated),
   |             |     precharge control per segment, precharge-off interlock, SAE buffer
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

The blocks are:
- **Row decoder:** two static NAND 2:4 predecoders and 16 NOR-and-two-inverter wordline drivers.
  Predecoder A is enabled by the interlocked wordline enable and B by CE.
- **Column slice, drawn once and used four times:** precharge and equalise, segment switches, a 4:1
  transmission-gate mux, a StrongARM sense amplifier with a NAND output latch, and a tri-state write
  driver.
- **Control:** input buffers, select decoding, the precharge line drivers, and the precharge-off
  interlock, which gates the wordline and write enables by the far end of the selected precharge line.
- **Access controller** (`rtl/cavsel_ctrl.sv`, sky130_fd_sc_hd): sequences the accesses from a 40 MHz
  clock. It is delivered with its flow and runs outside the macro.

Drawn cells (Magic, `layout/`): the 6T cell, 3.00 x 3.65 um, and the column slice, 12.00 x 59.7 um.
Both are DRC clean in the kit's KLayout deck and Magic's full rules, and LVS matched (the CI run).

![bitcell](img/cavsel_bitcell.png) ![column slice](img/cavsel_colslice.png)

## 2. Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | periphery and array supply, 1.62 to 1.98 V |
| VPC | supply | bitline precharge rail; tied to VDD in the product (a pin of its own so that bitline energy can be measured) |
| VSS | supply | ground |
| A[5:0] | in | word address: A[5:2] row (A[5] the segment), A[1:0] mux position; bit b of a word is column 4b + A[1:0] |
| D[3:0] | in | write data |
| CE | in | access enable: closes the selected segment x column switch and mux input |
| PCH | in | 1: precharge (at rest); 0: release the selected segment |
| WLE | in | wordline enable; acts only once the selected precharge line reads off |
| SAE | in | sense enable (reads) |
| WE | in | write enable; acts only once precharge is off; precharge returns only after it falls |
| Q[3:0] | out | read data, held by the output latch after SAE falls |

Every input should come from the direct output of a flop (the review's DR-2). The controller does
this, and its routed netlist shows no macro-input pulse shorter than half a cycle (section 5).

## 3. Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| VDD = VPC | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 85 C |
| access clock (controller) | | 40 MHz, one access in 4 cycles (100 ns) | |
| process corners signed off | tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 85 C; sf 1.62 V -40 C; fs 1.62 V 85 C | | |

## 4. Access sequence

The controller runs one access in four 25 ns cycles, C0 to C3. A, D, CE, SAE and WE change on rising
edges; PCH and WLE change on falling edges.

| edge | read | write |
|---|---|---|
| C0 rise | A, D registered, CE = 1 (PCH still 1): the selected switch and mux input close and precharge restores the local, global and data lines | same |
| C1 rise | | WE = 1 (acts only once precharge is off) |
| C1 fall | PCH = 0 and WLE = 1 together; the wordline rises once the far end of the selected precharge line reads off | same |
| C2 rise | SAE = 1 | |
| C2 fall | WLE = 0 | WLE = 0 |
| C3 rise | SAE = 0; Q is valid and the controller registers it | WE = 0 |
| C3 fall | PCH = 1: restore | same |
| next C0 | CE = 0 unless another access follows | same |

At rest: CE = 0, PCH = 1, WLE = SAE = WE = 0. The clock may stop only while the controller is not
busy. The macro also survives a clock stopped inside C1: no cell of the row changes after a 10 us
stop at fs 85 C (the CI run).

Timing, extracted (the CI run, worst corner):
- The wordline enable at half supply to the addressed wordline at half supply: 0.910 ns (ss).
- The wordline at half supply to 120 mV between the sense-amplifier inputs: 0.400 ns (ss; limit 1.5).
- SAE to Q: 1.777 ns (ss; limit 5).

## 5. Results at each corner

From the CI run, **extracted**. The figures were measured on the access bench: a read of address 21,
a write of its inverse, and a read back, with every Q bit changing. Energy counts VDD and VPC of the
macro only.

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| read energy (pJ) | 2.820 | 2.257 | 3.543 | 2.170 | 2.395 | 6 |
| write energy (pJ) | 2.069 | 1.646 | 2.652 | 1.590 | 1.792 | 8 |

These two rows come from the model bench's own transistor read and write of the whole macro. They are
the same accesses at the same corners as the access bench, whose figures (the CI run: read 2.170 to
3.543 pJ, write 1.590 to 2.652 pJ) agree with them within 0.4 %.

Other figures, extracted, from the CI run:
- **Standby current**, clock stopped, data held, 1.6 to 2.0 us after the stop: 4.49 nA at tt (limit
  300 nA) and 19.9 nA at ff (stretch limit 5 uA).
- **Average power**, reads and writes alternating at 10 MHz, tt: 27.6 uW (limit 70).
- **Segment saving**, the bitline energy of a read as a share of the same macro's with its switches
  held on: 48.5 to 49.4 % (stretch limit 75).
- **Sense-amplifier offset**, one sigma of 100 mismatch samples, schematic: 8.42 mV (limit 12).
- **Function:** a checkerboard and its inverse on eight words over 32 accesses, at every corner: 0 errors
  and 0 flipped cells.

### The model against the transistors

The model bench (`benches/model.py`, the CI run) does the following at each corner:
1. It simulates the blocks, each on a supply of its own: one extracted column slice with its 64
   extracted cells and three more slices as the control lines' load, the row decoder, the control,
   lone cells, and a second slice for the half-selected columns.
2. It writes the model's parameters and runs the model with the controller in Icarus.
3. It compares the model with one transistor read and write of the whole macro.

| figure | tt | ss | ff | sf | fs | row |
|---|---|---|---|---|---|---|
| model read energy (pJ) | 2.752 | 2.196 | 3.496 | 2.128 | 2.349 | |
| read error (%) | 2.40 | 2.69 | 1.34 | 1.91 | 1.92 | model_agreement, at most 15 |
| model write energy (pJ) | 2.041 | 1.644 | 2.651 | 1.555 | 1.773 | |
| write error (%) | 1.38 | 0.09 | 0.39 | 2.23 | 1.03 | project's, at most 15 |
| bitline development, model / transistors (ns) | 0.237 / 0.219 | 0.401 / 0.408 | 0.153 / 0.138 | 0.295 / 0.311 | 0.325 / 0.317 | project's, error at most 25 % |
| leakage at rest, model / settled transistor standby (nA) | 3.55 / 3.53 | 2.79 / 2.87 | 19.17 / 19.19 | 2.77 / 2.85 | 5.99 / 5.98 | project's, error at most 25 % |

The bitline-development equation is the model's weakest part: 1.6 to 10.7 % (ff) from the
transistors; its attempts are recorded in `doc/failures.md`. These development figures are from the
CI run of 4bce3c3, which corrected the model bench's cell current at half wordline; every other
figure of the model is the same in both runs. The model's leakage is the settled standby, reached
some 10 us after the clock stops. The standby bench measures at 2 us, when the macro still draws about
1 nA more: 4.56 against 3.53 nA at tt.

Each term of a read at ff (pJ), against the plan's budget line plus its 10 % short-circuit allowance:

| term | ff | budget |
|---|---|---|
| 16 E_local | 0.672 | 0.726 |
| 4 E_sel | 0.513 | 0.682 |
| E_row | 0.294 | 0.583 |
| sense, latch and Q (half the bits toggling) plus E_ctl,read | 1.776 | 1.98 |
| 4 E_drive (write) | 0.365 | 0.44 |
| dynamic read | 3.492 | 3.96 |
| V I_leak T | 0.0038 | 0.50 |

Leakage at rest at tt and ff (nA):

| block | tt | ff | budget tt / ff |
|---|---|---|---|
| 256 cells | 2.74 | 16.1 | 30 / 1300 |
| periphery | 0.81 | 3.07 | 70 / 1200 |

### Controller

From the CI run:
- **Flow:** the stock OpenROAD flow (sky130hd) gives 0 routing, DRC, antenna and electrical violations.
- **Slack:** the worst setup and hold slack with a 5 % derate is 0.125 ns at the slow corner and
  0.058 ns at the fast corner (hold, the synchronised reset). The die is 52.5 um square.
- **DR-2:** in the routed netlist with the kit's cell and wire delays (SDF, both corners), 0 of 4358
  pulses on the macro inputs are shorter than half a cycle. Every macro input is driven by a flop
  through a buf_2.
- **Logic bench around the model:** 93650 checks, 0 failures, 0 outputs unknown after reset.

## 6. Energy against access rate, and leakage against temperature (model)

![energy against rate](img/model_energy_rate.png) ![leakage against temperature](img/model_leakage_temp.png)

Both plots are **model** results: `make datasheet` (`doc/datasheet.py`, points in `doc/model_curves.csv`),
with the model bench's parameters from the CI run at each corner.

- **Energy against rate:** reads of two words of inverse data, with idle cycles between them; the
  energy per read is the model's whole account over a period. The access energy dominates down to
  about 100 kHz. Below that, leakage over the idle time dominates: at 1 kHz a read costs 9.2 pJ at tt
  and 41 pJ at ff. The 6 pJ limit is the energy of one 100 ns access.
- **Known limit of the curve:** the model takes its terms from back-to-back accesses and misses the
  global and data lines' drift over an idle gap. On transistors at 1 MHz a read costs 3.54 pJ at tt,
  against 2.82 pJ back to back; the model gives 2.76 pJ at both, 22 % low (doc/sweeps/rate.md).
  Below 10 MHz the curve is low by up to that much until the leakage term takes over.
- **Leakage against temperature:** the model interpolates the logarithm of each block's leakage
  between its block runs at -40, 27 and 85 C (the review's DR-14).

DR-14 check (`make dr14`, doc/sweeps/leakage.md, 2026-12-24): the transistor standby bench at tt
against the model.

| temperature | transistors | model |
|---|---|---|
| -40 C | 4.25 nA | 3.36 nA (-21 %) |
| 27 C | 4.50 nA | 3.56 nA (-21 %) |
| 85 C | 6.54 nA | 6.47 nA (-1 %) |

The difference at -40 and 27 C is the same 0.9 nA of settling: the bench measures 2 us after the
stop, and the model gives the settled state. Against the settled macro the model is within 0.6 % at
tt (the model bench). Further sweeps on transistors are in `doc/sweeps/` (make sweeps).
