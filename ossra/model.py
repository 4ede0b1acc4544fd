# ----------------------------------------------------------------------
# model.py    first-harmonic model of the Ossra tank and core
# ----------------------------------------------------------------------

import math
import re
import threading
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ossra import merge, whole

ROOT = Path(__file__).resolve().parents[1]

# block runs
CYCLES = 12             # drive cycles a block run lasts
SETTLE = 4              # cycles left out before the measured ones
POINTS = 256            # samples a cycle for the Fourier sums
CM_CAP = 1e-12          # F, the core run's common-mode node
PASSIVE = ("varactor", "bank", "buffer")
WIRING_SLACK = 1e-15    # F, a flat net may read this much under its leaves' sum
WIRING_FREQUENCY = 2.442e9
# port levels of the core near its oscillating point at code 4, for the wiring run
CORE_BIASES = {"vdd": 1.8, "vss": 0, "en": 1.8, "hold": 0, "b0": 0, "b1": 0, "b2": 1.8, "vctrl": 0.9, "iref": 0.60,
               "outp": 0.9, "outn": 0.9, "tp": 0.78, "tn": 0.78, "top": 1.3}

# iteration
ITERATIONS = 16
TOLERANCE = 1.5e-4       # relative change of frequency that ends it, 3% of the agreement limit
AMPLITUDE_TOLERANCE = 2e-3
DAMPED_FROM = 4
START_FREQUENCY = 2.44e9
START_AMPLITUDE = 1.0   # V, differential peak

# pushing through the tail
TAIL_SUPPLIES = (1.71, 1.89)    # V, the supply range
REFERENCES = (90e-6, 110e-6)    # A, either side of the reference sink


class ModelError(whole.RunError):
    pass


# ---------------------------------------------------------------- tank pieces

@dataclass(frozen=True)
class Coil:
    """The sizer's differential pi-model: series L and Rs with Cs across, Cox into Csi || Rsi a side, and the
    underpass on the inner port, which counts a quarter across the tank."""
    inductance: float
    resistance: float
    c_series: float
    c_oxide: float
    c_substrate: float
    r_substrate: float
    c_underpass: float = 0.0

    def admittance(self, omega):
        series = 1 / (self.resistance + 1j * omega * self.inductance) + 1j * omega * (self.c_series + self.c_underpass / 4)
        if self.c_oxide == 0:
            return series
        substrate = 1j * omega * self.c_substrate + 1 / self.r_substrate
        shunt = 1 / (1 / (1j * omega * self.c_oxide) + 1 / substrate)
        return series + shunt / 2


@dataclass(frozen=True)
class Load:
    """A block's first-harmonic differential conductance and capacitance."""
    conductance: float = 0.0
    capacitance: float = 0.0

    def admittance(self, omega):
        return self.conductance + 1j * omega * self.capacitance

    def __add__(self, other):
        return Load(self.conductance + other.conductance, self.capacitance + other.capacitance)


def tank_admittance(omega, coil, load):
    return coil.admittance(omega) + load.admittance(omega)


def resonance(coil, load, guess=START_FREQUENCY):
    """Frequency in Hz at which Im Y across tp and tn is zero, searched within 30% of the guess."""
    def susceptance(frequency):
        return tank_admittance(2 * math.pi * frequency, coil, load).imag

    low, high = 0.7 * guess, 1.3 * guess
    if susceptance(low) * susceptance(high) > 0:
        raise ModelError(f"Im Y keeps one sign from {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
    return brentq(susceptance, low, high, xtol=1e-3, rtol=1e-12)


def quality(frequency, coil, load):
    """Loaded Q of the tank at its resonance: (omega / 2G) dB/domega."""
    omega = 2 * math.pi * frequency
    step = omega * 1e-6
    slope = (tank_admittance(omega + step, coil, load).imag - tank_admittance(omega - step, coil, load).imag) / (2 * step)
    conductance = tank_admittance(omega, coil, load).real
    if conductance <= 0:
        raise ModelError(f"the tank's loss conductance is {conductance:.3e} S")
    return omega * slope / (2 * conductance)


def amplitude(tail_current, conductance, supply_swing):
    """Differential peak: the smaller of the current-limited (4/pi) I R_p and the supply-limited swing."""
    if tail_current <= 0 or conductance <= 0 or supply_swing <= 0:
        raise ModelError(f"amplitude from I {tail_current:.3e} A, G {conductance:.3e} S, swing {supply_swing:.3f} V")
    return min(4 / math.pi * tail_current / conductance, supply_swing)


# ---------------------------------------------------------------- circuit files

def read_subcircuit(text, name):
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ModelError(f"no subcircuit {name}")
    return found.group(0)


def spice_number(text):
    try:
        return merge.spice_number(text)
    except merge.MergeError as error:
        raise ModelError(str(error)) from None


def coil_elements(netlist_text):
    """Element values of the coil subcircuit; its met5 resistance comes from a corner run instead."""
    body = read_subcircuit(netlist_text, "coil")
    values = {}
    for line in body.splitlines()[1:-1]:
        fields = line.split()
        if fields and not line.startswith("*") and fields[0][0].lower() in "lcr" and len(fields) >= 4:
            if fields[0][0].lower() == "r" and fields[3].startswith("sky130"):
                continue
            values[fields[0].lower()] = spice_number(fields[3])
    names = ("l1", "cs", "coxp", "coxn", "csip", "csin", "rsip", "rsin", "cu")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"the coil subcircuit has no {', '.join(missing)}")
    if values["coxp"] != values["coxn"] or values["csip"] != values["csin"] or values["rsip"] != values["rsin"]:
        raise ModelError("the coil's two sides differ")
    return values


def lead_loads(path=ROOT / "circuit/ossra_vco.sp"):
    """Capacitors of the top level, the estimated leads from the core to the coil, by the node they load."""
    body = read_subcircuit(Path(path).read_text(), "ossra_vco")
    loads = {}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0].lower() == "c":
            loads[fields[1]] = loads.get(fields[1], 0.0) + spice_number(fields[3])
    for node in ("tp", "tn"):
        if node not in loads:
            raise ModelError(f"no lead load on {node} in {path}")
    return loads


# nets between blocks whose wiring the model carries
WIRED = ("tp", "tn", "top", "outp", "outn")
LEAVES = ("vco_pair", "vco_varactor", "vco_bank", "vco_tail", "vco_buffer", "vco_hold")


def net_capacitance(body, nets):
    """Sum of the capacitors on each net, coupling to any other net counted whole on each side."""
    total = dict.fromkeys(nets, 0.0)
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0].lower() != "c" or line.startswith("*"):
            continue
        for net in {fields[1], fields[2]} & set(nets):
            total[net] += spice_number(fields[3])
    return total


def core_instances(path=ROOT / "circuit/ossra_core.sp"):
    """(leaf, {leaf port: core net}) for each instance of the core's schematic."""
    body = read_subcircuit(Path(path).read_text(), "ossra_core")
    instances = []
    for line in body.splitlines()[1:-1]:
        fields = line.split()
        if fields and fields[0][0].lower() == "x":
            instances.append((fields[-1], fields[1:-1]))
    if {leaf for leaf, _ in instances} != set(LEAVES):
        raise ModelError(f"{path} does not place each of {', '.join(LEAVES)} once")
    return instances


def capacitor_wiring(netlist_text, schematic=ROOT / "circuit/ossra_core.sp"):
    """The capacitors that the assembly adds on each wired net, the flat core's less the leaves' own.

    This leaves out the devices, whose diffusion areas a flat extraction can share out differently.
    """
    core = read_subcircuit(netlist_text, "ossra_core")
    flat = net_capacitance(core, WIRED)
    leaves = dict.fromkeys(WIRED, 0.0)
    for leaf, nets in core_instances(schematic):
        body = read_subcircuit(netlist_text, leaf)
        ports = body.splitlines()[0].split()[2:]
        if len(ports) != len(nets):
            raise ModelError(f"{leaf} has {len(ports)} ports where the core's schematic wires {len(nets)}")
        own = net_capacitance(body, ports)
        for port, net in zip(ports, nets):
            if net in leaves:
                leaves[net] += own[port]
    return {net: flat[net] - leaves[net] for net in WIRED}


def is_schematic(core):
    return any(line.split()[-1] in LEAVES for line in core.splitlines()[1:-1] if line.lower().startswith("x"))


def exposed(body, name, nets):
    """A subcircuit body renamed, with the inner nets among nets added to its ports."""
    lines = body.splitlines()
    ports = lines[0].split()[2:]
    inner = [net for net in nets if net not in ports]
    return "\n".join([f".subckt {name} {' '.join(ports + inner)}", *lines[1:-1], f".ends {name}"]), ports + inner


def driven_instance(prefix, ports, levels, driven, subcircuit):
    """A DC source on each port of one instance, named v{prefix}_{port}, with an AC drive on the driven ports."""
    lines = [f"v{prefix}_{port} {prefix}_{port} 0 dc {levels[port]}{' ac 1' if port in driven else ''}" for port in ports]
    return lines + [f"x{prefix} {' '.join(f'{prefix}_{port}' for port in ports)} {subcircuit}"]


def wiring_deck(header, netlist, schematic=ROOT / "circuit/ossra_core.sp", biases=CORE_BIASES, nets=WIRED):
    """An AC deck that drives each wired net of the flat core and of the core built from its leaves alone."""
    flat, ports = exposed(read_subcircuit(Path(netlist).read_text(), "ossra_core"), "core_flat", nets)
    leaves, leaf_ports = exposed(read_subcircuit(Path(schematic).read_text(), "ossra_core"), "core_leaves", nets)
    if ports != leaf_ports:
        raise ModelError(f"the flat core's ports {ports} differ from the schematic's {leaf_ports}")
    missing = [port for port in ports if port not in biases]
    if missing:
        raise ModelError(f"no bias for {', '.join(missing)}")
    lines = ["* wiring of the assembly", f'.include "{header}"', f'.include "{netlist}"', flat, leaves]
    for variant in ("flat", "leaves"):
        for net in nets:
            lines += driven_instance(f"{variant}_{net}", ports, {port: biases[port] for port in ports}, {net}, f"core_{variant}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {WIRING_FREQUENCY} {WIRING_FREQUENCY}"]
    for variant in ("flat", "leaves"):
        for net in nets:
            prefix = f"{variant}_{net}"
            lines += [f"let c_{prefix} = -imag(i(v{prefix}_{net})) / (2 * pi * {WIRING_FREQUENCY})",
                      f'echo "cap {prefix} = $&c_{prefix}"']
    lines += ["echo run_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wiring(log, nets=WIRED):
    values = {key: spice_number(value) for key, value in re.findall(r"^cap (\w+) = (\S+)$", log, re.M)}
    wiring = {}
    for net in nets:
        try:
            wiring[net] = values[f"flat_{net}"] - values[f"leaves_{net}"]
        except KeyError as missing:
            raise ModelError(f"the wiring run printed no capacitance {missing}") from None
    short = [net for net, value in wiring.items() if value < -WIRING_SLACK]
    if short:
        raise ModelError(f"the flat core carries less than its leaves on {', '.join(short)}")
    return {net: max(value, 0.0) for net, value in wiring.items()}


_wiring = {}
_wiring_lock = threading.Lock()


def assembly_wiring(folder, header, netlist):
    """Capacitance that the assembly adds on each wired net: the flat core's node capacitance less that of the
    same core built from its leaves, from one AC run near the oscillating bias. A core that still places its
    leaves is the schematic, which has no wiring. The run is made once for each netlist and header."""
    with _wiring_lock:
        key = (str(header), str(netlist))
        if key not in _wiring:
            if is_schematic(read_subcircuit(Path(netlist).read_text(), "ossra_core")):
                _wiring[key] = dict.fromkeys(WIRED, 0.0)
            else:
                log = whole.run_ngspice(Path(folder), wiring_deck(Path(header).resolve(), Path(netlist).resolve()))
                _wiring[key] = read_wiring(log)
        return dict(_wiring[key])


def routing_loads(folder, header, netlist, top=ROOT / "circuit/ossra_vco.sp"):
    """The assembly's wiring from the flat core in the netlist, with the coil leads of the top level."""
    loads = assembly_wiring(folder, header, netlist)
    for node, value in lead_loads(top).items():
        loads[node] = loads.get(node, 0.0) + value
    return loads


# ---------------------------------------------------------------- block runs

@dataclass
class Drive:
    """A differential sinusoid across tp and tn; the common mode is left to the blocks."""
    amplitude: float
    frequency: float
    vdd: float
    code: int = 4
    vctrl: float = 0.9
    top: float | None = None
    third: complex = 0j     # third harmonic of V(tp) - V(tn), a phasor on the fundamental's time axis
    reference: float = whole.IREF


BLOCKS = ("core", "varactor", "bank", "buffer")


def block_lines(block, drive, loads):
    """One block on its own sense sources from tp and tn, with its own supply where it has one."""
    p, n = f"{block}_p", f"{block}_n"
    lines = [f"vs_{block}_p tp {p} 0", f"vs_{block}_n tn {n} 0"]
    if block == "core":
        return lines + [
            f"vsup_core sup_core 0 {drive.vdd}", f"rsup_core sup_core vdd_core {whole.SUPPLY_SOURCE}",
            f"isink iref 0 {drive.reference}", f"ven_core ens_core 0 {drive.vdd}", "ren_core ens_core en_core 100",
            f"xpair vdd_core 0 top {p} {n} en_core vco_pair", "xtail vdd_core 0 iref top vco_tail",
            f"ctop top 0 {loads['top']}"]
    if block == "varactor":
        return lines + [f"vctl ctl 0 {drive.vctrl}", f"rctl ctl vctrl {whole.VCTRL_SOURCE}", f"xvar {p} {n} vctrl 0 vco_varactor"]
    if block == "bank":
        for bit in range(3):
            lines += [f"vb{bit} bs{bit} 0 {((drive.code >> bit) & 1) * drive.vdd}", f"rb{bit} bs{bit} b{bit} {whole.BIT_SOURCE}"]
        return lines + [f"xbank {p} {n} b0 b1 b2 0 vco_bank"]
    if block == "buffer":
        return lines + [
            f"vsup_buffer sup_buffer 0 {drive.vdd}", f"rsup_buffer sup_buffer vdd_buffer {whole.SUPPLY_SOURCE}",
            f"ven_buffer ens_buffer 0 {drive.vdd}", "ren_buffer ens_buffer en_buffer 100",
            f"xbuf vdd_buffer 0 en_buffer {p} {n} outp outn vco_buffer",
            f"coutp outp 0 {whole.LOAD + loads['outp']}", f"coutn outn 0 {whole.LOAD + loads['outn']}"]
    raise ModelError(f"no block {block}")


def block_deck(drive, header, netlist, loads):
    """Every block across one ideal drive, so that none loads another, each read through its own sense sources.

    The drive floats on a small capacitor, so the blocks set the common mode as they do in the tank. Its
    third harmonic is the tank's answer to the blocks' own third-harmonic current (see solve).
    """
    period = 1 / drive.frequency
    half = drive.amplitude / 2
    third = abs(drive.third) / 2
    # A sin(3 w t + phase) has the phasor A exp(j (phase - 90 degrees)).
    phase = math.degrees(np.angle(drive.third)) + 90
    saves = ["v(tp)", "v(tn)", *(f"i(vs_{block}_{side})" for block in BLOCKS for side in "pn"), "i(vsup_core)", "v(top)"]
    ic = [f".ic v(top)={drive.top:.6f}"] if drive.top is not None else []
    return "\n".join([
        f"* blocks driven alone, {drive.amplitude:.4f} V at {drive.frequency / 1e9:.5f} GHz, code {drive.code}, vctrl {drive.vctrl} V",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vdp tp dp sin(0 {half:.6f} {drive.frequency:.6e})",
        f"vdp3 dp c sin(0 {third:.6f} {3 * drive.frequency:.6e} 0 0 {phase:.4f})",
        f"vdn c dn sin(0 {half:.6f} {drive.frequency:.6e})",
        f"vdn3 dn tn sin(0 {third:.6f} {3 * drive.frequency:.6e} 0 0 {phase:.4f})",
        f"ccm c 0 {CM_CAP}",
        *(line for block in BLOCKS for line in block_lines(block, drive, loads)),
        *ic,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {' '.join(saves)}",
        f"tran {whole.STEP} {CYCLES * period:.9e} 0 {whole.STEP}",
        "wrdata blocks.txt " + " ".join(saves),
        "echo run_done = 1",
        ".endc",
        ".end",
    ])


def phasor(time, values, frequency, first, last):
    """Fundamental of a waveform over whole cycles, as the complex X in x = Re(X exp(j omega t))."""
    grid = np.linspace(first, last, int(round((last - first) * frequency)) * POINTS, endpoint=False)
    samples = np.interp(grid, time, values)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def measure_blocks(folder, drive, header, netlist, loads):
    whole.run_ngspice(folder, block_deck(drive, header, netlist, loads))
    data = whole.read_columns(folder / "blocks.txt", 4 + 2 * len(BLOCKS))
    return block_loads(data, drive.frequency)


def block_loads(data, frequency):
    """Each block's first-harmonic load, ((I into tp - I into tn) / 2) / (V(tp) - V(tn)), with the core's
    supply current and top and the common mode.

    Columns: time, v(tp), v(tn), each block's sense currents at tp and tn in BLOCKS order, i(vsup_core), v(top).
    """
    if data.shape[0] < 100:
        raise ModelError(f"the block run holds only {data.shape[0]} samples")
    time = data[:, 0]
    period = 1 / frequency
    first = SETTLE * period
    cycles = math.floor((time[-1] - first) * frequency + 1e-3)
    if time[0] > first or cycles < CYCLES - SETTLE:
        raise ModelError(f"the block run covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                         f"not {CYCLES - SETTLE} cycles after {first * 1e9:.3f} ns")
    last = first + cycles * period
    voltage = phasor(time, data[:, 1] - data[:, 2], frequency, first, last)
    if abs(voltage) < 1e-3:
        raise ModelError("the block run has no drive across tp and tn")
    omega = 2 * math.pi * frequency
    result = {"third_current": 0j}
    for index, block in enumerate(BLOCKS):
        into_tp = phasor(time, data[:, 3 + 2 * index], frequency, first, last)
        into_tn = phasor(time, data[:, 4 + 2 * index], frequency, first, last)
        admittance = (into_tp - into_tn) / 2 / voltage
        result[block] = Load(admittance.real, admittance.imag / omega)
        result["third_current"] += (phasor(time, data[:, 3 + 2 * index], 3 * frequency, first, last)
                                    - phasor(time, data[:, 4 + 2 * index], 3 * frequency, first, last)) / 2
    result["third_voltage"] = phasor(time, data[:, 1] - data[:, 2], 3 * frequency, first, last)
    result["common_mode"] = whole.cycle_mean(time, (data[:, 1] + data[:, 2]) / 2, first, last)
    result["supply_current"] = -whole.cycle_mean(time, data[:, -2], first, last)
    result["top"] = whole.cycle_mean(time, data[:, -1], first, last)
    result["amplitude"] = abs(voltage)
    return result


def coil_resistance(folder, header, netlist):
    """Series resistance of the coil at the corner, the kit's met5 resistor at DC."""
    text = "\n".join([
        "* coil series resistance at DC",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "itest 0 tp 1m",
        "vtn tn 0 0",
        "xcoil tp tn 0 coil",
        ".control", "set num_threads=1", "op", "let r = v(tp) / 1m", 'echo "coil_r = $&r"', "echo run_done = 1", ".endc", ".end"])
    log = whole.run_ngspice(folder, text)
    found = re.search(r"^coil_r = (\S+)", log, re.M)
    if not found:
        raise ModelError(f"the coil run in {folder} printed no resistance")
    value = float(found.group(1))
    if not 0 < value < 1e3:
        raise ModelError(f"the coil's series resistance reads {value} ohm")
    return value


def read_coil(folder, header, netlist):
    values = coil_elements(Path(netlist).read_text())
    return Coil(inductance=values["l1"], resistance=coil_resistance(folder, header, netlist), c_series=values["cs"],
                c_oxide=values["coxp"], c_substrate=values["csip"], r_substrate=values["rsip"], c_underpass=values["cu"])


# ---------------------------------------------------------------- operating point of the model

@dataclass
class Point:
    code: int
    vctrl: float
    vdd: float
    frequency: float
    amplitude: float
    common_mode: float
    tail_current: float
    supply_swing: float
    bound: float
    quality: float
    conductance: float
    loads: dict = field(default_factory=dict)
    rounds: int = 0
    third: complex = 0j
    reference: float = whole.IREF


def routing_load(loads):
    return Load(0.0, (loads["tp"] + loads["tn"]) / 4)


def tank_loads(runs, routing):
    """The loads of one block run across the tank: each block's and the routing's, the passive ones summed,
    and the whole tank's, which takes the core's capacitance but leaves its conductance to the swing."""
    loads = {"routing": routing_load(routing), **{block: runs[block] for block in BLOCKS}}
    passive = sum((loads[name] for name in ("routing", *PASSIVE)), Load())
    return loads, passive, passive + Load(0.0, loads["core"].capacitance)


def third_harmonic(frequency, coil, loads, runs, drive_third):
    """The tank's third-harmonic voltage for the blocks' third-harmonic current.

    The blocks' current is split into a source and their first-harmonic capacitance, which stands in
    for their admittance at 3 f, and the source drives that capacitance with the coil and the routing.
    A third harmonic across a tank tuned to f stores reactive energy that the fundamental must give
    back, so it lowers the frequency (Groszkowski); the block runs see it through the drive.
    """
    omega = 6 * math.pi * frequency
    blocks = 1j * omega * sum(runs[block].capacitance for block in BLOCKS)
    linear = coil.admittance(omega) + loads["routing"].admittance(omega)
    source = runs["third_current"] - blocks * drive_third
    return -source / (linear + blocks)


def solve(folder, header, netlist, coil, code=4, vctrl=0.9, vdd=None, start=None, reference=whole.IREF):
    """Frequency and amplitude of one setting, with every block run again until both settle.

    The amplitude is where the core's first-harmonic conductance cancels the tank's loss, found by secant
    steps on the block runs. The bound min((4/pi) I_tail R_p, V(top)) is kept beside it. reference is the
    current drawn out of iref, which the tail mirrors.
    """
    vdd = whole.corner_vdd() if vdd is None else vdd
    routing = routing_loads(folder / "wiring", header, netlist)
    frequency, level = (start.frequency, start.amplitude) if start else (START_FREQUENCY, START_AMPLITUDE)
    top = start.supply_swing if start else None
    third = start.third if start else 0j
    previous = None
    for round_ in range(1, ITERATIONS + 1):
        drive = Drive(level, frequency, vdd, code=code, vctrl=vctrl, top=top, third=third, reference=reference)
        runs = measure_blocks(folder / f"round{round_}", drive, header, netlist, routing)
        loads, passive, whole_load = tank_loads(runs, routing)
        new_third = third_harmonic(frequency, coil, loads, runs, third)
        core = runs["core"].conductance
        if core >= 0:
            raise ModelError(f"the core gives no negative conductance at {level:.3f} V")

        # frequency: Im Y = 0; amplitude: the core's conductance against the tank's loss
        new_frequency = resonance(coil, whole_load, frequency)
        conductance = tank_admittance(2 * math.pi * new_frequency, coil, passive).real
        excess = core + conductance
        # Secant steps on the excess conductance. Where two rounds are too close, or the frequency moved
        # the loss more than the swing did, the core's own -G/A slope stands in.
        slope = -core / level
        if previous is not None and abs(level - previous[0]) >= AMPLITUDE_TOLERANCE * level:
            secant = (excess - previous[1]) / (level - previous[0])
            slope = secant if secant > 0 else slope
        new_level = min(max(level - excess / slope, 0.5 * level), 1.5 * level)
        with open(folder / "rounds.txt", "w" if round_ == 1 else "a") as trace:
            trace.write(f"round {round_}: {frequency:.6e} Hz, {level:.6f} V, core {core:.6e} S, "
                        f"loss {conductance:.6e} S, slope {slope:.6e} S/V, Im Y zero {new_frequency:.6e} Hz, "
                        f"third {abs(third):.6f} V at {math.degrees(np.angle(third)):.1f} deg\n")
        previous = (level, excess)
        tail_current = runs["supply_current"] - reference
        top = runs["top"]
        settled = (abs(new_frequency / frequency - 1) < TOLERANCE and abs(new_level / level - 1) < AMPLITUDE_TOLERANCE
                   and abs(new_third - third) < AMPLITUDE_TOLERANCE * level)
        # Late rounds take half a step, because the swing and the varactor's capacitance can otherwise
        # hold the frequency flipping between two answers.
        if round_ >= DAMPED_FROM and not settled:
            new_level = level + (new_level - level) / 2
        frequency, level, third = new_frequency, new_level, new_third
        if settled:
            break
    else:
        raise ModelError(f"code {code} at {vctrl} V did not settle in {ITERATIONS} rounds")
    return Point(code=code, vctrl=vctrl, vdd=vdd, frequency=frequency, amplitude=level,
                 common_mode=runs["common_mode"], tail_current=tail_current, supply_swing=top,
                 bound=amplitude(tail_current, conductance, top),
                 quality=quality(frequency, coil, whole_load), conductance=conductance, loads=loads, rounds=round_,
                 third=third, reference=reference)


def solve_codes(pool, folder, header, netlist, coil, vctrl, centre_code=4):
    """Every code at one control voltage: the centre code solved here, the others on the pool started from it."""
    centre = solve(folder / f"code{centre_code}", header, netlist, coil, code=centre_code, vctrl=vctrl)
    found = {code: pool.submit(solve, folder / f"code{code}", header, netlist, coil, code=code, vctrl=vctrl,
                               start=centre) for code in range(8) if code != centre_code}
    return {code: centre if code == centre_code else found[code].result() for code in range(8)}


def frequency_held(folder, header, netlist, coil, point, **change):
    """Im Y zero from one block run at a settled point's swing and frequency, with a control or code changed.

    The swing is held, so a tuning gain from it leaves out the swing's own change with the control.
    """
    drive = Drive(point.amplitude, point.frequency, point.vdd, code=point.code, vctrl=point.vctrl, top=point.supply_swing,
                  third=point.third, reference=point.reference)
    drive = replace(drive, **change)
    routing = routing_loads(folder / "wiring", header, netlist)
    _, _, whole_load = tank_loads(measure_blocks(folder, drive, header, netlist, routing), routing)
    return resonance(coil, whole_load, point.frequency)


def tuning_gain(folder, header, netlist, coil, point, step=0.1):
    """df/dvctrl in Hz/V about the point, from the control step either side at the point's swing."""
    low = frequency_held(folder / "below", header, netlist, coil, point, vctrl=point.vctrl - step)
    high = frequency_held(folder / "above", header, netlist, coil, point, vctrl=point.vctrl + step)
    return (high - low) / (2 * step)


# ---------------------------------------------------------------- pushing through the tail

def slope(pairs):
    """dy/dx between exactly two (x, y) pairs, the same in either order."""
    pairs = list(pairs)
    if len(pairs) != 2:
        raise ModelError(f"a slope needs two points, not {len(pairs)}")
    (x_first, y_first), (x_second, y_second) = pairs
    if not all(math.isfinite(value) for value in (x_first, y_first, x_second, y_second)):
        raise ModelError(f"a slope from {pairs} is not finite")
    if x_first == x_second:
        raise ModelError(f"both points sit at {x_first:g}")
    return (y_second - y_first) / (x_second - x_first)


def tail_deck(header, netlist, top, supplies, reference=whole.IREF):
    """vco_tail alone with top held, one operating point a supply."""
    lines = [
        f"* vco_tail alone, top held at {top:.6f} V",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vsup sup 0 {supplies[0]}",
        f"rsup sup vdd {whole.SUPPLY_SOURCE}",
        f"isink iref 0 {reference}",
        f"vtop top 0 {top:.6f}",
        "xtail vdd 0 iref top vco_tail",
        ".control",
        "set num_threads=1",
        # echo gives six digits, too few for a current change of 1% across the supply range
        "set numdgt=12",
    ]
    for index, supply in enumerate(supplies):
        lines += [
            f"alter vsup dc = {supply}",
            "op",
            f"let tail_supply_{index} = v(sup)",
            f"let tail_current_{index} = i(vtop)",
            f"print tail_supply_{index}",
            f"print tail_current_{index}",
        ]
    return "\n".join(lines + ["echo run_done = 1", ".endc", ".end"])


def read_tail_log(path, supplies):
    """(supply, tail current in A) at each supply from the tail run's log."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no tail run log at {path}")
    log = path.read_text()
    if not re.search(r"^run_done = 1\s*$", log, re.M):
        raise ModelError(f"the tail run in {path} did not finish")
    printed = dict(re.findall(r"^(tail_\w+) = (\S+)\s*$", log, re.M))
    expected = {f"tail_{name}_{index}" for index in range(len(supplies)) for name in ("supply", "current")}
    if set(printed) != expected:
        raise ModelError(f"the tail run in {path} printed {sorted(printed)}")

    pairs = []
    for index, supply in enumerate(supplies):
        try:
            read_supply, current = float(printed[f"tail_supply_{index}"]), float(printed[f"tail_current_{index}"])
        except ValueError:
            raise ModelError(f"the tail run in {path} printed no number for {supply} V") from None
        if not abs(read_supply - supply) < 1e-6:
            raise ModelError(f"the tail run in {path} ran at {read_supply} V where {supply} V was set")
        if not 0 < current < 1:
            raise ModelError(f"the tail sources {current} A at {supply} V in {path}")
        pairs.append((supply, current))
    return pairs


def tail_current_per_volt(folder, header, netlist, top, supplies=TAIL_SUPPLIES, reference=whole.IREF):
    """dI_tail/dvdd in A/V of the tail alone, with top held at a settled point's mean."""
    try:
        whole.run_ngspice(Path(folder), tail_deck(header, netlist, top, supplies, reference))
    except (whole.RunError, OSError) as error:
        raise ModelError(f"tail run: {error}") from None
    return slope(read_tail_log(Path(folder) / "run.log", supplies))


def frequency_per_current(folder, header, netlist, coil, point, references=REFERENCES):
    """df/dI_tail in Hz/A from two solves at reference currents either side of the point's, both started there,
    and the two points."""
    found = [solve(Path(folder) / f"iref{reference * 1e6:.0f}u", header, netlist, coil, code=point.code,
                   vctrl=point.vctrl, vdd=point.vdd, start=point, reference=reference) for reference in references]
    return slope([(each.tail_current, each.frequency) for each in found]), found


def tail_pushing(current_per_volt, frequency_per_current):
    """Supply pushing through the tail in Hz/V: (dI_tail/dvdd) (df/dI_tail), with its sign."""
    product = current_per_volt * frequency_per_current
    if not math.isfinite(product):
        raise ModelError(f"pushing through the tail from {current_per_volt} A/V and {frequency_per_current} Hz/A")
    return product
