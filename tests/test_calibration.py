# ----------------------------------------------------------------------
# test_calibration.py    band-select judge against known bands
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from ossra.calibration import Band, CalibrationError, Result, judge, reach, read_results, right_codes

CASES = Path(__file__).parent / "cases"

# Codes 40 MHz apart at the hold level, each reaching 30 MHz below and 50 MHz above it.
BANDS = [Band(2560.0 - 40 * k, 2530.0 - 40 * k, 2610.0 - 40 * k) for k in range(8)]
COUNT = 4.75


def test_nearest_code_alone_away_from_a_tie():
    # 2452 lies 12 MHz from code 3 (2440) and 28 MHz from code 2 (2480)
    assert right_codes(2452.0, BANDS, COUNT) == {3}
    assert right_codes(2468.0, BANDS, COUNT) == {2}


def test_both_codes_within_one_count_of_a_tie():
    # the tie between codes 2 and 3 lies at 2460; 2464 is 4 MHz from it, under one count
    assert right_codes(2464.0, BANDS, COUNT) == {2, 3}
    assert right_codes(2456.0, BANDS, COUNT) == {2, 3}
    # 5 MHz from the tie is over one count
    assert right_codes(2465.0, BANDS, COUNT) == {2}
    assert right_codes(2455.0, BANDS, COUNT) == {3}


def test_reach_takes_the_nearer_end_with_its_sign():
    band = BANDS[3]                      # 2410 to 2490 MHz
    assert reach(2420.0, band) == pytest.approx(10.0)
    assert reach(2480.0, band) == pytest.approx(10.0)
    assert reach(2400.0, band) == pytest.approx(-10.0)
    assert reach(2500.0, band) == pytest.approx(-10.0)


def test_judge_margin_failures_and_time():
    channels = [2430.0, 2452.0, 2468.0]
    results = {2430.0: Result(2430.0, 3, False, False, 55.0),
               2452.0: Result(2452.0, 3, False, False, 57.5),
               2468.0: Result(2468.0, 3, False, False, 56.0)}
    verdict = judge(channels, results, [], BANDS, 512)
    # 2468 lies 8 MHz past the tie and wants code 2; code 3 still reaches it with 22 MHz left
    assert verdict.failures == ["channel 2468: code 3, not 2"]
    assert verdict.margin_mhz == pytest.approx(20.0)
    assert verdict.time_us == pytest.approx(57.5)


def test_judge_counts_a_code_that_cannot_reach():
    results = {2400.0: Result(2400.0, 3, False, False, 50.0)}
    verdict = judge([2400.0], results, [], BANDS, 512)
    assert len(verdict.failures) == 2
    assert verdict.margin_mhz == pytest.approx(-10.0)


def test_judge_counts_a_timeout():
    results = {2440.0: Result(2440.0, 3, False, False, 50.0)}
    verdict = judge([2440.0, 2441.0], results, [2441.0], BANDS, 512)
    assert verdict.failures == ["channel 2441: calibration did not end"]


def test_bands_out_of_order_fail():
    swapped = [BANDS[1], BANDS[0], *BANDS[2:]]
    with pytest.raises(CalibrationError):
        judge([2440.0], {2440.0: Result(2440.0, 3, False, False, 50.0)}, [], swapped, 512)


def test_testbench_output_read():
    text = (CASES / "cal_tb_output.txt").read_text()
    results, timeouts = read_results(text, [2400.0, 2401.0, 2402.0, 2403.0])
    assert results[2400.0] == Result(2400.0, 5, False, False, pytest.approx(57.125))
    assert results[2401.0].out_of_range
    assert timeouts == [2402.0]


@pytest.mark.parametrize("text", [
    "channel 2400 code 5 out_of_range 0 count_error 0 time_ns 57125\n",                    # no count: unfinished
    "channel 2400 code 5 out_of_range 0 count_error 0 time_ns 57125\nchannels = 2\n",       # count disagrees
    "channel 2400 code 9 out_of_range 0 count_error 0 time_ns 57125\nchannels = 1\n",       # no such code
    "channel 2400 code 5 out_of_range x count_error 0 time_ns 57125\nchannels = 1\n",       # unknown flag
    "channel 2400 code 5 out_of_range 0 count_error 2 time_ns 57125\nchannels = 1\n",       # unknown flag
    "channel 2400 code 5 out_of_range 0 time_ns 57125\nchannels = 1\n",                     # no count_error
    "channel 2400 code 5 time_ns 57125\nchannels = 1\n",                                    # short line
    "channel 2400 code 5 out_of_range 0 count_error 0 time_ns 57125\n"
    "channel 2400 code 5 out_of_range 0 count_error 0 time_ns 1\nchannels = 1\n",          # printed twice
    "",
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(CalibrationError):
        read_results(text, [2400.0])
