# ----------------------------------------------------------------------
# cal_transistors.py    ossra_cal on the extracted core, through d_cosim
# ----------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ossra import icarus, meter, whole  # noqa: E402

CONFIG = "sweeps/cal_transistors.toml"
BENCH = "cal_transistors"
CORNER = "tt"
CHANNELS = (2420, 2457)                 # MHz, one inside code 4 and one inside code 3 at tt
CAL_LOG = "build/cal_tt/spec/cal/tt/logic/run.log"
CAL_COMMAND = "signoff sim signoff/ossra.toml cal --corner tt --out build/cal_tt"

# bench conditions
DIVIDE = 4                              # bench divider on outp; clk_ref is the channel over DIVIDE
FILTER = 20e-12                         # F, loop filter on vctrl
VCTRL_START = 0.3                       # V
START_CODE = 4                          # ossra_cal's code out of reset
DAC_EDGE = 100e-12                      # s, band and hold drivers
ADC_DELAY = 1e-12                       # s, outp into the divider
# A calibration takes at most 1620 clk_ref periods from start at wait_sel 0 (logic bench). The run
# adds the reset and some periods after done, so that the last band change settles in it.
RUN_PERIODS = 2000
FREF = 32e6                             # Hz, the product's reference, for the wait in its periods
BAND_WAIT = 16                          # clk_ref periods, ossra_cal's default

# settling
TOLERANCE = 1e6                         # Hz, band change settled within this of the next code's frequency
AVERAGE_CYCLES = 8                      # tank cycles a frequency point
HOLD_BAND = 5e-3                        # V, vctrl within this of its held level

# Sources of whole.deck that this bench replaces: the vctrl driver and the fixed band and hold levels. Their
# series resistors stay, so the bridges drive b0 to b2 and hold as whole.deck's sources do.
REPLACED = ("vctl", "rctl", "vb0", "vb1", "vb2", "vhold")

COSIM = re.compile(r"^cosim (\w+)_ns (\S+)\s*(.*)$")
FIELDS = re.compile(r"(\w+) (\S+)")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- deck

def logic_lines(vdd, vvp):
    """The d_cosim instance of cal_cosim with its bridges: outp in, band bits and hold out."""
    return [
        "",
        "* calibration logic",
        "abridge [outp] [vco] outp_bridge",
        f".model outp_bridge adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        f"rise_delay={ADC_DELAY:.3e} fall_delay={ADC_DELAY:.3e}",
        "alogic [vco] [band2 band1 band0 hold_bit busy done out_of_range] cal_logic",
        f'.model cal_logic d_cosim simulation="/usr/local/lib/ngspice/ivlng.so" sim_args=["{vvp}"]',
        "adrive [band0 band1 band2 hold_bit] [bs0 bs1 bs2 holds] drive",
        f".model drive dac_bridge out_low=0 out_high={vdd:.4f} out_undef=0 "
        f"t_rise={DAC_EDGE:.3e} t_fall={DAC_EDGE:.3e}",
        "",
        "* loop filter",
        f"cfilter vctrl 0 {FILTER:.3e}",
        f".ic v(vctrl)={VCTRL_START}",
    ]


def cosim_deck(setting, header, netlist, vvp):
    lines, vdd = whole.deck(setting, header, netlist)
    kept = [line for line in lines if line.split()[:1] not in [[name] for name in REPLACED]]
    dropped = {line.split()[0] for line in lines if line not in kept}
    if dropped != set(REPLACED):
        raise BenchError(f"whole.deck no longer writes {sorted(set(REPLACED) - dropped)}")
    return "\n".join(kept + logic_lines(vdd, vvp) + whole.control(setting, setting.save, netlist)), vdd


def compile_logic(folder, channel_hz):
    parameters = {"CHANNEL_HZ": f"{channel_hz:.1f}", "DIVIDE": DIVIDE}
    return icarus.compile_bench(folder, ROOT / "benches/cal_cosim.sv", "cal_cosim", parameters).name


# ---------------------------------------------------------------- logic record

@dataclass
class Record:
    start_ns: float | None
    bands: list             # (ns, code), the first from reset
    holds: list             # (ns, level)
    counts: list            # (ns, code, long, count)
    done: tuple | None      # (ns, code, out_of_range, count_error)


def read_record(log):
    """The cosim lines of a run's log. An unreadable cosim line fails, and so do a second done or start."""
    record = Record(None, [], [], [], None)
    for number, line in enumerate(log.splitlines(), 1):
        if not line.startswith("cosim ") or line.startswith("cosim channel_hz"):
            continue
        found = COSIM.match(line)
        fields = dict(FIELDS.findall(found[3])) if found else {}
        try:
            at = float(found[2]) if found else None
            values = {key: int(value) for key, value in fields.items()}
        except ValueError:
            found = None
        if not found:
            raise BenchError(f"log line {number}: cannot read {line!r}")
        kind = found[1]
        expected = {"start": set(), "band": {"band"}, "hold": {"hold"}, "count": {"band", "long", "count"},
                    "done": {"band", "out_of_range", "count_error"}}
        if kind not in expected or set(values) != expected[kind]:
            raise BenchError(f"log line {number}: unexpected fields in {line!r}")
        if kind == "start":
            if record.start_ns is not None:
                raise BenchError(f"log line {number}: a second start")
            record.start_ns = at
        elif kind == "band":
            record.bands.append((at, values["band"]))
        elif kind == "hold":
            record.holds.append((at, values["hold"]))
        elif kind == "count":
            record.counts.append((at, values["band"], values["long"], values["count"]))
        else:
            if record.done is not None:
                raise BenchError(f"log line {number}: a second done")
            record.done = (at, values["band"], values["out_of_range"], values["count_error"])
    if record.start_ns is None or not record.bands:
        raise BenchError("the log holds no start or no band from the logic")
    return record


def cal_bench_code(path, channel):
    """The code that the cal bench's logic run gave the channel on the model."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no cal bench result at {path}; run {CAL_COMMAND}")
    found = re.findall(rf"^channel {channel:.3f} code (\d) out_of_range (\d) ", path.read_text(), re.M)
    if len(found) != 1:
        raise BenchError(f"{path} gives channel {channel} {len(found)} times")
    return int(found[0][0])


# ---------------------------------------------------------------- settling

def frequency_points(time, tank, cycles=AVERAGE_CYCLES):
    """Mean frequency over each run of cycles whole periods: (start, end, Hz) of every run of cycles."""
    crossings = meter.rising_crossings(time, tank)
    if crossings.size <= cycles:
        raise BenchError(f"only {crossings.size} rising crossings of the tank")
    first, last = crossings[:-cycles], crossings[cycles:]
    return first, last, cycles / (last - first)


def settling(points, change, following, tolerance=TOLERANCE):
    """Time from a band change until the frequency stays within tolerance of its value before the next change.

    The value is the mean over the interval's second half. The settled time is the end of the first
    frequency point, wholly after the change, from which every later point to the next change is within
    tolerance, so it is late by up to one point's length. Returns (seconds, Hz).
    """
    first, last, hertz = points
    inside = (first >= change) & (last <= following)
    if np.count_nonzero(inside) < 4:
        raise BenchError(f"under four frequency points from {change * 1e9:.1f} to {following * 1e9:.1f} ns")
    starts, ends, values = first[inside], last[inside], hertz[inside]
    later = starts >= change + (following - change) / 2
    if not np.any(later):
        raise BenchError(f"no frequency point in the second half after {change * 1e9:.1f} ns")
    settled_value = AVERAGE_CYCLES / np.mean(ends[later] - starts[later])
    outside = np.nonzero(np.abs(values - settled_value) > tolerance)[0]
    if outside.size and outside[-1] == values.size - 1:
        raise BenchError(f"the frequency after {change * 1e9:.1f} ns is still off at the next change")
    settled_at = ends[outside[-1] + 1] if outside.size else ends[0]
    return settled_at - change, settled_value


def hold_settling(time, vctrl, rise, fall, band=HOLD_BAND):
    """Time from hold rising until vctrl stays within band of its mean over the last tenth before hold falls."""
    held = (time >= fall - (fall - rise) / 10) & (time <= fall)
    if not np.any(held):
        raise BenchError("no vctrl samples before hold falls")
    level = float(np.mean(vctrl[held]))
    window = (time >= rise) & (time <= fall)
    outside = np.nonzero(np.abs(vctrl[window] - level) > band)[0]
    if outside.size == 0:
        return 0.0, level
    return float(time[window][outside[-1]] - rise), level


# ---------------------------------------------------------------- one channel, inside signoff

def corner_run(channel, periods):
    header, netlist, base = whole.signoff_paths()
    reference_hz = channel * 1e6 / DIVIDE
    folder = base / "cal"
    vvp = compile_logic(folder, channel * 1e6)

    start = whole.settled_start(base, header, netlist, code=START_CODE, vctrl=VCTRL_START)
    setting = whole.Setting(code=START_CODE, vctrl=VCTRL_START, stop=periods / reference_hz,
                            save=["tank", "vctrl"], **start)
    text, vdd = cosim_deck(setting, header, netlist, vvp)
    began = time.monotonic()
    whole.run_ngspice(folder, text, minutes=80)
    print(f"transient of {setting.stop * 1e6:.3f} us took {(time.monotonic() - began) / 60:.1f} minutes")
    analyse(folder, channel)


def analyse(folder, channel):
    """Codes, counts, settling and the end of one channel's run, from its log and waves."""
    reference_hz = channel * 1e6 / DIVIDE
    record = read_record((folder / "run.log").read_text())
    data = whole.read_columns(folder / "waves.txt", 2)
    seconds, tank, vctrl = data[:, 0], data[:, 1], data[:, 2]

    print(f"channel {channel} MHz, clk_ref {reference_hz / 1e6:.3f} MHz, filter {FILTER * 1e12:.0f} pF, "
          f"vctrl from {VCTRL_START} V, start at {record.start_ns:.3f} ns")
    for at, code, long_window, count in record.counts:
        window = 512 if long_window else 128
        print(f"count at {at:.3f} ns: code {code}, {count} in {window}, {channel * count / window:.2f} MHz")

    rises = [at for at, level in record.holds if level == 1]
    falls = [at for at, level in record.holds if level == 0 and rises and at > rises[0]]
    released = falls[0] if falls else seconds[-1] * 1e9

    # Each change before hold falls is judged up to the next change or the release, whichever comes
    # first. A change at the release is not, because vctrl then leaves the hold level and no window follows.
    changes = [(at, code) for at, code in record.bands if at > record.start_ns]
    ends = [min(at, released) for at, _ in changes[1:]] + [released]
    points = frequency_points(seconds, tank)
    settled, unsettled, frequencies = [], [], {}
    for (at, code), following in zip(changes, ends):
        if at >= released:
            print(f"band {code} at {at:.3f} ns: with hold released, not judged")
            continue
        try:
            took, value = settling(points, at * 1e-9, following * 1e-9)
        except BenchError as error:
            unsettled.append(at)
            print(f"band {code} at {at:.3f} ns: not settled: {error}")
            continue
        settled.append(took)
        frequencies[code] = value
        print(f"band {code} at {at:.3f} ns: {value / 1e6:.2f} MHz, settled within {TOLERANCE / 1e6:.0f} MHz "
              f"in {took * 1e9:.2f} ns")

    print("code sequence: " + " ".join(str(code) for _, code in [(record.start_ns, START_CODE), *changes]))
    for code, value in sorted(frequencies.items()):
        print(f"f_code{code}_mhz = {value / 1e6:.3f}")
    if rises and falls:
        took, level = hold_settling(seconds, vctrl, rises[0] * 1e-9, falls[0] * 1e-9)
        print(f"hold_settle_ns = {took * 1e9:.2f}")
        print(f"hold_v = {level:.4f}")
        print(f"release_step_mv = {(vctrl[-1] - level) * 1e3:.2f}")
    print(f"code_changes = {len(changes)}")
    print(f"unsettled_changes = {len(unsettled)}")
    if settled:
        worst = max(settled)
        print(f"settle_ns = {worst * 1e9:.3f}")
        print(f"settle_periods_scaled = {worst * reference_hz:.3f}")
        print(f"settle_periods_32mhz = {worst * FREF:.4f}")
    print(f"done = {int(record.done is not None)}")
    if record.done is not None:
        at, code, out_of_range, count_error = record.done
        print(f"final_code = {code}")
        print(f"out_of_range = {out_of_range}")
        print(f"count_error = {count_error}")
        print(f"done_us = {(at - record.start_ns) / 1e3:.4f}")
        print(f"done_periods = {(at - record.start_ns) * 1e-9 * reference_hz:.1f}")


# ---------------------------------------------------------------- both channels, outside signoff

NAMED = re.compile(r"^(\w+) = (.+)$")
SEQUENCE = re.compile(r"^code sequence: (.+)$", re.M)


@dataclass
class Run:
    channel: int
    command: list
    returncode: int
    wall: float
    printed: str
    values: dict
    expected: int
    reasons: list


def run_channel(out, channel, periods, expected):
    folder = out / str(channel)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "-D", f"channel={channel}",
               "-D", f"periods={periods}", "--out", str(folder)]
    began = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    wall = time.monotonic() - began
    (out / f"{channel}.log").write_text(done.stdout + done.stderr)
    log = folder / "spec" / BENCH / CORNER / "command.log"
    printed = log.read_text() if log.is_file() else ""
    values = {found[1]: found[2] for found in map(NAMED.match, printed.splitlines()) if found}
    sequence = SEQUENCE.search(printed)
    if sequence:
        values["codes"] = sequence[1]
    run = Run(channel, command, done.returncode, wall, printed, values, expected, [])
    run.reasons = judge(run)
    return run


def judge(run):
    """Reasons for which a channel's run fails; none for a pass."""
    values, reasons = run.values, []
    if run.returncode != 0:
        last = [line for line in (run.printed or "").splitlines() if line.startswith("error")]
        reasons.append(f"signoff sim exited {run.returncode}" + (f" ({last[-1]})" if last else ""))
    if values.get("done") != "1":
        reasons.append("done never rose")
    elif values.get("final_code") != str(run.expected):
        reasons.append(f"final code {values.get('final_code')} against the cal bench's {run.expected}")
    if values.get("out_of_range") not in (None, "0"):
        reasons.append("out_of_range rose")
    if values.get("done") == "1" and values.get("count_error") != "0":
        reasons.append(f"count_error {values.get('count_error', 'not printed')}")
    if values.get("unsettled_changes") != "0":
        reasons.append(f"{values.get('unsettled_changes', 'an unknown number of')} band changes did not settle")
    if "settle_ns" not in values:
        reasons.append("no band change settling was measured")
    return reasons


def report(out, runs, periods):
    def value(run, name):
        return run.values.get(name, "-")

    lines = [
        "# Band-select calibration on transistors",
        "",
        f"Generated by sweeps/cal_transistors.py (make cal-transistors). Each channel is one run of "
        f"`signoff sim {CONFIG} {BENCH} --corner {CORNER} -D channel=MHZ -D periods={periods} "
        f"--out {out}/MHZ` at tt (1.80 V, 27 C). ossra_vco runs on the extracted pair, varactor, bank, tail "
        "and vco_hold with the buffer's schematic and the coil's model. ossra_cal runs in Icarus through "
        f"ngspice's d_cosim at wait_sel 0, with clk_ref at the channel over {DIVIDE} and a divide-by-{DIVIDE} "
        "of outp as clk_div, so that the windows of 128 and 512 counts and the waits of 128, 416 and 16 "
        "clk_ref periods are unchanged. "
        f"vctrl carries only a {FILTER * 1e12:.0f} pF capacitor besides the IP's own and starts at "
        f"{VCTRL_START} V from an .ic. Each final code is compared with the cal bench's at tt (the model).",
        "",
        "## 1 Results",
        "",
        "The table gives each channel's codes from start, its final code and the band change's worst settling "
        f"to within {TOLERANCE / 1e6:.0f} MHz, in ns and in clk_ref periods.",
        "",
        "| Channel (MHz) | Result | Codes | Final | Cal bench | Done (us) | Settling (ns) | Scaled periods "
        "| Periods at 32 MHz | Wall (min) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        result = "pass" if not run.reasons else "failed: " + "; ".join(run.reasons)
        lines.append(f"| {run.channel} | {result} | {value(run, 'codes')} | {value(run, 'final_code')} "
                     f"| {run.expected} | {value(run, 'done_us')} | {value(run, 'settle_ns')} "
                     f"| {value(run, 'settle_periods_scaled')} | {value(run, 'settle_periods_32mhz')} "
                     f"| {run.wall / 60:.1f} |")
    lines += [
        "",
        "The settling is read from the tank's frequency over 8 cycles at a time, and ends with the first such "
        "point from which every later one to the next change is within the tolerance of the mean over the "
        f"interval's second half. It is late by up to one point, about 3.3 ns. BAND_WAIT is {BAND_WAIT} clk_ref "
        "periods.",
        "",
        "## 2 Band changes",
        "",
        "Each run printed its window counts and band changes as below.",
        "",
    ]
    for run in runs:
        printed = [line for line in run.printed.splitlines()
                   if line.startswith(("count at", "band ", "hold_", "release_", "f_code"))]
        lines += [f"### {run.channel} MHz", "", "```", *(printed or ["(nothing printed)"]), "```", ""]
    (out / "report.md").write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 sweeps/cal_transistors.py")
    parser.add_argument("--corner-run", action="store_true", help="one channel, inside signoff")
    parser.add_argument("--channel", type=int, choices=CHANNELS, help="one channel; both when left out")
    parser.add_argument("--periods", type=int, default=RUN_PERIODS, help="clk_ref periods of the transient")
    parser.add_argument("--out", default="build/cal_transistors")
    parser.add_argument("--cal-log", default=CAL_LOG, help="the cal bench's logic log at tt")
    args = parser.parse_args(argv)
    if args.corner_run:
        if args.channel is None:
            parser.error("--corner-run needs --channel")
        whole.bench_main(lambda: corner_run(args.channel, args.periods), errors=(BenchError, meter.MeterError, icarus.IcarusError))
        return 0

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    channels = (args.channel,) if args.channel else CHANNELS
    try:
        expected = {channel: cal_bench_code(args.cal_log, channel) for channel in channels}
    except BenchError as error:
        print(f"error: {error}")
        return 1
    with ThreadPoolExecutor(max_workers=len(channels)) as pool:
        found = [pool.submit(run_channel, out, channel, args.periods, expected[channel]) for channel in channels]
        runs = [future.result() for future in found]

    report(out, runs, args.periods)
    for run in runs:
        print(f"channel {run.channel}: {' '.join(run.command)}")
        for name, value in run.values.items():
            if name != "codes":
                print(f"ch{run.channel}_{name} = {value}")
        print(f"channel {run.channel} codes: {run.values.get('codes', 'none printed')}")
        print(f"ch{run.channel}_cal_bench_code = {run.expected}")
        print(f"ch{run.channel}_wall_min = {run.wall / 60:.1f}")
        print(f"ch{run.channel}_passed = {int(not run.reasons)}")
        for reason in run.reasons:
            print(f"channel {run.channel} failed: {reason}")
    print(f"report in {out / 'report.md'}")
    return 1 if any(run.reasons for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
