# ----------------------------------------------------------------------
# icarus.py    ossra_cal compiled with one testbench in Icarus
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIME_LIMIT = 300        # s


class IcarusError(RuntimeError):
    pass


def compile_bench(folder, testbench, top, parameters=None):
    """rtl/*.sv with the testbench, compiled into folder/top.vvp; the path of the program.

    parameters overrides the top module's parameters by name. Warnings go to folder/compile.log.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"{tool} is not on PATH")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise IcarusError("no SystemVerilog in rtl/")
    testbench = Path(testbench)
    if not testbench.is_file():
        raise IcarusError(f"{testbench} is missing")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{top}.vvp"
    overrides = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    command = ["iverilog", "-g2012", "-s", top, *overrides, "-o", str(program), str(testbench), *map(str, sources)]
    try:
        compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"iverilog ran over {TIME_LIMIT} s") from None
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise IcarusError(f"iverilog exited with {compiled.returncode}:\n{compiled.stdout}{compiled.stderr}")
    return program
