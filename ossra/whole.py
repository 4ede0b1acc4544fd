# ----------------------------------------------------------------------
# whole.py    whole-circuit ngspice runs for the command benches
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ossra import meter

ROOT = Path(__file__).resolve().parents[1]

# bench conditions
STEP = 3e-12            # one maximum step for every run; halving it moves frequency 0.012% at tt
VCTRL_SOURCE = 1e3      # ohm, vctrl driver
BIT_SOURCE = 1e3        # ohm, band-bit drivers
SUPPLY_SOURCE = 0.2     # ohm, supply and its wiring
LOAD = 20e-15           # F, divider input a side
IREF = 100e-6           # A, reference sink
EDGE = 100e-12          # s, enable edge


class RunError(Exception):
    pass


class NoOscillation(RunError):
    """The circuit ran, but the tank did not oscillate: a measured failure, not a broken run."""


@dataclass
class Setting:
    code: int = 4
    vctrl: float = 0.9
    vdd: float | None = None
    kick: float = 0.01
    common_mode: float | None = None
    top_ic: float | None = None
    mid_ic: float | None = None
    gate_ic: float | None = None
    stop: float = 100e-9
    step: float = STEP
    enable_at: float | None = None
    supply_step: float = 0.0
    step_at: float | None = None
    save: list = field(default_factory=lambda: ["tank", "out", "isup", "top", "vddpin", "gate", "bias", "en"])
    vectors: dict = field(default_factory=dict)


def bench_main(main, errors=()):
    """Run a bench's main. A dead tank prints no figures, so its rows fail; a broken run exits non-zero."""
    try:
        main()
    except NoOscillation as error:
        print(f"no oscillation, so no figures: {error}")
    except (RunError, *errors) as error:
        print(f"error: {error}")
        sys.exit(1)


def signoff_paths():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise RunError(f"{missing} is not set: run this bench through signoff") from None


def corner_vdd():
    return corner_number("SIGNOFF_VDD")


def corner_temperature():
    return corner_number("SIGNOFF_TEMP")


def corner_number(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise RunError(f"{name} is missing or not a number") from None


# ---------------------------------------------------------------- deck

def deck(setting, header, netlist):
    vdd = setting.vdd if setting.vdd is not None else corner_vdd()
    bits = [(setting.code >> k) & 1 for k in range(3)]
    lines = [
        f"* ossra_vco whole circuit, code {setting.code}, vctrl {setting.vctrl} V",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/circuit/ossra_vco.sp"',
        "",
        supply_source(vdd, setting),
        f"rsup sup vdd {SUPPLY_SOURCE}",
        f"isink iref 0 {IREF}",
        f"vctl ctl 0 {setting.vctrl}",
        f"rctl ctl vctrl {VCTRL_SOURCE}",
    ]
    for k, bit in enumerate(bits):
        lines += [f"vb{k} bs{k} 0 {bit * vdd}", f"rb{k} bs{k} b{k} {BIT_SOURCE}"]
    if setting.enable_at is None:
        lines += [f"ven ens 0 {vdd}"]
    else:
        start = setting.enable_at - EDGE / 2
        lines += [f"ven ens 0 pwl(0 0 {start:.6e} 0 {start + EDGE:.6e} {vdd})"]
    lines += [
        "ren ens en 100",
        "vhold holds 0 0",
        "rhold holds hold 100",
        "xdut vdd 0 en hold b0 b1 b2 vctrl iref outp outn ossra_vco",
        f"cloadp outp 0 {LOAD}",
        f"cloadn outn 0 {LOAD}",
    ]
    ic = []
    if setting.common_mode is not None:
        ic += [f"v(xdut.tp)={setting.common_mode + setting.kick / 2:.6f}", f"v(xdut.tn)={setting.common_mode - setting.kick / 2:.6f}"]
    if setting.top_ic is not None:
        ic.append(f"v(xdut.top)={setting.top_ic:.6f}")
    if setting.mid_ic is not None:
        ic.append(f"v(xdut.xtail.mid)={setting.mid_ic:.6f}")
    if setting.gate_ic is not None:
        ic.append(f"v(xdut.xtail.gate)={setting.gate_ic:.6f}")
    if ic:
        lines.append(".ic " + " ".join(ic))
    return lines, vdd


# The buffer is never drawn, so its devices keep their schematic names; its supply current is
# the sum of its pfets' drain currents.
BUFFER_PFETS = ("xstbp", "xs1pp", "xs1np", "xs2pp", "xs2np")
BUFFER_CURRENT = " + ".join(f"abs(@m.xdut.xbuf.{name}.msky130_fd_pr__pfet_01v8[id])" for name in BUFFER_PFETS)


def supply_source(vdd, setting):
    if setting.step_at is None:
        return f"vsup sup 0 {vdd}"
    start = setting.step_at - EDGE / 2
    return f"vsup sup 0 pwl(0 {vdd} {start:.6e} {vdd} {start + EDGE:.6e} {vdd + setting.supply_step})"


VECTORS = {
    "tank": "v(xdut.tp)-v(xdut.tn)",
    "out": "v(outp)-v(outn)",
    "isup": "-i(vsup)",
    "top": "v(xdut.top)",
    "vddpin": "v(vdd)",
    "gate": "v(xdut.xtail.gate)",
    "bias": "v(xdut.xtail.bias)",
    "mid": "v(xdut.xtail.mid)",
    "en": "v(en)",
    "vctrl": "v(vctrl)",
    "outp": "v(outp)",
    "outn": "v(outn)",
    "ibuf": BUFFER_CURRENT,
}


def control(setting, names):
    vectors = VECTORS | setting.vectors
    saves = " ".join(sorted({node for name in names for node in re.findall(r"[vi]\([^)]*\)|@[\w.]+\[\w+\]", vectors[name])}))
    lets = [f"let w_{name} = {vectors[name]}" for name in names]
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {saves}",
        f"tran {setting.step} {setting.stop} 0 {setting.step}",
        *lets,
        "wrdata waves.txt " + " ".join(f"w_{name}" for name in names),
        "echo run_done = 1",
        ".endc",
        ".end",
    ]


# ---------------------------------------------------------------- tail devices

class NetlistError(RunError):
    pass


TAIL_STACK = {"tail": ("mid", "vdd"), "cascode": ("top", "mid")}


def tail_devices(text):
    """Instance names in vco_tail of the first Mtail (vdd to mid) and the first cascode (mid to top).

    Schematic and extraction name the devices differently, so they are found by the nets on their diffusions,
    in either order, since the merged extraction writes a symmetric device's diffusions alphabetically.
    """
    found = re.search(r"^\.subckt\s+vco_tail\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise NetlistError("the netlist has no subcircuit vco_tail")
    names = {}
    for line in found.group(0).splitlines()[1:-1]:
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5] != "sky130_fd_pr__pfet_01v8":
            continue
        for role, (drain, source) in TAIL_STACK.items():
            if role not in names and {fields[1], fields[3]} == {drain, source}:
                names[role] = fields[0].lower()
    missing = [role for role in TAIL_STACK if role not in names]
    if missing:
        raise NetlistError(f"vco_tail has no {' or '.join(missing)} device between {', '.join('/'.join(TAIL_STACK[role]) for role in missing)}")
    return names


def saturation_vectors(netlist):
    """ngspice vectors of V_dsat for the tail and its cascode, as the device models give it."""
    names = tail_devices(Path(netlist).read_text())
    return {f"vdsat_{role}": f"@m.xdut.xtail.{name}.msky130_fd_pr__pfet_01v8[vdsat]" for role, name in names.items()}


def saturation_margins(waves, inside):
    """Least V_SD less V_dsat over the window, Mtail's and the cascode's, in mV."""
    tail = waves["vddpin"] - waves["mid"] - np.abs(waves["vdsat_tail"])
    cascode = waves["mid"] - waves["top"] - np.abs(waves["vdsat_cascode"])
    return {"tail_margin_mv": np.min(tail[inside]) * 1e3, "cascode_margin_mv": np.min(cascode[inside]) * 1e3}


# ---------------------------------------------------------------- run

@dataclass
class Waves:
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]


def run_ngspice(folder, text, minutes=20):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice timed out in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|transient op|could not find", line, re.I)]
    if done.returncode != 0 or problems:
        raise RunError(f"ngspice failed in {folder}: {problems[0] if problems else 'exit ' + str(done.returncode)}")
    if "run_done = 1" not in log:
        raise RunError(f"ngspice did not finish its control block in {folder}")
    return log


# ngspice expressions printed at an operating point, each as op_NAME
POINT = {"tp": "v(xdut.tp)", "tn": "v(xdut.tn)", "top": "v(xdut.top)", "gate": "v(xdut.xtail.gate)",
         "pin": "v(vdd)", "idd": "-i(vsup)"}
STANDBY = {"idd": "-i(vsup)", "ibuf": BUFFER_CURRENT}


def printed_point(folder, setting, header, netlist, expressions):
    """One operating point of the whole circuit, with each named expression read back as op_NAME."""
    lines, vdd = deck(setting, header, netlist)
    control = [".control", "set num_threads=1", "op"]
    for name, expression in expressions.items():
        control += [f"let {name} = {expression}", f'echo "op_{name} = $&{name}"']
    log = run_ngspice(folder, "\n".join(lines + control + ["echo run_done = 1", ".endc", ".end"]))
    values = {name: float(value) for name, value in re.findall(r"^(op_\w+) = (\S+)", log, re.M)}
    if set(values) != {f"op_{name}" for name in expressions}:
        raise RunError(f"operating point in {folder} printed {sorted(values)}")
    return values


def operating_point(folder, setting, header, netlist):
    """The point with en high that every steady run starts from: tp, tn, top, the tail gate, vdd and its current."""
    return printed_point(folder, setting, header, netlist, POINT)


def standby(folder, setting, header, netlist):
    """Supply current and the buffer's share of it at the operating point with en low."""
    return printed_point(folder, replace(setting, enable_at=1.0), header, netlist, STANDBY)


def transient(folder, setting, header, netlist):
    lines, vdd = deck(setting, header, netlist)
    run_ngspice(folder, "\n".join(lines + control(setting, setting.save)))
    data = read_columns(folder / "waves.txt", len(setting.save))
    return Waves(data[:, 0], {name: data[:, k + 1] for k, name in enumerate(setting.save)}), vdd


def read_columns(path, count):
    try:
        data = meter.read_table(path)
    except meter.MeterError as error:
        raise RunError(str(error)) from None
    if data.shape[1] != count + 1:
        raise RunError(f"{path}: {data.shape[1]} columns where {count + 1} were expected")
    return data


# ---------------------------------------------------------------- measures

def cycle_mean(time, values, first, last):
    grid = (time >= first) & (time <= last)
    t = np.concatenate(([first], time[grid], [last]))
    v = np.interp(t, time, values)
    return np.trapezoid(v, t) / (last - first)


def whole_cycles(waves, start, minimum=50):
    crossings = meter.rising_crossings(waves.time, waves["tank"], start)
    if len(crossings) < minimum + 1:
        raise NoOscillation(f"only {max(len(crossings) - 1, 0)} whole cycles after {start * 1e9:.0f} ns")
    return crossings[0], crossings[-1]


def tank_frequency(waves, start):
    try:
        return meter.frequency(waves.time, waves["tank"], start=start, min_cycles=50)
    except meter.MeterError as error:
        raise RunError(f"frequency meter: {error}") from None


def peaks(time, volts):
    index = np.nonzero((volts[1:-1] > volts[:-2]) & (volts[1:-1] >= volts[2:]) & (volts[1:-1] > 0))[0] + 1
    return time[index], volts[index]


def start_time(time, tank, enable, vdd, swing, share=0.9, hold=1e-9):
    """Time from en's mid-swing to the first tank peak at share of the steady swing, or None.

    None means that the swing never got there, or fell under it again before the run ended, judged over
    windows of length hold.
    """
    rising = np.nonzero((enable[:-1] < vdd / 2) & (enable[1:] >= vdd / 2))[0]
    if len(rising) != 1:
        raise RunError(f"en crossed mid-supply {len(rising)} times")
    enabled = time[rising[0]]
    times, heights = peaks(time, np.abs(tank))
    reached = times[(heights >= share * swing) & (times > enabled)]
    if swing <= 0 or len(reached) == 0:
        return None
    starts = np.arange(reached[0], time[-1] - hold, hold)
    for start in starts:
        inside = (time >= start) & (time < start + hold)
        if np.max(np.abs(tank[inside])) < share * swing:
            return None
    return reached[0] - enabled


def output_levels(waves, first, last, name):
    """Each buffer output's levels as shares of the supply pin and its duty cycle at mid-supply, worst side first."""
    inside = (waves.time >= first) & (waves.time <= last)
    supply = cycle_mean(waves.time, waves["vddpin"], first, last)
    sides = {}
    for side in ("outp", "outn"):
        volts = waves[side]
        try:
            duty = meter.duty_cycle(waves.time, volts, supply / 2, first, last)
        except meter.MeterError as error:
            raise RunError(f"duty cycle of {side}: {error}") from None
        sides[side] = (np.min(volts[inside]) / supply, np.max(volts[inside]) / supply, duty)
    worst = sorted(sides, key=lambda side: -abs(sides[side][2] - 0.5))
    for side in worst:
        low, high, duty = sides[side]
        print(f"{name}: {side} from {low:.1%} to {high:.1%} of vdd, {duty:.1%} above mid-supply")
    return {
        "out_low_pct": max(low for low, _, _ in sides.values()) * 100,
        "out_high_pct": min(high for _, high, _ in sides.values()) * 100,
        "duty_pct": sides[worst[0]][2] * 100,
    }


# ---------------------------------------------------------------- steady state

WINDOW = 40e-9          # settled window starts here, 60 ns long by default
SHORT_WINDOW = 20e-9    # band runs, 30 ns long; a 0.02% drift is left in them
PRESET_STOP = 30e-9     # preset run, for the mean of top
GATE_LIMIT = 1e-3       # V, cycle-average tail gate against the reference gate


def settled_start(folder, header, netlist, preset=None, point=None, **conditions):
    """Initial conditions for a run that starts in steady oscillation: tank common mode, top and tail gate.

    A preset (top's mean and the gate's kick) found by another run of the same bench may be passed in, and so
    may this run's own operating point where the bench has already found it at the same conditions.
    """
    if point is None:
        point = operating_point(folder / "op", Setting(**conditions), header, netlist)
    if preset is None:
        preset = preset_runs(folder, header, netlist, point, **conditions)
    return {"common_mode": point["op_tp"], "top_ic": preset["top"], "mid_ic": preset["mid"],
            "gate_ic": point["op_gate"] - preset["kick"]}


def find_preset(folder, header, netlist, **conditions):
    """top's mean under oscillation and the tail gate's kick, for runs of other conditions to share."""
    point = operating_point(folder / "op", Setting(**conditions), header, netlist)
    return preset_runs(folder, header, netlist, point, **conditions)


def preset_runs(folder, header, netlist, point, **conditions):
    """Two short runs from the operating point: the means of top and the cascode's source under oscillation,
    then the tail gate's kick."""
    # Started from rest, top falls as the swing builds and pulls the filtered tail gate with it, and the gate
    # then needs microseconds to return through the 1 MHz filter. So a first short run finds the mean of top
    # under oscillation, and a second, started there, finds what is left of the gate's kick. The measured run
    # starts from both. A large differential start is no way out, because it puts a DC current through the
    # coil at the operating point. The kick is taken against the gate's operating point, not against the
    # reference gate, because the cascode gates' own kick reaches the reference gate through the bias resistor
    # and leaves it a few millivolts off for the first tens of nanoseconds.
    common_mode = point["op_tp"]
    preset = Setting(stop=PRESET_STOP, common_mode=common_mode, save=["tank", "top", "mid"], **conditions)
    waves, _ = transient(folder / "preset_top", preset, header, netlist)
    first, last = whole_cycles(waves, PRESET_STOP / 2, minimum=10)
    top = cycle_mean(waves.time, waves["top"], first, last)
    mid = cycle_mean(waves.time, waves["mid"], first, last)

    preset = Setting(stop=PRESET_STOP, common_mode=common_mode, top_ic=top, mid_ic=mid, save=["tank", "gate", "bias"],
                     **conditions)
    waves, _ = transient(folder / "preset_gate", preset, header, netlist)
    first, last = whole_cycles(waves, PRESET_STOP / 2, minimum=10)
    kick = cycle_mean(waves.time, waves["gate"], first, last) - point["op_gate"]
    print(f"{folder.name}: started from top {top:.6f} V and the tail gate {-kick * 1e3:+.3f} mV off its operating point")
    return {"top": top, "mid": mid, "kick": kick}


def corrected_start(tried):
    """The gate's next start from the (start, error in the window) pairs tried so far."""
    (last_start, last_error) = tried[-1]
    if len(tried) > 1:
        (before_start, before_error) = tried[-2]
        if last_error != before_error:
            return last_start - last_error * (last_start - before_start) / (last_error - before_error)
    return last_start - last_error


def steady_state(folder, header, netlist, save=("tank", "out", "outp", "outn", "isup", "top", "vddpin", "gate", "bias"),
                 window=WINDOW, stop=100e-9, preset=None, point=None, tolerance=GATE_LIMIT / 2, attempts=2, **conditions):
    """A settled whole-circuit run: frequency, swing, current and the tail's state over whole cycles.

    Where the gate is off its reference by more than tolerance in the window, the run is repeated with the gate's
    start moved, at most attempts runs in all: first by the error left, then along the line through the last two.
    """
    start = settled_start(folder, header, netlist, preset=preset, point=point, **conditions)

    # measured run
    vectors = saturation_vectors(netlist) if "mid" in save else {}
    tried = []
    for attempt in range(attempts):
        setting = Setting(stop=stop, save=list(dict.fromkeys(["tank", "gate", "bias", *save, *vectors])), vectors=vectors,
                          **start, **conditions)
        waves, vdd = transient(folder / f"steady{attempt or ''}", setting, header, netlist)
        first, last = whole_cycles(waves, window)
        error = cycle_mean(waves.time, waves["gate"] - waves["bias"], first, last)
        tried.append((start["gate_ic"], error))
        if abs(error) <= tolerance or attempt == attempts - 1:
            break
        start["gate_ic"] = corrected_start(tried)
        print(f"{folder.name}: tail gate {error * 1e3:+.3f} mV off in the window, preset moved to {start['gate_ic']:.6f} V")

    inside = (waves.time >= first) & (waves.time <= last)
    figures = {"f_mhz": tank_frequency(waves, window) / 1e6, "tank_mv": 0.5 * np.ptp(waves["tank"][inside]) * 1e3}
    if "out" in setting.save:
        figures["vout_mv"] = 0.5 * np.ptp(waves["out"][inside]) * 1e3
    if "outp" in setting.save:
        figures |= output_levels(waves, first, last, folder.name)
    if "isup" in setting.save:
        figures["idd_ma"] = cycle_mean(waves.time, waves["isup"], first, last) * 1e3
    if "top" in setting.save:
        figures["tail_vsd_mv"] = np.min(waves["vddpin"][inside] - waves["top"][inside]) * 1e3
    if "mid" in setting.save:
        figures |= saturation_margins(waves, inside)
    figures["tail_gate_error_mv"] = abs(error) * 1e3
    if "vctrl" in setting.save:
        figures["vctrl_ripple_mv"] = 0.5 * np.ptp(waves["vctrl"][inside]) * 1e3
    return figures
