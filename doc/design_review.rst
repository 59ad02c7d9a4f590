Second review of the plan: cases that held
==========================================

A second review read the plan and the specification (nothing simulated) and raised three cases.
Each held for the plan as written; this file says, briefly, what each was and what the project did.
Tests, results and the runs that made them are rows of the project's review table (the review
table, section "Second review of the plan").

1. A reset in mid-access could open another row
-----------------------------------------------

With the plan's reset, the address can be cleared while the falling-edge wordline enable is still
high, so a second row of the same segment opens onto bitlines that still hold the accessed row's
data and its differing cells flip. Fixed in the controller: the reset forces WLE, WE and SAE low and
PCH high at once, with no clock; A, D, CE and the sequencer clear only after the reset has passed two
rising-edge flops, a clock or more after the wordline has fallen. A transistor bench (reset_phase)
resets the whole circuit in four phases of a read and of a write and checks every cell after each.

2. Cell margins were checked without mismatch
---------------------------------------------

Only the sense amplifier had mismatch samples, so a cell whose nominal write or read margin is about
1.5 sigma would pass every nominal bench while some cells of the array fail. Fixed in the benches,
before the cell is drawn: the static write margin against the real write path at sf -40 C and the
static read noise margin at fs 85 C run with 30 fixed-seed mismatch samples, and each row requires
the mean to be at least 5 sigma above zero (sigma over mean at most 0.2).

3. Flips counted only at the end can miss a stray write
-------------------------------------------------------

If flips are counted once at the end, a stray write made by the first pass and undone by the inverse
pass leaves no trace. Fixed in the pattern bench: every cell outside the eight words is sampled after
every access, and a cell that left its start value at any sample counts as a flip even if a later
write restored it.
