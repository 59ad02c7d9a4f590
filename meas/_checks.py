from __future__ import annotations

import numpy as np

from .errors import MeasureError


def as_trace(t: object, *ys: object) -> tuple[np.ndarray, ...]:
    """Return t and each y as float arrays after checking they form one sampled waveform.

    t: 1-D, at least two samples, finite, non-decreasing, spanning a positive time.
    y: 1-D, finite, as long as t (a scalar y is broadcast to t, e.g. a DC supply voltage).
    """
    ta = np.asarray(t, dtype=float)
    if ta.ndim != 1 or ta.size < 2:
        raise MeasureError(f"time must be 1-D with at least 2 samples, got shape {ta.shape}")
    if not np.all(np.isfinite(ta)):
        raise MeasureError("time has a non-finite sample")
    if np.any(np.diff(ta) < 0.0):
        k = int(np.argmax(np.diff(ta) < 0.0))
        raise MeasureError(f"time goes backwards at sample {k + 1} ({ta[k]!r} -> {ta[k + 1]!r})")
    if not ta[-1] > ta[0]:
        raise MeasureError("time spans no interval")
    out = [ta]
    for j, y in enumerate(ys):
        ya = np.asarray(y, dtype=float)
        if ya.ndim == 0:
            ya = np.full_like(ta, float(ya))
        if ya.shape != ta.shape:
            raise MeasureError(f"signal {j} has shape {ya.shape}, time has {ta.shape}")
        if not np.all(np.isfinite(ya)):
            raise MeasureError(f"signal {j} has a non-finite sample")
        out.append(ya)
    return tuple(out)


def check_window(t: np.ndarray, t0: float, t1: float) -> tuple[float, float]:
    """Check t[0] <= t0 < t1 <= t[-1]; ends within 1e-9 of the span outside are taken as the ends."""
    t0, t1 = float(t0), float(t1)
    if not (np.isfinite(t0) and np.isfinite(t1)):
        raise MeasureError(f"window [{t0!r}, {t1!r}] is not finite")
    if not t1 > t0:
        raise MeasureError(f"window [{t0!r}, {t1!r}] is empty or reversed")
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"window [{t0!r}, {t1!r}] is outside the waveform [{t[0]!r}, {t[-1]!r}]")
    return max(t0, float(t[0])), min(t1, float(t[-1]))
