from __future__ import annotations

import numpy as np
from numpy.typing import ArrayLike

from ._checks import as_trace, check_window


# Energy, power and current delivered by a supply, from its ngspice waveforms.
#
# ngspice's i(Vsrc) is the current into the source's + terminal, so a supply delivering power has
# i < 0 and the delivered power is p(t) = -v(t) i(t). Over a window [t0, t1]:
#
#     E     = -integral_t0^t1 v(t) i(t) dt            (J)
#     P_avg = E / (t1 - t0)                            (W)
#     I_avg = -integral_t0^t1 i(t) dt / (t1 - t0)      (A, > 0 while delivering)
#
# Each integral is the trapezoid rule on the samples: the integrand is taken as linear between samples,
# and at a window end that falls between samples its value is interpolated linearly on that segment,
# so the result is exact for a piecewise-linear integrand.
def _integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """integral_t0^t1 y dt, trapezoid on [t0, samples strictly inside, t1], y interpolated at the ends."""
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)))


def supply_energy(t: ArrayLike, v: ArrayLike, i: ArrayLike, t0: float, t1: float) -> float:
    """E = -integral_t0^t1 v i dt, joules delivered by the supply (v may be a scalar DC level)."""
    ta, va, ia = as_trace(t, v, i)
    t0, t1 = check_window(ta, t0, t1)
    return -_integral(ta, va * ia, t0, t1)


def average_power(t: ArrayLike, v: ArrayLike, i: ArrayLike, t0: float, t1: float) -> float:
    """P_avg = E / (t1 - t0), watts delivered by the supply over the window."""
    ta, va, ia = as_trace(t, v, i)
    t0, t1 = check_window(ta, t0, t1)
    return -_integral(ta, va * ia, t0, t1) / (t1 - t0)


def mean_current(t: ArrayLike, i: ArrayLike, t0: float, t1: float) -> float:
    """I_avg = -integral_t0^t1 i dt / (t1 - t0), amps delivered (positive while the supply sources)."""
    ta, ia = as_trace(t, i)
    t0, t1 = check_window(ta, t0, t1)
    return -_integral(ta, ia, t0, t1) / (t1 - t0)
