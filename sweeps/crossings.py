# ----------------------------------------------------------------------
# crossings.py    block and whole-circuit runs at the corner crossings
# ----------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "sweeps/crossings.toml"
CORNERS = ("ss_cold_passives_low", "ff_hot_low_supply_passives_high", "ff_hot_low_supply")
BENCHES = ("varactor", "bank", "tail", "coil", "pair", "osc", "bands")
MISMATCH = ("signoff/ossra.toml", "msb", "ss_hot", 10)

FIGURES = re.compile(r"^(\w+) (\w+)(?: sample \d+| mismatch)?: (.+)$")
ROW = re.compile(r"^row (\w+), (.+?): (.+)$")


def sim(arguments, out, jobs, schematic):
    command = ["signoff", "sim", *arguments, "-j", str(jobs), "--out", str(out), *(["--schematic"] if schematic else [])]
    done = subprocess.run(command, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    return " ".join(command), done


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 sweeps/crossings.py")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--schematic", action="store_true", help="simulate every block's schematic")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    calls = [([CONFIG, *BENCHES, "--corner", corner], out / corner, BENCHES) for corner in CORNERS]
    config, bench, corner, samples = MISMATCH
    calls.append(([config, bench, "--corner", corner, "--samples", str(samples)], out / f"{bench}_{corner}", (bench,)))

    lines = [f"# Crossings on the {'schematic' if args.schematic else 'extracted core'}", ""]
    failed = []
    for arguments, folder, benches in calls:
        command, done = sim(arguments, folder, args.jobs, args.schematic)
        lines += [f"## `{command}`", "", f"exit {done.returncode}", ""]
        figures = [line for line in done.stdout.splitlines() if FIGURES.match(line) and "=" in line]
        rows = [line for line in done.stdout.splitlines() if ROW.match(line)]
        lines += ["Figures:", "", *[f"    {line}" for line in figures], "", "Rows:", "", *[f"- {line}" for line in rows], ""]
        # A missed row is a result to record. A bench that printed no figure, or a row left unmeasured, failed.
        printed = {FIGURES.match(line)[1] for line in figures}
        if set(benches) - printed or any("not measured" in line for line in rows):
            failed.append(command)
        print(f"{command}: exit {done.returncode}, {len(figures)} figure lines, "
              f"{sum('missed' in line for line in rows)} rows missed", flush=True)

    report = out / "crossings.md"
    report.write_text("\n".join(lines) + "\n")
    print(f"report in {report}")
    for command in failed:
        print(f"run failed or left a figure unmeasured: {command}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
