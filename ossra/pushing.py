# ----------------------------------------------------------------------
# pushing.py    worst frequency change per volt of supply
# ----------------------------------------------------------------------

import math
import sys

import numpy as np

from ossra import meter


class PushingError(ValueError):
    """Supply points that cannot give a pushing figure."""


def _number(value, what):
    if isinstance(value, bool):
        raise PushingError(f"{what} {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PushingError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise PushingError(f"{what} {value!r} is not finite")
    return number


def mhz_per_v(points):
    """Largest |delta f / delta vdd| between neighbouring supplies, in MHz/V."""
    checked = []
    for point in points:
        try:
            supply, frequency = point
        except (TypeError, ValueError):
            raise PushingError(f"point {point!r} is not a (vdd, MHz) pair") from None
        checked.append((_number(supply, "supply"), _number(frequency, "frequency")))

    if len(checked) < 2:
        raise PushingError(f"only {len(checked)} supply point given, at least two needed")
    checked.sort()
    for (low, _), (high, _) in zip(checked, checked[1:]):
        if high == low:
            raise PushingError(f"supply {low:g} V is given twice")

    return max(abs((f_high - f_low) / (v_high - v_low))
               for (v_low, f_low), (v_high, f_high) in zip(checked, checked[1:]))


# ---------------------------------------------------------------- supply step

def _frequency_between(crossings, first, last):
    inside = crossings[(crossings >= first) & (crossings <= last)]
    if inside.size < 11:
        raise PushingError(f"{max(inside.size - 1, 0)} whole cycles from {first:g} to {last:g} s, at least 10 needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def step_response(time, volts, step_at, step, before=25e-9, after=(20e-9, 60e-9), early=20e-9, span=5):
    """Frequency change after a supply step of `step` volts at `step_at`, against the settled frequency before it.

    Returns the change averaged over the `after` window and the largest change of a run of `span` cycles in the
    first `early` seconds, both in MHz, signed, and the first per volt of step as a magnitude.
    """
    step = _number(step, "step")
    if step == 0:
        raise PushingError("a step of 0 V gives no figure")
    try:
        crossings = meter.rising_crossings(time, volts)
    except meter.MeterError as error:
        raise PushingError(str(error)) from None
    if crossings.size == 0 or crossings[-1] < step_at + after[1]:
        raise PushingError(f"the wave ends before {step_at + after[1]:g} s")

    settled = _frequency_between(crossings, step_at - before, step_at)
    later = _frequency_between(crossings, step_at + after[0], step_at + after[1])

    # runs of span cycles that start after the step and end in the early window
    starts = np.nonzero(crossings >= step_at)[0]
    runs = [(crossings[k + span] - crossings[k]) for k in starts
            if k + span < crossings.size and crossings[k + span] <= step_at + early]
    if not runs:
        raise PushingError(f"no run of {span} cycles fits in the first {early:g} s after the step")
    changes = span / np.array(runs) - settled
    peak = changes[np.argmax(np.abs(changes))]
    return {
        "change_mhz": (later - settled) / 1e6,
        "peak_mhz": peak / 1e6,
        "mhz_per_v": abs(later - settled) / abs(step) / 1e6,
    }


# ---------------------------------------------------------------- command line

def parse_point(text):
    parts = text.split("=")
    if len(parts) != 2 or not parts[0].strip() or not parts[1].strip():
        raise PushingError(f"point {text!r} is not VDD=MHZ")
    return _number(parts[0], "supply"), _number(parts[1], "frequency")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        value = mhz_per_v([parse_point(text) for text in argv])
    except PushingError as error:
        print(f"pushing: {error}", file=sys.stderr)
        return 1
    print(f"mhz_per_v = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
