# CAVSEL datasheet: 64 x 4 SRAM macro for the always-on domain (SKY130)

Preliminary. Every figure names the run that made it and says what it was simulated on:
**extracted** (the macro with its drawn 16 x 16 array, extracted as a whole so that the coupling
between neighbouring columns is in, and its four drawn column slices, capacitance only; the row
decoder, control and retention switch and clamp from their schematics),
**schematic** (a leaf from its schematic alone), or **model** (the real-number model
`rtl/cavsel_model.sv` alone). "The CI run" is `.ci/run` of commit aedd3a6 on a fresh clone with an
empty HOME (2026-12-25): SIGNOFF PASS on the cell, slice and array configurations, SIGNOFF OPEN on
the macro's, whose four open rows (the energy diet's: the worst read and write 40 % below their
figures before the diet, at tt and ff) stand in `signoff/pending`. "Before the diet" is the CI run of
commit 6e517d5, the last landing's.

Energies are those of the **worst access** of its kind: an access whose address differs from the one
before in row, segment and mux position (every address bit), CE rising and falling inside its window,
every Q bit (read) or every cell and D bit (write) changing, the window from C0 to 5 ns after CE's
fall. The cheapest read, the same word back to back, is given beside it.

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

It holds its data at about a quarter of its standby current hot in a **retention mode** (pin RET,
section 7): the cells' pull-down sources sit on an array ground VSSA, which a footer switch ties to
VSS in normal operation and releases in retention, when the cells' own leakage raises it until a
two-diode clamp holds it.

```
            A[5:0] D[3:0] CE PCH WLE SAE WE RET              Q[3:0]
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
               | segment 0: rows 0..7, 16 columns of 6T cells    |  cells' sources on VSSA
               +------------------------------------------------+
   retention: RET -> footer (W 200, L 0.35) VSSA-VSS; clamp: two diode-connected NMOS VSSA-VSS
```

The blocks are:
- **Row decoder:** two static NAND 2:4 predecoders and 16 NOR-and-two-inverter wordline drivers.
  Predecoder A is enabled by the interlocked wordline enable and B by CE.
- **Column slice, drawn once and used four times:** precharge and equalise, segment switches, a 4:1
  transmission-gate mux, a StrongARM sense amplifier with a NAND output latch, and a tri-state write
  driver.
- **Control:** input buffers, select decoding, the precharge line drivers, and the precharge-off
  interlock, which gates the wordline and write enables by the far end of the selected precharge line.
- **Retention switch** (`xschem/cavsel_retsw.sch`): three inverters from RET and a footer NMOS W 200 um,
  L 0.35 um from VSSA to VSS. **Clamp** (`cavsel_retclamp.sch`): two diode-connected NMOS W 0.42, L 1 um
  in series from VSSA to VSS. The clamp is neither a feedback amplifier nor self-biased: a passive
  element with one operating point, off in normal operation.
- **Access controller** (`rtl/cavsel_ctrl.sv`, sky130_fd_sc_hd): sequences the accesses and the
  retention handshake from a 40 MHz clock. It is delivered with its flow and runs outside the macro.

Drawn blocks (Magic, `layout/`, one script each): the 6T cell, its pull-downs' sources on a 0.5 um
met2 line VSSA at the centre of the column, its p-tap on the VSS rail, its taps and implants to its
edges so that it tiles; the column slice; the array, 16 x 16 cells in two segments (rows mirrored)
with a gap for the slices between them and its straps (VDD and VSS down its right side, the array
ground along both outer edges and down the right side); and the core, the array with the four
slices in its gap. Each is DRC clean in the kit's KLayout deck and Magic's full rules, and LVS
matched (the CI run); the core is the check that the blocks abut clean.

| block | drawn size (um) | area (um2) |
|---|---|---|
| cell | 3.00 x 3.65 (its pitch) | 10.95 (13.29 with its n-well's overhang, the sign-off's figure) |
| column slice (four cell columns) | 12.00 x 40.47 (was 59.7 before the diet) | 485.6 (500.2 with the overhang) |
| array: 256 cells, straps, the gap for the slices | 50.68 x 100.07 | 5071 (the cells alone 2803) |
| core: the array with the four slices in its gap | 50.68 x 100.07 | 5071 (about 5,700 before the diet) |

The row decoder, the control block and the retention switch and clamp are not drawn yet; with them
the macro's area is later work.

![bitcell](img/cavsel_bitcell.png) ![column slice](img/cavsel_colslice.png) ![array](img/cavsel_array.png) ![core](img/cavsel_core.png)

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
| RET | in | retention, active high: opens the array-ground footer; raise it only at rest (CE = 0), access only 50 ns after it falls |
| Q[3:0] | out | read data, held by the output latch after SAE falls |

Every input should come from the direct output of a flop (the review's DR-2). The controller does
this, and its routed netlist shows no macro-input pulse shorter than half a cycle (section 6).

## 3. Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| VDD = VPC | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 85 C |
| access clock (controller) | | 40 MHz, one access in 4 cycles (100 ns) | |
| process corners signed off | tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 85 C; sf 1.62 V -40 C; fs 1.62 V 85 C | | |

## 4. Access sequence

The controller runs one access in four 25 ns cycles, C0 to C3. A, D, CE, SAE, WE and RET change on
rising edges; PCH and WLE change on falling edges.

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

At rest: CE = 0, PCH = 1, WLE = SAE = WE = RET = 0. The clock may stop whenever the controller is not
busy (no access in flight), in retention and in the wake too. The macro also survives a clock stopped
inside C1: no cell of the row changes after a 10 us stop at fs 85 C (the CI run).

Timing, extracted (the CI run, worst corner):
- The wordline enable (the interlock's output, driven from the WLE pin through the input buffer and
  the interlock) at half supply to the addressed wordline at half supply: 0.957 ns (ss; budget 1 ns).
  The WLE pin to the wordline: 2.74 ns (ss).
- The wordline at half supply to 120 mV between the sense-amplifier inputs: 0.460 ns (ss; limit 1.5).
- SAE to Q in the worst read: 2.591 ns (ss; limit 5).

## 5. Results at each corner

From the CI run, **extracted**. The access bench (`benches/access.sp`): write 42 with a, write 21 with
5 (the worst write), read 42 twice back to back (the second is the cheapest read), read 21 (the worst
read). Energy counts VDD and VPC of the macro only.

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| worst read energy (pJ) | 2.921 | 2.324 | 3.618 | 2.255 | 2.447 | 6 |
| worst write energy (pJ) | 2.447 | 1.943 | 3.065 | 1.873 | 2.061 | 8 |
| cheapest read energy (pJ) | 1.951 | 1.559 | 2.419 | 1.501 | 1.656 | |
| before the diet: worst read / worst write (pJ) | 3.781 / 3.104 | 3.012 / 2.502 | 4.752 / 3.978 | 2.917 / 2.434 | 3.192 / 2.612 | project's diet rows at tt and ff: 40 % below (open) |
| SAE to Q, worst read (ns) | 1.613 | 2.591 | 1.148 | 2.462 | 1.975 | 5 |
| sense amplifier's high input, lowest after SAE (mV) | | 1147.0 | 1343.9 | | | project's, at least 810 |
| array ground in the worst write / read (mV) | 7.2 / 8.8 | 3.7 / 4.9 | 10.3 / 12.3 | 3.7 / 5.1 | 7.3 / 8.0 | project's: write at ss, at most 10 |
| slowest 10 to 90 % edge of the lines the periphery drives and of the data lines (ns) | 1.538 | 2.659 | 1.040 | 2.664 | 1.600 | project's: at ss, at most 8.33 |

The energy diet took the worst read 22.7 % below its figure before the diet at tt and 23.9 % at ff,
the worst write 21.2 % and 23.0 %; the project's rows ask for 40 % and stand open (below, and the
failure log's note "Energy diet": three recorded attempts). The worst read costs 0.97 pJ more than
the cheapest at tt (1.20 at ff, 1.32 and 1.64 before the diet): the six address bits and CE's rise
and fall move the address buffers, predecode lines, column selects, segment enables and switch lines,
which a read of the same word back to back holds still. The array ground rises by the footer's drop
while the row's 16 cells discharge their lines: 3.7 mV at ss, where the row is set, and 10.3 mV
(write) and 12.3 mV (read) at ff, where the cells' currents are largest. The sense delay grew from
1.75 to 2.59 ns at ss with the smaller SAE buffer, latch and output stage, within the 5 ns limit.

Other figures, extracted, from the CI run:
- **Standby current**, clock stopped, data held, 1.6 to 2.0 us after the stop (gmin 1e-15): 0.97 nA
  at tt (limit 300 nA) and 15.8 nA at ff (stretch limit 5 uA). Settled (180 to 200 us after the
  stop, the model bench's transistor run): 0.486 nA at tt and 15.5 nA at ff; the difference at tt is
  the floating data and global lines settling after the last access.
- **Average power**, writes and reads alternating at 10 MHz, each of four words written and then
  read straight back (the address changes at every second access), tt: 22.2 uW (limit 70; 28.1
  before the diet).
- **Segment saving**, the bitline energy of one settled read as a share of the same macro's with its
  switches held on: 53.1 to 53.5 % (stretch limit 75; 49.2 to 50.0 before the diet, whose shorter
  global lines cost the reference, which swings all 16 of them, less than before).
- **Sense-amplifier offset**, one sigma of 100 mismatch samples, schematic, on its real input lines
  (the mux, global and local lines with the drawn slice's capacitance, cells' read stacks making the
  differential): 7.98 mV (limit 12; 6.82 before the diet, whose latch pair is half the area).
- **Function:** a checkerboard and its inverse on eight words over 32 accesses, at every corner: 0
  errors, 0 flipped cells, and every cell of the eight words holding what was last written after
  every access. The wiring check (words 56, 38 and 21 with data c, a and 5, which tell every pair of
  address and data bits apart; each written word's cells checked where its address places them): 0
  of 48 bits wrong at tt.
- **Cell margins:** static write margin at sf -40 C on the drawn cell 590.6 mV (the write path 6.53
  kOhm through the minimum-width switch and mux), sigma/mean 0.088 over 30 mismatch samples; read
  noise margin at fs 85 C, sigma/mean 0.050 over 30 samples (both rows at most 0.13, the mean 6 sigma
  above zero against the upper bound of sigma).
- **Wordline:** rise from the interlock's enable at half supply to the wordline at half supply
  0.957 ns at ss (project's row, at most 1 ns).

### The model against the transistors

The model bench (`benches/model.py`, the CI run) at each corner:
1. It simulates the blocks, each on a supply of its own: one extracted column slice with its 64
   extracted cells and three more slices as the control lines' load, the row decoder, the control,
   lone cells, a second slice for the half-selected columns, each address bit, the data and CE
   changing alone, and the retention switch and clamp with the array's cells.
2. It writes the model's parameters and runs the model with the controller in Icarus on the access
   bench's program.
3. It compares the model with the transistor run of the whole macro on the same program.
4. It runs the model again with no parameter file, on its built-in parameters (this bench's tt
   parameters), and compares it with the same transistor run; held at tt, where the model is
   0.19 % from the worst read and 0.65 % from the worst write (rows model_defaults and
   model_defaults_write, the CI run of f837a88).

| figure | tt | ss | ff | sf | fs | row |
|---|---|---|---|---|---|---|
| worst read, model / transistors (pJ) | 2.921 / 2.915 | 2.306 / 2.322 | 3.634 / 3.627 | 2.214 / 2.255 | 2.450 / 2.423 | |
| read error (%) | 0.19 | 0.71 | 0.20 | 1.83 | 1.15 | model_agreement, at most 15 |
| worst write, model / transistors (pJ) | 2.418 / 2.434 | 1.856 / 1.942 | 3.069 / 3.082 | 1.804 / 1.873 | 2.059 / 2.057 | |
| write error (%) | 0.65 | 4.42 | 0.40 | 3.69 | 0.12 | project's, at most 15 |
| cheapest read error (%) | 1.75 | 2.04 | 1.90 | 1.36 | 1.80 | project's, at most 15 |
| bitline development, model / transistors (ns) | 0.222 / 0.245 | 0.396 / 0.460 | 0.145 / 0.152 | 0.277 / 0.336 | 0.312 / 0.334 | project's, error at most 25 % |
| leakage at rest, model / settled transistors (nA) | 0.485 / 0.486 | 0.142 / 0.146 | 15.52 / 15.52 | 0.116 / 0.121 | 3.81 / 3.76 | project's, error at most 25 % |

The model's development error grew to 13.9 % at ss and 17.4 % at sf (7.9 % at most before the diet):
the smaller switch and mux devices add series resistance that the model's path delay t_path carries
from one block run, and the whole macro's lines now carry the whole array's column-to-column
coupling, which the block runs' lone cells do not.

The model's energy per access is

    E_read  = 16 E_local + 4 E_sel + E_row + sum E_sense + E_ctl,read  + E_pins + V I_leak T
    E_write = 16 E_local + 4 E_sel + E_row + 4 E_drive  + E_ctl,write + E_pins + V I_leak T
    E_pins  = sum_k n_A,k E_a,k + n_D E_d + r E_ce,rise + f E_ce,fall + b (select-line terms)

where n_A,k and n_D count the address and data bits that changed since the last access, r and f are
1 when CE rose before the access or fell after it, and b is 1 for an access back to back with the
last (its select lines move only where the mux position, segment or predecode changed).

Each term of the worst read (pJ, the model bench's block runs), before the diet (the CI run of
6e517d5) and after it (the CI run), against the energy budget's line plus its 10 % short-circuit
allowance (the budget rows are set at ff):

| term | tt before | tt after | ff before | ff after | budget (ff) | |
|---|---|---|---|---|---|---|
| 16 E_local | 0.595 | 0.525 | 0.714 | 0.626 | 0.726 | met |
| 4 E_sel | 0.418 | 0.308 | 0.518 | 0.358 | 0.682 | met |
| E_row (with the address bits and CE on the row decoder) | 0.498 | 0.444 | 0.637 | 0.566 | 0.583 | met (open before) |
| sense, latch and Q (half the bits toggling), E_ctl,read and CE's edges on the control | 2.056 | 1.477 | 2.624 | 1.874 | 1.98 | met (open before) |
| of which: CE's rise and fall on the control | 0.711 | 0.461 | 0.891 | 0.577 | | |
| of which: sense, latch and Q | 0.974 | 0.747 | 1.218 | 0.932 | | |
| 4 E_drive (write) | 0.275 | 0.245 | 0.356 | 0.370 | 0.44 | met |
| dynamic read | 3.758 | 2.921 | 4.733 | 3.631 | 3.96 | met (open before) |
| V I_leak T | 0.0001 | 0.0001 | 0.0031 | 0.0031 | 0.50 | met |

What the diet changed (the leaves' comments give each size's reason): the select, switch and
precharge line drivers, the SAE buffer and the input buffers sized for the 25 ns phases; the
predecoder's pull-ups at minimum width; in the slice the switch, mux and precharge devices at minimum
width, the sense amplifier's latch pair halved (its input pair kept at 2 um2 for the offset row),
the tail, the output latch and the write driver smaller; the slice redrawn 40.47 um tall with short,
spaced data lines; the slice-crossing lines' wire no longer counted twice in the macro. E_drive grew
at ff (0.356 to 0.370 pJ): the write driver is smaller and holds the line a little longer against
the cell. What is left is load (the failure log's note "Energy diet").

Leakage at rest at tt and ff (nA, settled, the model bench's block runs):

| block | tt | ff | budget tt / ff |
|---|---|---|---|
| 256 cells | 0.442 | 13.6 | 30 / 1300 |
| periphery | 0.044 | 1.96 | 70 / 1200 |

### Cells, slice and array alone

From the CI run, `signoff/cavsel_bitcell.toml`, `signoff/cavsel_colslice.toml` and
`signoff/cavsel_array.toml`, extracted:

| figure | tt | ss | ff | sf | fs | row |
|---|---|---|---|---|---|---|
| cell read current into a precharged line, seven cells as load (uA) | 144.4 | 97.0 | | | 84.2 | at least 20 |
| slice: SAE to Q reading its own cell (ns) | 0.755 | 1.175 | 0.579 | 1.065 | 0.992 | at most 1.5 |
| slice: systematic offset, the slice reading its own cells (mV) | 0.15 | 0.43 | 0.66 | 0.43 | 0.51 | at most 6 |
| slice: local line's restore after a read (ns) | 2.78 | 4.43 | 2.02 | 4.48 | 2.87 | at most 8.33 |
| array through four slices, checkerboard: Q errors, smallest DL - DLB at SAE (mV) | | 0, 1542 | | | | 0; at least 50 |
| array through four slices, rows of one value: Q errors, development to 120 mV (ns) | | 0, 0.327 | | | | 0; at most 1.5 |

The slice's wiring, from its extraction (the coupling bench, the same at every corner): G to GB 0.26
fF at worst over the four columns (3.31 before the redraw; row at most 1.65), DL to DLB 0.77 fF (2.09;
at most 1.05), SAE to XP and XN 0.362 and 0.350 fF (3.3 %; 0.52 and 0.22 before; at most 10 %), the
largest crossing control line 3.68 fF a slice (at most 3.70) and SAE 10.0 fF (at most 10.05).

## 6. Controller

From the CI run:
- **Flow:** the stock OpenROAD flow (sky130hd) gives 0 routing, DRC, antenna and electrical violations.
- **Slack:** the worst setup and hold slack with a 5 % derate is 0.190 ns at the slow corner and
  0.080 ns at the fast corner (hold).
- **DR-2:** in the routed netlist with the kit's cell and wire delays (SDF, both corners), 0 of 4442
  pulses on the macro inputs are shorter than half a cycle, over accesses and seven retentions a
  corner. Every macro input, RET included, is driven by a flop through buffers only.
- **Logic bench around the model:** 142,853 checks, 0 failures, 0 outputs unknown after reset, with
  the clock stopped in retention and in the wake and accesses requested during the wake.

Controller pins: clk, rst_n, req, wr, addr[5:0], wdata[3:0], ret_req -> rdata[3:0], done, busy, ret_ack,
ready; macro side A, D, CE, PCH, WLE, SAE, WE, RET <- Q.

## 7. Retention mode

**Scheme.** In retention the footer opens and the cells' leakage charges VSSA until the clamp's two
diode drops (and the footer's own leakage) hold it. Every access device above a 0 node then has
Vgs = -VSSA and every off pull-down a reverse body bias. The periphery stays on VDD with every
wordline low and the bitlines precharged. The scheme was chosen over a lowered array supply by one
cell's leakage by path (bench ret_paths, the CI run, ff 1.98 V 85 C, pA):

| path | normal | array ground at 0.4 V (chosen) | array supply at 1.0 V, bitlines at VDD | array supply at 1.0 V, bitlines parked at it |
|---|---|---|---|---|
| cell supply (off pull-down, off pull-up, junctions of the nodes held high) | 39.3 | 6.47 | 15.4 | 15.4 |
| bitline above the 0 node (access device) | 13.4 | 0.28 | 13.4 | 5.51 |
| one cell, all | 53.0 | 7.03 (13 %) | 29.1 (55 %) | 21.2 (40 %) |

A lowered supply leaves the access devices' leakage from the bitlines, and the periphery's 2.2 nA
(14 % of standby at ff) stays in either scheme, so only the raised ground reaches the 35 % target.

**Sequence.** The controller raises RET at an idle rising edge after `ret_req` rises (an access in
flight finishes first; at an idle edge with both `req` and `ret_req`, retention wins); `ret_ack`
follows RET; `ready` is low through retention. The clock may stop. `ret_req` falling: RET falls at
the next rising edge (e0), the wake counts edges, and the fourth after RET fell (e4) is the first that
can start an access (100 ns at 40 MHz, against the macro's 50 ns wake). A reset forces RET low at once.

**Figures** (the CI run, extracted). At ff and fs the entry is simulated (bench ret_entry: standby,
entry, 8 ms hold, wake and two reads); at tt, ss and sf the array ground reaches its level only over
seconds to minutes, so the hold starts from the settled level found by DC continuation of a replica
of the switch, clamp and 256 cells (bench retention).

| figure | tt | ss | ff | sf | fs | row |
|---|---|---|---|---|---|---|
| settled array ground in retention (mV) | 387 | 507 | 470 | 442 | 717 | |
| cells' voltage in retention, lowest (mV) | 1413 | 1113 | 1510 | 1178 | 903 | at least 600 |
| retention current, VDD and VPC, settled (nA) | 0.0583 | 0.0085 | 3.31 | 0.0087 | 2.78 | |
| standby current in the same run (nA) | 0.661 | 0.275 | 15.4 | 0.152 | 3.44 | |
| retention over standby (%) | 8.8 | 3.1 | 21.5 | 5.7 | 81.0 | ff at most 35, tt at most 100 |
| entry: RET rise to the array ground within 10 mV of its level (ms) | | | 0.87 | | 2.48 | |
| wake: RET fall to the array ground within 10 mV of its level at rest (ns) | 1.12 | 1.76 | 0.90 | 1.74 | 1.43 | ss at most 50 |
| cells changed, read errors in two reads of opposite words | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| hold noise margin at the retention level, no mismatch (mV) | 589 | 498 | 614 | 427 | 333 | at least 200 |

- The retention current at ff splits into 2.95 nA on VDD and 0.36 nA on VPC. At fs the cells' floor
  is the junction leakage of the nodes held high, which the raised ground does not reduce: 81 %.
- At tt, ss and sf the standby figure, 1.6 to 2.0 us after a clock stop that follows two reads,
  still holds the floating lines' settling; the retention figure is the settled one.
- **Hold margin with mismatch** at fs, the corner with the highest retention level and the lowest
  margin: sigma/mean 0.075 over 30 samples (row at most 0.13), bench hold_margin, which also finds the
  level by DC continuation.
- **Entry and exit energy** (model bench's block runs): entry 0.04 to 0.07 pJ, exit 2.5 to 3.6 pJ
  (the footer's gate and the array ground's charge). At ff retention saves 24 nW, so it pays for
  itself after about 0.15 ms; at tt (0.43 nA saved on the settled standby) after about 4 ms.
- **Model:** the retention current against temperature from the model bench's block runs at -40,
  27 and 85 C (section 8): 0.0667 nA at tt 27 C and 3.41 nA at ff 85 C against the transistors'
  0.0583 and 3.31 nA above (the retention benches).

## 8. Energy against access rate, and leakage against temperature (model)

![energy against rate](img/model_energy_rate.png) ![leakage against temperature](img/model_leakage_temp.png)

Both plots are **model** results: `make datasheet` (`doc/datasheet.py`, points in
`doc/model_curves.csv`), with the model bench's parameters at each corner from `make model-params` on
the commit of the CI run (aedd3a6, 2026-12-25; the same decks, the same parameters).

- **Energy against rate:** reads of two words of inverse data, with idle cycles between them, so that
  every access changes its address and CE rises and falls; the energy per read is the model's whole
  account over a period. The access energy dominates down to about 100 kHz (2.82 pJ at tt, 3.80 pJ
  at ff; 3.63 and 4.87 before the diet). Below that, leakage over the idle time dominates: at 1 kHz
  a read costs 3.68 pJ at tt and 34.2 pJ at ff. The 6 pJ limit is the energy of one 100 ns access.
- **Below 10 MHz:** a read after idle cycles costs the address and CE toggling that a back-to-back
  read does not (2.81 pJ at 1 MHz against 2.66 pJ at 10 MHz, tt, the model); the line drift over the
  idle gap, which an earlier text blamed, costs almost nothing (the design review's transistor runs
  at ff, before the diet: a read of the same address after 1 us idle 3.53 pJ, a read of another
  address 3.84 pJ). Before the diet, at 1 MHz on transistors a read cost 3.607 pJ against the
  model's 3.621 (+0.4 %; `make sweeps`, doc/sweeps/rate.md, 2026-12-25, on the parameters of the CI
  run of ec80ebe; not run again after the diet); before the model had those terms it read 22 % low
  there.
- **Leakage against temperature:** the model interpolates the logarithm of each block's settled
  leakage between its block runs at -40, 27 and 85 C (the review's DR-14), RET low (standby) and RET
  high (retention).

DR-14 check (`make dr14`, doc/sweeps/leakage.md, on the parameters of the CI run of ec80ebe, before
the diet; not run again after it): the
transistor standby bench at tt at -40, 27 and
85 C against the model. The bench reads 2 us after the clock stops, when the macro still settles, so
the settled model reads 69 % low at -40 and 27 C and 4.5 % low at 85 C; against the settled macro at
the corner's temperature the model is within 0.7 % at tt and 6.3 % at every corner (row
model_standby).
