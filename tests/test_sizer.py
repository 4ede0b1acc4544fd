# ----------------------------------------------------------------------
# test_sizer.py    coil sizer output, netlist and input errors
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from ossra import sizer, spiral
from ossra.gp import Infeasible
from ossra.technology import SKY130, STACKS

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")


@pytest.fixture(scope="module")
def design():
    return sizer.size(sizer.read_tank())


# ---------------------------------------------------------------- netlist

def test_committed_coil_matches_generated(design):
    committed = (ROOT / "circuit" / "coil.sp").read_text()
    assert sizer.netlist_text(design) == committed, \
        "circuit/coil.sp is stale: run python3 -m ossra.sizer --write circuit/coil.sp"


def _element(text, name):
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(.*)$", text, re.MULTILINE)
    assert match, f"{name} missing from coil.sp"
    return match.group(1)


def _kit_resistance(text):
    """DC resistance tp to tn of the netlist's kit resistors at tt, from their lines alone."""
    metals = {metal.kit_model: metal for stack in STACKS.values() for metal in stack.metals}
    conductance = {}
    for start, end, model, width, length in re.findall(
            r"^R\S*\s+(\S+)\s+(\S+)\s+(sky130\S+) w=([0-9.]+) l=([0-9.]+)$", text, re.MULTILINE):
        metal = metals[model]
        resistance = metal.kit_sheet_ohm * float(length) / (float(width) - 2 * metal.kit_narrowing_um)
        conductance[(start, end)] = conductance.get((start, end), 0.0) + 1 / resistance
    assert set(conductance) == {("a", "b"), ("b", "tn")}, "the kit resistors must run a to b and b to tn"
    return sum(1 / value for value in conductance.values())


def test_stated_inductance_resonates_at_band_edges(design):
    text = sizer.netlist_text(design)
    inductance = float(_element(text, "L1").rstrip("n")) * 1e-9
    stated = float(re.search(r"^\* L ([0-9.]+) nH", text, re.MULTILINE).group(1)) * 1e-9
    assert stated == pytest.approx(inductance, rel=1e-3)

    resistance = _kit_resistance(text)

    tank = design.tank
    omega = 2 * math.pi * tank.f_carrier_ghz * 1e9
    l_tank = inductance * (1 + (resistance / (omega * inductance)) ** 2)
    figures = design.figures()
    c_low = (figures["C_fixed_diff_fF"] + figures["C_tune_min_diff_fF"]) * 1e-15
    c_high = (figures["C_fixed_diff_fF"] + figures["C_tune_max_diff_fF"]) * 1e-15
    f_high = 1 / (2 * math.pi * math.sqrt(l_tank * c_low)) / 1e9
    f_low = 1 / (2 * math.pi * math.sqrt(l_tank * c_high)) / 1e9
    assert f_high == pytest.approx(tank.f_max_ghz, rel=0.005)
    assert f_low == pytest.approx(tank.f_min_ghz, rel=0.005)


def test_design_meets_its_constraints(design):
    figures = design.figures()
    tank = design.tank
    assert figures["srf_GHz"] >= tank.srf_ratio * tank.f_carrier_ghz
    assert figures["C_tune_min_diff_fF"] > 0
    assert figures["C_tune_max_diff_fF"] / figures["C_tune_min_diff_fF"] <= tank.alpha
    assert design.coil.d_out <= tank.d_out_max_um
    assert design.coil.w >= 1.6 and design.coil.s >= 1.6


def test_rounding_keeps_self_resonance_where_the_optimum_binds():
    # at 0.6 pF a side every plain grid neighbour of the optimum falls under 3 f0
    tank = sizer.read_tank()
    heavier = sizer.Tank(**{**tank.__dict__, "c_fixed_side_pf": 0.6})
    figures = sizer.size(heavier).figures()
    assert figures["srf_GHz"] >= 3 * tank.f_carrier_ghz
    assert figures["C_tune_max_diff_fF"] <= tank.alpha * figures["C_tune_min_diff_fF"]


def test_output_is_deterministic(design):
    again = sizer.size(sizer.read_tank())
    assert sizer.netlist_text(again) == sizer.netlist_text(design)


def test_span_beyond_alpha_is_infeasible():
    tank = sizer.read_tank()
    narrow = sizer.Tank(**{**tank.__dict__, "alpha": 1.3})
    with pytest.raises(Infeasible):
        sizer.size(narrow)


# ---------------------------------------------------------------- stack choice

def _both_orders(case):
    tank = sizer.read_tank(CASES / case)
    return [sizer.size(sizer.Tank(**{**tank.__dict__, "stacks": order}))
            for order in (tank.stacks, tuple(reversed(tank.stacks)))]


def _rtank(design, stack):
    (offer,) = [offer for offer in design.offers if offer.stack == stack]
    return offer.rtank_ohm


def test_stack_wins_at_the_carrier():
    # at 2.4 GHz the stack's 38% lower sheet resistance outweighs its third more oxide capacitance
    for design in _both_orders("tank_both_stacks.toml"):
        assert design.stack.name == "met4_met5"
        assert design.figures()["Rtank_ohm"] == _rtank(design, "met4_met5")
        assert _rtank(design, "met4_met5") > 1.05 * _rtank(design, "met5")


def test_met5_wins_at_millimetre_wave():
    # at 58.6 GHz met4 lowers the AC sheet resistance by 2% only, and its capacitance costs more
    for design in _both_orders("tank_millimetre_wave.toml"):
        assert design.stack.name == "met5"
        assert design.figures()["Rtank_ohm"] == _rtank(design, "met5")
        assert _rtank(design, "met5") > 1.03 * _rtank(design, "met4_met5")


def test_netlist_names_the_chosen_stack():
    (design, _) = _both_orders("tank_both_stacks.toml")
    text = sizer.netlist_text(design)
    assert re.search(r"^\* Square spiral on met5 and met4 joined by vias:", text, re.MULTILINE)
    assert re.search(r"^\* Stack met4_met5 has the highest R_tank of those offered, [0-9.]+ ohm against "
                     r"[0-9.]+ ohm on met5 \(sizer model\)\.$", text, re.MULTILINE)
    models = [_element(text, name).split()[0] for name in ("R1", "R2", "R3", "R4")]
    assert models == ["sky130_fd_pr__res_generic_m5"] * 2 + ["sky130_fd_pr__res_generic_m4"] * 2


def test_kit_resistance_of_the_stack_by_hand():
    # 1424 um times 1.624, over 9.91 um / 28.5 mohm/sq and 9.975 um / 47 mohm/sq in parallel: 4.130 ohm
    tank = sizer.read_tank(CASES / "tank_both_stacks.toml")
    coil = spiral.Spiral(n=2, w=10, s=2, d_out=200)
    design = sizer.Design(tank, SKY130.with_stack("met4_met5"), coil, {}, 1.0)
    assert _kit_resistance(sizer.netlist_text(design)) == pytest.approx(4.130, rel=0.002)
    assert design.model_figures()["Rs_ohm"] == pytest.approx(4.130, rel=0.002)


# ---------------------------------------------------------------- input errors

def test_missing_input(tmp_path):
    with pytest.raises(sizer.TankInputError, match="not found"):
        sizer.read_tank(tmp_path / "absent.toml")


@pytest.mark.parametrize("case, message", [
    ("tank_garbled.toml", "cannot be read"),
    ("tank_missing_key.toml", r"\[load\] alpha is missing"),
    ("tank_text_value.toml", "is not a number"),
    ("tank_band_order.toml", "f_min_ghz < f_carrier_ghz < f_max_ghz"),
    ("tank_unknown_key.toml", "unknown key"),
    ("tank_unknown_stack.toml", r"unknown stack\(s\) 'met4\+met5'"),
    ("tank_stack_text.toml", "is not a list of stack names"),
    ("tank_no_stacks.toml", r"\[coil\] stacks is missing"),
])
def test_bad_input(case, message):
    with pytest.raises(sizer.TankInputError, match=message):
        sizer.read_tank(CASES / case)


def test_command_reports_bad_input(capsys):
    assert sizer.main(["--input", str(CASES / "tank_garbled.toml")]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_command_reports_unknown_stack(capsys):
    assert sizer.main(["--input", str(CASES / "tank_unknown_stack.toml")]) == 1
    assert "unknown stack" in capsys.readouterr().err
