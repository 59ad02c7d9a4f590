#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import pattern_def as pd  # noqa: E402
from meas import MeasureError, crossing, crossings, level, read_wrdata  # noqa: E402

ROW = 3
# the eight cut accesses in program order: kind, address, data written, phase of the cut
CUTS = [("R", 12, None, "C0"), ("R", 12, None, "C1L"), ("R", 12, None, "C2"), ("R", 12, None, "C3"),
        ("W", 12, 0xA, "C0"), ("W", 13, 0x5, "C1L"), ("W", 14, 0xA, "C2"), ("W", 15, 0x5, "C3")]
LAST_READ = 0x5                                  # address 12, never written
WINDOW = {"C0": (0.0, 12.5e-9), "C1L": (37.5e-9, 50e-9), "C2": (50e-9, 62.5e-9), "C3": (75e-9, 87.5e-9)}


# Post of the reset bench: each reset in the phase meant, every cell of the array, the last read.
#
# Reads $SIGNOFF_DIR/reset_phase.dat (benches/reset_phase.sp, tests/cases/reset_phase.prog).
# Resets are the falls of RSTS after the power-on reset; each is placed in the access whose C0 rise (the
# last CE rise before it) precedes it, and must fall where the deck meant, else the run fails:
#   C0   0 .. 12.5 ns after C0 rise, CE high, PCH high
#   C1L  37.5 .. 50 ns, PCH low, row 3's wordline high (the row open just before C2 rise)
#   C2   50 .. 62.5 ns, row 3's wordline high
#   C3   75 .. 87.5 ns, PCH low, row 3's wordline low
# Cells: every cell's q node, sampled before the first access, 1 ns before each C0 rise after the first
# (each access after a reset) and at the end; a level is 1 above 0.7 Vdd, 0 below 0.3 Vdd, else changed.
# Expected: the start value (benches/pattern_def.py); a write cut in C0 writes nothing; a write cut in
# C1, C2 or C3 has had its row open on the driver and may have written its word: from its cut on, each
# of that word's four cells may hold its start value or the written one (either, at a full level).
# Prints cells_changed (cells that missed their expected value at any check), resets (resets in the
# phase meant: 8) and read_errors (bits of Q after the last read that differ from its word, 5).
# A figure that cannot be measured is not printed: the script exits non-zero.
def main() -> int:
    w = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "reset_phase.dat")
    t = w["time"]
    vdd = float(np.median(w["v(vdd)"]))
    half = 0.5 * vdd

    def at(vec, tt):
        return float(np.interp(tt, t, w[vec]))

    resets = crossings(t, w["v(rsts)"], half, "fall")
    c0 = crossings(t, w["v(xtb.ce)"], half, "rise")
    if len(resets) != len(CUTS) or len(c0) != len(CUTS) + 1:
        raise MeasureError(f"{len(resets)} resets and {len(c0)} accesses, {len(CUTS)} and {len(CUTS) + 1} expected")

    wl = f"v(xtb.xdut.wl{ROW})"
    placed = 0
    for k, ((kind, addr, _, ph), tr) in enumerate(zip(CUTS, resets)):
        if not c0[k] < tr < c0[k + 1]:
            raise MeasureError(f"reset {k} at {tr!r} is not inside access {k}")
        dt = tr - c0[k]
        lo, hi = WINDOW[ph]
        before = tr - 0.2e-9
        pch, wlr = level(at("v(xtb.pch)", before), vdd), level(at(wl, before), vdd)
        state_ok = {"C0": pch == 1 and level(at("v(xtb.ce)", before), vdd) == 1,
                    "C1L": pch == 0 and wlr == 1, "C2": wlr == 1, "C3": pch == 0 and wlr == 0}[ph]
        if not (lo < dt < hi and state_ok):
            raise MeasureError(f"reset {k} ({kind} {addr}) {dt * 1e9:.2f} ns after C0 rise, PCH {pch},"
                               f" WL{ROW} {wlr}: not in {ph} as meant")
        placed += 1
        wl_low = crossing(t, w[wl], 0.1 * vdd, "fall", after=tr) - tr if wlr == 1 else 0.0
        a_move = crossing(t, w["v(xtb.a2)"], half, "fall", after=tr) - tr
        print(f"# reset {k}: {kind} {addr} cut in {ph}, {dt * 1e9:.1f} ns after C0 rise;"
              f" WL{ROW} below 10% {wl_low * 1e9:.2f} ns after it, A2 (row 3 to row 0) falls"
              f" {a_move * 1e9:.1f} ns after it")

    # every cell at every check
    cells = pd.cells()
    start = {c: pd.start_bit(*c) for c in cells}
    checks = [c0[0] - 5e-9] + [x - 1e-9 for x in c0[1:]] + [t[-1]]
    loose = {}                                   # cell: (start, written) after its write's cut
    changed = set()
    for tc in checks:
        for k, (kind, addr, data, ph) in enumerate(CUTS):
            if kind == "W" and ph != "C0" and resets[k] < tc:
                row, pos = divmod(addr, 4)
                for b in range(4):
                    loose[(row, 4 * b + pos)] = (start[(row, 4 * b + pos)], (data >> b) & 1)
        for c in cells:
            got = level(at(f"v({pd.cell_node(*c)})", tc), vdd)
            ok = got in loose[c] if c in loose else got == start[c]
            if not ok:
                if c not in changed:
                    print(f"# cell row {c[0]} column {c[1]}: level {got} at {tc * 1e9:.1f} ns, start {start[c]}")
                changed.add(c)
    for k, (kind, addr, data, ph) in enumerate(CUTS):
        if kind == "W":
            row, pos = divmod(addr, 4)
            got = [level(at(f"v({pd.cell_node(row, 4 * b + pos)})", t[-1]), vdd) for b in range(4)]
            word = sum((g or 0) << b for b, g in enumerate(got))
            print(f"# write of {data:x} to {addr} cut in {ph}: the word holds {word:x} at the end")
    wl0_max = float(w["v(xtb.xdut.wl0)"][t > c0[0]].max())
    print(f"# row 0 wordline, highest after the first access starts: {wl0_max * 1e3:.1f} mV")

    # the last read: Q 10 ns after its PCH rise (C3 fall)
    pf = crossings(t, w["v(xtb.pch)"], half, "fall")
    pf = pf[pf > c0[-1]]
    if pf.size == 0:
        raise MeasureError("the last read has no PCH fall")
    ts = crossing(t, w["v(xtb.pch)"], half, "rise", after=pf[0]) + 10e-9
    if ts > t[-1]:
        raise MeasureError("the run ends before the last read's Q can be sampled")
    read_errors = sum(level(at(f"v(xtb.q{b})", ts), vdd) != (LAST_READ >> b) & 1 for b in range(4))

    print(f"cells_changed = {len(changed)}")
    print(f"resets = {placed}")
    print(f"read_errors = {read_errors}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as e:
        print(f"reset post: measure failed: {e}", file=sys.stderr)
        sys.exit(1)
