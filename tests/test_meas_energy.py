import numpy as np
import pytest

from meas import MeasureError, average_power, mean_current, supply_energy

VDD = 1.8
I0 = 10e-6            # delivered by the supply, so ngspice reads i(vdd) = -I0


def test_constant_current_on_sample_points() -> None:
    t = np.linspace(0.0, 200e-9, 201)                    # 1 ns grid
    i = np.full_like(t, -I0)
    assert supply_energy(t, np.full_like(t, VDD), i, 0.0, 100e-9) == pytest.approx(1.8e-12, rel=1e-12)
    assert supply_energy(t, VDD, i, 50e-9, 150e-9) == pytest.approx(1.8e-12, rel=1e-12)
    assert average_power(t, VDD, i, 0.0, 100e-9) == pytest.approx(18e-6, rel=1e-12)
    assert mean_current(t, i, 0.0, 100e-9) == pytest.approx(I0, rel=1e-12)


def test_constant_current_window_off_sample_points() -> None:
    t = np.arange(0.0, 200e-9 + 1e-15, 7e-9)             # 7 ns grid, ends between samples
    i = np.full_like(t, -I0)
    assert supply_energy(t, VDD, i, 12.34e-9, 112.34e-9) == pytest.approx(1.8e-12, rel=1e-12)
    assert supply_energy(t, VDD, i, 1e-9, 3e-9) == pytest.approx(VDD * I0 * 2e-9, rel=1e-12)


def test_ramp_current_window_off_sample_points() -> None:
    # i = -a t: E = Vdd a (t1^2 - t0^2) / 2; snapping an end to a sample would miss by ~10%
    a = 1e-5 / 100e-9
    t = np.linspace(0.0, 100e-9, 11)                     # 10 ns grid
    t0, t1 = 13.7e-9, 87.3e-9
    e = VDD * a * (t1**2 - t0**2) / 2
    assert supply_energy(t, VDD, -a * t, t0, t1) == pytest.approx(e, rel=1e-12)
    assert mean_current(t, -a * t, t0, t1) == pytest.approx(a * (t0 + t1) / 2, rel=1e-12)
    assert average_power(t, VDD, -a * t, t0, t1) == pytest.approx(e / (t1 - t0), rel=1e-12)


def test_varying_voltage_and_current() -> None:
    # -v i = I0 (1.8 + 0.1 sin wt)(1 + 0.5 cos wt) = I0 (1.8 + 0.9 cos + 0.1 sin + 0.025 sin 2wt)
    w = 2 * np.pi / 40e-9
    t = np.linspace(0.0, 100e-9, 100001)
    v = 1.8 + 0.1 * np.sin(w * t)
    i = -I0 * (1 + 0.5 * np.cos(w * t))
    t0, t1 = 3.3e-9, 71.9e-9

    def f(x: float) -> float:                            # antiderivative of -v i / I0
        return 1.8 * x + 0.9 * np.sin(w * x) / w - 0.1 * np.cos(w * x) / w - 0.025 * np.cos(2 * w * x) / (2 * w)

    assert supply_energy(t, v, i, t0, t1) == pytest.approx(I0 * (f(t1) - f(t0)), rel=1e-8)


def test_signs() -> None:
    t = np.linspace(0.0, 10e-9, 11)
    sinking = np.full_like(t, +I0)                       # current into + terminal: the source absorbs
    assert supply_energy(t, VDD, sinking, 0.0, 10e-9) == pytest.approx(-VDD * I0 * 10e-9)
    assert mean_current(t, sinking, 0.0, 10e-9) == pytest.approx(-I0)
    assert mean_current(t, -sinking, 0.0, 10e-9) > 0


@pytest.mark.parametrize("t0,t1,msg", [
    (50e-9, 50e-9, "empty or reversed"),
    (60e-9, 40e-9, "empty or reversed"),
    (-1e-9, 50e-9, "outside"),
    (50e-9, 101e-9, "outside"),
    (float("nan"), 50e-9, "not finite"),
])
def test_bad_windows(t0: float, t1: float, msg: str) -> None:
    t = np.linspace(0.0, 100e-9, 101)
    i = np.full_like(t, -I0)
    for call in (lambda: supply_energy(t, VDD, i, t0, t1), lambda: average_power(t, VDD, i, t0, t1),
                 lambda: mean_current(t, i, t0, t1)):
        with pytest.raises(MeasureError, match=msg):
            call()


def test_window_end_within_rounding_of_last_sample() -> None:
    t = np.linspace(0.0, 100e-9, 101)
    i = np.full_like(t, -I0)
    assert supply_energy(t, VDD, i, 0.0, 100e-9 * (1 + 1e-12)) == pytest.approx(1.8e-12, rel=1e-12)


@pytest.mark.parametrize("t,i,msg", [
    ([0.0], [-I0], "at least 2 samples"),
    ([[0.0, 1e-9]], [-I0, -I0], "at least 2 samples"),
    ([0.0, float("inf")], [-I0, -I0], "time has a non-finite"),
    ([0.0, 2e-9, 1e-9], [-I0] * 3, "backwards"),
    ([1e-9, 1e-9], [-I0, -I0], "no interval"),
    ([0.0, 1e-9, 2e-9], [-I0, -I0], "shape"),
    ([0.0, 1e-9, 2e-9], [-I0, float("nan"), -I0], "signal 0 has a non-finite"),
])
def test_bad_traces(t: list, i: list, msg: str) -> None:
    with pytest.raises(MeasureError, match=msg):
        mean_current(t, i, 0.0, 1e-9)
