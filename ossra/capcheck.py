# ----------------------------------------------------------------------
# capcheck.py    node capacitance of merged against Magic's netlists
# ----------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from ossra import model

FREQUENCY = 2.442e9
LIMIT = 1e-15           # F, largest difference on a checked node

# typical-corner models, as the sign-off reads them
MODELS = [
    "combined/continuous/parameters_fet_tt.spice", "combined/continuous/parameters_res_nom.spice",
    "combined/continuous/parameters_cap_nom.spice", "combined/continuous/models_global.spice",
    "combined/continuous/models_fet.spice", "combined/continuous/models_resistors.spice",
    "combined/continuous/models_capacitors.spice", "combined/corners/tt.spice",
    "combined/rescap/res_typical__cap_typical.spice", "combined/rescap/res_typical__cap_typical__lin.spice",
]
SWITCHES = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]

# DC levels of the ports near the oscillating operating point, code 4, or holding, and the nodes checked
CELLS = {
    "vco_pair": ({"vdd": 1.8, "vss": 0, "top": 1.3, "tp": 0.78, "tn": 0.78, "en": 1.8}, ["tp", "tn"]),
    "vco_varactor": ({"tp": 0.78, "tn": 0.78, "vctrl": 0.9, "vss": 0}, ["tp", "tn"]),
    "vco_bank": ({"tp": 0.78, "tn": 0.78, "b0": 0, "b1": 0, "b2": 1.8, "vss": 0}, ["tp", "tn"]),
    "vco_tail": ({"vdd": 1.8, "vss": 0, "iref": 0.60, "top": 1.3, "bias": 0.72, "gate": 0.72, "mid": 1.6},
                 ["gate", "bias", "mid"]),
    "vco_hold": ({"vdd": 1.8, "vss": 0, "hold": 1.8, "vctrl": 1.12}, ["vctrl"]),
    "vco_buffer": ({"vdd": 1.8, "vss": 0, "en": 1.8, "tp": 0.6, "tn": 0.6, "outp": 0.9, "outn": 0.9},
                   ["tp", "tn"]),
    "ossra_core": (model.CORE_BIASES | {"xtail_gate": 0.72}, ["tp", "tn", "xtail_gate"]),
}


class CapError(ValueError):
    """A netlist or run that cannot give a capacitance."""


def subcircuit(text, name, renamed, extra_ports=()):
    """The subcircuit `name` from text, renamed, with inner nets appended to its ports."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not match:
        raise CapError(f"no subcircuit {name}")
    ports = match[1].split()
    body = match[2]
    for net in extra_ports:
        if net in ports:
            continue
        if not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", body):
            raise CapError(f"net {net} is not in subcircuit {name}")
        ports.append(net)
    return ports, f".subckt {renamed} {' '.join(ports)}\n{body}.ends {renamed}\n"


def check_biases(name, ports, biases):
    missing = [port for port in ports if port not in biases]
    if missing:
        raise CapError(f"port {missing[0]} of {name} has no bias")


def deck(models, netlists, biases, nodes, frequency=FREQUENCY):
    """An AC deck that drives each checked node of each netlist alone and prints its capacitance."""
    lines = ["* node capacitance of each netlist", *models]
    measures = []
    for label, (name, text) in netlists.items():
        ports, body = subcircuit(text, name, f"{name}_{label}", nodes)
        lines.append(body)
        check_biases(name, ports, biases)
        for node in nodes:
            prefix = f"{label}_{node}"
            lines += model.driven_instance(prefix, ports, biases, {node}, f"{name}_{label}")
            measures.append(prefix)
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}"]
    for prefix in measures:
        node = prefix.split("_", 1)[1]
        lines += [f"let c_{prefix} = -imag(i(v{prefix}_{node})) / (2 * pi * {frequency})",
                  f'echo "cap {prefix} = $&c_{prefix}"']
    lines += ["echo cap_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wiring_deck(models, core, leaves, instances, biases, nets, frequency=FREQUENCY):
    """An AC deck that drives each wired net of the flat core, and each leaf port on that net, with every
    leaf port held at its core net's bias."""
    lines = ["* wiring of the assembly", *models]
    measures = []
    ports, body = subcircuit(core, "ossra_core", "ossra_core_flat", nets)
    lines.append(body)
    check_biases("ossra_core", ports, biases)
    for net in nets:
        prefix = f"flat_{net}"
        lines += model.driven_instance(prefix, ports, biases, {net}, "ossra_core_flat")
        measures.append((prefix, f"v{prefix}_{net}"))
    for leaf in sorted({leaf for leaf, _ in instances}):
        lines.append(subcircuit(leaves[leaf], leaf, f"{leaf}_leaf")[1])
    for index, (leaf, connected) in enumerate(instances):
        ports = subcircuit(leaves[leaf], leaf, leaf)[0]
        if len(ports) != len(connected):
            raise CapError(f"{leaf} has {len(ports)} ports where the core wires {len(connected)}")
        for net in sorted(set(connected) & set(nets)):
            prefix = f"leaf{index}_{net}"
            levels = {port: biases[level] for port, level in zip(ports, connected)}
            driven = {port for port, level in zip(ports, connected) if level == net}
            lines += model.driven_instance(prefix, ports, levels, driven, f"{leaf}_leaf")
            measures += [(f"{prefix}_{port}", f"v{prefix}_{port}") for port, level in zip(ports, connected) if level == net]
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}"]
    for number, (prefix, source) in enumerate(measures):
        lines += [f"let c_{number} = -imag(i({source})) / (2 * pi * {frequency})", f'echo "cap {prefix} = $&c_{number}"']
    lines += ["echo cap_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured_wiring(values, nets):
    """The flat core's capacitance on each net less its leaves', from a run of wiring_deck."""
    wiring = {}
    for net in nets:
        if f"flat_{net}" not in values:
            raise CapError(f"no capacitance printed for the flat core's {net}")
        leaves = [value for key, value in values.items() if key.startswith("leaf") and key.split("_")[1] == net]
        if not leaves:
            raise CapError(f"no leaf printed a capacitance on {net}")
        wiring[net] = values[f"flat_{net}"] - sum(leaves)
    return wiring


def run(text, folder):
    path = Path(folder) / "capcheck.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "cap_done = 1" not in log or re.search(r"^\s*error", log, re.I | re.M):
        raise CapError(f"ngspice failed in {folder}: {log[-400:]}")
    values = {}
    for key, value in re.findall(r"^cap (\S+) = (\S+)$", log, re.M):
        try:
            values[key] = float(value)
        except ValueError:
            raise CapError(f"capacitance {key} printed as {value!r}") from None
    return values


def compare(values, labels, nodes, limit=LIMIT):
    """Rows (node, capacitance of each label, difference) and whether every difference is within limit."""
    rows, passed = [], True
    for node in nodes:
        try:
            reference, other = (values[f"{label}_{node}"] for label in labels)
        except KeyError as missing:
            raise CapError(f"no capacitance printed for {missing}") from None
        difference = other - reference
        passed &= abs(difference) <= limit
        rows.append((node, reference, other, difference))
    return rows, passed


def check_wiring(models, merged, folder):
    """The model's wiring run, the flat core against the core built from its leaves, checked against the sum of
    each leaf run alone; the capacitors' share alone is printed beside them."""
    core = (merged / "ossra_core.spice").read_text()
    leaves = {leaf: (merged / f"{leaf}.spice").read_text() for leaf in model.LEAVES}
    netlist = Path(folder) / "cells.spice"
    netlist.write_text("\n".join([core, *leaves.values()]))
    header = Path(folder) / "header.spice"
    header.write_text("\n".join(models) + "\n")
    read = model.assembly_wiring(Path(folder) / "wiring", header, netlist)
    capacitors = model.capacitor_wiring(netlist.read_text())
    biases = CELLS["ossra_core"][0]
    alone = measured_wiring(run(wiring_deck(models, core, leaves, model.core_instances(), biases, model.WIRED), folder),
                            model.WIRED)
    passed = True
    for net in model.WIRED:
        difference = read[net] - alone[net]
        passed &= abs(difference) <= LIMIT
        print(f"ossra_core wiring on {net}: model {read[net] * 1e15:.3f} fF, leaves alone {alone[net] * 1e15:.3f} fF, "
              f"difference {difference * 1e15:+.3f} fF; capacitors alone {capacitors[net] * 1e15:.3f} fF")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ossra.capcheck",
                                     description="Node capacitance of merged netlists against Magic's.")
    parser.add_argument("--magic", default="build/extracted")
    parser.add_argument("--merged", default="build/merged")
    parser.add_argument("--wiring", action="store_true",
                        help="also check the model's reading of the assembly's wiring against an AC run")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
    models = [f".param {switch}" for switch in SWITCHES] + [f".include {kit / path}" for path in MODELS]

    failed = False
    with tempfile.TemporaryDirectory() as folder:
        try:
            for cell in args.cells:
                if cell not in CELLS:
                    raise CapError(f"no biases are known for {cell}")
                biases, nodes = CELLS[cell]
                netlists = {label: (cell, (Path(directory) / f"{cell}.spice").read_text())
                            for label, directory in (("magic", args.magic), ("merged", args.merged))}
                rows, passed = compare(run(deck(models, netlists, biases, nodes), folder), ("magic", "merged"), nodes)
                for node, reference, other, difference in rows:
                    print(f"{cell} {node}: Magic {reference * 1e15:.3f} fF, merged {other * 1e15:.3f} fF, "
                          f"difference {difference * 1e15:+.3f} fF")
                failed |= not passed
            if args.wiring:
                failed |= not check_wiring(models, Path(args.merged), folder)
        except (OSError, CapError, model.ModelError, subprocess.TimeoutExpired) as error:
            print(f"capcheck: {error}", file=sys.stderr)
            return 1
    if failed:
        print(f"capcheck: a node differs by more than {LIMIT * 1e15:.0f} fF")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
