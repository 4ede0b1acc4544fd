# ----------------------------------------------------------------------
# model.py    model against the whole circuit over eight codes
# ----------------------------------------------------------------------

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ossra import model, pushing, whole  # noqa: E402

CODES = range(8)
VCTRL = 0.9
EDGES = (0.3, 1.5)      # V; frequency falls as vctrl rises
SUPPLIES = (1.71, 1.89)
CENTRE_CODE = 4


def transistors(base, header, netlist, code, preset):
    return whole.steady_state(base / f"whole/code{code}", header, netlist, code=code, vctrl=VCTRL,
                              save=("tank", "gate", "bias"), window=whole.SHORT_WINDOW, stop=50e-9, preset=preset)


def main():
    header, netlist, base = whole.signoff_paths()
    coil = model.read_coil(base / "coil", header, netlist)

    # The whole-circuit runs share one preset, as the band runs do, and go to workers beside the model.
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        preset = pool.submit(whole.find_preset, base / "whole/preset", header, netlist, code=CENTRE_CODE, vctrl=VCTRL)
        centre = model.solve(base / f"model/code{CENTRE_CODE}", header, netlist, coil, code=CENTRE_CODE, vctrl=VCTRL)
        found = {code: pool.submit(model.solve, base / f"model/code{code}", header, netlist, coil,
                                   code=code, vctrl=VCTRL, start=centre) for code in CODES if code != CENTRE_CODE}
        runs = {code: pool.submit(transistors, base, header, netlist, code, preset.result()) for code in CODES}
        points = {CENTRE_CODE: centre} | {code: future.result() for code, future in found.items()}

        edges = {(code, vctrl): pool.submit(model.solve, base / f"model/code{code}_{vctrl:.1f}", header, netlist, coil,
                                            code=code, vctrl=vctrl, start=points[code])
                 for code in CODES for vctrl in EDGES}
        gains = {code: pool.submit(model.tuning_gain, base / f"model/code{code}_gain", header, netlist, coil, points[code])
                 for code in CODES}
        supplies = {vdd: pool.submit(model.solve, base / f"model/vdd{vdd:.2f}", header, netlist, coil,
                                     code=CENTRE_CODE, vctrl=VCTRL, vdd=vdd, start=centre) for vdd in SUPPLIES}
        measured = {code: future.result()["f_mhz"] for code, future in runs.items()}
        edges = {key: future.result().frequency / 1e6 for key, future in edges.items()}
        gains = {code: future.result() / 1e6 for code, future in gains.items()}
        supplies = {vdd: future.result().frequency / 1e6 for vdd, future in supplies.items()}

    errors = {}
    for code in CODES:
        point = points[code]
        errors[code] = (point.frequency / 1e6 / measured[code] - 1) * 100
        print(f"code {code}: model {point.frequency / 1e6:.3f} MHz, transistors {measured[code]:.3f} MHz, "
              f"error {errors[code]:+.3f}%, gain {gains[code]:.1f} MHz/V, "
              f"{edges[code, EDGES[1]]:.1f} to {edges[code, EDGES[0]]:.1f} MHz over {EDGES[0]} to {EDGES[1]} V, "
              f"{point.amplitude * 1e3:.1f} mV peak (bound {point.bound * 1e3:.1f} mV), Q {point.quality:.3f}, "
              f"{point.rounds} rounds")
    print(f"model, code {CENTRE_CODE}: {supplies[SUPPLIES[0]]:.3f} MHz at {SUPPLIES[0]} V, "
          f"{supplies[SUPPLIES[1]]:.3f} MHz at {SUPPLIES[1]} V")

    print(f"error_pct = {max(abs(error) for error in errors.values()):.4f}")
    print(f"f_min_mhz = {min(edges.values()):.4f}")
    print(f"f_max_mhz = {max(edges.values()):.4f}")
    print(f"gain_min_mhz_per_v = {min(abs(gain) for gain in gains.values()):.4f}")
    print(f"gain_max_mhz_per_v = {max(abs(gain) for gain in gains.values()):.4f}")
    print(f"amplitude_mv = {centre.amplitude * 1e3:.4f}")
    print(f"mhz_per_v = {pushing.mhz_per_v([(vdd, frequency) for vdd, frequency in supplies.items()]):.4f}")


if __name__ == "__main__":
    whole.bench_main(main, errors=(model.ModelError, pushing.PushingError))
