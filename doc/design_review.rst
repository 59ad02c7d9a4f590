CAVSEL review table
===================

One row for each finding of the plan's design review (DR-1 to DR-15), for the three cases of a
second review of the plan (which read the plan and the specification; nothing was simulated for it),
and for the findings of this project's model bench.
Each row gives the failing case, its severity, the fix or the reason for none, the test or run that
covers it, its result and the run that made it. "The CI run" is ``.ci/run`` of this landing on a
fresh clone with an empty HOME (the README's run notes name its commit); every figure it gives is
from the macro with the drawn cell and slice extracted (C only) and every other leaf from its
schematic, unless the row says otherwise. Rows not built yet say so and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 18 7 20 25 22 8

   * - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - Result
     - Run
   * - DR-1 Every wordline on at rest: the planned single inverter after the NOR made WL active low
     - serious
     - NOR2 then two tapered inverters in the wordline driver, an even number of inversions
     - bench rowdec: enable low over 32 slots, enable high for all 16 addresses, each wordline on a
       row of 16 drawn cells; rows rowdec_rest, rowdec_select, rowdec_addresses (five corners),
       wordline_rise (ss); the standby bench's highest wordline at rest, row wordline_rest (tt, ff)
     - met at all five corners: 0 wordlines high with the enable low, 0 errors with it high, 16 addresses; slowest rise 0.910 ns at ss against the plan's 1 ns (0.82 ns on the last landing's schematic: each drawn cell adds 0.99 fF of wordline wiring against the 0.45 fF estimate); highest wordline at rest 1.8e-6 mV at tt, 4.3e-6 mV at ff
     - the CI run
   * - DR-2 Decode glitches on SAE, PCH and WE from a binary phase count
     - serious
     - every macro input the direct output of a flop, Gray-coded phase, rdata registered at C3 rise
     - bench flow: the stock OpenROAD flow on the controller, the routed netlist with its SDF at the
       slow and fast corners in Icarus driving the model, a pulse monitor on every macro input, and
       each macro input's driver traced from the netlist; rows dr2_short_pulses, dr2_pulses,
       dr2_drivers. The logic bench checks the pin order edge by edge (logic_bench)
     - 0 of 4358 pulses shorter than half a cycle; all 15 macro inputs driven by a flop through a
       buf_2; logic bench 93650 checks, 0 failures
     - the CI run
   * - DR-3 Clock stopped between precharge release and wordline; write driver against precharge
     - serious
     - PCH and WLE on the same falling edge; wordline and write enables gated by the far end of the
       selected precharge line; precharge returns only after the internal write enable falls
     - bench clockstop: the clock stopped 10 us at two points inside C1 of a read and of a write at
       fs 85 C; rows clockstop_row, clockstop_read, clockstop_fight
     - met at fs 85 C: 0 cells of the row changed, 0 read errors; mean current over a stop 0.53 uA (a fight would draw about 400 uA a bit); peaks of 465 uA at C1 and 614 uA at C3 are the lines' charge and restore
     - the CI run
   * - DR-4 Segment-saving row passes on a false reference
     - serious
     - bitline energy at the precharge rail VPC; the reference is the same cells with every switch
       closed and both segments released, one deck with the product
     - bench segment (second read of two); no ratio unless both of the reference's segments swing to
       within 10% of ground; stretch row segment_saving
     - stretch row met: 48.5 to 49.4% (plan 50%); the product's unselected segment stays at vdd
     - the CI run
   * - DR-5 Read energy under-costed at ff
     - serious
     - a segment switch closes only for the selected segment and column; re-costed budget
     - bench access at all five corners, rows read_energy and write_energy; the model bench's terms
       against the plan's budget lines at ff (rows budget_*)
     - read 2.17 to 3.54 pJ (ff) against the plan's 4.5 pJ and the limit of 6; write 1.59 to 2.65 pJ. The model's per-term breakdown at ff (budget rows, doc/datasheet.md): every term within its line plus 10 %
     - the CI run
   * - DR-6 Write at sf -40 C is a static ratio, not a time
     - serious
     - cell pull-up 0.42/0.35 um; write path through switch and mux transmission gates
     - bench write_margin at sf on the drawn cell: trip level on BL from a quasi-static ramp that
       starts from the held state, against the level the write path holds BL at, nominal and 30
       mismatch samples, and a transient write on a loaded local line; rows write_margin,
       write_margin_mismatch, write_transient; also at the five crossings (crossings document)
     - met on the drawn cell: it trips at 686.7 mV on BL, the path holds BL at 33.0 mV against the cell's 10.3 uA: margin 653.7 mV; 30 samples sigma/mean 0.085; the transient write completes. The path is 3.2 kOhm there, above the plan's 1.5 kOhm, as on the schematic; at the crossings the margin is 576 mV or more
     - the CI run; make crossings
   * - DR-7 Leakage at ff 85 C 1.98 V has no basis
     - serious
     - long-L pull-ups in the cell; long-L or stacked devices where the periphery sits off at rest
     - bench leak_um at tt and ff (rows leak_pfet_periphery, leak_pfet_cell, leak_nfet_cell); bench
       standby at tt and ff. The breakdown by block comes with the model's block runs
     - met: at ff 85 C 3.1 pA/um (p, L 0.25), 1.0 (p, L 0.35), 44.7 (n, L 0.15) against 10, 10 and 100; standby 4.49 nA at tt (plan 100 nA, limit 300) and 19.9 nA at ff (plan 2.5 uA)
     - the CI run
   * - DR-8 CI run time
     - serious
     - one access timed first; ``minutes`` on every macro bench; one deck for the segment bench;
       KLU; only measured nodes saved
     - ``make walltime``, run once by hand since this landing (it left CI), and each bench's
       CPU-minutes in the README's run notes
     - one access bench at tt: 106.8 s wall for 480 ns simulated, 22.3 s per 100 ns access (162 s on the last landing's schematic with a 0.2 ns step cap)
     - make walltime; the CI run
   * - DR-9 CI does not fit a two-core CI machine
     - serious
     - the sign-off's CPU-minutes are a budget of 200; 1 ns step caps on access, average, reset_phase
       and segment (each moved no figure by more than 0.4%); the write-margin trip level from one
       ramp (0.2% from the 1 mV DC sweep); faults aimed at benches of seconds; make walltime out of
       CI; runs at once the smaller of the cores and the memory in 4 GB runs; then cells started
       from ``.ic`` on q alone (ngspice's operating point costs in proportion to held nodes), the
       standby clock source stopped, 50 ns and 2 ns caps on the clock-stop and row decoder's
       enable-low runs, shorter segment and pattern runs (figures equal, or within 0.06%)
     - the run folders' times per bench, summed, and ``.ci/run``'s wall time, in the README
     - 137.2 CPU-minutes for the sign-off (200.8 in the previous landing's CI run), .ci/run 1674 s on 8 cores; 166.3 and 2053 s in a second run of the same decks on a busier machine; 71 to 85 minutes expected on two
     - the CI run on 199e58c
   * - DR-10 Circuit faults in drawn leaves stop being caught
     - serious
     - the circuit slips sit in leaves that the benches simulate from their schematics: the sense
       amplifier's (aimed at its own bench) and the wordline driver's (the macro keeps the row
       decoder schematic); a drawn cell's slip is a layout slip
     - fault_circuit (inputs of the input pair crossed) against row sa_alone_reads;
       fault_circuit_model (the wordline driver's output PMOS at L 0.15 instead of 0.25) against
       the model's periphery leakage budget at ff; fault_logic (SAE from the falling-edge flops)
       against logic_bench; all in the configuration of the macro
     - caught, all three (faults: 3 of 3 passed). Under fault_circuit_model the periphery leaks
       1528 nA at ff against the 1.2 uA budget (reads still right); under fault_logic the logic bench reports
       2083 failures
     - the CI run
   * - DR-11 The segment-saving reference must stay the same macro
     - serious
     - the reference composition uses the same slice and cell, which the sign-off supplies extracted
       to both
     - bench segment on the drawn slice and cell; the reference's swing check
     - the reference's discharging lines reach -15 to -33 mV in both segments at all five corners (within 10% of ground); ratio 48.5 to 49.4%
     - the CI run
   * - DR-12 A layout fault that probes inner nets is voided, not caught
     - serious
     - DL, DLB, OUTP, OUTN, G0 to G3 and GB0 to GB3 are labelled on metal in the slice's top cell;
       the layout slip is aimed at LVS
     - fault_layout (the wordline contact of one access gate left out of the cell) against check
       lvs, in the configuration of the cell
     - caught: LVS of the patched cell fails (faults: 1 of 1 passed in the cell's configuration)
     - the CI run
   * - DR-13 The model is characterised on another netlist and counts leakage twice
     - serious
     - block runs on the extracted slice and cells, each block on a supply of its own; each term is
       its block's charge less its charge at rest over a window as long; leakage enters once
     - bench model at every corner: the model's read energy against one transistor read of the
       whole macro (model_agreement), the same for write, bitline development and standby
       (model_write, model_develop, model_standby), each term against its budget line at ff
       (budget_*)
     - read error 1.3 to 2.7 %, write 0.1 to 2.2 %, standby 0.1 to 2.8 %, bitline development
       1.6 to 10.7 % (ff; 22 % before the fix of the half-wordline cell current, doc/failures.md);
       every budget row met (doc/datasheet.md). Two findings on the way, in the
       rows below
     - the CI run
   * - DR-14 Leakage against temperature from a model fitted at one temperature
     - moderate
     - the model bench's rest runs at -40, 27 and 85 C at every corner; the model interpolates log
       I_leak against temperature
     - ``make dr14``: the transistor standby bench at tt at the three temperatures against the
       model (doc/sweeps/leakage.md)
     - -21 % at -40 and 27 C, -1 % at 85 C: the bench reads 2 us after the clock stops, when the
       macro still settles by about 0.9 nA; against the settled macro (16 to 20 us, model bench)
       the model is within 0.6 % at tt and 2.8 % at every corner
     - make dr14, 2026-12-24
   * - Model bench 1 (this project): one slice's control lines are a quarter loaded
     - moderate
     - three more extracted slices, without cells, hang on the block run's control lines
     - bench model, write error against the transistors
     - the write read 12.5 % (tt) and 17.1 % (ss) low before, 0.1 to 2.2 % after
     - scratch runs of the model bench, 2026-12-24; the CI run
   * - Model bench 2 (this project): the write driver fights the cell through a slow enable edge
     - moderate
     - the interlock's WEN pull-up pair widened from 1.26 to 3.78 um (L 0.25)
     - row budget_drive at ff
     - E_drive 0.648 pJ at ff against 0.44 before, 0.365 after; the transistor write at ff fell
       from 2.97 to 2.65 pJ
     - scratch runs of the model bench at ff, 2026-12-24; the CI run
   * - Model bench 3 (this project): the bench host declares a program done as its last access begins
     - low
     - not fixed: a fix made the reset bench's program never finish and was taken back; programs
       end with an access back to back with the one before, and the reset bench checks its last
       read from its waveform (doc/failures.md)
     - found by the datasheet's rate runs in Icarus (6 accesses counted, 5 made)
     - open; no transistor bench's figure depends on it
     - 2026-12-24
   * - Model bench 4 (this project): the model misses the lines' drift over an idle gap
     - moderate
     - not fixed: a model term for the global and data lines' drift against idle time is not built
     - ``make sweeps``: the whole macro on transistors at 1 MHz against the model
       (doc/sweeps/rate.md)
     - transistors 3.54 pJ a read at 1 MHz (2.82 back to back), model 2.76: 22 % low; the
       datasheet's energy curve says so
     - make sweeps, 2026-12-24
   * - Second review 1: a reset in mid-access opens another row
     - serious
     - the reset forces WLE, WE, SAE low and PCH high at once; A, D, CE clear two rising edges later
     - bench reset_phase: a reset in four phases of a read and of a write, every cell checked after
       each; rows reset_cells, reset_count (tt, fs); the controller's Icarus bench resets in each
       half cycle
     - met at tt and fs: 8 resets where meant, 0 cells changed, 0 read errors
     - the CI run
   * - Second review 2: cell margins checked without mismatch
     - serious
     - 30 fixed-seed mismatch samples on the write and the read margin, on the drawn cell
     - benches write_margin (sf) and cell_margin (read noise margin, fs), rows
       write_margin_mismatch and read_margin_mismatch (sigma over mean at most 0.2)
     - met on the drawn cell: write margin sigma/mean 0.085 at sf, read noise margin sigma/mean 0.050 at fs (both at most 0.2)
     - the CI run
   * - Second review 3: a stray write undone before flips are counted
     - serious
     - every cell outside the eight words sampled after every access
     - bench pattern, row no_flips, five corners; a unit test plants a flip that a later sample
       undoes
     - met at all five corners: 0 flips, 0 errors, 32 accesses
     - the CI run
