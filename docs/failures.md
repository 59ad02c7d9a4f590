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
