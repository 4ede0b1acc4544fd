# ----------------------------------------------------------------------
# bands.py    band coverage over eight codes and the control range
# ----------------------------------------------------------------------

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ossra import whole  # noqa: E402

CODES = range(8)
CONTROL = (0.3, 1.5)    # V; frequency falls as vctrl rises


PRESET_CODE = 4


def band_run(point, header, netlist, base, presets):
    code, vctrl = point
    return whole.steady_state(base / f"code{code}_{vctrl:.1f}", header, netlist, code=code, vctrl=vctrl,
                              save=("tank", "top", "vddpin", "gate", "bias", "vctrl"),
                              window=whole.SHORT_WINDOW, stop=50e-9, preset=presets[vctrl])


def main():
    header, netlist, base = whole.signoff_paths()

    # Each run has its own folder and one ngspice thread, so the runs go to parallel workers. The eight
    # codes at one control voltage share the preset of top and the tail gate found at the middle code,
    # and each run's own gate error is still held by its row.
    points = [(code, vctrl) for code in CODES for vctrl in CONTROL]
    with ThreadPoolExecutor(max_workers=min(len(points), os.cpu_count() or 1)) as pool:
        found = pool.map(lambda vctrl: whole.find_preset(base / f"preset_{vctrl:.1f}", header, netlist,
                                                         code=PRESET_CODE, vctrl=vctrl), CONTROL)
        presets = dict(zip(CONTROL, found))
        results = list(pool.map(lambda point: band_run(point, header, netlist, base, presets), points))
    runs = dict(zip(points, results))
    for (code, vctrl), figures in runs.items():
        print(f"code {code} vctrl {vctrl:.1f} V: {figures['f_mhz']:.3f} MHz, "
              f"gate error {figures['tail_gate_error_mv']:.3f} mV, ripple {figures['vctrl_ripple_mv']:.2f} mV")

    # a set bit lowers frequency, so code k+1 sits below code k
    low, high = CONTROL[1], CONTROL[0]
    overlaps = [runs[code + 1, high]["f_mhz"] - runs[code, low]["f_mhz"] for code in CODES if code + 1 in CODES]
    print(f"f_min_mhz = {min(run['f_mhz'] for run in runs.values()):.4f}")
    print(f"f_max_mhz = {max(run['f_mhz'] for run in runs.values()):.4f}")
    print(f"overlap_mhz = {min(overlaps):.4f}")
    print(f"vctrl_ripple_mv = {max(run['vctrl_ripple_mv'] for run in runs.values()):.4f}")
    print(f"tail_gate_error_mv = {max(run['tail_gate_error_mv'] for run in runs.values()):.4f}")
    print(f"tail_vsd_mv = {min(run['tail_vsd_mv'] for run in runs.values()):.4f}")


if __name__ == "__main__":
    whole.bench_main(main)
