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
tap contacts 0.095 um inside the edge; a 2 x 2 tiling with a third mirrored row is clean in both decks.

## Column slice and sense block did not fit one pitch
Cause: the bitcell came out 2.57 um wide, so four columns made a 10.28 um slice, while the sense block
(the StrongARM's input pair as ten 1 um fingers with its dummies) is 12.0 um wide; two slices side by
side would have overlapped by 1.72 um. Fix: the column pitch is 3.0 um (the plan's estimate), the cell's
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
