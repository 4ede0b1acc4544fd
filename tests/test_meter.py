# ----------------------------------------------------------------------
# test_meter.py    zero-crossing meter against known sines and bad files
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ossra.meter import MeterError, frequency, read_wrdata, rising_crossings
from ossra.meter import duty_cycle as meter_duty
from ossra.meter import duty_settled as meter_duty_settled

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
CARRIER = 2.442e9


def uneven_grid(stop, seed=7):
    """Steps between 3 and 17 ps in random order, like ngspice's adaptive step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(3e-12, 17e-12, size=int(stop / 3e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def sine(hertz, cycles=120, phase=0.7, offset=0.0, seed=7):
    time = uneven_grid(cycles / hertz, seed)
    return time, offset + 0.6 * np.sin(2 * np.pi * hertz * time + phase)


def ppm(measured, expected):
    return (measured / expected - 1) * 1e6


# ---------------------------------------------------------------- known answers

def test_carrier_on_uneven_grid():
    time, volts = sine(CARRIER)
    assert abs(ppm(frequency(time, volts), CARRIER)) < 10


def test_crossings_are_rising_and_interpolated():
    delay = 100e-12
    time = uneven_grid(10 / CARRIER)
    volts = np.sin(2 * np.pi * CARRIER * (time - delay))
    crossings = rising_crossings(time, volts)
    expected = delay + np.arange(crossings.size) / CARRIER
    assert crossings.size >= 9
    assert np.max(np.abs(crossings - expected)) < 0.1e-12


def test_300_ppm_apart_resolved_with_sign():
    low = frequency(*sine(CARRIER, seed=3))
    high = frequency(*sine(CARRIER * (1 + 300e-6), seed=4))
    assert 270 < ppm(high, low) < 330


def test_negated_sine_same_frequency():
    time, volts = sine(CARRIER, phase=0.2)
    assert abs(ppm(frequency(time, -volts), frequency(time, volts))) < 10


def test_dc_offset_barely_moves():
    time, volts = sine(CARRIER, offset=0.15)
    assert abs(ppm(frequency(time, volts), CARRIER)) < 10


def test_start_skips_early_waveform():
    early = 20e-9
    time = uneven_grid(early + 80 / CARRIER)
    phase = np.where(time < early, 2 * np.pi * 1.9e9 * time,
                     2 * np.pi * 1.9e9 * early + 2 * np.pi * CARRIER * (time - early))
    volts = np.sin(phase)
    assert abs(ppm(frequency(time, volts, start=early), CARRIER)) < 10
    assert abs(ppm(frequency(time, volts), CARRIER)) > 1000


# ---------------------------------------------------------------- waveforms that must fail

def test_truncated_waveform_fails():
    time, volts = sine(CARRIER, cycles=40)
    with pytest.raises(MeterError, match="whole cycles"):
        frequency(time, volts)


def test_start_leaving_too_few_cycles_fails():
    time, volts = sine(CARRIER, cycles=120)
    with pytest.raises(MeterError, match="whole cycles"):
        frequency(time, volts, start=80 / CARRIER)


def test_dead_waveform_fails():
    time = uneven_grid(50e-9)
    with pytest.raises(MeterError, match="never rises"):
        frequency(time, np.full(time.size, 0.9))


def test_nan_sample_fails():
    time, volts = sine(CARRIER)
    volts[500] = np.nan
    with pytest.raises(MeterError, match="NaN"):
        frequency(time, volts)


def test_length_mismatch_fails():
    time, volts = sine(CARRIER)
    with pytest.raises(MeterError, match="samples"):
        frequency(time, volts[:-1])


# ---------------------------------------------------------------- files

def test_reads_chosen_vector():
    time, volts = read_wrdata(CASES / "wrdata_two_vectors.txt", column=3)
    assert np.allclose(time, [0.0, 10e-12, 25e-12])
    assert np.allclose(volts, [0.5, 0.6, 0.7])


@pytest.mark.parametrize("name, message", [
    ("wrdata_nan.txt", "not finite"),
    ("wrdata_text.txt", "not a number"),
    ("wrdata_missing_column.txt", "columns"),
    ("wrdata_time_backwards.txt", "does not increase"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_absent.txt", "no such file"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(MeterError, match=message):
        read_wrdata(CASES / name)


def test_column_out_of_range_fails():
    with pytest.raises(MeterError, match="out of range"):
        read_wrdata(CASES / "wrdata_two_vectors.txt", column=4)


# ---------------------------------------------------------------- command line

def run_meter(*args):
    return subprocess.run([sys.executable, "-m", "ossra.meter", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_megahertz(tmp_path):
    time, volts = sine(CARRIER)
    waveform = tmp_path / "tank.txt"
    np.savetxt(waveform, np.column_stack([time, volts]))
    result = run_meter(waveform, "--start", 0)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split(" = ")
    assert name == "f_mhz"
    assert abs(float(value) - 2442.0) < 0.025
    assert len(value.strip().split(".")[1]) == 6


def test_command_fails_on_garbled_file():
    result = run_meter(CASES / "wrdata_nan.txt", "--start", 0)
    assert result.returncode != 0
    assert "not finite" in result.stderr
    assert result.stdout == ""


# ---------------------------------------------------------------- duty cycle

def test_duty_of_lifted_sine():
    # above zero for 1/2 + asin(0.5)/pi of each period, two thirds
    time = uneven_grid(60 / CARRIER)
    volts = np.sin(2 * np.pi * CARRIER * time) + 0.5
    first, last = 5 / CARRIER, 55 / CARRIER
    assert abs(meter_duty(time, volts, 0.0, first, last) - 2 / 3) < 1e-3
    assert abs(meter_duty(time, -volts, 0.0, first, last) - 1 / 3) < 1e-3


def test_duty_of_pulse_train_against_threshold():
    # 30% high pulses of 0 to 1.8 V with 20 ps edges, read at mid-supply
    period = 1 / CARRIER
    time = np.linspace(0, 40 * period, 40001)
    phase = (time / period) % 1
    volts = 1.8 * np.clip(np.minimum(phase / 0.05, (0.3 - phase) / 0.05 + 1), 0, 1)
    volts[phase > 0.35] = 0.0
    duty = meter_duty(time, volts, 0.9, 2 * period, 38 * period)
    assert abs(duty - 0.3) < 0.002


def test_duty_refuses_bad_window_and_nan():
    time = uneven_grid(10 / CARRIER)
    volts = np.sin(2 * np.pi * CARRIER * time)
    with pytest.raises(MeterError):
        meter_duty(time, volts, 0.0, time[-1], time[0])
    with pytest.raises(MeterError):
        meter_duty(time, volts, 0.0, 0.0, 2 * time[-1])
    volts[5] = np.nan
    with pytest.raises(MeterError):
        meter_duty(time, volts, 0.0, time[1], time[-2])


# ---------------------------------------------------------------- duty settling

def duty_stepping_wave(change_at, before, after, stop=200e-9):
    """Square wave at the carrier whose duty cycle steps from before to after at change_at."""
    time = uneven_grid(stop)
    phase = (time * CARRIER) % 1
    duty = np.where(time < change_at, before, after)
    return time, np.where(phase < duty, 1.8, 0.0)


def test_duty_settles_after_change():
    time, volts = duty_stepping_wave(100e-9, 0.2, 0.5)
    settled = meter_duty_settled(time, volts, 0.9, 5e-9, 5e-9, 0.4, 0.6)
    assert 100e-9 <= settled <= 106e-9


def test_duty_settled_from_start_and_inverted():
    time, volts = duty_stepping_wave(100e-9, 0.45, 0.55)
    assert meter_duty_settled(time, volts, 0.9, 5e-9, 5e-9, 0.4, 0.6) == 5e-9
    time, volts = duty_stepping_wave(100e-9, 0.7, 0.5)
    assert 100e-9 <= meter_duty_settled(time, 1.8 - volts, 0.9, 5e-9, 5e-9, 0.4, 0.6) <= 106e-9


def test_duty_never_settled_fails():
    time, volts = duty_stepping_wave(100e-9, 0.5, 0.25)
    with pytest.raises(MeterError):
        meter_duty_settled(time, volts, 0.9, 5e-9, 5e-9, 0.4, 0.6)
    with pytest.raises(MeterError):
        meter_duty_settled(time, volts, 0.9, 5e-9, 500e-9, 0.4, 0.6)
