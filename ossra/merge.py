# ----------------------------------------------------------------------
# merge.py    extracted netlist with each device's fingers merged
# ----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class MergeError(ValueError):
    """A netlist that cannot be merged as it stands."""


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def spice_number(text):
    """A SPICE value with its scale suffix, such as 16f or 2meg."""
    number = NUMBER.match(text.strip())
    if not number:
        raise MergeError(f"{text!r} is not a number")
    return float(number[1]) * SCALE.get((number[2] or "").lower(), 1.0)


def parse_device(line):
    """(name, nodes, model, parameters) of an X line of four nodes and a MOSFET model, else None."""
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    if len(positional) != 6 or not MOSFET.match(positional[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        try:
            parameters[key.lower()] = spice_number(value)
        except MergeError:
            raise MergeError(f"parameter {field!r} is not a number in: {line}") from None
    if "w" not in parameters or "l" not in parameters:
        raise MergeError(f"device without w or l: {line}")
    return positional[0], positional[1:5], positional[5], parameters


def merge(text):
    """Join the fingers that Magic writes as separate devices with the same nets and the same parameters.

    A group becomes one kit device with m and the kit's mult set to its finger count, so ngspice evaluates one
    device where Magic wrote many. m keeps each finger's gate edges, which nf would merge away, and mult scales
    the kit's mismatch to the group's area. Diffusion areas and perimeters must match exactly, because the model
    takes the gate edge off each finger's perimeter with a floor at zero, so an average would move the junction
    capacitance. Every other line, each capacitor among them, is kept as it is.
    """
    out, groups, order = [], {}, []
    inside = False
    for line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = True
        if lowered.startswith(".ends"):
            out += [write_group(index, key, groups[key]) for index, key in enumerate(order, start=1)]
            groups, order, inside = {}, [], False
        device = parse_device(line) if inside and line[:1] in "xX" else None
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = device
        if parameters.get("nf", 1) != 1 or "m" in parameters or "mult" in parameters:
            raise MergeError(f"{name} is already a multiple device")
        if drain > source:
            drain, source = source, drain
            parameters = parameters | {"ad": parameters.get("as", 0.0), "as": parameters.get("ad", 0.0),
                                       "pd": parameters.get("ps", 0.0), "ps": parameters.get("pd", 0.0)}
        key = (model, drain, gate, source, body, tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(parameters)
    if groups:
        raise MergeError("devices after the last .ends")
    return "\n".join(out) + "\n"


def write_group(index, key, fingers):
    model, drain, gate, source, body, _ = key
    count = len(fingers)
    values = [*fingers[0].items(), ("m", count), ("mult", count)]
    text = " ".join(f"{name}={value:.8g}" for name, value in values)
    return f"xmerged{index} {drain} {gate} {source} {body} {model} {text}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ossra.merge",
                                     description="Merge the fingers of an extracted netlist into one device each.")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
        merged = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* merged from {args.source} by python3 -m ossra.merge; fingers joined, capacitors kept\n"
                      + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
