# ----------------------------------------------------------------------
# whole.py    whole-circuit ngspice runs for the command benches
# ----------------------------------------------------------------------

import functools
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
    inner = {"top": setting.top_ic, "mid": setting.mid_ic, "gate": setting.gate_ic}
    for name, value in inner.items():
        if value is not None:
            ic.append(f"v({core_names(netlist).node(name)})={value:.6f}")
    if ic:
        lines.append(".ic " + " ".join(ic))
    return lines, vdd


def supply_source(vdd, setting):
    if setting.step_at is None:
        return f"vsup sup 0 {vdd}"
    start = setting.step_at - EDGE / 2
    return f"vsup sup 0 pwl(0 {vdd} {start:.6e} {vdd} {start + EDGE:.6e} {vdd + setting.supply_step})"


# vectors outside the core
VECTORS = {
    "tank": "v(xdut.tp)-v(xdut.tn)",
    "tp": "v(xdut.tp)",
    "tn": "v(xdut.tn)",
    "out": "v(outp)-v(outn)",
    "isup": "-i(vsup)",
    "vddpin": "v(vdd)",
    "en": "v(en)",
    "vctrl": "v(vctrl)",
    "outp": "v(outp)",
    "outn": "v(outn)",
}


def vector(name, netlist, extra=None):
    """The ngspice expression of a named vector, those inside the core by the netlist's own names."""
    if extra and name in extra:
        return extra[name]
    if name in VECTORS:
        return VECTORS[name]
    core = core_names(netlist)
    if name in CORE_NODES:
        return f"v({core.node(name)})"
    if name == "ibuf":
        # the buffer's supply current, the sum of its pfets' drain currents
        return " + ".join(f"abs({device}[id])" for device in core.buffer)
    raise RunError(f"no vector {name}")


def control(setting, names, netlist):
    expressions = {name: vector(name, netlist, setting.vectors) for name in names}
    saves = " ".join(sorted({node for text in expressions.values() for node in re.findall(r"[vi]\([^)]*\)|@[\w.]+\[\w+\]", text)}))
    lets = [f"let w_{name} = {expressions[name]}" for name in names]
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


# ---------------------------------------------------------------- names inside the core
# The whole-circuit benches reach into the core for the tail's nodes and devices and the buffer's
# pfets. A flat extraction names an inner net x1/n as x1_n, and its devices by the extraction, so
# the devices are found by the nets on their diffusions.

class NetlistError(RunError):
    pass


CORE = "xdut.xcore"
LEAVES = ("vco_pair", "vco_varactor", "vco_bank", "vco_tail", "vco_buffer", "vco_hold")
CORE_NODES = {"top": ("", "top"), "mid": ("xtail", "mid"), "gate": ("xtail", "gate"), "bias": ("xtail", "bias")}
TAIL_STACK = {"tail": ("mid", "vdd"), "cascode": ("top", "mid")}
BUFFER_NETS = ("enb", "mp", "mn", "qp", "qn")
PFET = "sky130_fd_pr__pfet_01v8"


@dataclass(frozen=True)
class CoreNames:
    flat: bool
    tail: dict
    buffer: tuple

    def node(self, name):
        block, net = CORE_NODES[name]
        if not block:
            return f"{CORE}.{net}"
        return f"{CORE}.{block}_{net}" if self.flat else f"{CORE}.{block}.{net}"


def subcircuit_body(text, name):
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    return found.group(0)


def pfets(body):
    """(name, drain, source) of each pfet of a subcircuit body."""
    found = []
    for line in body.splitlines()[1:-1]:
        fields = line.split()
        if len(fields) >= 6 and fields[0].lower().startswith("x") and fields[5] == PFET:
            found.append((fields[0].lower(), fields[1], fields[3]))
    return found


def stack_devices(body, nets):
    """The first Mtail (vdd to mid) and the first cascode (mid to top), in either diffusion order."""
    names = {}
    for name, drain, source in pfets(body):
        for role, ends in TAIL_STACK.items():
            if role not in names and {drain, source} == {nets[end] for end in ends}:
                names[role] = name
    missing = [role for role in TAIL_STACK if role not in names]
    if missing:
        raise NetlistError(f"no {' or '.join(missing)} device between "
                           f"{', '.join('/'.join(nets[end] for end in TAIL_STACK[role]) for role in missing)}")
    return names


def tail_devices(text):
    """Instance names in vco_tail of the first Mtail and the first cascode, as the schematic or a leaf extraction names them."""
    return stack_devices(subcircuit_body(text, "vco_tail"), {"mid": "mid", "vdd": "vdd", "top": "top"})


def device(path):
    return f"@m.{path}.m{PFET}"


def read_core_names(text):
    core = subcircuit_body(text, "ossra_core")
    flat = not any(line.split()[-1] in LEAVES for line in core.splitlines()[1:-1] if line.lower().startswith("x"))
    if flat:
        tail = stack_devices(core, {"mid": "xtail_mid", "vdd": "vdd", "top": "top"})
        drains = {f"xbuf_{net}" for net in BUFFER_NETS} | {"outp", "outn"}
        buffer = [name for name, drain, source in pfets(core) if "vdd" in (drain, source) and {drain, source} & drains]
        return CoreNames(True, {role: device(f"{CORE}.{name}") for role, name in tail.items()},
                         tuple(device(f"{CORE}.{name}") for name in buffer))
    tail = tail_devices(text)
    buffer = [name for name, drain, source in pfets(subcircuit_body(text, "vco_buffer")) if "vdd" in (drain, source)]
    return CoreNames(False, {role: device(f"{CORE}.xtail.{name}") for role, name in tail.items()},
                     tuple(device(f"{CORE}.xbuf.{name}") for name in buffer))


@functools.lru_cache(maxsize=None)
def core_names(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise NetlistError(f"the netlist {netlist} cannot be read: {error}") from None
    names = read_core_names(text)
    if not names.buffer:
        raise NetlistError(f"{netlist}: no pfet of the buffer on vdd")
    return names


def saturation_vectors(netlist):
    """ngspice vectors of V_dsat for the tail and its cascode, as the device models give it."""
    return {f"vdsat_{role}": f"{path}[vdsat]" for role, path in core_names(netlist).tail.items()}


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
POINT = {"tp": "tp", "tn": "tn", "top": "top", "gate": "gate", "pin": "vddpin", "idd": "isup"}
STANDBY = {"idd": "isup", "ibuf": "ibuf"}


def printed_point(folder, setting, header, netlist, expressions):
    """One operating point of the whole circuit, with each named vector read back as op_NAME."""
    lines, vdd = deck(setting, header, netlist)
    control = [".control", "set num_threads=1", "op"]
    for name, vector_name in expressions.items():
        control += [f"let {name} = {vector(vector_name, netlist)}", f'echo "op_{name} = $&{name}"']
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
    run_ngspice(folder, "\n".join(lines + control(setting, setting.save, netlist)))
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
