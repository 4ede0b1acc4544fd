# ----------------------------------------------------------------------
# noise.py    core noise current at bias and Leeson's estimate
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

from ossra.whole import IREF, SUPPLY_SOURCE, RunError, Setting, run_ngspice, supply_source

BOLTZMANN = 1.380649e-23    # J/K
ZERO_CELSIUS = 273.15       # K
OFFSET_LIMIT = 1e-3         # V, tp against tn at the operating point
SHORT = 1e-9                # F, across the coil
CONTRIBUTIONS = 10          # devices returned, largest first
BALANCE = 0.01              # device sum against the total, relative

CORE = [
    "xpair vdd 0 top tp tn en vco_pair",
    "xtail vdd 0 iref top vco_tail",
]

# A pair latched at a transient operating point reads falsely quiet, and KLU breaks .noise.
FAILED_POINT = re.compile(r"transient op|stepping failed|operating point.*fail|no convergence|singular matrix|"
                          r"iteration limit|using klu", re.I)


# ---------------------------------------------------------------- deck

def noise_deck(header, netlist, vdd, frequency, core=None):
    lines = [
        f"* ossra core noise current at {frequency:.6e} Hz",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        supply_source(vdd, Setting(vdd=vdd)),
        f"rsup sup vdd {SUPPLY_SOURCE}",
        "ren vdd en 100",
        f"isink iref 0 {IREF}",
        *(CORE if core is None else core),
        "",
        "* coil as the DC path across the tank",
        # The noise command needs an input source with an AC value; only inoise depends on it.
        "vsense tp m dc 0 ac 1",
        # The coil's vss goes to tn. Its substrate branches are tank loss, already in G, and on ground
        # they would give the common mode a path through the sense source on one side only.
        "xcoil m tn tn coil",
        # 1 nF is 65 mOhm at 2.4 GHz, so tp and tn are shorted at the carrier and the sense source
        # carries the core's short-circuit noise current, while the coil still holds tp and tn
        # together at DC.
        f"cshort m tn {SHORT}",
        "hsense out 0 vsense 1",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let op_offset = v(tp) - v(tn)",
        "let op_common = v(tp)",
        "print op_offset op_common",
        f"noise v(out) vsense lin 1 {frequency:.6e} {frequency:.6e} 1",
        "setplot noise1",
        "print all",
        "echo run_done = 1",
        ".endc",
        ".end",
    ]
    return lines


# ---------------------------------------------------------------- log

def _number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{name} is {text!r}, not finite")
    return value


def read_noise(log):
    """Operating point, noise current and device totals from the log of a noise deck.

    onoise_spectrum is ngspice's one-sided density in V/sqrt(Hz). Through the 1 V/A source its square
    is the one-sided short-circuit noise current density in A^2/Hz.
    """
    for line in log.splitlines():
        if FAILED_POINT.search(line):
            raise RunError(f"operating point failed: {line.strip()}")

    point = dict(re.findall(r"^(op_\w+) = (\S+)\s*$", log, re.M))
    for name in ("op_offset", "op_common"):
        if name not in point:
            raise RunError(f"operating point printed no {name}")
    offset = _number(point["op_offset"], "op_offset")
    common = _number(point["op_common"], "op_common")
    if abs(offset) >= OFFSET_LIMIT:
        raise RunError(f"tp and tn differ by {offset * 1e3:+.3f} mV at the operating point, limit {OFFSET_LIMIT * 1e3:.0f} mV")

    vectors = dict(re.findall(r"^(onoise\S*) = (\S+)\s*$", log, re.M))
    if "onoise_spectrum" not in vectors:
        raise RunError("noise run printed no onoise_spectrum")
    total = _number(vectors.pop("onoise_spectrum"), "onoise_spectrum")
    if total <= 0:
        raise RunError(f"onoise_spectrum is {total:g}, not positive")
    current = total ** 2

    # device totals
    # A device's parts carry its name and a suffix (".id", "_thermal"), so a name that extends
    # another by "." or "_" is a part.
    names = set(vectors)
    devices = [name for name in names
               if not any(other != name and name.startswith(other) and name[len(other)] in "._" for other in names)]
    contributions = [(re.sub(r"^onoise[._]", "", name), _number(vectors[name], name) ** 2) for name in devices]
    contributions.sort(key=lambda pair: -pair[1])
    share = sum(value for _, value in contributions) / current
    if abs(share - 1) > BALANCE:
        raise RunError(f"device noise adds up to {share:.4f} of the total")

    return {
        "current_a2_hz": current,
        "offset_mv": offset * 1e3,
        "common_mode_v": common,
        "contributions": contributions[:CONTRIBUTIONS],
    }


# ---------------------------------------------------------------- run

def core_noise(folder, header, netlist, vdd, frequency, core=None):
    """Short-circuit noise current density of the active core across tp and tn at its operating point.

    core replaces the xpair and xtail lines only. The supply at vdd, en and the reference sink at iref
    stay, so a replacement must give iref a DC path.

    current_a2_hz is one-sided, in A^2/Hz. offset_mv is v(tp) - v(tn) and common_mode_v is v(tp), both
    at the operating point. contributions are (device, A^2/Hz), largest first.
    """
    if not frequency > 0:
        raise ValueError(f"frequency {frequency} must be positive")
    if not vdd > 0:
        raise ValueError(f"vdd {vdd} must be positive")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise RunError(f"{path} is missing")

    text = "\n".join(noise_deck(Path(header).resolve(), Path(netlist).resolve(), vdd, frequency, core)) + "\n"
    try:
        log = run_ngspice(Path(folder), text, minutes=5)
    except OSError as error:
        raise RunError(f"ngspice could not run: {error}") from None
    return read_noise(log)


# ---------------------------------------------------------------- Leeson

def kelvin(temperature_c):
    temperature = temperature_c + ZERO_CELSIUS
    if not temperature > 0:
        raise ValueError(f"temperature {temperature_c} C is not above absolute zero")
    return temperature


def noise_factor(current_a2_hz, conductance_s, temperature_c):
    """F = 1 + S_i / (4 k T G), with S_i one-sided in A^2/Hz and G the tank's loss conductance."""
    if not current_a2_hz >= 0:
        raise ValueError(f"noise current {current_a2_hz} A^2/Hz must not be negative")
    if not conductance_s > 0:
        raise ValueError(f"conductance {conductance_s} S must be positive")
    return 1 + current_a2_hz / (4 * BOLTZMANN * kelvin(temperature_c) * conductance_s)


def signal_power(amplitude_v, conductance_s):
    """A^2 G / 2 in W, A the differential peak."""
    if not amplitude_v > 0:
        raise ValueError(f"amplitude {amplitude_v} V must be positive")
    if not conductance_s > 0:
        raise ValueError(f"conductance {conductance_s} S must be positive")
    return amplitude_v ** 2 * conductance_s / 2


def leeson(offset_hz, frequency_hz, q, noise_factor, power_w, temperature_c):
    """Phase noise in dBc/Hz at offset_hz, Leeson's form without the flicker corner."""
    for name, value in (("offset", offset_hz), ("frequency", frequency_hz), ("Q", q), ("power", power_w)):
        if not value > 0:
            raise ValueError(f"{name} {value} must be positive")
    if not noise_factor >= 1:
        raise ValueError(f"noise factor {noise_factor} is under 1")
    floor = 2 * noise_factor * BOLTZMANN * kelvin(temperature_c) / power_w
    return 10 * math.log10(floor * (1 + (frequency_hz / (2 * q * offset_hz)) ** 2))
