#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import pattern_def as pd  # noqa: E402
from meas import MeasureError, crossing, crossings, level, mean_current, read_wrdata  # noqa: E402

ROW, POS = 5, 1                                # address 21
READS = {0: 0xA, 2: 0x5}                       # access index: expected word
WRITE_INDEX, WRITE_WORD = 1, 0x5
T_CYCLE = 25e-9
AVG = 0.5e-9                                   # running mean for the peaks
GRID = 0.02e-9
SETTLE = 25e-9                                 # a stop's mean leaves out the response to the last edge


def running_peak(t, i, t0, t1):
    """Highest AVG-long running mean of i over [t0, t1]: i resampled on a fine grid, then averaged."""
    tg = np.arange(t0, t1, GRID)
    if tg.size < 2:
        raise MeasureError(f"window [{t0!r}, {t1!r}] too short")
    ig = np.interp(tg, t, i)
    n = max(1, int(round(AVG / GRID)))
    c = np.concatenate(([0.0], np.cumsum(ig)))
    return float(((c[n:] - c[:-n]) / n).max())


# Post of the clock-stop bench: cells of the accessed row, read data, supply current.
#
# Reads $SIGNOFF_DIR/clockstop.dat. Accesses (tests/cases/clockstop.prog): read of address 21 (row 5,
# position 1, holds a), write 5 to it, read it back. Each access is found by its PCH fall (C1 fall);
# its C1 rise is the last CLK rise before that, C2 rise the first CLK rise after it, C3 rise the next.
# Stops: stop A is CKEN low (C1 high half), stop B is CLK low from C1 fall to C2 rise for more than a
# microsecond (the source stalled, just after C1 fall); the post checks
# that each stop found the macro in the state the deck meant (A: PCH 1, WLE 0; B: PCH 0, WLE 1, row 5
# open) and fails the run otherwise.
#
# Supply current i = -(i(VDD) + i(VPC)), delivered by the macro's two supplies.
# - stop_mean_ua: the highest mean of i over one stop (10 us), less its first 25 ns (the macro's
#   response to the edge before it).
# - c1_peak_ua, c3_peak_ua: the highest value of i, as a 0.5 ns running mean, over C1 (C1 rise to C2
#   rise, the stops included) and over C3 (C3 rise to the next C0 rise, 25 ns), of both accesses.
# - row_changed: cells of row 5 that, at any check, are not at their expected level (1 above 0.7 Vdd,
#   0 below 0.3 Vdd, else changed): before the first access, at the end of each stop, after each access
#   and at the end. Expected: the start value; the written word's four cells hold 5 from the write's
#   stop B on (its row has then been open on driven lines for 2 ns; the check is at the stop's end).
# - read_errors: bits of Q, sampled 10 ns after each read's C3 fall (held by the output latch), that
#   differ from the word expected (a, then 5); an undecided Q bit counts as an error.
# A figure that cannot be measured is not printed: the script exits non-zero.
def main() -> int:
    w = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "clockstop.dat")
    t = w["time"]
    vdd = float(np.median(w["v(vdd)"]))
    half = 0.5 * vdd
    itot = -(w["i(vdd)"] + w["i(vpc)"])
    clk = w["v(xtb.clk)"]

    # accesses: C1 fall at the PCH fall; C1 rise, C2 rise, C3 rise from CLK
    pch_falls = crossings(t, w["v(xtb.pch)"], half, "fall")
    if len(pch_falls) != 3:
        raise MeasureError(f"{len(pch_falls)} PCH falls, 3 accesses expected")
    rises = crossings(t, clk, half, "rise")
    acc = []
    for tf in pch_falls:
        before, after = rises[rises < tf], rises[rises > tf]
        if before.size == 0 or after.size < 3:
            raise MeasureError(f"clock edges missing around the access with PCH fall at {tf!r}")
        acc.append({"c1": before[-1], "c1f": tf, "c2": after[0], "c3": after[1], "c0n": after[2],
                    "pch_up": crossing(t, w["v(xtb.pch)"], half, "rise", after=tf)})

    # stops: A = CKEN low; B = CLK low for longer than a microsecond (the source stalled high);
    # two of each, the read's first
    falls = crossings(t, clk, half, "fall")
    stops = []
    a_starts = crossings(t, w["v(cken)"], half, "fall")
    a_ends = crossings(t, w["v(cken)"], half, "rise")
    b = [(f, rises[rises > f][0]) for f in falls if np.any(rises > f) and rises[rises > f][0] - f > 1e-6]
    if len(a_starts) != 2 or len(a_ends) != 2 or len(b) != 2:
        raise MeasureError(f"{len(a_starts)} CKEN falls, {len(a_ends)} rises, {len(b)} long CLK lows: 2 each expected")
    stops += [("A", k, s, e) for k, (s, e) in enumerate(zip(a_starts, a_ends))]
    stops += [("B", k, s, e) for k, (s, e) in enumerate(b)]
    stops.sort(key=lambda x: x[2])

    def at(vec, tt):
        return float(np.interp(tt, t, w[vec]))

    wl = f"v(xtb.xdut.wl{ROW})"
    for name, k, s, e in stops:
        kind = "read" if k == 0 else "write"
        a = acc[0] if k == 0 else acc[WRITE_INDEX]
        if not (a["c1"] < s < e and (e < a["c1f"] if name == "A" else s < a["c1f"] and e <= a["c2"])):
            raise MeasureError(f"{kind} stop {name} [{s!r}, {e!r}] is not inside C1 where meant")
        m = 0.5 * (s + e)
        pch, wle = level(at("v(xtb.pch)", m), vdd), level(at("v(xtb.wle)", m), vdd)
        want = (1, 0) if name == "A" else (0, 1)
        if (pch, wle) != want:
            raise MeasureError(f"{kind} stop {name}: PCH {pch}, WLE {wle} mid-stop, {want} meant")
        if np.ptp(clk[(t > s + 1e-9) & (t < e)]) > 0.1 * vdd:
            raise MeasureError(f"{kind} stop {name}: CLK moved during the stop")
        print(f"# {kind} stop {name}: {(e - s) * 1e6:.3f} us from {s * 1e9:.1f} ns;"
              f" at its end PCH {at('v(xtb.pch)', e):.3f} V, WLE {at('v(xtb.wle)', e):.3f} V,"
              f" WE {at('v(xtb.we)', e):.3f} V, WL{ROW} {at(wl, e):.3f} V,"
              f" PCB0 {at('v(xtb.xdut.pcb0)', e):.3f} V, WEN {at('v(xtb.xdut.wen)', e):.3f} V;"
              f" accessed column BL {at('v(xtb.xdut.l0_1)', e):.3f} V BLB {at('v(xtb.xdut.l0b_1)', e):.3f} V;"
              f" half-selected column BL {at('v(xtb.xdut.l0_0)', e):.3f} V BLB {at('v(xtb.xdut.l0b_0)', e):.3f} V;"
              f" mean current {mean_current(t, -itot, s + SETTLE, e) * 1e6:.4f} uA")

    # cells of the accessed row at every check
    start = {col: pd.start_bit(ROW, col) for col in range(16)}
    written = {4 * b + POS: (WRITE_WORD >> b) & 1 for b in range(4)}
    write_b_start = [s for name, k, s, e in stops if name == "B" and k == 1][0]
    checks = [acc[0]["c1"] - T_CYCLE - 5e-9]
    checks += [e - 0.5e-9 for _, _, _, e in stops]
    checks += [a["pch_up"] + 10e-9 for a in acc]
    checks += [t[-1]]
    changed = set()
    for tc in checks:
        for col in range(16):
            exp = written.get(col, start[col]) if tc > write_b_start else start[col]
            got = level(at(f"v({pd.cell_node(ROW, col)})", tc), vdd)
            if got != exp:
                changed.add(col)
                print(f"# cell row {ROW} column {col}: level {got} at {tc * 1e9:.1f} ns, expected {exp}")

    # read data
    read_errors = 0
    for k, want in READS.items():
        ts = acc[k]["pch_up"] + 10e-9
        for b in range(4):
            got = level(at(f"v(xtb.q{b})", ts), vdd)
            if got != (want >> b) & 1:
                read_errors += 1
                print(f"# read {k}: Q{b} level {got}, expected {(want >> b) & 1}")

    stop_mean = max(mean_current(t, -itot, s + SETTLE, e) for _, _, s, e in stops)
    c1_peak = max(running_peak(t, itot, acc[k]["c1"], acc[k]["c2"]) for k in range(3))
    c3_peak = max(running_peak(t, itot, acc[k]["c3"], acc[k]["c0n"]) for k in range(3))
    for k in range(3):
        print(f"# access {k}: C1 peak {running_peak(t, itot, acc[k]['c1'], acc[k]['c2']) * 1e6:.1f} uA,"
              f" C3 peak {running_peak(t, itot, acc[k]['c3'], acc[k]['c0n']) * 1e6:.1f} uA")
    print(f"row_changed = {len(changed)}")
    print(f"read_errors = {read_errors}")
    print(f"stop_mean_ua = {stop_mean * 1e6:.4f}")
    print(f"c1_peak_ua = {c1_peak * 1e6:.2f}")
    print(f"c3_peak_ua = {c3_peak * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as e:
        print(f"clockstop post: measure failed: {e}", file=sys.stderr)
        sys.exit(1)
