#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasureError, crossing, crossings, first_reach, mean_current, read_wrdata, sample_bits, supply_energy, word  # noqa: E402

T_ACCESS = 100e-9      # one access: four 25 ns cycles
T_C0_TO_PCH = 37.5e-9  # C0 rise to the PCH fall at C1 fall


# Posts of the macro benches: figures from the waveforms a deck wrote into $SIGNOFF_DIR.
#
#     python3 benches/post.py access    read_pj, write_pj, read_cheap_pj, sense_ns,
#                                       high_input_min_mv, vssa_write_mv, vssa_read_mv,
#                                       line_settle_ns (access.dat)
#     python3 benches/post.py bitline   develop_ns                   (bitline.dat)
#     python3 benches/post.py standby   current_na, wl_rest_max_mv   (standby.dat)
#     python3 benches/post.py average   power_uw, wiring_errors, wiring_checks (average.dat)
#
# Access windows: the controller starts access k at a C0 rising edge and drops PCH at the C1
# falling edge, 37.5 ns later, so access k spans [t_pch_fall(k) - 37.5 ns, + 100 ns].
# Energy and power count the macro's supplies VDD and VPC only, never the controller or its buffers.
# A figure that cannot be measured is not printed: the script exits non-zero.
def load(name: str):
    w = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.dat")
    vdd = float(np.median(w["v(vdd)"]))
    return w, w["time"], vdd


def windows(t, pch, vdd, count):
    falls = crossings(t, pch, 0.5 * vdd, "fall")
    if len(falls) < count:
        raise MeasureError(f"{len(falls)} PCH falls, {count} accesses expected")
    return [(f - T_C0_TO_PCH, f - T_C0_TO_PCH + T_ACCESS) for f in falls[:count]]


def macro_energy(w, t, t0, t1):
    """VDD plus VPC energy, joules."""
    v = w["v(vdd)"]
    return supply_energy(t, v, w["i(vdd)"], t0, t1) + supply_energy(t, v, w["i(vpc)"], t0, t1)


def q_word(w, t, at, vdd):
    bits = sample_bits(t, [w[f"v(xtb.q{b})"] for b in range(4)], [at], vdd)[0]
    return word(bits)


T_CE_SETTLE = 5e-9      # the end of an access's window: CE's fall at the macro pin, plus this


def ce_fall_after(w, t, t0, vdd):
    """CE's fall at the macro pin (half supply) after t0."""
    return crossing(t, w["v(xtb.ce)"], 0.5 * vdd, "fall", after=t0)


def access():
    """The access program (tests/cases/access.prog): 0 W 42 a, 1 W 21 5 (the worst write), 2 R 42 a,
    3 R 42 a back to back (the cheapest read), 4 R 21 5 (the worst read). The worst windows run from
    C0 to CE's fall plus 5 ns (CE rises and falls inside them, every address bit changes); the
    cheapest read's window is C0 to C0 + 100 ns, CE held high from the read before."""
    w, t, vdd = load("access")
    win = windows(t, w["v(xtb.pch)"], vdd, 5)
    for k, want in ((2, 0xA), (3, 0xA), (4, 0x5)):
        got = q_word(w, t, win[k][1] - 1e-9, vdd)
        if got != want:
            raise MeasureError(f"read {k}: Q = {got:x}, expected {want:x}")
    # CE: low before each worst access's C0 and falling inside its window; high through the cheapest
    ce = w["v(xtb.ce)"]
    for k in (1, 4):
        if np.interp(win[k][0] - 2e-9, t, ce) > 0.5 * vdd:
            raise MeasureError(f"access {k}: CE was not low before its C0")
    if min(np.interp(win[3][0] + d, t, ce) for d in (-2e-9, 50e-9)) < 0.5 * vdd:
        raise MeasureError("access 3: CE fell between the back-to-back reads")
    worst = {k: (win[k][0], ce_fall_after(w, t, win[k][0] + 50e-9, vdd) + T_CE_SETTLE) for k in (1, 4)}
    for k, (t0, t1) in worst.items():
        if t1 > t[-1]:
            raise MeasureError(f"access {k}: its window ends after the run")
        if not T_ACCESS < t1 - t0 < T_ACCESS + 10e-9:
            raise MeasureError(f"access {k}: CE fell {(t1 - t0 - T_CE_SETTLE) * 1e9:.1f} ns after C0")
    write_pj = macro_energy(w, t, *worst[1]) * 1e12
    read_pj = macro_energy(w, t, *worst[4]) * 1e12
    cheap_pj = macro_energy(w, t, *win[3]) * 1e12
    t_sae = crossing(t, w["v(xtb.sae)"], 0.5 * vdd, "rise", after=win[4][0])
    sense = max(crossing(t, w[f"v(xtb.q{b})"], 0.5 * vdd, "either", after=t_sae) - t_sae
                for b in range(4))
    if sense > T_ACCESS:
        raise MeasureError("Q did not change within the access")
    # Kickback: SAE forms the input pair's channels, whose charge pulls the data line that must stay
    # high (DL for a stored 1, DLB for a 0), its global line and the selected local line, while the
    # wordline is still open; the lowest that line reaches from SAE to the end of the read, over
    # the four bits, shows how much of the decision's margin the kickback takes.
    sel = (t >= t_sae) & (t <= win[4][1])
    high_min = min(
        float(np.min(w[f"v(xtb.xdut.xb{b}.{'dl' if (0x5 >> b) & 1 else 'dlb'})"][sel])) for b in range(4))
    # the array ground VSSA: its highest level in the worst write's and the worst read's window (the
    # footer's drop while the row's cells discharge their lines)
    vssa = w["v(xtb.xdut.vssa)"]
    drop = {k: float(np.max(vssa[(t >= t0) & (t <= t1)])) for k, (t0, t1) in worst.items()}
    settle = line_settle(w, t, vdd, list(worst.values()))
    print(f"read_pj = {read_pj:.4f}")
    print(f"write_pj = {write_pj:.4f}")
    print(f"read_cheap_pj = {cheap_pj:.4f}")
    print(f"sense_ns = {sense * 1e9:.4f}")
    print(f"high_input_min_mv = {high_min * 1e3:.1f}")
    print(f"vssa_write_mv = {abs(drop[1]) * 1e3:.3f}")
    print(f"vssa_read_mv = {abs(drop[4]) * 1e3:.3f}")
    print(f"line_settle_ns = {settle * 1e9:.3f}")


SETTLE_LINES = ("cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 seg0 seg1 pcb0 pcb1 saei wen wlen "
                "s0_0 s0_1 s0_2 s0_3 sb0_0 sb0_1 sb0_2 sb0_3 s1_0 s1_1 s1_2 s1_3 sb1_0 sb1_1 sb1_2 sb1_3 "
                "wl5 wl10 a0t a1t a2t a3t a4t a5t cet").split()


def line_settle(w, t, vdd, wins):
    """The slowest 10 to 90 % transition (seconds) of the driven lines and the data lines within the
    windows: each time a line crosses 10 % (50 %, 90 %) of the supply, the transition is timed from
    its last crossing of the start level before the half-supply crossing to its first crossing of the
    end level after it. Lines that never cross half supply in a window have no transition there."""
    names = [f"v(xtb.xdut.{n})" for n in SETTLE_LINES]
    names += [f"v(xtb.xdut.xb{b}.{p})" for b in range(4) for p in ("dl", "dlb")]
    lo, hi = 0.1 * vdd, 0.9 * vdd
    worst = 0.0
    count = 0
    for n in names:
        y = w[n]
        for t0, t1 in wins:
            for tm in crossings(t, y, 0.5 * vdd, "either"):
                if not t0 <= tm <= t1:
                    continue
                rising = np.interp(tm + 1e-12, t, y) > np.interp(tm - 1e-12, t, y)
                start, end = (lo, hi) if rising else (hi, lo)
                before = [c for c in crossings(t, y, start, "either") if c <= tm]
                after = [c for c in crossings(t, y, end, "either") if c >= tm]
                if not before or not after:
                    raise MeasureError(f"{n}: an edge at {tm * 1e9:.2f} ns does not reach 10 and 90 %")
                worst = max(worst, after[0] - before[-1])
                count += 1
    if count < 20:
        raise MeasureError(f"only {count} line transitions in the worst windows")
    return worst


def bitline():
    w, t, vdd = load("bitline")
    win = windows(t, w["v(xtb.pch)"], vdd, 3)
    t_wl = crossing(t, w["v(xtb.xdut.wl5)"], 0.5 * vdd, "rise", after=win[2][0])
    worst = 0.0
    for b in range(4):
        diff = np.abs(w[f"v(xtb.xdut.xb{b}.dl)"] - w[f"v(xtb.xdut.xb{b}.dlb)"])
        worst = max(worst, first_reach(t, diff, 0.12, after=t_wl) - t_wl)
    print(f"develop_ns = {worst * 1e9:.4f}")


def standby():
    w, t, vdd = load("standby")
    t0, t1 = 1.6e-6, 2.0e-6
    if w["v(busy)"][t >= t0].max() > 0.5 * vdd:
        raise MeasureError("the controller is busy in the standby window")
    i_na = (mean_current(t, w["i(vdd)"], t0, t1) + mean_current(t, w["i(vpc)"], t0, t1)) * 1e9
    sel = (t >= t0) & (t <= t1)
    wl_max = max(float(w[f"v(xtb.xdut.wl{r})"][sel].max()) for r in range(16))
    print(f"current_na = {i_na:.4f}")
    print(f"wl_rest_max_mv = {abs(wl_max) * 1e3:.4g}")


# The average bench's program (tests/cases/average.prog): kind, address, data or expected word.
AVERAGE_PROG = [("W", 56, 0xC), ("R", 56, 0xC), ("W", 38, 0xA), ("R", 38, 0xA),
                ("W", 21, 0x5), ("R", 21, 0x5), ("W", 42, 0x5), ("R", 42, 0x5)]


def cell_q(address: int, bit: int) -> str:
    """The q node of the cell that holds this bit of this word: row address div 4, column
    4 bit + address mod 4 (segment row div 8)."""
    row, pos = divmod(address, 4)
    seg, r = divmod(row, 8)
    return f"v(xtb.xdut.xarr.xs{seg}_xr{r}_xc{4 * bit + pos}_q)"


def average():
    w, t, vdd = load("average")
    win = windows(t, w["v(xtb.pch)"], vdd, 8)
    t0, t1 = win[0][0], win[-1][1]
    print(f"power_uw = {macro_energy(w, t, t0, t1) / (t1 - t0) * 1e6:.4f}")
    # the wiring check: each read's rdata at its done fall (registered at C3 rise), each written
    # word's cells at its write's done fall and at the end of the run
    ends = crossings(t, w["v(done)"], 0.5 * vdd, "fall")
    if len(ends) < len(AVERAGE_PROG):
        raise MeasureError(f"{len(ends)} done pulses, {len(AVERAGE_PROG)} accesses expected")
    errors = checks = 0
    written = {}
    for k, (kind, addr, value) in enumerate(AVERAGE_PROG):
        if kind == "R":
            got = word(sample_bits(t, [w[f"v(rd{b})"] for b in range(4)], [ends[k]], vdd)[0])
            errors += bin(got ^ value).count("1")
            checks += 4
            if got != value:
                print(f"# wiring: read {k} of {addr}: rdata {got:x}, expected {value:x}")
        else:
            written[addr] = value
            at = [ends[k]]
            bits = sample_bits(t, [w[cell_q(addr, b)] for b in range(4)], at, vdd)[0]
            errors += bin(word(bits) ^ value).count("1")
            checks += 4
            if word(bits) != value:
                print(f"# wiring: write {k} of {addr}: its cells hold {word(bits):x}, expected {value:x}")
    for addr, value in written.items():
        bits = sample_bits(t, [w[cell_q(addr, b)] for b in range(4)], [t[-1]], vdd)[0]
        errors += bin(word(bits) ^ value).count("1")
        checks += 4
        if word(bits) != value:
            print(f"# wiring: at the end word {addr}'s cells hold {word(bits):x}, expected {value:x}")
    print(f"wiring_errors = {errors}")
    print(f"wiring_checks = {checks}")


if __name__ == "__main__":
    try:
        {"access": access, "bitline": bitline, "standby": standby, "average": average}[sys.argv[1]]()
    except MeasureError as e:
        print(f"post {sys.argv[1]}: measure failed: {e}", file=sys.stderr)
        sys.exit(1)
