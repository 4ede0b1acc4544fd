# ----------------------------------------------------------------------
# pushing.py    frequency against supply at code 4 and 0.9 V
# ----------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ossra import pushing, whole  # noqa: E402

SUPPLIES = (1.71, 1.80, 1.89)
# A gate off by 0.1 mV moves the tail current by about 0.15% and the frequency by 0.2 MHz, which is
# 2 MHz/V between neighbouring supplies, so the gate is settled ten times closer than elsewhere.
GATE_TOLERANCE = 0.05e-3
ATTEMPTS = 4


def main():
    header, netlist, base = whole.signoff_paths()

    # The three supplies run side by side, each in its own folder, because the gate's repeats at the slow
    # corners would otherwise put them end to end.
    with ThreadPoolExecutor(max_workers=len(SUPPLIES)) as pool:
        runs = {vdd: pool.submit(whole.steady_state, base / f"vdd{vdd:.2f}", header, netlist, vdd=vdd,
                                 save=("tank", "gate", "bias"), tolerance=GATE_TOLERANCE, attempts=ATTEMPTS)
                for vdd in SUPPLIES}
        figures = {vdd: run.result() for vdd, run in runs.items()}

    for vdd in SUPPLIES:
        print(f"vdd {vdd:.2f} V: {figures[vdd]['f_mhz']:.4f} MHz, gate error {figures[vdd]['tail_gate_error_mv']:.3f} mV")
    print(f"mhz_per_v = {pushing.mhz_per_v([(vdd, figures[vdd]['f_mhz']) for vdd in SUPPLIES]):.4f}")
    print(f"tail_gate_error_mv = {max(figures[vdd]['tail_gate_error_mv'] for vdd in SUPPLIES):.4f}")


if __name__ == "__main__":
    whole.bench_main(main, (pushing.PushingError,))
