# ----------------------------------------------------------------------
# step.py    frequency after a supply step at code 4 and 0.9 V
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ossra import pushing, whole  # noqa: E402

STEP = 0.05             # V, through the bench's supply source with a 100 ps edge
STEP_AT = 50e-9
STOP = STEP_AT + 70e-9
SETTLED = 25e-9         # window before the step that sets the reference
AFTER = (20e-9, 60e-9)  # window after the step that the row reads
EARLY = 20e-9


def window_mean(waves, values, first, last):
    crossings = whole.meter.rising_crossings(waves.time, waves["tank"], first)
    crossings = crossings[crossings <= last]
    if crossings.size < 11:
        raise whole.NoOscillation(f"only {max(crossings.size - 1, 0)} whole cycles from {first * 1e9:.0f} ns")
    return whole.cycle_mean(waves.time, values, crossings[0], crossings[-1])


def main():
    header, netlist, base = whole.signoff_paths()
    start = whole.settled_start(base / "code4", header, netlist)
    setting = whole.Setting(stop=STOP, supply_step=STEP, step_at=STEP_AT, **start,
                            save=["tank", "gate", "bias", "vddpin", "isup", "ibuf"])
    waves, vdd = whole.transient(base / "code4" / "step", setting, header, netlist)
    figures = pushing.step_response(waves.time, waves["tank"], STEP_AT, STEP, before=SETTLED, after=AFTER, early=EARLY)

    # The gate path shows as the tail's V_SG against the reference gate, and the rest as the core's current
    # (supply less the buffer) that moves while the gate holds.
    windows = {"before": (STEP_AT - SETTLED, STEP_AT), "early": (STEP_AT, STEP_AT + EARLY),
               "after": (STEP_AT + AFTER[0], STEP_AT + AFTER[1])}
    gate, core = {}, {}
    for name, (first, last) in windows.items():
        gate[name] = window_mean(waves, waves["gate"] - waves["bias"], first, last)
        core[name] = window_mean(waves, waves["isup"] - waves["ibuf"], first, last)
    for name in ("early", "after"):
        print(f"{name}: tail gate {(gate[name] - gate['before']) * 1e3:+.3f} mV against the reference gate, "
              f"core current {(core[name] - core['before']) * 1e6:+.2f} uA")
    print(f"step of {STEP * 1e3:.0f} mV from {vdd:.2f} V: {figures['change_mhz']:+.4f} MHz from 20 to 60 ns, "
          f"peak {figures['peak_mhz']:+.4f} MHz in the first 20 ns")

    print(f"mhz_per_v = {figures['mhz_per_v']:.4f}")
    print(f"peak_mhz_per_v = {abs(figures['peak_mhz']) / STEP:.4f}")
    print(f"gate_mv = {(gate['after'] - gate['before']) * 1e3:.4f}")
    print(f"core_ua = {(core['after'] - core['before']) * 1e6:.4f}")
    print(f"tail_gate_error_mv = {abs(gate['before']) * 1e3:.4f}")


if __name__ == "__main__":
    whole.bench_main(main, (pushing.PushingError,))
