#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import pattern_def as pd  # noqa: E402
from meas import MeasureError, compare_words, crossings, ever_flipped, read_wrdata, sample_bits, word  # noqa: E402


# Post of the pattern bench: read errors, accesses checked, and cells that ever flipped.
#
# Reads $SIGNOFF_DIR/pattern.dat (the deck's linearised wrdata). The k-th done pulse ends the k-th
# access of benches/pattern_def.py; rdata is sampled at the falling crossing of done (it is
# registered at C3 rise, a cycle before). Every cell outside the eight words is sampled at the same
# instants, and a cell that left its start value at any of them counts as a flip, even if a later
# write put it back (a stray write undone by the inverse pass still counts).
# Every cell of the eight words is sampled at the same instants and must hold what was last written
# to it (its start value before its first write): word_errors counts the cell samples that do not.
# Prints: errors = N (bits), accesses = N, flips = N (cells), word_errors = N (cell samples).
def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    w = read_wrdata(run / "pattern.dat")
    t = w["time"]
    vdd = float(np.median(w["v(vdd)"]))
    half = 0.5 * vdd
    ends = crossings(t, w["v(done)"], half, "fall")
    acc = pd.accesses()
    if len(ends) == 0:
        raise MeasureError("no done pulse: no access completed")
    n = min(len(ends), len(acc))
    ends = ends[:n]
    # reads: rdata at each read's done fall
    rd = [w[f"v(rd{b})"] for b in range(4)]
    bits = sample_bits(t, rd, ends, vdd)
    expected, got = [], []
    for k in range(n):
        kind, _, value = acc[k]
        if kind == "R":
            expected.append(value)
            got.append(word([bits[k][b] for b in range(4)]))
    errors, misses = compare_words(expected, got)
    for idx, e, g in misses:
        print(f"# read miss: read {idx}: expected {e:x}, got {g:x}")
    # flips: every cell outside the eight words, after every access
    outside = [(r, c) for r, c in pd.cells() if not pd.in_words(r, c)]
    nodes = [w[f"v({pd.cell_node(r, c)})"] for r, c in outside]
    snaps_bits = sample_bits(t, nodes, ends, vdd)
    start = {cell: pd.start_bit(*cell) for cell in outside}
    snaps = [{cell: snaps_bits[k][i] for i, cell in enumerate(outside)} for k in range(n)]
    flipped = ever_flipped(start, snaps)
    for cell in sorted(flipped)[:20]:
        print(f"# flip: cell row {cell[0]} column {cell[1]}")
    # the eight words themselves: each cell must hold what was last written to it (its start value
    # before its first write), after every access; a read that corrupts its own word shows here
    inside = [(r, c) for r, c in pd.cells() if pd.in_words(r, c)]
    in_bits = sample_bits(t, [w[f"v({pd.cell_node(r, c)})"] for r, c in inside], ends, vdd)
    held = {cell: pd.start_bit(*cell) for cell in inside}
    word_errors = 0
    for k in range(n):
        kind, addr, value = acc[k]
        if kind == "W":
            row, pos = divmod(addr, 4)
            for b in range(4):
                held[(row, 4 * b + pos)] = (value >> b) & 1
        for i, cell in enumerate(inside):
            if in_bits[k][i] != held[cell]:
                word_errors += 1
                if word_errors <= 20:
                    print(f"# word cell: after access {k}, row {cell[0]} column {cell[1]} holds "
                          f"{in_bits[k][i]}, expected {held[cell]}")
    print(f"errors = {errors}")
    print(f"accesses = {n}")
    print(f"flips = {len(flipped)}")
    print(f"word_errors = {word_errors}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as e:
        print(f"pattern post: measure failed: {e}", file=sys.stderr)
        sys.exit(1)
