# ----------------------------------------------------------------------
# osc.py    whole circuit at code 4 and 0.9 V, steady and start-up
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ossra import whole  # noqa: E402

STARTUP_STOP = 320e-9
# The start-up run measures nanoseconds, not frequency, so it takes a coarser step than the meter's.
STARTUP_STEP = 10e-12
ENABLE_AT = 5e-9
SETTLED = 0.9           # share of the steady swing that counts as started
MINIMUM_SWING = 0.2     # V, least steady swing for which t90 is printed
DUTY_WINDOW = 5e-9      # s, windows in which the outputs' duty cycle is judged after enable
DUTY_BOUNDS = (0.4, 0.6)
STEADY_SAVE = ("tank", "out", "outp", "outn", "isup", "top", "mid", "vddpin", "gate", "bias")


def startup(base, header, netlist, swing):
    setting = whole.Setting(stop=STARTUP_STOP, step=STARTUP_STEP, enable_at=ENABLE_AT,
                            save=["tank", "en", "outp", "outn", "vddpin"])
    waves, vdd = whole.transient(base / "startup", setting, header, netlist)
    if swing < MINIMUM_SWING:
        print(f"startup: steady swing {swing * 1e3:.0f} mV is under {MINIMUM_SWING * 1e3:.0f} mV")
        return {}
    figures = {}
    delay = whole.start_time(waves.time, waves["tank"], waves["en"], vdd, swing, share=SETTLED)
    if delay is None:
        print(f"startup: the swing did not reach {SETTLED:.0%} of {swing * 1e3:.0f} mV and hold it to the end")
    else:
        figures["t90_ns"] = delay * 1e9

    # The buffer's first gate is AC-coupled, so enable steps the tank's mean onto it and the feedback
    # resistor carries it back to the trip point. The outputs count as settled once every window's duty
    # cycle stays in bounds to the end of the run.
    half = waves["vddpin"][-1] / 2
    try:
        settled = max(whole.meter.duty_settled(waves.time, waves[side], half, ENABLE_AT, DUTY_WINDOW, *DUTY_BOUNDS)
                      for side in ("outp", "outn"))
    except whole.meter.MeterError as error:
        print(f"startup: buffer outputs did not settle: {error}")
        return figures
    figures["buffer_settle_ns"] = (settled - ENABLE_AT) * 1e9
    return figures


def main():
    header, netlist, base = whole.signoff_paths()
    # the DC point that the steady run starts from, printed before the swing builds
    point = whole.operating_point(base / "code4" / "op", whole.Setting(), header, netlist)
    figures = whole.steady_state(base / "code4", header, netlist, point=point, save=STEADY_SAVE)
    figures |= startup(base, header, netlist, figures["tank_mv"] / 1e3)
    common_mode = (point["op_tp"] + point["op_tn"]) / 2
    figures["op_top_v"] = point["op_top"]
    figures["op_cm_v"] = common_mode
    figures["op_tail_vsd_mv"] = (point["op_pin"] - point["op_top"]) * 1e3
    figures["op_pmos_vsd_v"] = point["op_top"] - common_mode
    figures["op_idd_ma"] = point["op_idd"] * 1e3
    idle = whole.standby(base / "standby", whole.Setting(), header, netlist)
    figures["idd_standby_ua"] = idle["op_idd"] * 1e6
    figures["buffer_standby_ua"] = idle["op_ibuf"] * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    whole.bench_main(main)
