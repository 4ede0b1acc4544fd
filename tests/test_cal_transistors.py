# ----------------------------------------------------------------------
# test_cal_transistors.py    settling meters and log reader of the cosim sweep
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))
import cal_transistors as bench  # noqa: E402

BEFORE = 2.457e9
AFTER = 2.420e9
CHANGE = 100e-9
TAU = 4e-9


def grid(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(2e-12, 3e-12, int(stop / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def stepped_tank(tau=TAU, stop=300e-9):
    """A sine whose frequency moves from BEFORE to AFTER exponentially from CHANGE on."""
    time = grid(stop)
    after = np.clip(time - CHANGE, 0, None)
    hertz = AFTER + (BEFORE - AFTER) * np.exp(-after / tau)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(hertz[1:] * np.diff(time))))
    return time, np.sin(phase)


# ---------------------------------------------------------------- band change settling

def test_settling_of_exponential_step():
    time, tank = stepped_tank()
    took, value = bench.settling(bench.frequency_points(time, tank), CHANGE, 300e-9)
    expected = TAU * np.log((BEFORE - AFTER) / bench.TOLERANCE)
    window = bench.AVERAGE_CYCLES / AFTER
    assert value == pytest.approx(AFTER, abs=0.05e6)
    assert expected < took < expected + window + 0.5e-9


def test_settling_scales_with_time_constant():
    short = bench.settling(bench.frequency_points(*stepped_tank(TAU)), CHANGE, 300e-9)[0]
    long = bench.settling(bench.frequency_points(*stepped_tank(2 * TAU)), CHANGE, 300e-9)[0]
    assert long / short == pytest.approx(2, rel=0.2)


def test_settling_still_moving_at_next_change_fails():
    time, tank = stepped_tank(tau=200e-9)
    with pytest.raises(bench.BenchError, match="still off"):
        bench.settling(bench.frequency_points(time, tank), CHANGE, 300e-9)


def test_dead_tank_fails():
    time = grid(50e-9)
    with pytest.raises(bench.BenchError, match="crossings"):
        bench.frequency_points(time, np.full_like(time, 0.1))


# ---------------------------------------------------------------- hold settling

def test_hold_settling_of_exponential():
    time = grid(2e-6)
    rise, fall, tau = 14e-9, 1.5e-6, 66e-9
    vctrl = np.where(time < rise, 0.3, 1.116 - 0.816 * np.exp(-np.clip(time - rise, 0, None) / tau))
    took, level = bench.hold_settling(time, vctrl, rise, fall)
    assert level == pytest.approx(1.116, abs=1e-4)
    assert took == pytest.approx(tau * np.log(0.816 / bench.HOLD_BAND), rel=0.01)


# ---------------------------------------------------------------- logic record

RECORD = """cosim channel_hz 2420000000.0 clk_ref_hz 605000000.000
cosim band_ns 0.8264 band 4
cosim start_ns 13.2231
cosim hold_ns 14.0496 hold 1
cosim count_ns 920.6608 band 4 long 0 count 128
cosim band_ns 921.4873 band 2
cosim done_ns 3151.2386 band 4 out_of_range 0 count_error 0
"""


def test_record_reads_every_kind():
    record = bench.read_record(RECORD)
    assert record.start_ns == pytest.approx(13.2231)
    assert record.bands == [(0.8264, 4), (921.4873, 2)]
    assert record.counts == [(920.6608, 4, 0, 128)]
    assert record.done == (3151.2386, 4, 0, 0)


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("count 128", "count x"), "cannot read"),
    (RECORD.replace("long 0 ", ""), "unexpected fields"),
    (RECORD + "cosim done_ns 3200.0 band 4 out_of_range 0 count_error 0\n", "second done"),
    (RECORD.replace(" count_error 0", ""), "unexpected fields"),
    (RECORD.replace("cosim start_ns 13.2231\n", ""), "no start"),
    ("", "no start"),
])
def test_record_refuses_garbled_log(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_record(text)


def test_cal_bench_code_needs_its_log(tmp_path):
    with pytest.raises(bench.BenchError, match="no cal bench result"):
        bench.cal_bench_code(tmp_path / "missing.log", 2420)
    log = tmp_path / "run.log"
    log.write_text("channel 2420.000 code 4 out_of_range 0 count_error 0 time_ns 50375.000\n")
    assert bench.cal_bench_code(log, 2420) == 4
    with pytest.raises(bench.BenchError, match="0 times"):
        bench.cal_bench_code(log, 2457)


# ---------------------------------------------------------------- verdict

CLEAN = {"done": "1", "final_code": "4", "out_of_range": "0", "count_error": "0", "unsettled_changes": "0",
         "settle_ns": "9.1"}


def test_judge_passes_a_clean_run():
    assert bench.judge(bench.Run(2420, [], 0, 1.0, "", dict(CLEAN), 4, [])) == []


@pytest.mark.parametrize("change, reason", [
    ({"count_error": "1"}, "count_error 1"),
    ({"count_error": None}, "count_error not printed"),
    ({"final_code": "3"}, "final code 3 against the cal bench's 4"),
])
def test_judge_names_each_fault(change, reason):
    values = {key: value for key, value in {**CLEAN, **change}.items() if value is not None}
    assert reason in bench.judge(bench.Run(2420, [], 0, 1.0, "", values, 4, []))
