#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import pattern_def as pd  # noqa: E402
from meas import MeasureError, crossing, crossings, mean_current, read_wrdata, sample_bits, word  # noqa: E402

# Posts of the retention benches: figures from the waveforms a deck wrote into $SIGNOFF_DIR.
#
#     python3 benches/ret_post.py retention   (retention.dat: cold corners, held from the settled level)
#     python3 benches/ret_post.py entry       (ret_entry.dat: hot corners, entry simulated)
#
# Windows, by the decks' clocks: the hold is the last 20% of the time the clock is stopped with RET
# high; the standby window is 1.6..2.0 us after a clock stop with RET low, as the standby bench's.
# A figure that cannot be measured is not printed: the script exits non-zero.
MODES = {
    # hold window, standby window, the reads' words (address, expected word)
    "retention": {"dat": "retention.dat", "hold": (16e-6, 20e-6), "standby": (22.2e-6, 22.6e-6)},
    "entry": {"dat": "ret_entry.dat", "hold": (6.4e-3, 8.0e-3), "standby": (1.6e-6, 2.0e-6)},
}
READS = [(21, 0xA), (38, 0x5)]
SETTLE_MV = 10.0     # entry and wake: the array ground within 10 mV of its level
DRIFT_MAX_MV = 2.0   # a hold whose array ground moves more over its window is not settled


def within(t, y, t0, t1):
    """The values of y over [t0, t1]: its samples there and its interpolated ends (a quiet hold is
    simulated in long steps, so a window may hold few samples or none)."""
    sel = (t > t0) & (t < t1)
    return np.concatenate(([np.interp(t0, t, y)], y[sel], [np.interp(t1, t, y)]))


def supply(w, t, t0, t1):
    return mean_current(t, w["i(vdd)"], t0, t1), mean_current(t, w["i(vpc)"], t0, t1)


def first_within(t, v, ref, after, tol):
    """First time after `after` at which v comes within tol of ref (v approaches ref monotonically
    there: the wake before the first access, the entry before the hold's end)."""
    sel = t >= after
    inside = np.nonzero(np.abs(v[sel] - ref) <= tol)[0]
    if len(inside) == 0:
        raise MeasureError("the array ground never came within its tolerance")
    k = int(np.nonzero(sel)[0][0] + inside[0])
    if k == 0 or abs(v[k - 1] - ref) <= tol:
        return float(t[k])
    # interpolate between the last sample outside and the first inside
    a, b = abs(v[k - 1] - ref) - tol, abs(v[k] - ref) - tol
    return float(t[k - 1] + (t[k] - t[k - 1]) * a / (a - b))


def main(mode: str) -> None:
    m = MODES[mode]
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    w = read_wrdata(run / m["dat"])
    t = w["time"]
    vdd = float(np.median(w["v(vdd)"]))
    half = 0.5 * vdd
    ret, vssa = w["v(xtb.ret)"], w["v(xtb.xdut.vssa)"]
    h0, h1 = m["hold"]
    s0, s1 = m["standby"]
    if t[-1] < max(h1, s1):
        raise MeasureError(f"the run ended at {t[-1]:.3e} s, before its windows")
    if within(t, ret, h0, h1).min() < 0.9 * vdd:
        raise MeasureError("RET was not high through the hold window")
    if max(within(t, w["v(busy)"], h0, h1).max(), within(t, w["v(busy)"], s0, s1).max()) > half:
        raise MeasureError("the controller was busy in the hold or standby window")
    # retention current, settled: VDD and VPC over the hold window, and the array ground's drift
    i_vdd, i_vpc = supply(w, t, h0, h1)
    v_h0, v_h1 = np.interp(h0, t, vssa), np.interp(h1, t, vssa)
    drift_mv = (v_h1 - v_h0) * 1e3
    if abs(drift_mv) > DRIFT_MAX_MV:
        raise MeasureError(f"the array ground moved {drift_mv:.2f} mV over the hold window: not settled")
    ret_na = (i_vdd + i_vpc) * 1e9
    # standby, the same run, RET low
    if within(t, ret, s0, s1).max() > half:
        raise MeasureError("RET was high in the standby window")
    standby_na = sum(supply(w, t, s0, s1)) * 1e9
    v_rest = float(np.mean(within(t, vssa, s0, s1)))
    # the cells' voltage in retention: VDD less the highest array ground while RET is high
    t_rise = crossing(t, ret, half, "rise") if ret[0] < half else float(t[0])
    t_fall = crossing(t, ret, half, "fall", after=h1)
    cell_v_min_mv = (vdd - float(within(t, vssa, t_rise, t_fall).max())) * 1e3
    # wake: RET's fall to the array ground within 10 mV of its level at rest, before the first access
    # after the hold pulls it again (its PCH fall)
    t_wake = first_within(t, vssa, v_rest, t_fall, SETTLE_MV * 1e-3)
    pch_after = [f for f in crossings(t, w["v(xtb.pch)"], half, "fall") if f > t_fall]
    if not pch_after or t_wake > pch_after[0]:
        raise MeasureError("the array ground did not return to its level at rest before the first access")
    wake_ns = (t_wake - t_fall) * 1e9
    # entry (entry mode): RET's rise to the array ground within 10 mV of its level at the hold's end
    entry_us = None
    if mode == "entry":
        sel = (t >= t_rise) & (t <= h1)
        entry_us = (first_within(t[sel], vssa[sel], v_h1, t_rise, SETTLE_MV * 1e-3) - t_rise) * 1e6
    # reads after the hold: rdata at each done fall (registered at C3 rise)
    ends = [e for e in crossings(t, w["v(done)"], half, "fall") if e > t_fall]
    if len(ends) != len(READS):
        raise MeasureError(f"{len(ends)} accesses completed after the hold, {len(READS)} expected")
    read_errors = 0
    for (addr, want), e in zip(READS, ends):
        got = word(sample_bits(t, [w[f"v(rd{b})"] for b in range(4)], [e], vdd)[0])
        read_errors += bin(got ^ want).count("1")
        if got != want:
            print(f"# read of {addr}: rdata {got:x}, expected {want:x}")
    # every cell against its start value: at the hold's end (against the array ground: a 1 is above
    # 70% of the cell's voltage, a 0 below 30%, else changed) and at the end of the run
    changed = set()
    v_g = float(np.interp(h1, t, vssa))
    for r, c in pd.cells():
        q = w[f"v({pd.cell_node(r, c)})"]
        frac = (float(np.interp(h1, t, q)) - v_g) / (vdd - v_g)
        bit = 1 if frac > 0.7 else 0 if frac < 0.3 else None
        end = sample_bits(t, [q], [t[-1]], vdd)[0][0] if abs(q[-1] - half) > 0.2 * vdd else None
        if bit != pd.start_bit(r, c) or end != pd.start_bit(r, c):
            changed.add((r, c))
    for r, c in sorted(changed)[:20]:
        print(f"# changed: cell row {r} column {c}")
    print(f"ret_na = {ret_na:.5g}")
    print(f"ret_vdd_na = {i_vdd * 1e9:.5g}")
    print(f"ret_vpc_na = {i_vpc * 1e9:.5g}")
    print(f"vssa_ret_mv = {v_h1 * 1e3:.2f}")
    print(f"vssa_drift_mv = {abs(drift_mv):.3f}")
    print(f"cell_v_min_mv = {cell_v_min_mv:.1f}")
    print(f"standby_na = {standby_na:.5g}")
    print(f"ret_ratio_pct = {ret_na / standby_na * 100:.3f}")
    print(f"wake_ns = {wake_ns:.3f}")
    if entry_us is not None:
        print(f"entry_us = {entry_us:.2f}")
    print(f"reads = {len(ends)}")
    print(f"read_errors = {read_errors}")
    print(f"cells_changed = {len(changed)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except MeasureError as e:
        print(f"ret_post {sys.argv[1]}: measure failed: {e}", file=sys.stderr)
        sys.exit(1)
