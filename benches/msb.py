# ----------------------------------------------------------------------
# msb.py    overlap of codes 3 and 4 in one mismatch sample
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ossra import whole  # noqa: E402


def main():
    header, netlist, base = whole.signoff_paths()

    # code 4 carries four units and code 3 three, so code 4 is the lower band
    code4_top = whole.steady_state(base / "code4_0.3", header, netlist, code=4, vctrl=0.3, save=("tank", "gate", "bias"),
                                   window=whole.SHORT_WINDOW, stop=50e-9)
    code3_bottom = whole.steady_state(base / "code3_1.5", header, netlist, code=3, vctrl=1.5, save=("tank", "gate", "bias"),
                                       window=whole.SHORT_WINDOW, stop=50e-9)
    print(f"code 4 at 0.3 V: {code4_top['f_mhz']:.3f} MHz, code 3 at 1.5 V: {code3_bottom['f_mhz']:.3f} MHz")
    print(f"overlap_mhz = {code4_top['f_mhz'] - code3_bottom['f_mhz']:.4f}")
    print(f"tail_gate_error_mv = {max(code4_top['tail_gate_error_mv'], code3_bottom['tail_gate_error_mv']):.4f}")


if __name__ == "__main__":
    whole.bench_main(main)
