# ----------------------------------------------------------------------
# cal.py    band-select calibration on the model at one corner
# ----------------------------------------------------------------------

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ossra import calibration, icarus, model, whole  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

FREF = 32_000_000                           # Hz
CHANNELS = range(2400, 2484)                # MHz, 1 MHz apart
EDGES = (1.5, 0.3)                          # V; the low and high end of each code's range
CENTRE_CODE = 4
LIMIT_CYCLES = 8000                         # clk_ref cycles after which a calibration counts as hung
WORKERS = 4


# ---------------------------------------------------------------- hold level

def hold_level(folder, header, netlist, vdd):
    """vctrl with hold high and nothing else on it, from vco_hold's operating point."""
    text = "\n".join([
        "* vco_hold alone, hold high",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vsup vdd 0 {vdd}",
        f"vhold hold 0 {vdd}",
        "xhold vdd 0 hold vctrl vco_hold",
        ".control", "set num_threads=1", "op", 'echo "hold_v = $&v(vctrl)"', "echo run_done = 1", ".endc", ".end"])
    log = whole.run_ngspice(folder, text)
    found = re.search(r"^hold_v = (\S+)", log, re.M)
    if not found:
        raise model.ModelError(f"the hold run in {folder} printed no level")
    level = float(found.group(1))
    if not 0.3 < level < 1.5:
        raise model.ModelError(f"the hold level reads {level} V, outside the control range")
    return level


# ---------------------------------------------------------------- model bands

def model_bands(base, header, netlist, coil, level):
    """Each code's full solve at the hold level, and its ends from one round each with that swing held."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        points = model.solve_codes(pool, base, header, netlist, coil, level, CENTRE_CODE)
        typical = pool.submit(model.solve, base / "code4_0.9", header, netlist, coil, code=CENTRE_CODE, vctrl=0.9,
                              start=points[CENTRE_CODE])
        ends = {(code, vctrl): pool.submit(model.frequency_held, base / f"code{code}_{vctrl:.1f}", header, netlist,
                                           coil, points[code], vctrl=vctrl)
                for code in range(8) for vctrl in EDGES}
        bands = [calibration.Band(hold=points[code].frequency / 1e6, low=ends[code, EDGES[0]].result() / 1e6,
                                  high=ends[code, EDGES[1]].result() / 1e6) for code in range(8)]
        return bands, points, typical.result()


# ---------------------------------------------------------------- logic against the bands

def long_window():
    """The nearer-code window of ossra_cal, read from its default parameter."""
    text = (ROOT / "rtl/ossra_cal.sv").read_text()
    found = re.search(r"parameter\s+int\s+LONG_WINDOW\s*=\s*(\d+)", text)
    if not found:
        raise calibration.CalibrationError("rtl/ossra_cal.sv gives no LONG_WINDOW")
    return int(found.group(1))


def run_logic(folder, bands):
    program = icarus.compile_bench(folder, ROOT / "benches/cal_tb.sv", "cal_tb")
    arguments = [f"+f{code}={band.hold * 1e6:.6f}" for code, band in enumerate(bands)]
    arguments += [f"+fref={FREF}", f"+first={CHANNELS[0] * 1_000_000}", f"+last={CHANNELS[-1] * 1_000_000}",
                  f"+step={CHANNELS.step * 1_000_000}", f"+limit={LIMIT_CYCLES}"]
    try:
        ran = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True, text=True,
                             timeout=600)
    except subprocess.TimeoutExpired:
        raise calibration.CalibrationError("the calibration testbench timed out") from None
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise calibration.CalibrationError(f"vvp failed: {ran.stderr.strip()}")
    return ran.stdout


# ---------------------------------------------------------------- bench

def main():
    header, netlist, base = whole.signoff_paths()
    vdd = whole.corner_vdd()
    coil = model.read_coil(base / "coil", header, netlist)

    level = hold_level(base / "hold", header, netlist, vdd)
    bands, points, typical = model_bands(base / "model", header, netlist, coil, level)
    print(f"hold level {level:.4f} V, {level / vdd:.2%} of {vdd} V")
    for code, band in enumerate(bands):
        print(f"code {code}: {band.hold:.2f} MHz at the hold level, {band.low:.2f} to {band.high:.2f} MHz "
              f"over {EDGES[1]} to {EDGES[0]} V, {points[code].amplitude * 1e3:.1f} mV peak, {points[code].rounds} rounds")

    channels = [float(channel) for channel in CHANNELS]
    text = run_logic(base / "logic", bands)
    results, timeouts = calibration.read_results(text, channels)
    verdict = calibration.judge(channels, results, timeouts, bands, long_window())
    for failure in verdict.failures:
        print(f"failed: {failure}")
    codes = [results[channel].code for channel in channels if channel in results]
    print("codes by channel: " + " ".join(f"{code}x{codes.count(code)}" for code in sorted(set(codes), reverse=True)))

    print(f"failures = {len(verdict.failures)}")
    print(f"margin_mhz = {verdict.margin_mhz:.4f}")
    print(f"time_us = {verdict.time_us:.4f}")
    print(f"out_of_range = {verdict.out_of_range}")
    print(f"hold_v = {level:.4f}")
    print(f"f_code4_mhz = {typical.frequency / 1e6:.4f}")


if __name__ == "__main__":
    whole.bench_main(main, errors=(model.ModelError, calibration.CalibrationError, icarus.IcarusError))
