# CAVSEL review table

The project's own table of the faults found in the plan before any circuit (the plan's design review,
DR-1 to DR-8) and of a second review of the plan (cases 1 to 3, described in the second review's
notes, "Second review of the plan: cases that held"). Each row gives the finding, the test or run
that shows its fix, the result, and the run that made it. Every figure is from the schematic (xschem
leaf cells composed in SPICE with estimated wire loads); nothing is drawn yet. "The CI run" is the run
of this landing (the README's run notes), `signoff run signoff/cavsel.toml -j 5` inside `.ci/run` on
a fresh clone; its rows and figures are in `build/signoff/cavsel/report.json` of that run.

## The plan's review

| finding | test or run | result | run |
|---|---|---|---|
| DR-1 every wordline on at rest (wordline driver polarity) | NOR2 then two inverters in `cavsel_wldrv`; bench `rowdec` (enable low over 32 slots, enable high for all 16 addresses, each wordline on a real row), rows rowdec_rest, rowdec_select, rowdec_addresses at all five corners, wordline_rise at ss; the standby bench's highest wordline at rest, row wordline_rest at tt and ff | met at all five corners: 0 wordlines high with the enable low, 0 errors with it high, 16 addresses; slowest wordline rise 0.82 ns at ss (0.41 ns ff) against the plan's 1 ns; highest wordline at rest 1.8e-6 mV tt, 4.3e-6 mV ff | the CI run |
| DR-2 decode glitches on SAE, PCH and WE | every macro input the direct output of a flop, Gray-coded phase, rdata registered at C3 rise (`rtl/cavsel_ctrl.sv`); the controller's Icarus bench checks each output half cycle by half cycle (zero delay). The test the review asks for, the synthesised netlist simulated with cell delays and the flow's list of each macro port's driver, comes with the controller's flow (pending: controller_flow) | zero-delay bench: no failed check (make test); with cell delays: not built | make test in the CI run |
| DR-3 clock stopped between precharge release and wordline; write driver against precharge | PCH and WLE on the same falling edge; wordline and write enables gated by the far end of the selected precharge line (`cavsel_ilock`); bench `clockstop` stops the clock 10 us at two points inside C1 of a read and of a write at fs 85 C, rows clockstop_row, clockstop_read, clockstop_fight | met: 0 cells of the row changed, 0 read errors; mean current over a stop 0.53 uA (a fight would draw about 400 uA a bit); peaks of 248 uA at C1 and 609 uA at C3 are the lines' charge and restore, each over in a few ns | the CI run |
| DR-4 segment-saving row on a false reference | bench `segment`: product and a bench composition with every switch closed and both segments released, one deck, one controller; VPC energy over the second read; no ratio unless both reference segments swing within 10% of ground | stretch row met: 46.9 to 48.1% (plan 50%); reference lines reach -9 to -21 mV in both segments at every corner; the product's unselected segment stays at vdd | the CI run |
| DR-5 read energy under-costed at ff | segment x column switch decode (`cavsel_and3drv`, CE-gated): only the selected segment and column's switch closes; bench `access` at all five corners against the plan's 4.5 pJ. The per-line breakdown from the model's block runs comes with the model (pending: model_agreement) | read 1.60 to 2.70 pJ (ff), 40% under the plan's 4.5 pJ; write 1.21 to 2.07 pJ | the CI run |
| DR-6 write at sf -40 C is a static ratio | cell pull-up 0.42/0.35; bench `write_margin`: the cell's trip level on BL against the level the real write path holds BL at, at sf -40 C 1.62 V, and a transient write on the loaded local line; rows write_margin, write_transient | met: the cell trips at 692 mV on BL, the path holds BL at 31 mV against the cell's 9.6 uA: margin 661 mV; the cell writes in the transient. The path is 3.2 kOhm at that point, above the plan's 1.5 kOhm budget: the long-L pull-up sources only 9.6 uA, so the static margin holds with room, and the budget figure is not a row | the CI run |
| DR-7 leakage at ff 85 C has no basis | bench `leak_um` at tt and ff 85 C, rows leak_pfet_periphery, leak_pfet_cell, leak_nfet_cell (the allowances the budget took); standby bench at tt and ff. A breakdown of standby by block comes with the model's block runs (pending: model_agreement) | met: at ff 85 C 3.1 pA/um (p, L 0.25), 1.0 pA/um (p, L 0.35), 44.7 pA/um (n, L 0.15) against allowances of 10, 10 and 100; pfet_01v8 at L 0.15 draws 52 nA/um at ff (printed, no row), which is why no PMOS off at rest is that short. Budget from them: 256 cells x 57 pA = 15 nA at ff. Standby 3.4 nA tt (plan 100 nA), 19.5 nA ff (plan 2.5 uA) | the CI run |
| DR-8 CI run time | `make walltime` (one access bench at tt, one ngspice thread), `minutes` on every macro bench, one deck for the segment bench, KLU in every macro deck, only measured nodes saved; CI prints each configuration's wall time | in the README's run notes: one access bench at tt, and each configuration's and the whole CI's wall time | the CI run |

## Second review of the plan

| case | test or run | result | run |
|---|---|---|---|
| 1 a reset in mid-access opens another row | controller: rst_n forces WLE, WE, SAE low and PCH high at once; A, D, CE clear two rising edges later; bench `reset_phase` resets the whole circuit in four phases of a read and of a write, every cell checked after each; rows reset_cells, reset_count at tt and fs. Also the controller's Icarus bench resets in each half cycle | met at tt and fs: 8 resets where meant, 0 cells changed | the CI run |
| 2 cell margins without mismatch | bench `write_margin` at sf -40 C and bench `cell_margin` (static read noise margin, butterfly in the rotated frame) at fs 85 C, each with 30 fixed-seed mismatch samples; rows write_margin_mismatch and read_margin_mismatch require sigma over mean at most 0.2 (the mean at least 5 sigma above zero) | met: write margin at sf mean 649 mV, sigma 56 mV (sigma/mean 0.086, 11.6 sigma); read noise margin at fs mean 382 mV, sigma 20 mV (0.054, 18.7 sigma) | the CI run |
| 3 a stray write undone before flips are counted | the pattern bench samples every cell outside the eight words after every access and counts a cell that ever left its start value (row no_flips); the measurement's test plants a flip that a later sample undoes | met at all five corners: 0 flips, 0 errors, 32 accesses | the CI run |
