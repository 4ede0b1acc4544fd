# ----------------------------------------------------------------------
# test_noise.py    core noise run and Leeson's estimate
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from ossra import noise
from ossra.whole import RunError

CASES = Path(__file__).parent / "cases"
COIL = CASES / "noise_coil.spice"

# kT at 27 C, ngspice's default temperature: 1.380649e-23 * 300.15 = 4.1440179735e-21 J
KT = 4.1440179735e-21


# ---------------------------------------------------------------- Leeson

def test_leeson_of_worked_case():
    # f0 2.44 GHz, Q 5, F 3, P 1 mW, 27 C, 1 MHz offset:
    # 2 F k T / P = 2 * 3 * 4.1440179735e-21 / 1e-3 = 2.4864107841e-17
    # f0 / (2 Q offset) = 2.44e9 / 1e7 = 244, and 1 + 244^2 = 59537
    # 10 log10(2.4864107841e-17 * 59537) = 10 log10(1.480334e-12) = -118.2964 dBc/Hz
    assert noise.leeson(1e6, 2.44e9, 5, 3, 1e-3, 27) == pytest.approx(-118.2964, abs=0.01)


def test_leeson_falls_20_db_per_decade():
    near = noise.leeson(1e5, 2.44e9, 5, 3, 1e-3, 27)
    far = noise.leeson(1e6, 2.44e9, 5, 3, 1e-3, 27)
    assert near - far == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("offset, frequency, q, factor, power", [
    (0, 2.44e9, 5, 3, 1e-3),
    (1e6, -2.44e9, 5, 3, 1e-3),
    (1e6, 2.44e9, 0, 3, 1e-3),
    (1e6, 2.44e9, 5, 0.9, 1e-3),
    (1e6, 2.44e9, 5, 3, 0),
])
def test_leeson_rejects_bad_arguments(offset, frequency, q, factor, power):
    with pytest.raises(ValueError):
        noise.leeson(offset, frequency, q, factor, power, 27)


# ---------------------------------------------------------------- noise factor and power

def test_noise_factor_of_tank_noise_is_two():
    # 4 k T G at 27 C with G 1 mS: 4 * 4.1440179735e-21 * 1e-3 = 1.6576071894e-23 A^2/Hz
    assert noise.noise_factor(1.6576071894e-23, 1e-3, 27) == pytest.approx(2.0, rel=1e-6)


def test_noise_factor_scales_with_current():
    assert noise.noise_factor(3 * 1.6576071894e-23, 1e-3, 27) == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("current, conductance", [(-1e-23, 1e-3), (1e-23, 0)])
def test_noise_factor_rejects_bad_arguments(current, conductance):
    with pytest.raises(ValueError):
        noise.noise_factor(current, conductance, 27)


def test_signal_power():
    # 0.5 V peak across 1 mS: 0.25 * 1e-3 / 2
    assert noise.signal_power(0.5, 1e-3) == pytest.approx(1.25e-4, rel=1e-9)


# ---------------------------------------------------------------- deck

def test_default_deck_holds_the_core_and_no_klu():
    lines = noise.noise_deck("header.spice", "cells.spice", 1.8, 2.44e9)
    assert "xpair vdd 0 top tp tn en vco_pair" in lines
    assert "xtail vdd 0 iref top vco_tail" in lines
    assert "set num_threads=1" in lines
    assert not any("klu" in line.lower() for line in lines)


# ---------------------------------------------------------------- noise run

def resistor_core(resistance):
    # rref gives iref, left open without the tail, a DC path
    return [f"rcore tp tn {resistance}", "rbias tp 0 10k", "rref vdd iref 10k"]


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("")
    return path


@pytest.mark.parametrize("resistance", [1e3, 250.0])
def test_resistor_core_gives_thermal_current(tmp_path, header, resistance):
    result = noise.core_noise(tmp_path / "run", header, COIL, 1.8, 2.44e9, core=resistor_core(resistance))
    assert result["current_a2_hz"] == pytest.approx(4 * KT / resistance, rel=0.02)
    assert abs(result["offset_mv"]) < 1e-6
    assert abs(result["common_mode_v"]) < 1e-6
    device, value = result["contributions"][0]
    assert device == "rcore"
    assert value == pytest.approx(result["current_a2_hz"], rel=0.01)


@pytest.mark.parametrize("core, sign", [
    (["rcore tp tn 1k", "rbias tn 0 10k", "ifault 0 tp 1m", "rref vdd iref 10k"], r"\+"),
    (["rcore tp tn 1k", "rbias tp 0 10k", "ifault 0 tn 1m", "rref vdd iref 10k"], "-"),
])
def test_offset_at_operating_point_fails(tmp_path, header, core, sign):
    # 1 mA through 5 ohm of coil against 1 kOhm: 4.975 mV
    with pytest.raises(RunError, match=sign + r"4\.97\d mV"):
        noise.core_noise(tmp_path / "run", header, COIL, 1.8, 2.44e9, core=core)


def test_missing_netlist_fails(tmp_path, header):
    with pytest.raises(RunError):
        noise.core_noise(tmp_path / "run", header, tmp_path / "cells.spice", 1.8, 2.44e9, core=resistor_core(1e3))


def test_missing_header_fails(tmp_path):
    with pytest.raises(RunError):
        noise.core_noise(tmp_path / "run", tmp_path / "header.spice", COIL, 1.8, 2.44e9, core=resistor_core(1e3))


def test_unknown_subcircuit_fails(tmp_path, header):
    with pytest.raises(RunError, match="unknown subckt"):
        noise.core_noise(tmp_path / "run", header, COIL, 1.8, 2.44e9)


# ---------------------------------------------------------------- log

GOOD_LOG = """\
op_offset = 1.000000e-07
op_common = 7.800000e-01
onoise_rcore = 4.000000e-12
onoise_rcore_thermal = 4.000000e-12
onoise_rbias = 3.000000e-12
onoise_spectrum = 5.000000e-12
"""


def test_good_log_is_read():
    result = noise.read_noise(GOOD_LOG)
    assert result["current_a2_hz"] == pytest.approx(25e-24)
    assert result["offset_mv"] == pytest.approx(1e-4)
    assert result["contributions"] == [("rcore", pytest.approx(16e-24)), ("rbias", pytest.approx(9e-24))]


@pytest.mark.parametrize("old, new", [
    ("onoise_spectrum = 5.000000e-12", "onoise_spectrum = nan"),
    ("onoise_spectrum = 5.000000e-12", "onoise_spectrum = 0.000000e+00"),
    ("onoise_spectrum = 5.000000e-12", "onoise_spectrum = -5.000000e-12"),
    ("onoise_spectrum = 5.000000e-12", ""),
    ("op_common = 7.800000e-01", ""),
    ("op_offset = 1.000000e-07", "op_offset = garbled"),
    ("onoise_rbias = 3.000000e-12", ""),
    ("op_common", "Note: Transient op started\nop_common"),
    ("op_common", "Using KLU as Direct Linear Solver\nop_common"),
])
def test_bad_log_fails(old, new):
    with pytest.raises(RunError):
        noise.read_noise(GOOD_LOG.replace(old, new))
