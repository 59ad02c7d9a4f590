CAVSEL review table
===================

One row for each finding of the design reviews: the first, held before any circuit (DR-1 to DR-8);
the review of the first landing and of the drawn core and model (DR-9 to DR-15); the review of the
drawn core and the model after the specification stood (DR-16 to DR-24); the review of the retention
mode, the energy diet and the drawn macro (DR-25 to DR-29); three cases of a second review of the
first design (which read it against the specification; nothing was simulated for it); and the
findings of this project's own benches. Each row gives the failing case, its severity, the fix or the
reason for none, the test or run that covers it, its result and the run that made it. "The CI run"
is ``.ci/run`` of commit aedd3a6 on a fresh clone with an empty HOME (2026-12-25); every figure it
gives is from the macro with the drawn array (extracted as one block) and slices extracted (C only)
and every other leaf from its schematic, unless the row says otherwise; "before the diet" is the CI
run of commit 6e517d5. Rows not met stand in ``signoff/pending``; rows whose
part comes with later work say so.

.. list-table::
   :header-rows: 1
   :widths: 18 7 20 25 22 8

   * - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - Result
     - Run
   * - DR-1 Every wordline on at rest: a single inverter after the NOR made WL active low
     - serious
     - NOR2 then two tapered inverters in the wordline driver, an even number of inversions
     - bench rowdec: enable low over 32 slots, enable high for all 16 addresses, each wordline on a
       row of 16 drawn cells, the enable from the WLE pin through the input buffer and the interlock
       (DR-22); rows rowdec_rest, rowdec_select, rowdec_addresses (five corners), wordline_rise
       (ss); the standby bench's highest wordline at rest, row wordline_rest (tt, ff)
     - met at all five corners: 0 wordlines high with the enable low, 0 errors with it high, 16
       addresses; slowest rise 0.957 ns at ss against the 1 ns budget; highest wordline at rest
       6.2e-9 mV at tt, 2.4e-6 mV at ff
     - the CI run
   * - DR-2 Decode glitches on SAE, PCH and WE from a binary phase count
     - serious
     - every macro input the direct output of a flop, Gray-coded phase, rdata registered at C3 rise
     - bench flow: the stock OpenROAD flow on the controller, the routed netlist with its SDF at the
       slow and fast corners in Icarus driving the model, a pulse monitor on every macro input (RET
       included, seven retentions a corner), and each macro input's driver traced from the netlist;
       rows dr2_short_pulses, dr2_pulses, dr2_drivers. The logic bench checks the pin order edge by
       edge (logic_bench)
     - 0 of 4442 pulses shorter than half a cycle; all 16 macro inputs driven by a flop through
       buffers only; logic bench 142,853 checks, 0 failures
     - the CI run
   * - DR-3 Clock stopped between precharge release and wordline; write driver against precharge
     - serious
     - PCH and WLE on the same falling edge; wordline and write enables gated by the far end of the
       selected precharge line; precharge returns only after the internal write enable falls
     - bench clockstop: the clock stopped 10 us at two points inside C1 of a read and of a write at
       fs 85 C; rows clockstop_row, clockstop_read, clockstop_fight
     - met at fs 85 C: 0 cells of the row changed, 0 read errors; mean current over a stop 0.29 uA
       (a fight would draw about 400 uA a bit); peaks of 263 uA at C1 and 506 uA at C3 are the
       lines' charge and restore
     - the CI run
   * - DR-4 Segment-saving row passes on a false reference
     - serious
     - bitline energy at the precharge rail VPC; the reference is the same cells with every switch
       closed and both segments released, one deck with the product
     - bench segment: one settled read (the global and data lines start at the precharge level a
       restore leaves them at); no ratio unless both of the reference's segments swing to within
       10% of ground; stretch row segment_saving
     - stretch row met: 53.1 to 53.5% (49.2 to 50.0 before the diet, whose shorter global lines
       cost the reference less); the product's unselected segment stays at vdd; the reference's
       lines reach -21.1 to -39.2 mV
     - the CI run
   * - DR-5 Read energy under-costed at ff
     - serious
     - a segment switch closes only for the selected segment and column; re-costed budget
     - bench access at all five corners on the worst access (DR-20), rows read_energy and
       write_energy; the model bench's terms against the energy budget's lines at ff (rows budget_*)
     - worst read 2.25 to 3.62 pJ (ff) against the limit of 6; worst write 1.87 to 3.06 pJ; every
       budget line met at ff: the row, control and dynamic lines, missed on the worst access before
       the diet (0.637, 2.62 and 4.73 pJ), are 0.566, 1.874 and 3.631 against 0.583, 1.98 and 3.96
     - the CI run
   * - DR-6 Write at sf -40 C is a static ratio, not a time
     - serious
     - cell pull-up 0.42/0.35 um; write path through switch and mux transmission gates
     - bench write_margin at sf on the drawn cell: trip level on BL from a quasi-static ramp that
       starts from the held state, against the level the write path holds BL at, nominal and 30
       mismatch samples, and a transient write on a loaded local line (its wire loads from the drawn
       slice's extraction); rows write_margin, write_margin_mismatch (sigma/mean at most 0.13,
       DR-29), write_transient
     - met on the drawn cell: it trips at 665.6 mV on BL, the path holds BL at 75.0 mV against the
       cell's 11.5 uA: margin 590.6 mV; 30 samples sigma/mean 0.088; the transient write completes.
       The path is 6.53 kOhm through the minimum-width switch and mux (3.21 before the diet), above
       the 1.5 kOhm budget (DR-21)
     - the CI run
   * - DR-7 Leakage at ff 85 C 1.98 V has no basis
     - serious
     - long-L pull-ups in the cell; long-L or stacked devices where the periphery sits off at rest
     - bench leak_um at tt and ff (rows leak_pfet_periphery, leak_pfet_cell, leak_nfet_cell); bench
       standby at tt and ff (gmin 1e-15, DR-19); the model bench's block leakage (budget_cells_*,
       budget_periphery_*)
     - met: at ff 85 C 3.1 pA/um (p, L 0.25), 1.0 (p, L 0.35), 44.7 (n, L 0.15) against 10, 10 and
       100; standby 0.97 nA at tt (limit 300) and 15.8 nA at ff; settled cells 0.44 and 13.6 nA,
       periphery 0.044 and 1.96 nA (tt, ff)
     - the CI run
   * - DR-8 CI run time
     - serious
     - one access timed first; ``minutes`` on every macro bench; one deck for the segment bench;
       KLU; only measured nodes saved
     - each bench's CPU-minutes in the README's run notes; ``make walltime`` (outside CI)
     - the sign-off's CPU-minutes and wall time in the README; ``make walltime`` was not run again
       on the five-access program of this landing
     - the CI run
   * - DR-9 CI does not fit a two-core CI machine
     - serious
     - the sign-off's CPU-minutes are a budget of 200; step caps, ``.ic`` on q alone, shorter runs;
       in this landing the segment bench reads once from settled lines, and the bench host's bridges
       show the macro at rest to the operating point (less gmin stepping)
     - the run folders' times per bench, summed, and ``.ci/run``'s wall time, in the README
     - 190.4 CPU-minutes for the four configurations' sign-off, .ci/run 2464 s on 8 cores, 5 runs
       at once; about 96 minutes expected on two cores
     - the CI run
   * - DR-10 Circuit faults in drawn leaves stop being caught
     - serious
     - the circuit slips sit in leaves that the benches simulate from their schematics: the sense
       amplifier's, the wordline driver's, the retention clamp's; a drawn cell's slip is a layout
       slip; the wiring slip is in the macro's composition
     - fault_circuit (inputs of the input pair crossed) against sa_alone_reads; fault_circuit_model
       (the wordline driver's output PMOS at L 0.15) against budget_periphery_ff; fault_logic (SAE
       from the falling-edge flops) against logic_bench; fault_retention and fault_wiring (rows
       DR-23, bench finding 7)
     - caught, all five (faults: 5 of 5 passed). Under fault_circuit_model the periphery leaks 1527
       nA at ff against the 1.2 uA budget (reads still right)
     - the CI run
   * - DR-11 The segment-saving reference must stay the same macro
     - serious
     - the reference composition uses the same slice and cell, which the sign-off supplies extracted
       to both, and the same retention switch and clamp
     - bench segment on the drawn slice and cell; the reference's swing check
     - within 10% of ground in both segments at all five corners; ratio 53.1 to 53.5%
     - the CI run
   * - DR-12 A layout fault that probes inner nets is voided, not caught
     - serious
     - DL, DLB, OUTP, OUTN, G0 to G3 and GB0 to GB3 are labelled on metal in the slice's top cell;
       the layout slip is aimed at LVS
     - fault_layout (the wordline contact of one access gate left out of the cell) against check
       lvs, in the configuration of the cell
     - caught: LVS of the patched cell fails ("port WL lacks 1 nfet_01v8 gate")
     - the CI run
   * - DR-13 The model is characterised on another netlist and counts leakage twice
     - serious
     - block runs on the extracted slice and cells, each block on a supply of its own; each term is
       its block's charge less its charge at rest over a window as long; leakage enters once
     - bench model at every corner: the model's worst read against the transistors' on the same
       program (model_agreement), the same for the worst write, the cheapest read, bitline
       development and settled standby (model_write, model_read_cheap, model_develop,
       model_standby), each term against its budget line at ff (budget_*)
     - read error 0.19 to 1.8 %, write 0.12 to 4.4 %, cheapest read 1.4 to 2.0 %, standby 0.01 to
       4.0 %, bitline development 5.0 to 17.4 % (sf; row at most 25 %)
     - the CI run
   * - DR-14 Leakage against temperature from a model fitted at one temperature
     - moderate
     - the model bench's rest runs at -40, 27 and 85 C at every corner (gmin 1e-15); the model
       interpolates log I_leak against temperature, standby and retention
     - ``make dr14``: the transistor standby bench at tt at the three temperatures against the
       model (doc/sweeps/leakage.md)
     - -69 % at -40 and 27 C, -4.5 % at 85 C: the bench reads 2 us after the clock stops, when the
       macro still settles by about 1 nA at tt; against the settled macro (180 to 200 us, model
       bench) the model is within 0.7 % at tt and 6.3 % at every corner
     - make dr14, 2026-12-25, on the parameters of the CI run of ec80ebe (before the 32 fF strap
       load; no model parameter moved by more than 1 %)
   * - DR-15 Sense-amplifier kickback onto the selected line (low)
     - low
     - none needed
     - the access bench prints the high input's lowest level after SAE in the worst read at ss and
       ff (row kickback_high_min, at least half the lowest supply)
     - 1147.0 mV at ss, 1343.9 mV at ff
     - the CI run
   * - DR-16 The drawn cells do not tile clean: nsdm.1 at every column boundary of a tile in the kit's
       deck (the n-tap inset 0.18 um); each cell passes alone, and the failure log said a tile was
       clean
     - serious
     - the cell's n-tap and implants run to its edges and its n-well 0.18 um past both sides; the
       slice's taps, implants and wells run to its left and right edges and the first 1.6 um inside
       its top and bottom edges hold only the local lines; the array drawn as one block (rows
       mirrored) and the core (the array with four slices side by side in its gap) checked by the
       sign-off as drawn; the failure log corrected
     - ``signoff/cavsel_array.toml``: DRC in the kit's KLayout deck and Magic's full rules, and LVS,
       of the array, the cell, the slice and the core; a scratch 3 x 4 tile of the cell and a
       2-slice tile with cell rows above and below (kit's deck)
     - met: zero violations in both decks for the array, the core, the cell and the slice, LVS
       matched (the core 1956 devices and 56 ports); the scratch tiles 16 to 0 (cell) and clean
       (slices)
     - the CI run; scratch tiles, 2026-12-25
   * - DR-17 Coupling between neighbouring columns is in no simulation
     - serious
     - the array is a drawn block listed with its layout in ``signoff/cavsel.toml``: every macro bench
       simulates it extracted as a whole, the coupling between columns included; the array's own
       configuration reads it through four extracted slices at ss in the review's checkerboard and in
       rows of one value, which stress this array (this work's finding below)
     - ``signoff/cavsel_array.toml`` (ss): aggressor_q_errors, aggressor_reads, aggressor_sae_diff;
       aggressor_rows_q_errors, aggressor_rows_reads, aggressor_rows_develop (at most 1.5 ns)
     - met: Q right in all four reads, 1542 mV between the data lines at SAE in the checkerboard;
       development to 120 mV 0.327 ns in rows of one value
     - the CI run
   * - DR-18 The global and data lines dominate the read path
     - serious (energy)
     - the periphery's energy diet: switch, mux and precharge devices at minimum width, the slice
       redrawn 40.47 um tall (from 59.7) with short data lines, G and GB with a supply strap between
       them, DL and DLB on either side of the mux with a VSS line between, the crossing lines thinner;
       the control's drivers sized for 25 ns phases (every line settles within a third of its phase
       at ss, row line_settle)
     - the slice's coupling bench (rows slice_g_gb, slice_dl_dlb, at most half the old figures); the
       model bench's terms; the diet rows on the access bench (tt, ff)
     - coupling G-GB 3.31 to 0.26 fF, DL-DLB 2.09 to 0.77 fF; 4 E_sel at ff 0.518 to 0.36 pJ; the
       worst read 22.7 % (tt) and 23.9 % (ff) below its reference, not the 40 % the diet rows ask: open in
       ``signoff/pending`` with three recorded attempts (doc/failures.md, "Energy diet")
     - the CI run
   * - DR-19 Two thirds of the standby figure is gmin
     - serious
     - gmin 1e-15 in every leakage or rest-current run: the standby bench, the model bench's rest,
       block, macro and retention runs, the retention benches, the hold margin, ret_paths
     - bench standby (rows standby, standby_fast); bench model (model_standby, budget_cells_*,
       budget_periphery_*); ``make dr14`` redone
     - standby 0.97 nA at tt (1.49 before the diet; 4.49 with the default gmin then), 15.8 nA at ff;
       the model against the settled macro 0.01 to 4.0 %; the leakage budget rows met
     - the CI run; make dr14, 2026-12-25
   * - DR-20 Read and write energy are the cheapest access
     - serious
     - the access program makes the worst accesses: every address bit changes, CE rises and falls
       inside the window, every Q bit (read) or every cell and D bit (write) changes, the window from
       C0 to 5 ns after CE's fall; the cheapest read printed beside; the model gains the address,
       data and CE terms (from block runs of each bit changing alone) and is compared on the worst
     - bench access (read_energy, write_energy, read_cheap_pj printed), bench model
       (model_agreement, model_write, model_read_cheap)
     - worst read 2.25 to 3.62 pJ, cheapest 1.50 to 2.42 pJ, worst write 1.87 to 3.06 pJ (2.92 to
       4.75, 1.89 to 3.11 and 2.43 to 3.98 before the diet); the model 0.19 to 1.8 % from the worst
       read; the datasheet's account of the cost below 10 MHz corrected
       (address and CE toggling, not line drift)
     - the CI run
   * - DR-21 Size reasons that the project's own bench disproves
     - medium
     - the mux, segment switch and write driver state the write-margin bench's figure (6.53 kOhm at
       sf -40 C after the diet took them to minimum width, 3.21 before; over the 1.5 kOhm budget; the
       write holds on the weak pull-up, margin 590.6 mV). The segment switch's "no leakage across"
       note corrected
     - reading the three leaves against write_margin's path_kohm
     - done: 6.53 kOhm at sf in the CI run, as the leaves say
     - the CI run
   * - DR-22 Ideal sources stand where a block sees a floating line
     - medium
     - the sense amplifier's offset and delay benches on its real lines (mux, global and local lines
       with the drawn slice's extracted capacitance, the differential from cells' read stacks); the
       slice's offset bench reads its own drawn cells; the row decoder's enable from the WLE pin
       through the input buffer and the interlock, whose series pull-up was widened from 1.26 to
       3.78 um for the wordline rise; the write-margin bench's wire loads from the extraction
     - rows sa_offset, sa_alone_sense_delay, sa_alone_reads, slice_systematic_offset, wordline_rise
     - offset sigma 7.98 mV at tt (6.82 before the diet halved the latch pair; 8.42 then on the
       ideal sources); sense delay 0.53 to 1.04 ns; slice offset 0.15 to 0.66 mV (row 6); wordline
       rise 0.957 ns at ss (1.083 ns on the real edge with the 1.26 um pull-up, 0.910 on a kit
       buffer's edge, before the diet)
     - the CI run
   * - DR-23 The pattern cannot see swapped bits or addresses
     - medium
     - the wiring check in the average bench: words 56, 38 and 21 with data c, a and 5, which tell
       every pair of address bits and of data bits apart, each read back and each written word's
       cells checked where its address places them; the pattern's post checks its eight words'
       cells after every access, as its comment said
     - rows wiring, wiring_checks (tt), pattern_words (five corners); fault_wiring (A0 and A1 swapped
       at their input buffers in the macro's composition) against wiring
     - 0 of 48 bits wrong; 0 word-cell errors at every corner; the fault is caught with 24 bits
       wrong, every one in a cell check (its reads come back right: a swap is its own inverse)
     - the CI run
   * - DR-24 Sense amplifier wiring not mirrored
     - low
     - the sense block redrawn: its wiring mirrored about its axis (SAE down a met2 vertical at each
       side, a VSS line over the latch between SAE and the XP and XN tracks), the input pair a
       two-row common-centroid quad (A A B B over B B A A), the latch pair's dummies at the finger
       spacing (0.27 um), the input pair's dummies on VSS islands of their own, not on the tail
     - the slice's coupling bench (row slice_sae_mismatch, at most 10 %) and its systematic offset on
       its own drawn cells (slice_systematic_offset, at most 6 mV)
     - SAE to XP 0.362 fF, to XN 0.350 (3.3 %; 0.52 and 0.22 before); systematic offset 0.15 to
       0.66 mV over the five corners (1.39 to 3.18 before)
     - the CI run
   * - DR-25 Lowering the array supply cannot reach the retention target at ff
     - serious
     - the array ground raised (footer W 200 L 0.35 and a two-diode clamp), chosen by one cell's
       leakage by path under the three schemes
     - bench ret_paths (row ret_cell_share at ff, at most 25 %); bench ret_entry (ret_current_ff)
       and retention (ret_current_tt) print the current per rail
     - a cell at ff: 13 % of its normal leakage with the ground at 0.4 V, 55 % with the supply at
       1.0 V, 40 % with the bitlines parked at it; the macro in retention 21.5 % of standby at ff
       (2.95 nA VDD, 0.36 nA VPC), 8.8 % at tt
     - the CI run
   * - DR-26 A retention that keeps the controller clocked
     - serious
     - busy means an access in flight; ret_ack and ready; the clock may stop in retention and wake;
       the wake counts four edges after RET falls (the fourth starts the first access)
     - the logic bench (clock stopped in retention and in the wake, accesses requested during the
       wake, ret_ack, ready and the pin order checked) and the controller's own Icarus bench
     - 142,853 checks, 0 failures; 56 retentions and 74 clock stops in the logic bench
     - the CI run
   * - DR-27 The array's rails and well run into its neighbours
     - serious
     - with the raised ground the cells' horizontal rails and n-well stay VDD and VSS, the decoder
       strip's own; the array ground runs down each column on met2 and reaches only the array's
       outer edges, where it joins a met3 strap along each segment's outer edge and one down the
       array's right side (the decoder will sit on the left, 1.25 um from column 0's line); it ends
       at the edges facing the slices, whose met2 keeps clear of it; the p-tap stays on VSS
     - the array's configuration: LVS with VSSA a port of its own; DRC of the core (the slices
       abutting the segments' inner edges)
     - met for the array and the core; the abutment with the decoder strip and the straps to the
       footer come with the drawn macro
     - the CI run
   * - DR-28 A settled retention hold that cannot be simulated
     - medium
     - at ff and fs the entry is simulated (8 ms hold, steps up to 20 us); at tt, ss and sf the hold
       starts from the settled level, found in the same bench by DC continuation of a replica of
       the switch, clamp and cells (RET swept from 0 to VDD, each point from the last)
     - benches ret_entry (ff, fs: entry_us, settled ret_na, drift of the array ground under 2 mV over
       the window or no figure) and retention (tt, ss, sf)
     - entry 0.87 ms at ff, 2.48 ms at fs; the array ground moved 0.002 mV or less over each hold
       window; 0 cells changed, 0 read errors at every corner
     - the CI run
   * - DR-29 Hold margin criterion too loose for 256 bits
     - medium
     - sigma/mean at most 0.13 from 30 samples for the write, read and hold margins
     - rows write_margin_mismatch (sf), read_margin_mismatch (fs), retention_hold_mismatch (fs, the
       corner with the lowest nominal hold margin and cell voltage)
     - 0.088, 0.050 and 0.075
     - the CI run
   * - Second review 1: a reset in mid-access opens another row
     - serious
     - the reset forces WLE, WE, SAE and RET low and PCH high at once; A, D, CE clear two rising
       edges later
     - bench reset_phase: a reset in four phases of a read and of a write, every cell checked after
       each; rows reset_cells, reset_count (tt, fs); the controller's Icarus bench resets in each
       half cycle, in retention and in the wake
     - met at tt and fs: 8 resets where meant, 0 cells changed, 0 read errors
     - the CI run
   * - Second review 2: cell margins checked without mismatch
     - serious
     - 30 fixed-seed mismatch samples on the write, read and hold margins, on the drawn cell
     - rows write_margin_mismatch, read_margin_mismatch, retention_hold_mismatch (sigma over mean at
       most 0.13)
     - as DR-29
     - the CI run
   * - Second review 3: a stray write undone before flips are counted
     - serious
     - every cell outside the eight words sampled after every access
     - bench pattern, row no_flips, five corners; a unit test plants a flip that a later sample
       undoes
     - met at all five corners: 0 flips, 0 errors, 32 accesses
     - the CI run
   * - Model bench 1 (this project): one slice's control lines are a quarter loaded
     - moderate
     - three more extracted slices, without cells, hang on the block run's control lines
     - bench model, write error against the transistors
     - the write read 12.5 % (tt) and 17.1 % (ss) low before; 0.12 to 4.4 % now
     - scratch runs of the model bench, 2026-12-24; the CI run
   * - Model bench 2 (this project): the write driver fights the cell through a slow enable edge
     - moderate
     - the interlock's WEN pull-up pair widened from 1.26 to 3.78 um (L 0.25)
     - row budget_drive at ff
     - E_drive 0.648 pJ at ff before, 0.356 after it, 0.370 after the energy diet (budget 0.44)
     - scratch runs of the model bench at ff, 2026-12-24; the CI run
   * - Model bench 3 (this project): the bench host declares a program done as its last access begins
     - low
     - in a program with a retention op the host waits for the last access; other programs as
       before (the reset bench's abandoned accesses); no transistor bench's figure depends on it
     - the host's own Icarus test (tests/test_model_rtl.py)
     - open for programs without a retention op (doc/failures.md)
     - 2026-12-25
   * - Model bench 4 (this project): the model missed the cost of a read after idle cycles
     - moderate
     - the model's address, data and CE terms (DR-20) account for it; the line drift is small
     - ``make sweeps``: the whole macro on transistors at 1 MHz against the model (doc/sweeps/rate.md)
     - transistors 3.607 pJ a read at 1 MHz, model 3.621 (+0.4 %); it was 22 % low before the terms
     - make sweeps, 2026-12-25
   * - Model bench 5 (this project): built-in parameters predate the diet
     - moderate
     - the model bench's tt parameters
     - model bench without parameter file (model_defaults)
     - worst read 29.1 % high before, 0.19 % after
     - signoff sim at tt; the CI run of f837a88
   * - Bench finding 5 (this project): an operating point of the macro in retention falls onto the
       cells' metastable state
     - serious (for the bench)
     - the settled level by DC continuation (RET swept from 0 to VDD, each point solved from the
       last) of a replica with 1 GOhm symmetry breakers; the macro's own run starts from it
     - the retention and hold-margin benches check that every cell kept its state (cells_kept,
       cells_changed)
     - 0 cells changed at every corner; from guesses alone the level read 1.06 V at tt with every
       cell changed
     - scratch runs, 2026-12-25; the CI run
   * - Bench finding 6 (this project): the co-simulated controller takes one analysis a run
     - moderate (for the bench)
     - the cold retention bench is a command bench of two runs (the replica's DC sweep, then the
       macro's transient)
     - bench retention
     - a second analysis in one run re-initialised d_cosim with no ports; two runs work
     - scratch runs, 2026-12-25
   * - Bench finding 7 (this project): a clamp whose upper diode's gate is on VSS
     - serious (a slip a designer could make)
     - none needed: the product's clamp has the gate on the array ground
     - fault_retention: the slip in cavsel_retclamp.sch, against row retention_cell_voltage
     - caught: at fs the array ground rises to 1.32 V and the cells lose their state (cell voltage
       301 mV against 600)
     - the CI run
   * - Bench finding 8 (this project): the row decoder bench moved its address 1.5 ns after the
       enable fell
     - low (for the bench)
     - the enable pulse 1.5 to 5.5 ns of each 8 ns slot, 2.5 ns before the address moves (75 ns in
       the product); the check unchanged: any other wordline above half supply anywhere in the slot
     - bench rowdec (rowdec_select)
     - with the wider interlock pull-up the last wordline was still above half supply as the
       address moved (15 errors at ss); 0 with the pulse moved
     - scratch runs, 2026-12-25; the CI run
   * - Diet finding 1 (this project): a slower write enable lets the cell pull down the line the
       write must hold high
     - medium (energy)
     - the interlock's write-enable pull-up stays at 3.78 um (the diet had cut it to 1.26), so the
       write driver holds the line from the wordline's rise
     - bench access, the worst write at tt, with each block on a supply of its own (scratch run)
     - with the cut the held line fell to 1.04 V and the slice's VDD gave 0.39 pJ more a write (3.10
       to 3.30 pJ); with the pull-up kept the write fell with the rest of the diet
     - scratch runs of the access bench, 2026-12-25
   * - Diet finding 2 (this project): the wire estimate of the slice-crossing lines counted the drawn
       slices again
     - medium (energy)
     - 1.5 fF (the 10 um from the slice band to the control block) on PCB, S, SB, CS, CSB, SAE and WEN
       in the macro, the segment reference and the model's block runs, in place of 8.7 fF (58 um, of
       which 48 um is drawn in the four slices)
     - bench access (tt), the model bench
     - the worst read at tt 3.55 to 3.43 pJ with the first control diet (the slice as drawn then)
     - scratch runs of the access bench, 2026-12-25; the CI run
   * - Array finding (this project): the physical checkerboard is the quiet pattern for unmirrored
       columns
     - medium
     - a second aggressor deck in rows of one value (each selected column's reference line beside a
       neighbour's falling line), with a development row at the specification's 1.5 ns
     - ``signoff/cavsel_array.toml`` (ss): aggressor_rows_q_errors, aggressor_rows_reads,
       aggressor_rows_develop
     - development to 120 mV 0.327 ns in rows of one value against 0.26 ns in the checkerboard; Q
       right in both
     - the CI run
