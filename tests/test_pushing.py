# ----------------------------------------------------------------------
# test_pushing.py    worst supply slope against known points
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ossra.pushing import PushingError, mhz_per_v, step_response

ROOT = Path(__file__).parent.parent

# Slopes of 5 MHz/V below and 12 MHz/V above, with unequal supply steps.
RISING = [(1.71, 2440.0), (1.75, 2440.2), (1.89, 2441.88)]


def test_worst_slope_either_order():
    assert mhz_per_v(RISING) == pytest.approx(12.0, rel=1e-9)
    assert mhz_per_v(list(reversed(RISING))) == pytest.approx(12.0, rel=1e-9)
    assert mhz_per_v([RISING[1], RISING[0], RISING[2]]) == pytest.approx(12.0, rel=1e-9)


def test_falling_frequency_positive():
    falling = [(vdd, 4880.0 - mhz) for vdd, mhz in RISING]
    assert mhz_per_v(falling) == pytest.approx(12.0, rel=1e-9)


@pytest.mark.parametrize("points", [
    [],
    [(1.80, 2442.0)],
    [(1.71, 2441.2), (1.80, "abc")],
    [(1.71, 2441.2), (1.80, float("nan"))],
    [(1.71, 2441.2), (None, 2442.0)],
    [(1.71, 2441.2), (1.71, 2442.0)],
    [(1.71, 2441.2), (1.80,)],
])
def test_bad_points_fail(points):
    with pytest.raises(PushingError):
        mhz_per_v(points)


def run_pushing(*args):
    return subprocess.run([sys.executable, "-m", "ossra.pushing", *args],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_slope():
    result = run_pushing("1.71=2441.20", "1.80=2442.00", "1.89=2442.30")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split(" = ")
    assert name == "mhz_per_v"
    assert float(value) == pytest.approx(0.8 / 0.09, rel=1e-5)


@pytest.mark.parametrize("bad", ["1.71=", "1.71=abc", "=2441.2", "1.71"])
def test_command_fails_on_bad_point(bad):
    result = run_pushing(bad, "1.80=2442.00", "1.89=2442.30")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_fails_on_one_point():
    assert run_pushing("1.80=2442.00").returncode != 0


# ---------------------------------------------------------------- supply step

def chirp(settled, late, early_peak, step_at=50e-9, stop=120e-9, seed=5):
    """Phase of a tone that holds `settled` Hz, jumps by early_peak at the step, and decays to `late` within 10 ns."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(2e-12, 4e-12, int(stop / 2e-12)))))
    time = time[time <= stop]
    after = np.clip(time - step_at, 0, None)
    hertz = settled + np.where(time >= step_at, (late - settled) + (early_peak - (late - settled)) * np.exp(-after / 2e-9), 0)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (hertz[1:] + hertz[:-1]) * np.diff(time))))
    return time, np.sin(phase + 0.3)


def test_step_change_sign_and_scale():
    time, volts = chirp(2.442e9, 2.442e9 - 1.0e6, -4e6)
    figures = step_response(time, volts, 50e-9, 0.05)
    assert abs(figures["change_mhz"] + 1.0) < 0.05
    assert abs(figures["mhz_per_v"] - 20.0) < 1.0
    assert -4.2 < figures["peak_mhz"] < -2.5


def test_step_rising_frequency_reads_positive():
    time, volts = chirp(2.442e9, 2.442e9 + 0.5e6, 2e6)
    figures = step_response(time, volts, 50e-9, -0.05)
    assert abs(figures["change_mhz"] - 0.5) < 0.05
    assert abs(figures["mhz_per_v"] - 10.0) < 1.0
    assert figures["peak_mhz"] > 1.0


def test_step_refuses_short_wave_and_zero_step():
    time, volts = chirp(2.442e9, 2.442e9, 0, stop=90e-9)
    with pytest.raises(PushingError):
        step_response(time, volts, 50e-9, 0.05)
    time, volts = chirp(2.442e9, 2.442e9, 0)
    with pytest.raises(PushingError):
        step_response(time, volts, 50e-9, 0.0)
    volts[100] = np.nan
    with pytest.raises(PushingError):
        step_response(time, volts, 50e-9, 0.05)
