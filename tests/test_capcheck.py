# ----------------------------------------------------------------------
# test_capcheck.py    node capacitance check on known R and C netlists
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from ossra import model
from ossra.capcheck import CapError, compare, deck, measured_wiring, run, wiring_deck

# 100 fF on tp against vss, and 40 fF from an inner net held by 1 GOhm
REFERENCE = """\
.subckt cell tp vss
c1 tp vss 100f
c2 tp inner 40f
r1 inner vss 1g
.ends cell
"""


def measured(folder, other, nodes=("tp",), biases=None):
    netlists = {"magic": ("cell", REFERENCE), "merged": ("cell", other)}
    biases = biases or {"tp": 0.5, "vss": 0.0, "inner": 0.0}
    return run(deck([], netlists, biases, list(nodes)), folder)


def test_known_capacitance_reads_back(tmp_path):
    values = measured(tmp_path, REFERENCE.replace("100f", "100.5f"))
    assert values["magic_tp"] == pytest.approx(140e-15, rel=1e-3)
    rows, passed = compare(values, ("magic", "merged"), ["tp"])
    assert passed and rows[0][3] == pytest.approx(0.5e-15, rel=1e-2)


def test_two_femtofarads_fail_either_way(tmp_path):
    for changed, sign in (("102f", 1), ("98f", -1)):
        rows, passed = compare(measured(tmp_path, REFERENCE.replace("100f", changed)), ("magic", "merged"), ["tp"])
        assert not passed and sign * rows[0][3] == pytest.approx(2e-15, rel=1e-2)


def test_inner_net_is_reached(tmp_path):
    values = measured(tmp_path, REFERENCE.replace("40f", "41.5f"), nodes=("inner",))
    rows, passed = compare(values, ("magic", "merged"), ["inner"])
    assert rows[0][1] == pytest.approx(40e-15, rel=1e-2) and not passed


def test_missing_subcircuit_net_and_bias_fail(tmp_path):
    with pytest.raises(CapError):
        measured(tmp_path, REFERENCE.replace(".subckt cell", ".subckt other").replace(".ends cell", ".ends other"))
    with pytest.raises(CapError):
        measured(tmp_path, REFERENCE, nodes=("nowhere",))
    with pytest.raises(CapError):
        measured(tmp_path, REFERENCE, biases={"tp": 0.5})


# ---------------------------------------------------------------- assembly wiring

FLAT = (Path(__file__).parent / "cases" / "flat_core.spice").read_text()
CORE_BIASES = {"vdd": 1.8, "vss": 0, "en": 1.8, "hold": 0, "b0": 0, "b1": 0, "b2": 1.8, "vctrl": 0.9, "iref": 0.6,
               "outp": 0.9, "outn": 0.9, "tp": 0.78, "tn": 0.78, "top": 1.3}


def wiring_run(folder, core):
    leaves = {leaf: FLAT for leaf in model.LEAVES}
    text = wiring_deck([], core, leaves, model.core_instances(), CORE_BIASES, model.WIRED)
    return measured_wiring(run(text, folder), model.WIRED)


def test_wiring_run_agrees_with_the_model_reading(tmp_path):
    measured = wiring_run(tmp_path, FLAT)
    read = model.capacitor_wiring(FLAT)
    for net in model.WIRED:
        assert measured[net] == pytest.approx(read[net], abs=0.05e-15)
    assert measured["tp"] == pytest.approx(6e-15, rel=1e-2) and measured["outn"] == pytest.approx(0.75e-15, rel=2e-2)


def test_wiring_run_without_a_bias_fails(tmp_path):
    with pytest.raises(CapError):
        wiring_deck([], FLAT, {leaf: FLAT for leaf in model.LEAVES}, model.core_instances(),
                    {k: v for k, v in CORE_BIASES.items() if k != "iref"}, model.WIRED)
