#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasureError, crossings, read_wrdata, sample_bits, supply_energy, word  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PROG = ROOT / "tests/cases/segment.prog"
T_ACCESS = 100e-9      # one access: four 25 ns cycles
T_C0_TO_PCH = 37.5e-9  # C0 rise to the PCH fall at C1 fall
SWING_FRAC = 0.10      # the reference's lines within 10% of ground
ALIGN = 1e-9           # the two macros' PCH falls agree within this


def program():
    """The read accesses of the program: [(address, expected word)]."""
    reads = []
    for line in PROG.read_text().splitlines():
        f = line.split("#")[0].split()
        if f and f[0].upper() == "R":
            reads.append((int(f[1]), int(f[2], 16)))
    if not reads:
        raise MeasureError(f"{PROG.name}: no read found")
    return reads


def pch_windows(t, pch, vdd, count):
    falls = crossings(t, pch, 0.5 * vdd, "fall")
    if len(falls) < count:
        raise MeasureError(f"{len(falls)} PCH falls, {count} reads expected")
    return falls[:count]


def lowest(t, y, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise MeasureError("no samples in the read window")
    return float(y[sel].min())


# Post of the segment bench: bitline energy of a read, product against reference.
#
#     python3 benches/segment_post.py      reads segment.dat in $SIGNOFF_DIR
#
# Window: the last read of the program (tests/cases/segment.prog), from C0 rise, 37.5 ns before the
# product's PCH fall, for 100 ns; both macros take their inputs from the same controller through equal
# kit buffers, so the window is the same for both. Bitline energy is that of the precharge rail:
#
#     E_VPC     = -integral v(VPC) i(VPC) dt over the window
#     ratio_pct = 100 * E_VPC(product) / E_VPC(reference)
#
# Reference swing: in the reference every local line is joined to its global line, so a read must pull
# the discharging line of each selected column down in BOTH segments. The discharging line of bit b is
# the local BL when the cell holds 0 (BL meets Q) and BLB when it holds 1. ref_seg{s}_min_mv is the
# highest, over the four selected columns, of that line's lowest voltage in the window; the ratio is
# printed only when both come within 10% of ground, and the script exits non-zero otherwise.
# Also printed: the product's swings (selected segment, and the unselected one, which must stay up),
# and both Q words are checked against the program's expected word.
def main():
    w = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "segment.dat")
    t = w["time"]
    vdd = float(np.median(w["v(vdd)"]))
    reads = program()
    addr, want = reads[-1]
    k = len(reads) - 1
    seg, row = divmod(addr >> 2, 8)
    pos = addr & 3

    # the last read's window, from the product's PCH; the reference's must agree
    f_prod = pch_windows(t, w["v(xtb.pch)"], vdd, len(reads))
    f_ref = pch_windows(t, w["v(rpch)"], vdd, len(reads))
    if abs(f_prod[k] - f_ref[k]) > ALIGN:
        raise MeasureError(f"PCH falls differ by {abs(f_prod[k] - f_ref[k]) * 1e9:.3f} ns")
    t0 = f_prod[k] - T_C0_TO_PCH
    t1 = t0 + T_ACCESS
    if t[-1] < t1:
        raise MeasureError(f"the run ends at {t[-1] * 1e9:.1f} ns, before the read's window ends "
                           f"at {t1 * 1e9:.1f} ns")

    # both macros must have read the word
    for name, q in (("product", "xtb.q"), ("reference", "rq")):
        got = word(sample_bits(t, [w[f"v({q}{b})"] for b in range(4)], [t1 - 1e-9], vdd)[0])
        if got != want:
            raise MeasureError(f"{name} read Q = {got:x}, expected {want:x}")

    # the discharging local line of each selected column, per segment
    def line_min(prefix, s):
        worst = -np.inf
        for b in range(4):
            col = 4 * b + pos
            side = "b" if (want >> b) & 1 else ""
            worst = max(worst, lowest(t, w[f"v({prefix}.l{s}{side}_{col})"], t0, t1))
        return worst

    ref_min = [line_min("xref.xtb.xdut", s) for s in (0, 1)]
    prod_sel = line_min("xtb.xdut", seg)
    prod_unsel = line_min("xtb.xdut", 1 - seg)
    print(f"ref_seg0_min_mv = {ref_min[0] * 1e3:.2f}")
    print(f"ref_seg1_min_mv = {ref_min[1] * 1e3:.2f}")
    print(f"prod_sel_min_mv = {prod_sel * 1e3:.2f}")
    print(f"prod_unsel_min_mv = {prod_unsel * 1e3:.2f}")
    for s in (0, 1):
        if ref_min[s] > SWING_FRAC * vdd:
            raise MeasureError(f"reference segment {s}: discharging lines reach only {ref_min[s] * 1e3:.1f} mV, "
                               f"not within 10% of ground ({SWING_FRAC * vdd * 1e3:.0f} mV): a false reference")

    e_prod = supply_energy(t, w["v(vpc)"], w["i(vpc)"], t0, t1)
    e_ref = supply_energy(t, w["v(vpcr)"], w["i(vpcr)"], t0, t1)
    if not e_ref > 0:
        raise MeasureError(f"reference VPC energy {e_ref:.3e} J is not positive")
    print(f"prod_vpc_pj = {e_prod * 1e12:.4f}")
    print(f"ref_vpc_pj = {e_ref * 1e12:.4f}")
    print(f"ratio_pct = {100 * e_prod / e_ref:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as e:
        print(f"post segment: measure failed: {e}", file=sys.stderr)
        sys.exit(1)
