# Design failures

Each failure met while building CAVSEL, with its cause and fix. Figures name the run that showed them.

## Whole-macro transient took 7 min 46 s for 200 ns (schematic, tt, plain ngspice)
Cause: the first deck gave `tran 20p`, which also caps the step at 20 ps (10,000 steps), and loaded the
kit through `.lib`, whose per-instance parameter expansion took 93 s for the 2,300 devices (ngspice
`rusage`). Fix: benches run through `signoff sim`, whose header expands in 6 s; transients use
`tran 0.1n .. 0.2n` (energy benches) or `1n .. 1n` (pattern); `.options klu` in every macro deck
(45 s against 70 s for 150 ns on the same run folder, SPARSE being ngspice's default here).

## Access bench: FIN never rose (schematic, tt, signoff sim access)
Cause: the controller holds its sequencer for two clock edges after reset (the reset synchroniser),
so the first access starts at 137.5 ns and three accesses end at about 440 ns; the transient stopped
at 400 ns. Fix: 480 ns for three accesses, 1000 ns for eight, clock stop of the standby bench moved
to 440 ns.

## Pattern definition gave words 0x0 and 0xF instead of a checkerboard
Cause: a checkerboard over (row, column) puts the same value in every bit of a word, since the bits
of a word sit four columns apart. Fix: the checkerboard runs over row, mux position and bit
(0x5 / 0xA), as a memory test means it.

## The waveform reader refused `wrdata FILE all` (pattern and access posts, schematic, tt)
Cause: `wrdata ... all` writes the time scale again as a column, which the reader took for a file
written without `wr_singlescale`. Fix: a repeated time column is accepted when it is the same scale;
a different one still fails (tests cover both).

## Sense amplifier offset 28 mV on the first cut (schematic, tt, 10 mismatch samples)
Cause: with the inputs near VDD the input pair is in triode when the latch takes over, so the latch
NMOS threshold mismatch reaches the input almost one to one; at 1/0.15 um that mismatch is about
20 mV a device (the kit scales short, narrow devices' mismatch up). Fix: latch NMOS 4/0.3 um, input
pair 4/0.5 um: 8.42 mV sigma over 100 samples at tt (`signoff sim ... sa_offset --samples 100`).

## Sense amplifier offset depended on the previous read (schematic, tt)
Cause: the output latch's set PMOS gate load on OUTP/OUTN depends on the stored bit: +-1.5 mV with
1.26 um. Fix: 0.84 um (+-1.2 mV), and the offset search runs from both stored states.

## Controller clock counted twice per cycle in d_cosim
Cause: adc_bridge passes x to Icarus between its thresholds, and 0 -> x -> 1 makes two rising edges.
Fix: the bench host keeps each input's last known level (hysteresis between the thresholds).

## Co-simulated transient stopped with "timestep too small"
Cause: with the default step limit (tstop/50) the run stopped at a clock breakpoint at 49.9 ns; not
isolated further. Fix: every co-simulated transient gives a maximum step (0.2 ns to 1 ns).

## Bench-side traps met
- ngspice lower-cases `sim_args`: the decks link the host .vvp and the program into the run folder
  under lower-case names instead of passing absolute paths.
- In a `.control` block `let x = a > b` is an output redirect: comparisons use `gt`.
- A deck's own `.param vdd` or `.temp` would override the corner: no macro deck sets them.
- Icarus 13: `$isunknown` on a concatenation returned 1 with every bit known; a reset held low from
  time 0 gave no falling edge to the asynchronous flops. The bench uses `(^v) !== 1'bx` and starts
  reset at 1 for 1 ps.

## Bitcell: contacts and taps under the logic rules (drawn cell, Magic full rules and the kit's deck)
Cause: li and poly must pass a contact by 0.08 um on both opposite sides along one axis (li.5,
licon.8a), not on one side; the pull-down diffusion must run 0.25 um past its gate over the whole width
(poly.7); via1 is drawn 0.26 um in Magic; a poly contact needs 0.235 um from the p-tap (licon.9 with
psdm.5a) and a PMOS 0.27 um from the n-tap (diff/tap.3); mirrored rows put tap contacts of two cells
on one edge, against licon, mcon and li spacing. Fix: li and poly extensions, the core 0.09 um wider,
tap contacts 0.095 um inside the edge. A 2 x 2 tiling with a third mirrored row was clean in Magic's
rules; the statement that it was clean in the kit's KLayout deck too was wrong (corrected after the
review's DR-16): the deck finds nsdm.1 at every column boundary of a tile, 2 in a 2 x 2 tile whose
rows share the VSS edge and 4 in one whose rows share the VDD edge (the n-tap is inset 0.18 um from
the cell's sides, so neighbours' n-implants stand 0.11 um apart; a tile check with the kit's deck
on one thread, 2026-12-25, the same counts before and after the cell gained its array-ground line).
Magic's own DRC said 0 because Magic regrows implants when it writes GDS. Open: implants and taps to
the cell's edges, with the drawn array that is checked as tiled.

## Column slice and sense block did not fit one pitch
Cause: the bitcell came out 2.57 um wide, so four columns made a 10.28 um slice, while the sense block
(the StrongARM's input pair as ten 1 um fingers with its dummies) is 12.0 um wide; two slices side by
side would have overlapped by 1.72 um. Fix: the column pitch is 3.0 um (the first estimate), the cell's
core centred in it; the slice is 12.0 um wide. Cost: 17% of array area and 16 x 0.43 um more wordline.

## Slice LVS: the global lines on met4 stopped short of their via3
Cause: the met4 crossing of the sense block ended before the top via3. Fix in the slice script.

## Sense block dummies were not dropped by LVS
Cause: a dummy with its gate on VSS and both diffusions on XP or XN is a device of the layout that the
schematic lacks; only a device whose drain, gate and source share one net is dropped. Tying the gate
to its diffusion net instead made the drawn amplifier misread. Fix: the input pair's row is
D A A B B B B A A D, ending on the tail node, so both dummies sit wholly on T; the latch pair's
dummies are on their own islands with every terminal on VSS.

## Drawn sense amplifier: 40 to 60 mV of systematic offset from its wiring (extracted, tt)
Cause: asymmetric coupling of the two halves: SAE ran beside OUTP and XP (0.58 against 0.16 fF and
0.43 against 0.02 fF), DLB and VDD coupled more to XN than to XP. The same netlist without wiring
capacitance resolved 10 mV. In the macro the lines swing to the rail before SAE (more than 1.1 V of
differential), so every read is right, but the amplifier would not meet its offset once the lines
stop short of the rail. Fix: a second SAE track above OUTN so each output has one SAE neighbour, VDD
shields beside the XP and XN verticals, the latch dummies moved away from OUTP, and the OUTN track as
long as OUTP's. The slice's own offset bench (colslice_offset, no mismatch) then gives -1.5 mV at tt,
-2.7 mV at ss and -1.1 mV at ff, against -36.3, -27.8 and -45.0 mV before. Some of the remaining
asymmetric couplings (XP-SAE 0.52 against XN-SAE 0.22 fF, XN-DLB 0.42 against XP-DL 0.15 fF) cancel
each other rather than vanish; the halves are not yet mirror images in their wiring.

## Write margin with mismatch on the drawn cell: two samples of 30 read as flipped at BL = vdd
Cause: the trip level came from a DC sweep whose first operating point, the bistable cell with its
wordline open, was found away from the .nodeset state in 2 of 30 mismatch samples (gmin stepping at
every point); those samples flipped 44 mV below vdd with no current, and sigma over mean read 0.30.
Fix: the trip level is taken from a 1.6 us quasi-static ramp of BL that starts from the held state
(.ic): margin 653.8 mV against the DC sweep's 655.2 (0.2%), and the 30 samples range 519 to 739 mV.

## Segment bench: one read after reset is not a settled read (schematic, tt)
Cause: a single read from the operating point gave a ratio of 54.1% against 49.0% for the second
read: nodes left floating at rest (data lines on the sense amplifier's gates) start away from their
restored level, and the first read recharges them. Fix: the bench keeps two reads and measures the
second, and takes a 1 ns step cap (the same 48.98% as 0.2 ns, 268 s against 397 s).

## Model bench: the write read 12 to 17% low against the transistors (model bench, tt and ss)
Cause: the first block runs held one column slice and took the other three slices' share of each
control line from the charge the line carried into that slice. The line then had a quarter of the
macro's load, so the write enable WEN rose faster than in the macro, and the written cell's
pull-down fought the write driver's high side for less time: the slices drew 0.07 pJ a bit less VDD
at the start of the write than the macro's (a split-supply run of the whole macro at tt: 0.543 pJ
for four slices against 4 x 0.065 in the block run). Fix: three more extracted slices, without
cells, hang on the control lines as their load (on supplies not counted), and the control term is
its block's supply charge alone. Write error 2.2% at tt and 1.6% at ss (from 12.5 and 17.1%).

## The write driver against the cell: E_drive 0.65 pJ at ff against the budget's 0.44 pJ line
Cause: with the macro's edges (the finding above), WEN rises through the interlock's series pull-up
(two 1.26/0.25 um PMOS) into four write drivers and 8.7 fF of wire; the written cell holds its
line low against the driver's high side until the driver's slowly rising pull-down flips it.
Fix: the interlock's WEN pull-up pair widened to 3.78/0.25 um (still long, off at rest). At ff the
drive term fell to 0.365 pJ and the transistor write from 2.97 to 2.66 pJ (model bench, ff).

## Model: bitline development, five attempts (model bench, schematic decks)
1. t_dev = C_line 120 mV / I_cell: 0.033 ns against 0.227 ns at tt; the wordline's rise and the
   switch and mux delay to the data lines were missing.
2. Adding the data line's lag behind the local line under a 10 uA ramp: 0.70 ns. At such a slow
   ramp the lines sit near the rail, where the switches conduct through their PMOS alone; the lag
   is not the read's.
3. A cell current rising linearly with the wordline from its half-supply value, and the lag under
   a 100 uA step: +12% at tt, +36% at ff.
4. The lag taken from the second slice's own cell raised in 50 ps onto its joined lines, less the
   charge time: +10% at tt, +22.5% at ff, -2.5% at ss, +2.2% at fs.
5. The cell current piecewise linear through the lone cell's currents with the wordline at half,
   three quarters and all of the supply: worse, +37% at tt, +20% at ss, +43% at ff, +22% at fs. The
   read develops faster while the wordline rises than those DC currents say (at tt, 0.219 ns from
   the wordline's half-supply point, against 0.148 ns with the row raised in 50 ps). Attempt 4 is
   kept; its worst error, 22.5% at ff, is under the project's 25% row with little margin.

## Model: standby 22 to 28% under the transistors at tt and ss (model bench)
Cause: the model's leakage is each block at its DC rest; the transistor figure was taken as the
standby bench takes it, 1.6 to 2.0 us after the clock stops, when the macro still draws about 1 nA
more (tt: 4.55 nA at 2 us, 3.77 at 5 us, 3.53 at 16..20 us, against 3.56 nA at the DC operating
point). Fix: the model bench runs the macro on to 20 us (500 ns step cap; read and write energies
moved by 0.04%) and compares the settled standby (16..20 us); it prints the 2 us figure too.
The specification's standby row (300 nA) is met either way.

## Model parameters silently not loaded (Icarus 13)
Cause: a case statement on a string compiles in Icarus but never matches; the model ran with zero
energies (read 0.0008 pJ). Fix: an if-else chain; an unknown key is an $error, and the bench checks
that the model read every parameter it wrote.

## Model rest runs: 64 uA of standby from a balanced output latch (model bench, tt)
Cause: the whole macro at rest from its operating point, with the output latches free: the
operating point found them balanced between their states. Fix: start values on the latches;
then the whole macro's three operating points cost 4 minutes a corner, so the rest runs hold the
blocks alone and the macro's standby comes from its own run (the finding above).

## Model: line capacitance test did not settle at ss and sf
Cause: 100 uA for 0.3 ns took the joined lines to 0.9 V, where the switches conduct through their
PMOS alone at -40 C; after 6.7 ns the local and data lines were still 85 mV apart. Fix: the pulse
is 0.15 ns (lines stay above 1.2 V), 13 ns to settle, and 20 mV of difference allowed (the mean
of the two is taken).

## Logic bench: $isunknown on an array word is wrong in Icarus 13
Cause: `$isunknown(m[a])` returned 1 for a known word when the index was a 6-bit logic (a stand-alone
test reproduces it). Fix: the bench tests a word with its own `(^v) === 1'bx`; the model uses
$isunknown on nets only.

## Flow: a delay cell on every port, and an SDF Icarus could not read
Cause: left to itself, the flow's port buffering took sky130_fd_sc_hd__clkdlybuf4s15_1, a delay cell
(slow-corner setup slack 0.93 ns of the 3 ns macro-pin budget); OpenSTA's write_sdf leaves the
typical value of each triple empty, which Icarus reads. Fix: BUFFER_PORTS_ARGS names buf_2 (slack
1.19 ns); write_sdf -include_typ, and the header's voltage and temperature get a typical value.

## Bench host: a program ends as its last access begins, if an idle gap comes before it (open)
Cause: benches/rtl/cavsel_host.sv raises FIN when the program is at its end and the controller was
not busy at the previous falling edge; after an idle gap that is already true at the edge that takes
the last access, so FIN rises as that access begins, and the host never compares its read (found by
the datasheet's rate runs in Icarus: 6 accesses counted, 5 made). A fix that waits for the last
access's done made the reset bench's program never finish (its resets abandon accesses), and was
taken back untried further. Standing: no transistor bench's figure depends on it (the reset bench,
whose program ends so, checks its last read from the waveform); the rate runs end with a read
back to back with the one before.

## Model: energy per read at 1 MHz was 22% under the transistors (doc/sweeps/rate.md, tt)
Cause (as first read): between accesses the global and data lines float, and over an idle gap they
drift from the precharge level; the next access restores them from VPC. The model's terms come from
back-to-back accesses. On transistors at 1 MHz a read costs 3.54 pJ against 2.82 back to back; the
model gave 2.76 at both. Cause (the design review's DR-20, shown since): a read after idle cycles
pays for its address bits and CE's rise and fall, which a back-to-back read of the same word does
not; the drift costs almost nothing. Fix: the model's address, data and CE terms (DR-20). `make
sweeps` on the CI run of ec80ebe: transistors 3.607 pJ a read at 1 MHz, model 3.621 (+0.4 %).

## Model: the cell current at half wordline read half its value (found at the review of the change)
Cause: the lone cell for the current with its wordline at half supply has both lines on one source;
the model bench divided that source's current by two, as if both sides conducted, but only the side
whose node holds 0 does. The model's current ramp then started from half its true value, and the
bitline development read long: +13.9% at tt and +22.2% at ff in the CI run of fa5a8a7. Fix: the
whole current is the cell's. CI run of 4bce3c3: +8.4% at tt, -1.6% at ss, +10.7% at ff, -5.0% at sf,
+2.5% at fs.

## Logic bench: the clock stopped with busy = 1 (benches/rtl/tb_logic.sv, retention, first run)
Cause: in a retention whose request is raised with ret_req at an idle edge (retention wins), that
req stays high and its access starts at the fourth edge after RET's fall; the bench drew a clock
stop for the point after that edge, inside the access. The bench's own check of the clock contract
caught it (1 failure). Fix: the bench stops the clock in the wake only where busy is 0.

## DR-2 test: RET never rose (flow/dr2_tb.sv, RTL run before the flow)
Cause: the test's host keeps req high back to back fifteen accesses in sixteen and raises it again
within a cycle of a gap, so no rising edge was idle with ret_req high: 0 retentions in 200 accesses,
and no RET pulse measured. Fix: while ret_req or ret_ack is high the host raises a request one time
in eight; 7 retentions at each corner, and flow/run.sh stops below 4.

## sa_offset on the real lines: the same read gave two differentials (schematic, tt, 100 samples)
Cause: the replica that sets the cell-like stack's wordline level (a servo, a B-source on the
replica's current) stayed in the circuit through the transient, where its algebraic loop chattered:
reads a microvolt of level apart took 130 or 154 steps and developed differentials 0.2 to 0.3 mV
apart, so 4 of 200 searches never closed to 0.05 mV and ran to 40 reads. Fix: the servo sets the
level in an operating point before each read; the level is then a source of its own and the servo
is idle through the transient (one branch, 107 steps); the search also stops when its bracket in d
is 1e-5 wide.

## sa_offset on the real lines: the +-60 mV bracket missed the flip in 2 of 100 samples (tt)
Cause: the replica and the read stacks each take their own mismatch draw; in sample 71 the
replica's level came out 130 mV low, so the ends of the bracket developed -13.8 and +2.5 mV where
the nominal map gives +-61 mV, and the flip (-13.5 mV) lay outside. Fix: an end that gives the other
decision becomes the other end and the step doubles outwards, up to a 72 uA read (wordline near VDD).

## colslice_offset: wordline 5 at -1 V (extracted, tt)
Cause: in a B-source expression ngspice wrote the parameter expression `{1 - hist}` in as text, so
`{vdd} * v(win1) * {1 - hist}` read as `... * 1 - 1`. Fix: parentheses, `({1 - hist})`.

## Wordline rise 1.08 ns at ss on the product's enable, over the budget's 1 ns (rowdec, schematic)
Cause: the bench took the decoder's enable from a kit buf_2 (0.924 ns at ss with today's drawn
cell); through the interlock (DR-22) WLEN rises through two series PMOS of 1.26/0.25 um, 10 to 90 %
in 0.67 ns at ss, and the predecoder answers the slow edge late: 1.083 ns at ss (1.067 with a 0.05 ns
step), 0.998 at sf. From the WLE pin the wordline takes 2.58 ns at ss, most of it the precharge
path that the interlock waits for (PCHB 0.27 ns after WLE, PCB 0.56 ns later on its loaded line,
NF 0.22 ns, WLEN 0.46 ns). Open: the row stands and is missed. Tried outside the project only: the
interlock's WLEN pull-up at 2.52 and 3.78 um took address 1 from 1.07 to 1.00 and 0.95 ns at ss.

## sa_offset: a read cost 0.44 s with alterparam and reset (schematic, tt, first cut)
Cause: `reset` re-loads the circuit, 0.18 s of subcircuit and parameter expansion for the kit's
models each time, against 0.22 s of analysis; and with a 20 ps step a `meas ... at=3n` at the
transient's stop time failed. Fix: the read's level and sign are altered sources (no reset but one
for the stored bit); the decision is read from the last point; a 40 ps step cap (the offset moved
by 0.01 mV at tt, 0.03 mV at ss against 10 ps). 100 samples at tt: 3.4 CPU-minutes (2.4 to 2.7 for
the ideal-source bench on the same machine).

## Model bench: the whole macro stopped at an unknown subcircuit, then before the program's end (tt)
Cause: the retention switch and clamp became instances of the macro while the model bench's cell
list did not name them ("unknown subckt: xtb.xdut.xret ... cavsel_retsw"); with them in the list
(signoff/cavsel.toml, 934e8f6), macro.sp still stopped its clock at 490 ns, inside the access
bench's new five-access program, and FIN never rose. Fix: 30 clock pulses and the enable falling at
740 ns, after the last access's CE fall (712.5 ns).

## Model retention deck: gmin back at 1e-12 after each reset (model bench, ret.sp, tt)
Cause: the deck sets gmin 1e-15 in its control block, but each `reset` after an alterparam restores
the deck's options, so every run after the first took ngspice's default: the array with RET low
drew 2.74 nA against 0.44 nA for 256 of rest.sp's lone cell, and the retention current read
2.27 nA, more than the standby's 0.47. Fix: gmin and the temperature set again after each reset:
the array 0.44 nA with RET low and 0.023 nA in retention at tt.

## Model bench's pin events: the settling check tripped on the supplies' ringing (tt)
Cause: after an edge the trapezoidal method leaves each ideal supply's current alternating by
about 10 uA from step to step; the trapezoid sum over the samples cancels it, but an end between
samples takes an interpolated value: the check read 2 fC in the last 0.5 ns of an 18 fC event.
Fix: every event window starts and ends on a breakpoint of the deck's sources, and the check's
tail starts on a sample.

## Model bench's pin events: the select lines had not settled in 3 ns at ss (model bench, ss)
Cause: an address bit changed with CE high moves the column select and switch lines (four slices'
gates and 8.7 fF each); at ss -40 C they take about 3 ns: 24 of 249 fC in the last 0.5 ns. Fix:
6 ns windows for the three CE-high events.

## Model standby 35 and 37 % under the transistors at ss and sf (model bench)
Cause: with gmin 1e-15 the nodes the last access left off the rails relax at the leakage rate when
cold: at ss the macro drew 0.206 nA at 16..20 us, still falling, 0.147 nA at 80..100 us and
0.139 nA at 180..200 us, against the model's settled 0.135 nA. Fix: macro.sp holds the stopped
clock to 200 us (a 2 us step cap: the same access figures at ss, and no measurable extra time) and
takes the settled standby over 180..200 us: 3.0 % at ss, 2.8 % at sf, 2.5 % at fs, 0.1 % at tt and
ff. The block run's rest window now takes gmin 1e-15 too: its data lines had rested at 1.29 and
1.53 V under the default gmin's pull, 1.80 V now, as in the macro (worst read at tt 1.2 to 0.5 %).

## Model bench cost: 2.7 to 3.8 CPU-minutes at tt (model bench)
Cause: the whole macro now runs the access bench's five accesses (722 ns of program against
490 ns): 95 to about 150 s; the block run's 13 pin events, 53 to about 64 s; the retention deck
0.5 s. Attempts on the macro run: `set xtrtol=7`, 91 s, but the worst read's Q read 0 at the end of
its window (not kept); `.options bypass=1`, 121 s and energies within 0.15 %, but the standby 11 %
low (not kept); a breakpoint every 1 ns through the program, the same 144 s and figures. The pin
events were cut from 20 to 13 (one way for each address bit, D with A0). Open.

## Budget rows at ff: the worst read is over the energy budget's lines (model bench, ff)
Cause: with the worst read (DR-20) each term holds what the energy budget's table costs for a read whose
address changes: at ff term_row 0.641 pJ (budget 0.583: E_row 0.301, the six address bits 0.242,
row predecoder B's share of CE's rise and fall 0.099), term_sense_ctl 2.587 (1.98; CE's rise and
fall 0.891 less that share) and read_dyn 4.785 (3.96). The model is within 0.7 % of the
transistors' worst read (4.756 pJ), so the terms are the circuit's: the address bits and CE's
edges cost 1.13 pJ where the budget's address, column-select and switch lines give 0.89. Attempt: CE's
edges split between the row and control lines by supply (the row decoder's share to E_row); the
rows miss either way. Open: the periphery's energy diet; the three rows stand in signoff/pending (CI
run of 6e517d5: 0.637, 2.62 and 4.73 pJ). budget_local missed too, 0.790 against 0.726, from the
redrawn cell (eecdf72, met2 array ground beside the bitlines): 16 E_local went from 0.672 to 0.790 pJ
at ff and from 0.566 to 0.658 at tt on the same block runs; met again with the narrow line (the note
on the cell's array-ground line below).

## Retention level from an operating point: every cell on its metastable point (hold_margin, retention; tt, ss)
Cause: an operating point of the array with RET high, from .nodeset guesses of each cell's state,
converged with both nodes of every cell at the same voltage and the array ground at 0.85 V (ss) and
1.06 V (tt, the whole macro): with the footer open the array ground is held only by nA, Newton's
first steps move it by volts, and a symmetric cell then has nothing to keep it on its side.
Fix: the level by DC continuation: RET swept from 0 (footer on, array ground at VSS, the guesses
consistent) to VDD in 25 to 32 steps, each solved from the last; in the replica, 1 GOhm from each
storage node to its rail so that a first point taken by gmin stepping cannot leave a cell balanced.
The benches print cells_kept and cells_changed, so a lost state is a failing figure.

## Retention bench: a second analysis in one ngspice run loses the co-simulated controller (tt)
Cause: the cold retention deck ran the replica's DC sweep and then the macro's transient in one run;
at the second analysis d_cosim reported "mismatched XSPICE/co-simulator input counts: 6/0" and the
host never ran. Fix: benches/retention.py, a command bench of two ngspice runs (the replica's level,
then the macro started at it).

## Hold margin: 18 s a sample under signoff, 2.7 s in plain ngspice (fs, 30 samples)
Cause: signoff's start-up file sets ngbehavior=hsa, under which each DC point of the butterfly cost
about 8.5 ms with sixteen groups of background cells in the circuit. Fix: eight groups of 32 cells
(m = 32 shares a mismatch draw in a group, which widens the level's spread over samples) and 5 mV
steps: 31 runs in 2.0 CPU-minutes.

## Cell: the array ground's met2 line added 16% to the local bitline (model bench, budget_local at ff)
Cause: the first array-ground line was as wide as the spacing rules allowed (1.47 um, 0.2 um from BL
and BLB): 0.39 fF a cell of coupling to each bitline, BL's wiring 0.53 to 0.74 fF a cell, and
16 E_local at ff 0.790 pJ against its line of 0.726. Fix: a 0.5 um line at the column's centre,
0.69 um from the bitlines: 0.59 fF a cell, 16 E_local 0.714 pJ (the CI run), 0.9 Ohm a cell of
resistance, which the C-only extraction does not see and which drops under 2 mV down a column.

## Row decoder bench: 15 wordlines high in the next slot after the interlock's pull-up was widened (ss)
Cause: the bench moved the address 1.5 ns after the wordline enable fell. With the wider series
pull-up the enable fell 0.2 ns later (more load on the WLE input buffer's first stage, more drain
capacitance), and each wordline still stood above half supply as the next slot began; a buffer in
front of the pull-up made it later still (0.56 ns after WLE). In the product 75 ns pass from WLE's
fall to the next address. Fix: the bench's enable pulse 1.5 to 5.5 ns into each 8 ns slot (2.5 ns
before the address moves), the addressed wordline sampled 5 ns into the slot; the check itself
unchanged (any other wordline above half supply anywhere in the slot).

## Retention post: no samples in a window of a quiet hold (ret_entry, ff)
Cause: with steps up to 20 us the transient put no point inside the 0.4 us standby window, and a
maximum over the window's samples failed on an empty array. Fix: every window check takes the
samples inside and the values interpolated at its two ends.

## Bitcell tile: nsdm.1 at every column boundary (the kit's KLayout deck, tile of the drawn cell)
Cause: the n-tap strip stood 0.18 um inside the cell's sides (its n-well enclosure inside the cell),
so the n-implants of neighbouring columns stood 0.11 um apart (nsdm.1 is 0.38): 16 violations in a
3 x 4 tile (columns unmirrored at 3.00 um, rows mirrored at 3.65 um), 2026-12-25. Fix: the n-tap
runs edge to edge like the p-tap, and the n-well 0.18 um past both sides, where it overlaps the
neighbour's; devices, ports and wiring unchanged. The same tile: 0 violations; the cell's read
current 84.159 uA at fs as before (its configuration SIGNOFF PASS, the layout fault caught); its
extracted wiring moves only between VDD and VSS (+0.067 fF between them, from the n-well). The
16 x 16 array and the array with the four slices in its gap are clean in the kit's deck and Magic's
full rules (signoff/cavsel_array.toml). This closes what stood open in the note "Bitcell: contacts
and taps under the logic rules".

## Aggressor read: the physical checkerboard is the quiet pattern for unmirrored columns (extracted array, ss)
Cause: the columns repeat unmirrored, so each column's BLB lies beside the next column's BL (1.48 fF
over a segment, 0.185 fF a cell). On the checkerboard the two lines at every column boundary move
together: at one boundary both stay high, at the other both fall, so the coupling neither loads the
falling line nor pulls down the high one. With every cell of the read row at one value, each
boundary has a falling line beside a high one. The aggressor bench's deck on the sign-off's run
folder (plain ngspice, ss), slowest development to 120 mV and smallest |DL - DLB| at SAE: on the
checkerboard 0.261 ns and 1425 mV; every cell at 0, 0.317 ns and 1356 mV; rows of one value each
(cell (r, k) at r mod 2, row 3 read at mux position 1, then row 4 at position 2, Q right in both),
0.318 ns and 1358 mV. Fix: the review's checkerboard keeps its rows (benches/aggressor.sp), and a
second deck reads the pattern that stresses this array, rows of one value each (22 % slower
development), with two opposite words and a development row of its own (benches/aggressor_rows.sp,
at most the specification's 1.5 ns).

## Aggressor bench: a loop variable before a dot read as a longer name (ngspice control block)
Cause: in `foreach b 0 1 2 3`, `v(xb$b.dl)` is read as the variable `b.dl`, which does not exist, so
every difference measure failed and the minimum kept its start value. Fix: the four differences
named one by one (dd0 to dd3), the loop over those names.

## Slice redrawn for energy: DL shorted to WEN (slice LVS, first build)
Cause: getcell places a cell by its bounding box, and the redrawn sense block's n-wells run 0.18 past
its sides (the enclosure of its edge taps), so the block landed 0.18 to the right and the slice's WEN
via landed on the DL line. Fix: the slice places the block at its bounding box's offset (and its own
box is fixed at 12.00 wide for the array and the core).

## Redrawn sense block: SAE saw XN 16% more than XP (coupling bench, extracted)
Cause: the second SAE track, under the latch row, faced the XN track above the latch (the nearer of
the two tracks) across a row with no met1: SAE to XP 0.40 fF, to XN 0.47. Fix: a VSS line on met1 over
the latch row, joined to its dummies: 0.36 and 0.35 fF (3.3%).

## Redrawn slice: DL to DLB 2.2 fF, over the 1.05 fF row (coupling bench, extracted)
Cause: in the mux the DL and DLB tracks ran 0.6 apart between its rows, and each column's DL and DLB
stubs 0.6 apart (the kit's Magic extraction couples met1 by 44 aF per um of run over (spacing + 0.25),
spacing in um). Fix: the
DL track above the P row and the DLB track below the N row, the stubs 0.9 apart, each row joined to the
other on li, no met1 pad on a contact that needs no via, a VSS line between the rows: 0.77 fF.

## Redrawn slice: systematic offset 4.3 to 6.2 mV, over the 6 mV row at ff (colslice_offset)
Cause: DL carried 0.46 fF more than DLB (its track's stubs), XP 0.16 fF more than XN (the lower input
row's gate straps beside the XP track), and OUTP and OUTN took SAE and VSS unevenly (the latch's
dummies face OUTP's end regions). Adding 0.46 fF to DLB in the netlist moved the offset by 2.6 mV at tt;
SAE's share of OUTN moved it most (the OUTN track 0.2 um longer each end: -3.2 to +2.7 mV). Fix: DLB's
continuation from the P row's level, the lower row's straps 0.41 further from the XP track, the OUTN
track 0.1 longer at each end: 0.23 to 0.75 mV at the five corners.

## Two slices side by side: met2 0.08 apart at the shared edge (KLayout deck, scratch 2-slice tile)
Cause: the sense block's VSS straps at 0.2 from its sides carried via pads 0.32 wide, so the pads of
neighbouring slices came 0.08 apart; each slice alone was clean. Fix: the straps 0.22 in with upright
pads, 0.18 apart across the edge; the tile, alone and with two rows of cells above and below (either
edge of the cell facing the slice), clean in the kit's deck and Magic's rules.

## Slice's crossing lines: 3.0 to 4.1 fF of wire each, PCB 4.05, SAE 10.0 (coupling bench, extracted)
Cause: the control lines that cross the four slices edge to edge (S, SB, CS, CSB, PCB) were met1
0.23 wide at a 0.37 pitch, 0.14 apart, 1.4 fF to each neighbour; PCB (0.26 wide) stood 0.23 from the
VPC rail (2.5 fF). Tried: the lines 0.14 wide at a 0.70 pitch, 0.55 clear of the rails (slice 49.63
um tall): 2.2 to 2.9 fF, PCB 3.4, but the local, global and data lines that cross the bands grew
(the global lines 0.3 fF each, extracted), so it was not kept. Fix: the lines 0.14 wide on the
same centres (a 0.23 pad at each contact), the local and global met2 verticals 0.14 wide between
their vias: S, SB, CS, CSB 2.6 to 3.4 fF, PCB 3.68, the local lines 0.15 fF less, the global 0.3
less, DL and DLB 0.2 less; offset 0.15 to 0.66 mV. Open: the 2.0 fF aim (it needs a wider pitch
without lengthening the crossing verticals) and SAE (10.0 fF, unchanged).

## Energy diet: a slower write enable cost 0.39 pJ a write (access bench, tt, extracted, first control diet)
Cause: with the interlock's write-enable pull-up cut from 3.78 to 1.26 um, WEN rose over about 2 ns
while the wordline was already open; the selected cell read onto the line that the write must hold
high, pulling it from 1.8 to 1.04 V before the write driver won, and the driver then recharged the
selected path from VDD (the slice's VDD in the worst write 0.28 to 0.67 pJ, the write 3.10 to 3.30
pJ). Fix: the write-enable pull-up stays at 3.78 um, so the driver holds the line from the
wordline's rise (the write 2.78 pJ with the rest of the diet); its comment says why.

## Energy diet: the slice-crossing lines' wire counted twice (macro composition)
Cause: the macro's estimate for each line that crosses the four slices (PCB, S, SB, CS, CSB, SAE,
WEN) was 58 um, 8.7 fF: the 48 um across the slices plus 10 um to the control block. Since the
slice is drawn, each of those lines runs edge to edge in it and its 12 um a slice is in the
extracted slice, so the 48 um stood twice in every macro bench, the segment reference and the model's
block runs. Fix: 1.5 fF (the 10 um to the control block) in all three; with the first control diet
the worst read at tt went from 3.55 to 3.43 pJ (access bench, the slice as drawn then; the same run
also put the write-enable pull-up back, whose share of the read is under 0.01 pJ).

## Energy diet: the worst read and write 21 to 24 % below their reference, not 40 % (access bench, extracted)
The rows diet_read_tt, diet_read_ff, diet_write_tt and diet_write_ff ask for 40 % below the CI run of
6e517d5 (worst read 3.781 pJ at tt, 4.752 at ff; worst write 3.104, 3.978). Three attempts, each
measured by the access bench on the extracted macro:
1. The control leaves sized for 25 ns phases (select, switch and precharge line drivers, the SAE
   buffer, the input buffers) and the slice-crossing lines' wire no longer counted twice, the array
   extracted as a whole, the slice as drawn before: read 3.412 and 4.252 pJ (tt, ff), write 2.775
   and 3.516 (scratch runs of the access bench, 2026-12-25).
2. The slice's devices resized (switch, mux and precharge at minimum width, the sense amplifier's
   latch, tail and output latch, the write driver) and the slice redrawn 40.47 um tall with short,
   spaced data lines: read 2.988 and 3.717 pJ, write 2.510 and 3.171.
3. The crossing lines drawn thinner (their wire 10 to 18 % lower; a wider pitch that cut it further
   lengthened the local, global and data lines and was dropped) and the predecoder's pull-ups at
   minimum width: read 2.921 and 3.618 pJ, write 2.447 and 3.065 (the CI run of the README): 21 to
   24 % below the reference.
Cause: what remains is load that no resize reaches. Per worst read at tt: the 16 local lines of the
selected segment discharge fully through their cells while the wordline is open for its 25 ns phase
(0.53 pJ, the model bench's term). The rest are estimates (from the loads, the extracted slice's
wire and a scratch run of the access bench with each block on a supply of its own, before the
slice's redraw): each Q drives its 20 fF pin load and a cell input (about 0.19 pJ for the two
rising bits); the wordline with its 32 access gates and 48 um of wire (about 0.1 pJ); the four sense
amplifiers' internal nodes and latches (about 0.4 pJ, the input pair held at its area for the
offset row, 7.98 mV of 12); the crossing lines' drawn wire (about 0.3 pJ). A schematic study that took every driver one
step further down (SAE buffer, input buffers, precharge and write-enable drivers, select and
switch inverters) moved the read by 1 % (1.838 to 1.817 pJ on the schematic at tt). The next steps
are structural and outside a resize: a self-timed sense (the SA fired and the selected path
isolated about 1 ns after the wordline, before the lines swing fully), or the segment switch acting
as the column mux (no global lines, no column-select lines across the slices). The rows stay in
signoff/pending with their best figures; out_of_reach is the lead's to decide.

## The model's built-in parameters were from before the energy diet (model bench, tt, no parameter file)
The model run with no `+params` on the access program gave the worst read 3.764 pJ and the worst
write 3.075 against the transistors' 2.915 and 2.434 in the same model bench run at tt (29.1 and
26.3 % high; the limit is 15 %). Cause: the built-in values were last written before the energy
diet and still gave the pre-diet worst read; the model bench always ran the model with its own
parameter file, and the logic bench, which runs it with none, checks data and not energy. Fix: the
model bench also runs the model with no file and holds it to the transistors at tt (rows
model_defaults, model_defaults_write, model_defaults_errors); the built-in values are the model
bench's tt parameters of this design, to four digits: worst read 2.921 pJ against 2.915 (0.19 %).
