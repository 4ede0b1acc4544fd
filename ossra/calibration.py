# ----------------------------------------------------------------------
# calibration.py    band-select results against the model's bands
# ----------------------------------------------------------------------

import math
import re
from dataclasses import dataclass


class CalibrationError(ValueError):
    """Model bands or testbench output that cannot be judged."""


@dataclass(frozen=True)
class Band:
    """One code's model frequencies in MHz: at the hold level, and its ends over the control range."""
    hold: float
    low: float
    high: float


@dataclass(frozen=True)
class Result:
    """One channel's calibration as the testbench printed it."""
    channel: float
    code: int
    out_of_range: bool
    count_error: bool
    time_us: float


@dataclass
class Verdict:
    failures: list
    margin_mhz: float
    time_us: float
    out_of_range: int


LINE = re.compile(r"^channel (\S+) code (\S+) out_of_range (\S+) count_error (\S+) time_ns (\S+)$")
TIMEOUT = re.compile(r"^channel (\S+) timeout$")
COUNT = re.compile(r"^channels = (\S+)$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CalibrationError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CalibrationError(f"{what} {text!r} is not finite")
    return value


def check_bands(bands):
    """Eight codes, each band's ends around its hold frequency, frequency falling as the code rises."""
    if len(bands) != 8:
        raise CalibrationError(f"{len(bands)} bands given, not 8")
    for code, band in enumerate(bands):
        for value in (band.hold, band.low, band.high):
            _number(str(value), f"code {code} frequency")
        if not band.low < band.hold < band.high:
            raise CalibrationError(f"code {code}: hold {band.hold} MHz lies outside {band.low} to {band.high} MHz")
        if code and band.hold >= bands[code - 1].hold:
            raise CalibrationError(f"code {code} runs at {band.hold} MHz, not below code {code - 1}'s {bands[code - 1].hold}")


def right_codes(channel, bands, count_mhz):
    """The codes that a calibration may keep: the nearest at the hold level, and the other one too where the
    channel lies within one final count of the tie between them.

    Each of the two counts is whole, so their distances from the channel can each read up to a count off,
    and a channel a count from the tie moves the two distances apart by two counts.
    """
    distance = [abs(band.hold - channel) for band in bands]
    nearest = min(distance)
    return {code for code, value in enumerate(distance) if value - nearest <= 2 * count_mhz}


def reach(channel, band):
    """Control range left beyond the channel in MHz; negative when the code cannot reach it."""
    return min(channel - band.low, band.high - channel)


def read_results(text, channels):
    """Each channel's line from the testbench, which must hold every channel once and its own count."""
    results, timeouts, count = {}, [], None
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("channel"):
            continue
        if found := LINE.match(line):
            channel = _number(found.group(1), "channel")
            code = _number(found.group(2), "code")
            flags = found.group(3, 4)
            if code not in range(8) or code != int(code) or any(flag not in ("0", "1") for flag in flags):
                raise CalibrationError(f"garbled line: {line!r}")
            if channel in results:
                raise CalibrationError(f"channel {channel} printed twice")
            results[channel] = Result(channel, int(code), flags[0] == "1", flags[1] == "1",
                                      _number(found.group(5), "time") / 1e3)
        elif found := TIMEOUT.match(line):
            timeouts.append(_number(found.group(1), "channel"))
        elif found := COUNT.match(line):
            count = _number(found.group(1), "channel count")
        else:
            raise CalibrationError(f"garbled line: {line!r}")
    if count is None:
        raise CalibrationError("the testbench printed no channel count, so it did not finish")
    if count != len(channels):
        raise CalibrationError(f"the testbench ran {count:g} channels, not {len(channels)}")
    missing = [channel for channel in channels if channel not in results and channel not in timeouts]
    if missing:
        raise CalibrationError(f"no result for channels {missing}")
    return results, timeouts


def judge(channels, results, timeouts, bands, long_window):
    """Failures, the least reach left over every channel, and the longest calibration.

    A channel that ended with count_error found no code, so it fails and gives no margin.
    """
    check_bands(bands)
    failures = [f"channel {channel:g}: calibration did not end" for channel in timeouts]
    margins, times = [], []
    for channel in channels:
        if channel in timeouts:
            continue
        result = results[channel]
        times.append(result.time_us)
        if result.count_error:
            failures.append(f"channel {channel:g}: count_error")
            continue
        allowed = right_codes(channel, bands, channel / long_window)
        left = reach(channel, bands[result.code])
        margins.append(left)
        if result.code not in allowed:
            failures.append(f"channel {channel:g}: code {result.code}, not {' or '.join(map(str, sorted(allowed)))}")
        if left < 0:
            failures.append(f"channel {channel:g}: code {result.code} spans {bands[result.code].low:.1f} to "
                            f"{bands[result.code].high:.1f} MHz")
    if not margins:
        raise CalibrationError("no channel found a code, so there is no margin")
    return Verdict(failures, min(margins), max(times), sum(results[c].out_of_range for c in results))
