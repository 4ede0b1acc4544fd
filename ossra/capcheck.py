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


def deck(models, netlists, biases, nodes, frequency=FREQUENCY):
    """An AC deck that drives each checked node of each netlist alone and prints its capacitance."""
    lines = ["* node capacitance of each netlist", *models]
    measures = []
    for label, (name, text) in netlists.items():
        ports, body = subcircuit(text, name, f"{name}_{label}", nodes)
        lines.append(body)
        for node in nodes:
            prefix = f"{label}_{node}"
            for port in ports:
                if port not in biases:
                    raise CapError(f"port {port} of {name} has no bias")
                level = biases[port]
                ac = " ac 1" if port == node else ""
                lines.append(f"v{prefix}_{port} {prefix}_{port} 0 dc {level}{ac}")
            lines.append(f"x{prefix} {' '.join(f'{prefix}_{port}' for port in ports)} {name}_{label}")
            measures.append(prefix)
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}"]
    for prefix in measures:
        node = prefix.split("_", 1)[1]
        lines += [f"let c_{prefix} = -imag(i(v{prefix}_{node})) / (2 * pi * {frequency})",
                  f'echo "cap {prefix} = $&c_{prefix}"']
    lines += ["echo cap_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ossra.capcheck",
                                     description="Node capacitance of merged netlists against Magic's.")
    parser.add_argument("--magic", default="build/extracted")
    parser.add_argument("--merged", default="build/merged")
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
        except (OSError, CapError, subprocess.TimeoutExpired) as error:
            print(f"capcheck: {error}", file=sys.stderr)
            return 1
    if failed:
        print(f"capcheck: a node differs by more than {LIMIT * 1e15:.0f} fF")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
