# ----------------------------------------------------------------------
# logic.py    ossra_cal's self-checking testbench in Icarus
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ossra import icarus  # noqa: E402

TESTBENCH = ROOT / "benches" / "logic_tb.sv"
REQUIRED = ("failures", "reset_unknowns")
TIME_LIMIT = 300        # s

FIGURE = re.compile(r"([a-z][a-z_0-9]*) = (-?\d+(?:\.\d+)?)")
NOTE = re.compile(r"# .*")
FAILED = re.compile(r"failed: (\S+): (.+)")


class LogicError(Exception):
    pass


def read_output(text):
    """Figures and failed checks printed by the testbench; any other line is an error."""
    figures, failed = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        figure = FIGURE.fullmatch(line)
        failure = FAILED.fullmatch(line)
        if figure:
            name, value = figure.groups()
            if name in figures:
                raise LogicError(f"line {number}: {name} printed twice")
            figures[name] = float(value)
        elif failure:
            failed.append(failure.groups())
        elif NOTE.fullmatch(line):
            continue
        else:
            raise LogicError(f"line {number} not understood: {line!r}")

    for name in REQUIRED:
        if name not in figures:
            raise LogicError(f"the testbench printed no {name}")
        if not figures[name].is_integer() or figures[name] < 0:
            raise LogicError(f"{name} = {figures[name]} is not a count")
        figures[name] = int(figures[name])
    if len(failed) != figures["failures"]:
        raise LogicError(f"failures = {figures['failures']} but {len(failed)} failed checks were listed")
    return figures, failed


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran over {TIME_LIMIT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    program = icarus.compile_bench(folder, TESTBENCH, "logic_tb")
    warnings = (folder / "compile.log").read_text().strip()
    if warnings:
        print(warnings)

    # vvp writes nothing to stderr in a clean run, so anything there counts as unparsed
    result = run(["vvp", "-n", str(program)], folder, folder / "logic.log")
    if result.stderr.strip():
        raise LogicError(f"vvp wrote to stderr:\n{result.stderr}")
    figures, failed = read_output(result.stdout)

    for name, what in failed:
        print(f"failed: {name}: {what}")
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, icarus.IcarusError) as error:
        print(f"error: {error}")
        sys.exit(1)
