# ----------------------------------------------------------------------
# noise.py    phase-noise estimate at code 4 and 0.9 V
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ossra import model, noise, whole  # noqa: E402

OFFSET = 1e6            # Hz
CURVE = np.logspace(4, 7, 13)


def main():
    header, netlist, base = whole.signoff_paths()
    temperature = whole.corner_temperature()

    coil = model.read_coil(base / "coil", header, netlist)
    point = model.solve(base / "model", header, netlist, coil)
    core = noise.core_noise(base / "core", header, netlist, point.vdd, point.frequency)

    factor = noise.noise_factor(core["current_a2_hz"], point.conductance, temperature)
    power = noise.signal_power(point.amplitude, point.conductance)
    print(f"model, code 4 at 0.9 V: {point.frequency / 1e6:.3f} MHz, {point.amplitude * 1e3:.1f} mV peak, "
          f"R_p {1 / point.conductance:.1f} ohm, Q {point.quality:.3f}, {point.rounds} rounds")
    print(f"core at bias: {core['current_a2_hz']:.4e} A^2/Hz, tp - tn {core['offset_mv']:.2e} mV")
    for device, density in core["contributions"][:4]:
        print(f"  {device}: {density:.3e} A^2/Hz")
    for offset in CURVE:
        print(f"estimate at {offset:.4e} Hz: "
              f"{noise.leeson(offset, point.frequency, point.quality, factor, power, temperature):.2f} dBc/Hz")

    # pushing through the tail
    current_per_volt = model.tail_current_per_volt(base / "tail", header, netlist, point.supply_swing)
    frequency_per_current, ends = model.frequency_per_current(base / "model_iref", header, netlist, coil, point)
    pushing = model.tail_pushing(current_per_volt, frequency_per_current)
    print(f"tail alone, top held at {point.supply_swing:.4f} V: {current_per_volt * 1e6:.3f} uA/V over "
          f"{model.TAIL_SUPPLIES[0]} to {model.TAIL_SUPPLIES[1]} V")
    for end in ends:
        print(f"model at iref {end.reference * 1e6:.0f} uA: {end.frequency / 1e6:.3f} MHz, "
              f"tail {end.tail_current * 1e3:.4f} mA, {end.amplitude * 1e3:.1f} mV peak, {end.rounds} rounds")

    print("phase noise is an estimate: Leeson's form with the core's .noise at bias, not a periodic noise analysis")
    print(f"f_mhz = {point.frequency / 1e6:.4f}")
    print(f"amplitude_mv = {point.amplitude * 1e3:.4f}")
    print(f"q = {point.quality:.4f}")
    print(f"noise_factor = {factor:.4f}")
    estimate = noise.leeson(OFFSET, point.frequency, point.quality, factor, power, temperature)
    print(f"pn_dbc = {estimate:.4f}")

    # figure of merit on the core's own power: the tail and the reference branch, not the buffer
    core_mw = point.vdd * (point.tail_current + point.reference) * 1e3
    print(f"core_mw = {core_mw:.4f}")
    print(f"fom_db = {-estimate + 20 * math.log10(point.frequency / OFFSET) - 10 * math.log10(core_mw):.4f}")
    print(f"tail_ua_per_v = {current_per_volt * 1e6:.4f}")
    print(f"mhz_per_ma = {frequency_per_current * 1e-9:.4f}")
    print(f"pushing_tail_mhz_per_v = {pushing * 1e-6:.4f}")


if __name__ == "__main__":
    whole.bench_main(main, errors=(model.ModelError,))
