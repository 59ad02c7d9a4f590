import math

import numpy as np
import pytest

from meas import MeasureError, crossing, crossings, delay, first_reach

VDD, TAU, DV = 1.8, 1e-9, 0.12
T_STAR = -TAU * math.log(1 - DV / VDD)            # y = VDD exp(-t/tau) reaches VDD - DV


def rc(t: np.ndarray) -> np.ndarray:
    return VDD * np.exp(-t / TAU)


def test_rc_fine_grid() -> None:
    t = np.arange(0.0, 5e-9, 1e-12)                 # 1 ps steps
    tc = crossing(t, rc(t), VDD - DV, "fall")
    assert abs(tc - T_STAR) < 0.1e-12
    assert crossing(t, rc(t), VDD - DV, "either") == tc


def test_rc_coarse_grid_within_computed_interpolation_error() -> None:
    h = 0.3e-9
    t = np.arange(0.0, 5e-9, h)
    y = rc(t)
    tc = crossing(t, y, VDD - DV, "fall")
    # the answer is the chord's crossing on the segment [a, b] around t*
    k = int(np.searchsorted(t, T_STAR)) - 1
    a, b = t[k], t[k + 1]
    chord = a + (VDD - DV - y[k]) / (y[k + 1] - y[k]) * h
    assert tc == pytest.approx(chord, abs=1e-21)
    # chord - curve at t* is (t*-a)(b-t*)/2 * y''(xi) with y'' = y/tau^2 between y(b) and y(a);
    # the chord has slope s, so the chord crosses late by that error / |s|: a bracket, not a guess
    s = abs(y[k + 1] - y[k]) / h
    lo = (T_STAR - a) * (b - T_STAR) / 2 * (y[k + 1] / TAU**2) / s
    hi = (T_STAR - a) * (b - T_STAR) / 2 * (y[k] / TAU**2) / s
    assert lo <= tc - T_STAR <= hi
    assert hi < 10e-12                               # 0.3 ns grid: within 10 ps, and a sample is not


def test_no_rise_on_a_discharge() -> None:
    t = np.linspace(0.0, 5e-9, 501)
    with pytest.raises(MeasureError, match="rise crossing 1 of level"):
        crossing(t, rc(t), VDD - DV, "rise")


def test_nth_crossing_and_after_on_a_sine() -> None:
    f = 100e6                                       # zero crossings every 5 ns: rise at 0, 10, 20 ns
    t = np.arange(-1000, 49001) * 1e-12             # 1 ps grid, -1 to 49 ns: rise at 0 is seen
    y = np.sin(2 * np.pi * f * t)
    assert crossing(t, y, 0.0, "rise") == pytest.approx(0.0, abs=1e-15)
    assert crossing(t, y, 0.0, "rise", n=3) == pytest.approx(20e-9, abs=1e-15)
    assert crossing(t, y, 0.0, "fall", after=12e-9) == pytest.approx(15e-9, abs=1e-15)
    assert crossing(t, y, 0.0, "either", after=12e-9, n=2) == pytest.approx(20e-9, abs=1e-15)
    tc = crossing(t, y, 0.0, "fall", after=0.0)
    assert crossing(t, y, 0.0, "fall", after=tc) == pytest.approx(tc + 10e-9, abs=1e-15)
    assert crossings(t, y, 0.0, "either").size == 10
    with pytest.raises(MeasureError, match="fall crossing 6 .* not found \\(5 found\\)"):
        crossing(t, y, 0.0, "fall", n=6, after=1e-9)


def test_touch_is_no_crossing_and_plateau_on_level() -> None:
    t = np.arange(6) * 1e-9
    touch = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.0])
    assert crossings(t, touch, 1.0, "either").size == 0
    plateau = np.array([0.0, 1.0, 1.0, 1.0, 2.0, 2.0])
    assert crossing(t, plateau, 1.0, "rise") == 1e-9   # first sample lying on the level
    assert crossings(t, plateau, 1.0, "fall").size == 0


def bitline_pair(t: np.ndarray, t_wl: float, r_bl: float, r_blb: float) -> tuple:
    """Both lines at VDD until t_wl, then falling at r_bl and r_blb (V/s)."""
    d = np.clip(t - t_wl, 0.0, None)
    return VDD - r_bl * d, VDD - r_blb * d


def test_differential_pair_diverging_at_known_rate() -> None:
    t = 0.0123e-9 + np.arange(0.0, 4e-9, 7e-12)     # grid not aligned to any event
    wl = np.interp(t, [0.0, 1.0e-9, 1.2e-9, 4e-9], [0.0, 0.0, VDD, VDD])   # half supply at 1.1 ns
    t_wl = crossing(t, wl, VDD / 2, "rise")
    assert t_wl == pytest.approx(1.1e-9, abs=1e-18)
    bl, blb = bitline_pair(t, 1.1e-9, 200e-3 / 1e-9, 40e-3 / 1e-9)      # diverge at 160 mV/ns
    diff = np.abs(bl - blb)
    assert first_reach(t, diff, 0.12, after=t_wl) - t_wl == pytest.approx(0.75e-9, abs=1e-18)
    assert delay(t, wl, VDD / 2, "rise", diff, 0.12, "rise") == pytest.approx(0.75e-9, abs=1e-18)
    # the other line leading gives the same |differential|
    bl2, blb2 = bitline_pair(t, 1.1e-9, 40e-3 / 1e-9, 200e-3 / 1e-9)
    assert first_reach(t, np.abs(bl2 - blb2), 0.12, after=t_wl) == pytest.approx(1.85e-9, abs=1e-18)


def test_first_reach_edge_cases() -> None:
    t = np.linspace(0.0, 4e-9, 401)
    y = np.interp(t, [0.0, 1e-9, 2e-9, 4e-9], [0.0, 0.0, 0.2, 0.2])
    assert first_reach(t, y, 0.1) == pytest.approx(1.5e-9, abs=1e-18)
    assert first_reach(t, y, 0.2, after=1.0e-9) == pytest.approx(2e-9, abs=1e-18)
    with pytest.raises(MeasureError, match="already >="):
        first_reach(t, y, 0.1, after=3e-9)
    assert first_reach(t, y, 0.1, after=3e-9, allow_at_start=True) == 3e-9
    with pytest.raises(MeasureError, match="not reached"):
        first_reach(t, y, 0.25, after=1e-9)
    with pytest.raises(MeasureError, match="outside the waveform"):
        first_reach(t, y, 0.1, after=5e-9)


def test_delay_raises_when_second_signal_never_follows() -> None:
    t = np.linspace(0.0, 4e-9, 401)
    y1 = np.interp(t, [0.0, 2e-9, 2.2e-9, 4e-9], [0.0, 0.0, VDD, VDD])
    y2 = np.interp(t, [0.0, 1e-9, 1.2e-9, 4e-9], [0.0, 0.0, VDD, VDD])   # rises before y1
    assert delay(t, y2, VDD / 2, "rise", y1, VDD / 2, "rise") == pytest.approx(1e-9, abs=1e-18)
    with pytest.raises(MeasureError, match="not found"):
        delay(t, y1, VDD / 2, "rise", y2, VDD / 2, "rise")
    with pytest.raises(MeasureError, match="not found"):
        delay(t, y1, VDD / 2, "fall", y2, VDD / 2, "rise")


@pytest.mark.parametrize("kwargs,msg", [
    (dict(edge="up"), "edge must be"),
    (dict(n=0), "n must be"),
    (dict(n=1.5), "n must be"),
    (dict(n=True), "n must be"),
    (dict(level="high"), "not a number"),
    (dict(level=float("nan")), "not finite"),
    (dict(after=float("inf")), "not finite"),
])
def test_bad_arguments(kwargs: dict, msg: str) -> None:
    t = np.linspace(0.0, 1e-9, 11)
    args = dict(level=0.5, edge="rise", after=None, n=1) | kwargs
    with pytest.raises(MeasureError, match=msg):
        crossing(t, t * 1e9, **args)
