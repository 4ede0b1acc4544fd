# ----------------------------------------------------------------------
# tuning.py    tuning curves of the eight codes at tt
# ----------------------------------------------------------------------

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ossra import model, whole  # noqa: E402

CODES = range(8)
SWEEP = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)     # V
EDGES = (0.3, 1.5)                              # V, band bench
CENTRE = 0.9                                    # V, model bench
CENTRE_CODE = 4
BAND = (2400, 2483.5)                           # MHz
MAX_BYTES = 150_000
SOURCE = "model (lines) and extracted transistors (points), tt, signoff run signoff/ossra.toml"

NUMBER = r"(\d+\.\d+)"
BAND_LINE = re.compile(rf"code (\d+) vctrl {NUMBER} V: {NUMBER} MHz, ")
MODEL_LINE = re.compile(rf"code (\d+): model {NUMBER} MHz, transistors {NUMBER} MHz, ")


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- run files

def log_lines(path):
    if not Path(path).is_file():
        raise PlotError(f"no log at {path}")
    return Path(path).read_text().splitlines()


def read_bands(path):
    """Transistor frequency in MHz by (code, vctrl) from the band bench's rows."""
    points = {}
    for number, line in enumerate(log_lines(path), 1):
        if not line.startswith("code "):
            continue
        found = BAND_LINE.match(line)
        if not found:
            raise PlotError(f"{path}:{number}: cannot read {line!r}")
        key = int(found[1]), float(found[2])
        if key[0] not in CODES or key[1] not in EDGES or key in points:
            raise PlotError(f"{path}:{number}: unexpected or repeated row for code {key[0]} at {key[1]} V")
        points[key] = float(found[3])
    missing = [f"code {code} at {vctrl} V" for code in CODES for vctrl in EDGES if (code, vctrl) not in points]
    if missing:
        raise PlotError(f"{path}: no row for {', '.join(missing)}")
    return points


def read_model(path):
    """Transistor frequency in MHz by code at the centre control, from the model bench's rows."""
    points = {}
    for number, line in enumerate(log_lines(path), 1):
        if not line.startswith("code "):
            continue
        found = MODEL_LINE.match(line)
        if not found:
            raise PlotError(f"{path}:{number}: cannot read {line!r}")
        code = int(found[1])
        if code not in CODES or code in points:
            raise PlotError(f"{path}:{number}: unexpected or repeated row for code {code}")
        points[code] = float(found[3])
    missing = [str(code) for code in CODES if code not in points]
    if missing:
        raise PlotError(f"{path}: no row for code {', '.join(missing)}")
    return points


def header_vdd(path):
    if not Path(path).is_file():
        raise PlotError(f"no header at {path}")
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\d+(?:\.\d+)?)\s*$", Path(path).read_text(), re.M | re.I)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines set vdd, not one")
    return float(found[0])


# ---------------------------------------------------------------- model sweep

def sweep(code, header, netlist, coil, vdd, work, centre):
    """Model frequency in MHz over the control sweep.

    The sweep starts at the centre control from the centre code's point, as the model bench does, and runs
    outward with each point started from its neighbour, so that each solve starts near its answer.
    """
    points = {CENTRE: centre} if code == CENTRE_CODE else {}
    for vctrl in sorted(SWEEP, key=lambda vctrl: abs(vctrl - CENTRE)):
        if vctrl in points:
            continue
        index = SWEEP.index(vctrl)
        start = centre if vctrl == CENTRE else points[SWEEP[index - 1] if vctrl > CENTRE else SWEEP[index + 1]]
        points[vctrl] = solve(work, header, netlist, coil, code, vctrl, vdd, start)
    return [points[vctrl].frequency / 1e6 for vctrl in SWEEP]


def solve(work, header, netlist, coil, code, vctrl, vdd, start=None):
    folder = work / f"code{code}/vctrl{vctrl:.1f}"
    return model.solve(folder, header, netlist, coil, code=code, vctrl=vctrl, vdd=vdd, start=start)


# ---------------------------------------------------------------- figure

def draw(lines, measured, out):
    figure, axes = plt.subplots(figsize=(8, 5.5), dpi=100)
    axes.axhspan(*BAND, color="0.88", zorder=0)
    axes.text(SWEEP[0], BAND[1], f" {BAND[0]} to {BAND[1]} MHz", va="bottom", fontsize=8, color="0.35")
    for code in CODES:
        colour = plt.cm.tab10(code)
        axes.plot(SWEEP, lines[code], color=colour)
        volts = [vctrl for vctrl, _ in sorted(measured[code].items())]
        axes.plot(volts, [measured[code][vctrl] for vctrl in volts], "o", color=colour, markersize=5)
        axes.text(SWEEP[-1] + 0.03, lines[code][-1], f"code {code}", va="center", fontsize=8, color=colour)
    axes.set_xlim(SWEEP[0] - 0.05, SWEEP[-1] + 0.22)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(SOURCE, fontsize=9)
    axes.grid(True, color="0.8", linewidth=0.5)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, metadata={"Software": "generated by doc/figures/tuning.py"})
    plt.close(figure)
    if out.stat().st_size > MAX_BYTES:
        raise PlotError(f"{out} is {out.stat().st_size} bytes, over {MAX_BYTES}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/figures/tuning.py")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/ossra/spec")
    parser.add_argument("--model-dir", type=Path, help="model bench folder at tt (default RUN/model/tt)")
    parser.add_argument("--bands-log", type=Path, help="band bench log at tt (default RUN/bands/tt/command.log)")
    parser.add_argument("--work", type=Path, default=ROOT / "build/plots/tuning")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/figures/tuning_tt.png")
    parser.add_argument("--jobs", type=int, default=4, choices=range(1, 5), help="codes swept at a time")
    args = parser.parse_args(argv)
    model_dir = (args.model_dir or args.run / "model/tt").resolve()
    bands_log = args.bands_log or args.run / "bands/tt/command.log"
    work = args.work.resolve()

    try:
        # logs first, so that a broken run stops before the sweep
        edges = read_bands(bands_log)
        middle = read_model(model_dir / "command.log")
        measured = {code: {vctrl: edges[code, vctrl] for vctrl in EDGES} | {CENTRE: middle[code]} for code in CODES}
        header, netlist = model_dir / "header.spice", model_dir / "cells.spice"
        vdd = header_vdd(header)
        if not netlist.is_file():
            raise PlotError(f"no netlist at {netlist}")

        coil = model.read_coil(work / "coil", header, netlist)
        centre = solve(work, header, netlist, coil, CENTRE_CODE, CENTRE, vdd)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            found = {code: pool.submit(sweep, code, header, netlist, coil, vdd, work, centre) for code in CODES}
            lines = {code: future.result() for code, future in found.items()}
        draw(lines, measured, args.out)
    except (PlotError, whole.RunError) as error:
        print(f"tuning.py: {error}", file=sys.stderr)
        return 1

    for code in CODES:
        gaps = ", ".join(f"{lines[code][SWEEP.index(vctrl)] - frequency:+.1f} MHz at {vctrl} V"
                         for vctrl, frequency in sorted(measured[code].items()))
        print(f"code {code}: model less transistors {gaps}")
    print(f"{args.out}: {args.out.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
