# ----------------------------------------------------------------------
# noise.py    phase-noise estimate at code 4 and 0.9 V
# ----------------------------------------------------------------------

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

    print("phase noise is an estimate: Leeson's form with the core's .noise at bias, not a periodic noise analysis")
    print(f"f_mhz = {point.frequency / 1e6:.4f}")
    print(f"amplitude_mv = {point.amplitude * 1e3:.4f}")
    print(f"q = {point.quality:.4f}")
    print(f"noise_factor = {factor:.4f}")
    print(f"pn_dbc = {noise.leeson(OFFSET, point.frequency, point.quality, factor, power, temperature):.4f}")


if __name__ == "__main__":
    whole.bench_main(main, errors=(model.ModelError,))
