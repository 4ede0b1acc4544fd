# ----------------------------------------------------------------------
# hold_level.py    calibration margin against the hold level's share r
# ----------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ossra import calibration, model, whole  # noqa: E402

CONFIG = "sweeps/hold_level.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SHARES = [0.50 + 0.02 * k for k in range(9)]
CHANNELS = [float(channel) for channel in range(2400, 2484)]
EDGES = (1.5, 0.3)
LONG_WINDOW = 512
WORKERS = 4

MARGIN = re.compile(r"^margin at r = (\S+): (\S+) MHz$")


def margin(bands):
    """Least reach left over every channel, taking the worse of two codes within a count of a tie."""
    return min(min(calibration.reach(channel, bands[code])
                   for code in calibration.right_codes(channel, bands, channel / LONG_WINDOW))
               for channel in CHANNELS)


def corner_run():
    """At one corner: a full solve a code at half the supply, then one round a code and share."""
    header, netlist, base = whole.signoff_paths()
    vdd = whole.corner_vdd()
    coil = model.read_coil(base / "coil", header, netlist)
    middle = 0.5 * vdd
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        points = model.solve_codes(pool, base, header, netlist, coil, middle)
        levels = sorted({*EDGES, *(share * vdd for share in SHARES)})
        held = {(code, level): pool.submit(model.frequency_held, base / f"code{code}_{level:.4f}", header, netlist,
                                           coil, points[code], vctrl=level)
                for code in range(8) for level in levels}
        frequency = {key: future.result() / 1e6 for key, future in held.items()}
    margins = []
    for share in SHARES:
        level = share * vdd
        bands = [calibration.Band(frequency[code, level], frequency[code, EDGES[0]], frequency[code, EDGES[1]])
                 for code in range(8)]
        margins.append(margin(bands))
        print(f"margin at r = {share:.3f}: {margins[-1]:.3f} MHz")
    print(f"largest_margin_mhz = {max(margins):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 sweeps/hold_level.py")
    parser.add_argument("--corner-run", action="store_true", help="one corner, inside signoff")
    parser.add_argument("--out", default="build/hold_level")
    args = parser.parse_args(argv)
    if args.corner_run:
        whole.bench_main(corner_run, errors=(model.ModelError, calibration.CalibrationError))
        return 0

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    margins = {}
    for corner in CORNERS:
        command = ["signoff", "sim", CONFIG, "hold_sweep", "--corner", corner, "--out", str(out / corner)]
        done = subprocess.run(command, capture_output=True, text=True)
        (out / f"{corner}.log").write_text(done.stdout + done.stderr)
        log = out / corner / "spec/hold_sweep" / corner / "command.log"
        printed = log.read_text() if log.exists() else ""
        found = {float(m[1]): float(m[2]) for m in map(MARGIN.match, printed.splitlines()) if m}
        if done.returncode != 0 or len(found) != len(SHARES):
            print(f"{' '.join(command)} failed; see {out / corner}.log")
            return 1
        margins[corner] = found
        print(f"{corner}: " + ", ".join(f"{share:.2f} {value:.1f}" for share, value in found.items()), flush=True)

    least = {share: min(margins[corner][share] for corner in CORNERS) for share in margins[CORNERS[0]]}
    best = max(least, key=least.get)
    lines = ["# Least calibration margin (MHz) against the hold level's share r, model", "",
             "| r | " + " | ".join(CORNERS) + " | least |", "|---" * (len(CORNERS) + 2) + "|"]
    for share in least:
        lines.append(f"| {share:.2f} | " + " | ".join(f"{margins[corner][share]:.1f}" for corner in CORNERS)
                     + f" | {least[share]:.1f} |")
    (out / "report.md").write_text("\n".join(lines) + "\n")
    print(f"largest least margin {least[best]:.1f} MHz at r = {best:.2f}; table in {out / 'report.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
