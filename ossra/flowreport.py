# ----------------------------------------------------------------------
# flowreport.py    readers of the logic flow's reports and STA output
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path


class FlowReportError(ValueError):
    """A report that is missing, garbled or does not give the figure asked for."""


# Fill, decap and tap cells carry no logic and are left out of the cell count and area.
PHYSICAL_TYPES = {"CORE_SPACER", "CORE_WELLTAP"}
PHYSICAL_NAME = re.compile(r"__(fill|decap|tapvpwrvgnd)_")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    return path.read_text(errors="replace")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: {text!r} is not finite")
    return value


# ---------------------------------------------------------------- detailed route

def route_drc(report, log):
    """Violations left by the detailed router.

    The report lists one violation per 'violation type:' line, followed by indented
    detail lines, and is empty when the route is clean. Its count must equal the last
    count that the router printed in its log.
    """
    entries = 0
    for number, line in enumerate(report.splitlines(), start=1):
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not (line.startswith(("\t", " ")) and entries):
            raise FlowReportError(f"DRC report line {number}: {line!r} is not part of a violation")

    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.", log)
    if not counts:
        raise FlowReportError("route log: the detailed router printed no violation count")
    final = _number(counts[-1], "route log")
    if final != entries:
        raise FlowReportError(f"DRC report lists {entries} violations, the route log {counts[-1]}")
    return entries


def antenna_violations(log):
    """Pins that break the antenna rule in the check after the last routing pass."""
    last_route = [match.end() for match in re.finditer(r"\[INFO DRT-0199\]", log)]
    if not last_route:
        raise FlowReportError("route log: no detailed route before the antenna check")
    after = log[last_route[-1]:]
    pins = re.findall(r"\[INFO ANT-0001\] Found (\S+) pin violations\.", after)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", after)
    if not pins or not nets:
        raise FlowReportError("route log: no antenna check after the last routing pass")
    pin_count = _number(pins[-1], "antenna check")
    net_count = _number(nets[-1], "antenna check")
    if pin_count < net_count:
        raise FlowReportError(f"antenna check: {pins[-1]} pins on {nets[-1]} nets")
    return int(pin_count)


# ---------------------------------------------------------------- STA

def worst_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack, in either order."""
    if not re.search(r"^\s*time 1ns\s*$", text, re.MULTILINE):
        raise FlowReportError("STA output: the time unit is not stated as 1ns")
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.MULTILINE):
        if kind in slacks:
            raise FlowReportError(f"STA output: worst {kind} slack given twice")
        slacks[kind] = _number(value, f"worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowReportError(f"STA output: no worst {kind} slack")
    return slacks["max"], slacks["min"]


def sta_health(text):
    """Raise unless every loaded net is annotated, check_setup is clean and nothing failed."""
    for line in text.splitlines():
        if re.match(r"\s*(\[ERROR|\[WARNING|Error:)", line):
            raise FlowReportError(f"STA output: {line.strip()}")
        if line.startswith("check_setup:"):
            raise FlowReportError(f"STA output: {line}")
    match = re.findall(r"^unannotated_nets = (\S+)\s*$", text, re.MULTILINE)
    if len(match) != 1:
        raise FlowReportError("STA output: no single count of unannotated nets")
    unannotated = _number(match[0], "unannotated nets")
    if unannotated:
        raise FlowReportError(f"STA output: {match[0]} loaded nets have no parasitics")


# ---------------------------------------------------------------- cells

def cell_usage(text):
    """Logic cells and their area in um2 from 'master NAME TYPE COUNT AREA' lines."""
    cells = 0
    area = 0.0
    masters = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("master "):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise FlowReportError(f"cell line {number}: {line!r} has not five fields")
        _, name, kind, count, total = fields
        count = _number(count, f"cell line {number}")
        total = _number(total, f"cell line {number}")
        if count < 1 or count != int(count) or total <= 0:
            raise FlowReportError(f"cell line {number}: {line!r} has no cells or no area")
        masters += 1
        if kind in PHYSICAL_TYPES or PHYSICAL_NAME.search(name):
            continue
        cells += int(count)
        area += total
    if not masters:
        raise FlowReportError("cell listing: no master lines")
    if not cells:
        raise FlowReportError("cell listing: no logic cells")
    return cells, area


# ---------------------------------------------------------------- abstract

def lef_macro(text, design):
    """(width, height, pins) of the design's macro in a LEF abstract, sizes in um."""
    macros = re.findall(r"^\s*MACRO\s+(\S+)\s*$", text, re.MULTILINE)
    if macros != [design]:
        raise FlowReportError(f"LEF: macros {macros}, where {design} alone was expected")
    size = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if len(size) != 1:
        raise FlowReportError("LEF: no single SIZE")
    width, height = (_number(value, "LEF size") for value in size[0])
    if width <= 0 or height <= 0:
        raise FlowReportError(f"LEF: size {width} by {height}")
    pins = re.findall(r"^\s*PIN\s+(\S+)\s*$", text, re.MULTILINE)
    if not pins:
        raise FlowReportError("LEF: no pins")
    return width, height, set(pins)


def liberty_pins(text, design):
    """Pin names of the design's cell in a Liberty timing model, bus bits by their own names."""
    cells = re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', text, re.MULTILINE)
    if cells != [design]:
        raise FlowReportError(f"Liberty: cells {cells}, where {design} alone was expected")
    pins = set(re.findall(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)', text, re.MULTILINE))
    if not pins:
        raise FlowReportError("Liberty: no pins")
    return pins


def abstract_views(lef, liberties, design):
    """The LEF's size and pin count, once every Liberty model has exactly the LEF's pins."""
    width, height, pins = lef_macro(lef, design)
    if not liberties:
        raise FlowReportError("no Liberty model")
    for corner, text in liberties.items():
        found = liberty_pins(text, design)
        if found != pins:
            raise FlowReportError(f"Liberty {corner}: pins {sorted(found ^ pins)} are in one view only")
    return width, height, len(pins)
