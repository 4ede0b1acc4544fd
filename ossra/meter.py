# ----------------------------------------------------------------------
# meter.py    zero-crossing frequency meter for ngspice waveforms
# ----------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MeterError(ValueError):
    """A waveform or file that cannot give a trustworthy frequency."""


# ---------------------------------------------------------------- reading

def _parse_field(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise MeterError(f"{path}:{line_number}: field {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeterError(f"{path}:{line_number}: field {text!r} is not finite")
    return value


def read_table(path):
    """Return every column of an ngspice wrdata file as one array, time first.

    A first line made only of names, as written with wr_vecnames, is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeterError(f"{path}: no such file")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeterError(f"{path}: file is empty")

    width = len(lines[0][1])
    if all(_is_name(field) for field in lines[0][1]):
        lines = lines[1:]
        if not lines:
            raise MeterError(f"{path}: file holds a header and no data")
    if width < 2:
        raise MeterError(f"{path}: a row needs a time and a value, found one column")

    rows = []
    for number, fields in lines:
        if len(fields) != width:
            raise MeterError(f"{path}:{number}: {len(fields)} columns where {width} were expected")
        rows.append([_parse_field(field, path, number) for field in fields])
    data = np.array(rows, dtype=float)

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise MeterError(f"{path}: time does not increase at data row {bad + 1} "
                         f"({data[bad - 1, 0]!r} then {data[bad, 0]!r})")
    return data


def read_wrdata(path, column=1):
    """Return (time, values) from an ngspice wrdata file, values from column index `column`."""
    data = read_table(path)
    width = data.shape[1]
    if not 0 < column < width:
        raise MeterError(f"{path}: column {column} is out of range 1 to {width - 1}")
    time = data[:, 0]
    if width % 2 == 0 and column % 2 == 1 and not np.array_equal(data[:, column - 1], time):
        raise MeterError(f"{path}: time column {column - 1} differs from column 0")
    return time, data[:, column].copy()


def _is_name(field):
    try:
        float(field)
    except ValueError:
        return True
    return False


# ---------------------------------------------------------------- frequency

def rising_crossings(time, volts, start=0.0):
    """Times of the rising zero crossings after `start`, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.ndim != 1:
        raise MeterError("time and voltage must be one-dimensional")
    if time.size != volts.size:
        raise MeterError(f"time has {time.size} samples and voltage {volts.size}")
    if time.size < 2:
        raise MeterError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeterError("time or voltage holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeterError("time does not increase strictly")

    before = volts[:-1]
    after = volts[1:]
    index = np.nonzero((before < 0.0) & (after >= 0.0) & (time[:-1] >= start))[0]
    fraction = -before[index] / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, volts, start=0.0, min_cycles=50):
    """Frequency in Hz over the whole cycles between rising zero crossings after `start`."""
    crossings = rising_crossings(time, volts, start)
    if crossings.size == 0:
        raise MeterError(f"signal never rises through zero after {start:g} s")
    cycles = crossings.size - 1
    if cycles < min_cycles:
        raise MeterError(f"{cycles} whole cycles after {start:g} s, at least {min_cycles} needed")
    return cycles / (crossings[-1] - crossings[0])


# ---------------------------------------------------------------- duty cycle and settling

def _checked_window(time, volts, first, last):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.size != volts.size or time.size < 2:
        raise MeterError("time and voltage must be one-dimensional and of one length, two samples at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeterError("time or voltage holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeterError("time does not increase strictly")
    if not (time[0] <= first < last <= time[-1]):
        raise MeterError(f"window {first:g} to {last:g} s is empty or outside the data")
    return time, volts


def duty_cycle(time, volts, threshold, first, last):
    """Share of the window from first to last in which volts lies above threshold, with linear interpolation."""
    time, volts = _checked_window(time, volts, first, last)
    grid = np.concatenate(([first], time[(time > first) & (time < last)], [last]))
    above = np.interp(grid, time, volts) - threshold
    start, end = above[:-1], above[1:]
    spans = np.diff(grid)

    # share of each interval above the threshold
    share = np.where(start > 0, 1.0, 0.0)
    share = np.where((start > 0) == (end > 0), share, 0.0)
    crossing = (start > 0) != (end > 0)
    where = -start[crossing] / (end[crossing] - start[crossing])
    share[crossing] = np.where(end[crossing] > 0, 1 - where, where)
    return float(np.sum(share * spans) / (last - first))


def duty_settled(time, volts, threshold, start, span, low, high):
    """Earliest time after start from which every window of length span holds a duty cycle from low to high.

    Windows are laid from start to the end of the data; a window left over at the end that is shorter than
    span is not judged.
    """
    time, volts = _checked_window(time, volts, start, time[-1])
    if not (span > 0 and 0 <= low < high <= 1):
        raise MeterError("span must be positive and the bounds ordered shares")
    edges = start + span * np.arange(int((time[-1] - start) / span) + 1)
    if edges.size < 2:
        raise MeterError(f"no whole window of {span:g} s after {start:g} s")
    duties = np.array([duty_cycle(time, volts, threshold, first, last) for first, last in zip(edges, edges[1:])])
    outside = np.nonzero((duties < low) | (duties > high))[0]
    if outside.size and outside[-1] == duties.size - 1:
        raise MeterError(f"duty cycle {duties[-1]:.1%} in the last window is outside {low:.0%} to {high:.0%}")
    return float(edges[outside[-1] + 1]) if outside.size else float(start)


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ossra.meter",
                                     description="Frequency of an ngspice wrdata waveform.")
    parser.add_argument("file")
    parser.add_argument("--start", type=float, required=True, help="seconds before which crossings are ignored")
    parser.add_argument("--column", type=int, default=1, help="value column, counted from 0 with time at 0")
    parser.add_argument("--min-cycles", type=int, default=50)
    parser.add_argument("--name", default="f_mhz")
    args = parser.parse_args(argv)

    try:
        time, volts = read_wrdata(args.file, args.column)
        hertz = frequency(time, volts, start=args.start, min_cycles=args.min_cycles)
    except MeterError as error:
        print(f"meter: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {hertz / 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
