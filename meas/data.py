from __future__ import annotations

from typing import Hashable, Mapping, Sequence

import numpy as np
from numpy.typing import ArrayLike

from ._checks import as_trace
from .errors import MeasureError

LOW, HIGH = 0.3, 0.7                         # decided-level bounds, fractions of Vdd


# Logic levels sampled from waveforms, words, and checks on expected data and cell flips.
#
# A sample v is a 1 if v > 0.7 Vdd, a 0 if v < 0.3 Vdd; 0.3 Vdd <= v <= 0.7 Vdd is undecided and
# raises MeasureError (a level that a reader could take either way is a failure, not a guess).
def level(v: float, vdd: float) -> int | None:
    """1 if v > 0.7 Vdd, 0 if v < 0.3 Vdd, None between (undecided: for a cell, a changed value)."""
    v, vdd = float(v), float(vdd)
    if not (np.isfinite(vdd) and vdd > 0.0):
        raise MeasureError(f"vdd = {vdd!r} must be a positive voltage")
    if not np.isfinite(v):
        raise MeasureError(f"level of {v!r} V")
    if v > HIGH * vdd:
        return 1
    if v < LOW * vdd:
        return 0
    return None


def sample_bits(t: ArrayLike, ys: Sequence[ArrayLike], times: ArrayLike, vdd: float) -> list[list[int]]:
    """bits[k][j] = 1 if y_j(times[k]) > Vdd/2 else 0, y interpolated linearly at each sample time.

    Raises MeasureError if a sample time is outside the waveform or a sampled level is undecided
    (0.3 Vdd <= v <= 0.7 Vdd).
    """
    if len(ys) == 0:
        raise MeasureError("no signals to sample")
    arrays = as_trace(t, *ys)
    ta, sig = arrays[0], arrays[1:]
    vdd = float(vdd)
    if not (np.isfinite(vdd) and vdd > 0.0):
        raise MeasureError(f"vdd = {vdd!r} must be a positive voltage")
    ts = np.atleast_1d(np.asarray(times, dtype=float))
    if ts.ndim != 1 or ts.size == 0 or not np.all(np.isfinite(ts)):
        raise MeasureError("sample times must be a non-empty 1-D list of finite times")
    if ts.min() < ta[0] or ts.max() > ta[-1]:
        raise MeasureError(f"sample times [{ts.min()!r}, {ts.max()!r}] outside the waveform "
                           f"[{ta[0]!r}, {ta[-1]!r}]")
    v = np.array([np.interp(ts, ta, y) for y in sig]).T        # v[k, j]
    undecided = (v >= LOW * vdd) & (v <= HIGH * vdd)
    if undecided.any():
        k, j = (int(x) for x in np.argwhere(undecided)[0])
        raise MeasureError(f"signal {j} at t = {ts[k]!r} is {v[k, j]!r} V, undecided "
                           f"(between {LOW * vdd!r} and {HIGH * vdd!r})")
    return (v > 0.5 * vdd).astype(int).tolist()


def word(bits: Sequence[int]) -> int:
    """W = sum_b bits[b] * 2^b, bit 0 first."""
    if len(bits) == 0:
        raise MeasureError("no bits")
    w = 0
    for b, x in enumerate(bits):
        if x not in (0, 1):
            raise MeasureError(f"bit {b} is {x!r}, not 0 or 1")
        w |= int(x) << b
    return w


def compare_words(expected: Sequence[int], got: Sequence[int],
                  width: int = 4) -> tuple[int, list[tuple[int, int, int]]]:
    """(bit errors, misses): bit errors = sum_k popcount(expected_k XOR got_k); misses lists
    (index, expected_k, got_k) for each word that differs. Words are 0 .. 2^width - 1."""
    if len(expected) != len(got):
        raise MeasureError(f"{len(expected)} expected words, {len(got)} read")
    if len(expected) == 0:
        raise MeasureError("no words to compare")
    errors = 0
    misses: list[tuple[int, int, int]] = []
    for k, (e, g) in enumerate(zip(expected, got)):
        for name, x in (("expected", e), ("read", g)):
            if isinstance(x, bool) or not isinstance(x, (int, np.integer)) or not 0 <= x < 1 << width:
                raise MeasureError(f"{name} word {k} is {x!r}, not a {width}-bit word")
        diff = int(e) ^ int(g)
        if diff:
            errors += bin(diff).count("1")
            misses.append((k, int(e), int(g)))
    return errors, misses


def flips(start: Mapping[Hashable, int], now: Mapping[Hashable, int]) -> list[Hashable]:
    """Cells c with now[c] != start[c], in the order of start; both must hold the same cells."""
    _check_cells(start, "start")
    _check_cells(now, "now")
    missing = [c for c in start if c not in now]
    extra = [c for c in now if c not in start]
    if missing or extra:
        raise MeasureError(f"cells differ: missing now {missing[:8]}, not in start {extra[:8]}")
    return [c for c in start if now[c] != start[c]]


def ever_flipped(start: Mapping[Hashable, int],
                 snapshots: Sequence[Mapping[Hashable, int]]) -> list[Hashable]:
    """Cells c with snapshot[c] != start[c] in ANY snapshot (a flip undone later still counts)."""
    if len(snapshots) == 0:
        raise MeasureError("no snapshots: nothing was checked")
    hit: set[Hashable] = set()
    for s in snapshots:
        hit.update(flips(start, s))
    return [c for c in start if c in hit]


def _check_cells(cells: Mapping[Hashable, int], what: str) -> None:
    if len(cells) == 0:
        raise MeasureError(f"{what} holds no cells")
    for c, x in cells.items():
        if isinstance(x, bool) or x not in (0, 1):
            raise MeasureError(f"{what}[{c!r}] is {x!r}, not 0 or 1")
