from __future__ import annotations

from typing import Literal

import numpy as np
from numpy.typing import ArrayLike

from ._checks import as_trace
from .errors import MeasureError

Edge = Literal["rise", "fall", "either"]


# Crossing times, reach times and delays on sampled waveforms, interpolated linearly.
#
# A crossing of `level` is a change of sign of y - level between two samples that are off the level
# (samples lying exactly on it are carried through, so a touch that turns back is no crossing).
# Between samples y_k, y_k+1 on either side the crossing is at
#
#     t_c = t_k + (level - y_k) / (y_k+1 - y_k) * (t_k+1 - t_k)
#
# and when samples lie exactly on the level, at the first of them. Nothing found raises MeasureError.
def crossings(t: ArrayLike, y: ArrayLike, level: float, edge: Edge = "either") -> np.ndarray:
    """All crossing times of y through `level` in the direction `edge`, ascending (may be empty)."""
    if edge not in ("rise", "fall", "either"):
        raise MeasureError(f"edge must be 'rise', 'fall' or 'either', got {edge!r}")
    ta, ya = as_trace(t, y)
    level = _finite(level, "level")
    s = np.sign(ya - level)
    nz = np.flatnonzero(s)                      # samples off the level
    if nz.size < 2:
        return np.empty(0)
    a, b = nz[:-1], nz[1:]                      # consecutive off-level samples
    change = s[a] != s[b]
    if edge == "rise":
        change &= s[b] > 0
    elif edge == "fall":
        change &= s[b] < 0
    a, b = a[change], b[change]
    adj = b == a + 1
    tc = np.empty(a.size)
    ka = a[adj]
    tc[adj] = ta[ka] + (level - ya[ka]) / (ya[ka + 1] - ya[ka]) * (ta[ka + 1] - ta[ka])
    tc[~adj] = ta[a[~adj] + 1]                  # first sample lying on the level
    return tc


def crossing(t: ArrayLike, y: ArrayLike, level: float, edge: Edge = "rise",
             after: float | None = None, n: int = 1) -> float:
    """Time of the n-th crossing of `level` (edge rise, fall or either) strictly later than `after`."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasureError(f"n must be a whole number >= 1, got {n!r}")
    tc = crossings(t, y, level, edge)
    if after is not None:
        tc = tc[tc > _finite(after, "after")]
    if tc.size < n:
        since = "" if after is None else f" after t = {after!r}"
        raise MeasureError(f"{edge} crossing {n} of level {level!r}{since} not found "
                           f"({tc.size} found)")
    return float(tc[n - 1])


def first_reach(t: ArrayLike, y: ArrayLike, level: float, after: float | None = None,
                *, allow_at_start: bool = False) -> float:
    """First time >= `after` at which y >= level, y interpolated linearly (after=None: from t[0]).

    For a differential, pass y = abs(vp - vn). If y is already at or above the level at `after`
    the answer would be `after` itself, a zero-length measure that usually means the bench is
    wrong (lines not equalised), so that raises MeasureError unless allow_at_start is set.
    """
    ta, ya = as_trace(t, y)
    level = _finite(level, "level")
    ts = ta[0] if after is None else _finite(after, "after")
    if ts < ta[0] or ts > ta[-1]:
        raise MeasureError(f"after = {ts!r} is outside the waveform [{ta[0]!r}, {ta[-1]!r}]")
    later = ta > ts
    tw = np.concatenate(([ts], ta[later]))
    yw = np.concatenate(([np.interp(ts, ta, ya)], ya[later]))
    hit = np.flatnonzero(yw >= level)
    if hit.size == 0:
        raise MeasureError(f"level {level!r} not reached after t = {ts!r} (max {yw.max()!r})")
    k = int(hit[0])
    if k == 0:
        if allow_at_start:
            return float(ts)
        raise MeasureError(f"y = {yw[0]!r} is already >= {level!r} at t = {ts!r}")
    return float(tw[k - 1] + (level - yw[k - 1]) / (yw[k] - yw[k - 1]) * (tw[k] - tw[k - 1]))


def delay(t: ArrayLike, y1: ArrayLike, lvl1: float, edge1: Edge, y2: ArrayLike, lvl2: float,
          edge2: Edge, after: float | None = None) -> float:
    """t2 - t1: t1 the first edge1 crossing of lvl1 by y1 after `after`, t2 the next edge2 crossing
    of lvl2 by y2 strictly later than t1."""
    t1 = crossing(t, y1, lvl1, edge1, after=after)
    t2 = crossing(t, y2, lvl2, edge2, after=t1)
    return t2 - t1


def _finite(x: float, what: str) -> float:
    try:
        xf = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} = {x!r} is not a number") from None
    if not np.isfinite(xf):
        raise MeasureError(f"{what} = {x!r} is not finite")
    return xf
