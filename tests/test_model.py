# ----------------------------------------------------------------------
# test_model.py    tank equations and block-run reading of the model
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from ossra import model, whole

CASES = Path(__file__).parent / "cases"


def bare_coil(inductance=6e-9, resistance=0.0):
    return model.Coil(inductance=inductance, resistance=resistance, c_series=0.0, c_oxide=0.0,
                      c_substrate=0.0, r_substrate=math.inf)


# ---------------------------------------------------------------- frequency

def test_lossless_tank_resonates_at_one_over_root_lc():
    inductance, capacitance = 6e-9, 700e-15
    found = model.resonance(bare_coil(inductance), model.Load(0.0, capacitance), guess=2.3e9)
    assert found == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * capacitance)), rel=1e-7)


def test_series_loss_lowers_frequency_as_in_closed_form():
    # L in series with R, C across: Im Y = 0 at omega^2 = 1/(LC) - (R/L)^2
    inductance, resistance, capacitance = 6e-9, 40.0, 700e-15
    found = model.resonance(bare_coil(inductance, resistance), model.Load(0.0, capacitance), guess=2.3e9)
    expected = math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * math.pi)
    lossless = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    assert found == pytest.approx(expected, rel=1e-7)
    assert lossless - found == pytest.approx(lossless - expected, rel=1e-3)


def test_coil_series_capacitance_adds_to_the_load():
    coil = model.Coil(6e-9, 0.0, 100e-15, 0.0, 0.0, math.inf)
    assert model.resonance(coil, model.Load(0.0, 600e-15)) == pytest.approx(
        model.resonance(bare_coil(), model.Load(0.0, 700e-15)), rel=1e-7)


def test_substrate_branch_is_halved_across_the_tank():
    # Cox on each side into a grounded substrate: the two sides in series, Cox / 2 across tp and tn
    coil = model.Coil(6e-9, 0.0, 0.0, 200e-15, 0.0, 1e-9)
    assert model.resonance(coil, model.Load(0.0, 600e-15)) == pytest.approx(
        model.resonance(bare_coil(), model.Load(0.0, 700e-15)), rel=1e-6)


def test_no_resonance_near_the_guess_fails():
    with pytest.raises(model.ModelError):
        model.resonance(bare_coil(), model.Load(0.0, 700e-15), guess=1e9)


def test_quality_of_a_parallel_tank():
    inductance, capacitance, resistance = 6e-9, 700e-15, 600.0
    load = model.Load(1 / resistance, capacitance)
    frequency = model.resonance(bare_coil(inductance), load)
    assert model.quality(frequency, bare_coil(inductance), load) == pytest.approx(
        resistance * math.sqrt(capacitance / inductance), rel=1e-6)


# ---------------------------------------------------------------- amplitude

def test_amplitude_current_limited():
    assert model.amplitude(1e-3, 1 / 600, 1.2) == pytest.approx(4 / math.pi * 1e-3 * 600)


def test_amplitude_supply_limited():
    assert model.amplitude(1e-3, 1 / 600, 0.5) == 0.5


def test_amplitude_takes_the_smaller_in_both_orders():
    current_limited = 4 / math.pi * 2e-3 * 300
    assert model.amplitude(2e-3, 1 / 300, current_limited + 0.1) == pytest.approx(current_limited)
    assert model.amplitude(2e-3, 1 / 300, current_limited - 0.1) == pytest.approx(current_limited - 0.1)


def test_amplitude_from_no_current_fails():
    with pytest.raises(model.ModelError):
        model.amplitude(0.0, 1 / 600, 1.2)


# ---------------------------------------------------------------- block runs

def block_table(frequency, amplitude, loads, common_mode=0.6, cycles=model.CYCLES, points=400):
    """Columns as the block run writes them, for blocks of known conductance and capacitance a side."""
    time = np.arange(cycles * points + 1) / (points * frequency)
    omega = 2 * math.pi * frequency
    swing = amplitude / 2 * np.sin(omega * time)
    slope = amplitude / 2 * omega * np.cos(omega * time)
    columns = [time, common_mode + swing, common_mode - swing]
    for conductance, capacitance in loads:
        columns += [conductance * swing + capacitance * slope, -(conductance * swing + capacitance * slope)]
    columns += [np.full_like(time, -1.4e-3), np.full_like(time, 1.23)]
    return np.column_stack(columns)


def test_block_loads_read_conductance_and_capacitance_with_their_signs():
    sides = [(-4e-3, 800e-15), (2e-6, 80e-15), (2e-4, 350e-15), (2e-5, 8e-15)]
    result = model.block_loads(block_table(2.44e9, 1.0, sides), 2.44e9)
    for block, (conductance, capacitance) in zip(model.BLOCKS, sides):
        # a side's load across tp and tn is half of it, the two sides in series
        assert result[block].conductance == pytest.approx(conductance / 2, rel=1e-3)
        assert result[block].capacitance == pytest.approx(capacitance / 2, rel=1e-3)
    assert result["common_mode"] == pytest.approx(0.6, rel=1e-6)
    assert result["supply_current"] == pytest.approx(1.4e-3)
    assert result["amplitude"] == pytest.approx(1.0, rel=1e-4)


def test_block_run_too_short_fails():
    table = block_table(2.44e9, 1.0, [(0, 1e-15)] * 4, cycles=model.SETTLE + 2)
    with pytest.raises(model.ModelError):
        model.block_loads(table, 2.44e9)


@pytest.mark.parametrize("name", ["blocks_missing.txt", "blocks_garbled.txt", "blocks_short_row.txt"])
def test_missing_or_garbled_block_run_fails(name):
    with pytest.raises(whole.RunError):
        whole.read_columns(CASES / name, 4 + 2 * len(model.BLOCKS))


# ---------------------------------------------------------------- circuit files

def test_coil_elements_of_the_generated_coil():
    values = model.coil_elements((Path(model.ROOT) / "circuit/coil.sp").read_text())
    assert values["l1"] == pytest.approx(5.7819e-9)
    assert values["coxp"] == pytest.approx(139.999e-15)
    assert values["rsip"] == pytest.approx(629.1)
    assert values["cu"] == pytest.approx(11.309e-15)


def test_netlist_without_a_coil_fails():
    with pytest.raises(model.ModelError):
        model.coil_elements(".subckt other a b\nr1 a b 1k\n.ends\n")


def test_coil_without_its_underpass_fails():
    text = (Path(model.ROOT) / "circuit/coil.sp").read_text()
    with pytest.raises(model.ModelError):
        model.coil_elements("\n".join(line for line in text.splitlines() if not line.startswith("Cu ")))


def test_underpass_counts_a_quarter_across_the_tank():
    coil = model.Coil(6e-9, 0.0, 0.0, 0.0, 0.0, math.inf, c_underpass=400e-15)
    assert model.resonance(coil, model.Load(0.0, 600e-15)) == pytest.approx(
        model.resonance(bare_coil(), model.Load(0.0, 700e-15)), rel=1e-7)


# ---------------------------------------------------------------- routing loads

FLAT = (CASES / "flat_core.spice").read_text()
WIRING = {"tp": 6e-15, "tn": 6e-15, "top": 2.5e-15, "outp": 0.75e-15, "outn": 0.75e-15}


def test_lead_loads_of_the_top_level():
    loads = model.lead_loads()
    assert loads["tp"] == pytest.approx(15e-15) and loads["tn"] == pytest.approx(15e-15)


def test_leads_without_a_tank_load_fail(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt ossra_vco vdd vss tp tn outp outn\nctp tp vss 15f\n.ends ossra_vco\n")
    with pytest.raises(model.ModelError):
        model.lead_loads(top)


def cells(folder, text=FLAT):
    """A netlist and an empty header for a wiring run of the case, which needs no kit."""
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* no kit\n")
    netlist.write_text(text)
    return header, netlist


def test_capacitor_wiring_is_the_flat_core_less_its_leaves():
    assert model.capacitor_wiring(FLAT) == pytest.approx(WIRING, abs=1e-20)


def test_capacitor_wiring_keeps_each_net_its_own():
    for net, other in (("tp", "tn"), ("tn", "tp")):
        wiring = model.capacitor_wiring(FLAT.replace(f"{net} vss 13.5f", f"{net} vss 15.5f"))
        assert wiring[net] == pytest.approx(8e-15) and wiring[other] == pytest.approx(6e-15)


def test_assembly_wiring_from_an_ac_run(tmp_path):
    header, netlist = cells(tmp_path)
    wiring = model.assembly_wiring(tmp_path / "run", header, netlist)
    assert wiring == pytest.approx(WIRING, abs=0.02e-15)


def test_schematic_core_has_no_wiring(tmp_path):
    core = (Path(model.ROOT) / "circuit/ossra_core.sp").read_text()
    header, netlist = cells(tmp_path, FLAT[:FLAT.index(".subckt ossra_core")] + core)
    assert model.assembly_wiring(tmp_path / "run", header, netlist) == dict.fromkeys(model.WIRED, 0.0)
    assert not (tmp_path / "run").exists()


def test_flat_core_under_its_leaves_fails(tmp_path):
    # 1.5 fF on top against the leaves' 3 fF
    header, netlist = cells(tmp_path, FLAT.replace("Cw4 top vdd 3.5f", "Cw4 top vdd 0.5f").replace("Cw3 top vss 2f", "Cw3 top vss 1f"))
    with pytest.raises(model.ModelError):
        model.assembly_wiring(tmp_path / "run", header, netlist)


@pytest.mark.parametrize("missing", [".subckt vco_bank", ".subckt ossra_core"])
def test_netlist_without_a_block_fails(tmp_path, missing):
    header, netlist = cells(tmp_path, FLAT.replace(missing, "* gone"))
    with pytest.raises(whole.RunError):
        model.assembly_wiring(tmp_path / "run", header, netlist)


def test_routing_loads_add_the_leads(tmp_path):
    header, netlist = cells(tmp_path)
    loads = model.routing_loads(tmp_path / "run", header, netlist)
    assert loads["tp"] == pytest.approx(21e-15, abs=0.02e-15) and loads["top"] == pytest.approx(2.5e-15, abs=0.02e-15)


@pytest.mark.parametrize("text, value", [("16f", 16e-15), ("6.0039n", 6.0039e-9), ("485.6", 485.6), ("2meg", 2e6)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled_fails():
    with pytest.raises(model.ModelError):
        model.spice_number("16ff")


# ---------------------------------------------------------------- pushing through the tail

TAIL_LOG = CASES / "tail_run_tt_log.txt"
STAND_IN = CASES / "tail_stand_in.spice"


def test_core_sink_takes_the_drive_reference():
    loads = {"top": 8e-15}
    assert "isink iref 0 0.0001" in model.block_lines("core", model.Drive(1.0, 2.44e9, 1.8), loads)
    assert "isink iref 0 9e-05" in model.block_lines("core", model.Drive(1.0, 2.44e9, 1.8, reference=90e-6), loads)


def test_tail_pushing_of_worked_case():
    # 60 uA/V against -120 MHz/mA (-1.2e11 Hz/A): -7.2 MHz/V
    assert model.tail_pushing(60e-6, -1.2e11) == pytest.approx(-7.2e6, rel=1e-9)
    assert model.tail_pushing(-60e-6, -1.2e11) == pytest.approx(7.2e6, rel=1e-9)


def test_frequency_per_current_of_two_points_in_both_orders():
    # 2456.9 MHz at 1.15 mA and 2426.4 MHz at 1.40 mA: -30.5 MHz over 0.25 mA, -122 MHz/mA
    low, high = (1.15e-3, 2456.9e6), (1.40e-3, 2426.4e6)
    assert model.slope([low, high]) == pytest.approx(-1.22e11, rel=1e-9)
    assert model.slope([high, low]) == pytest.approx(-1.22e11, rel=1e-9)


@pytest.mark.parametrize("pairs", [
    [(1.71, 1e-3)],
    [(1.71, 1e-3), (1.8, 1.1e-3), (1.89, 1.2e-3)],
    [(1.71, 1e-3), (1.71, 1.1e-3)],
    [(1.71, 1e-3), (1.89, math.nan)],
])
def test_slope_of_unusable_points_fails(pairs):
    with pytest.raises(model.ModelError):
        model.slope(pairs)


def test_tail_log_is_read():
    pairs = model.read_tail_log(TAIL_LOG, model.TAIL_SUPPLIES)
    assert pairs == [(1.71, pytest.approx(1.271436048548e-3, rel=1e-12)), (1.89, pytest.approx(1.282045178659e-3, rel=1e-12))]
    # 10.609130 uA over 0.18 V
    assert model.slope(pairs) == pytest.approx(58.9396e-6, rel=1e-5)


@pytest.mark.parametrize("old, new", [
    ("tail_current_1 = 1.282045178659e-03\n", ""),
    ("tail_current_0 = 1.271436048548e-03", "tail_current_0 = garbled"),
    ("tail_current_0 = 1.271436048548e-03", "tail_current_0 = -1.271436048548e-03"),
    ("tail_current_0 = 1.271436048548e-03", "tail_current_0 = nan"),
    ("tail_supply_1 = 1.890000000000e+00", "tail_supply_1 = 1.800000000000e+00"),
    ("run_done = 1\n", ""),
    ("tail_supply_0", "tail_supply_2"),
])
def test_garbled_tail_log_fails(tmp_path, old, new):
    text = TAIL_LOG.read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(model.ModelError):
        model.read_tail_log(path, model.TAIL_SUPPLIES)


def test_missing_tail_log_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_tail_log(tmp_path / "run.log", model.TAIL_SUPPLIES)


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("")
    return path


@pytest.mark.parametrize("supplies", [(1.71, 1.89), (1.89, 1.71)])
def test_stand_in_tail_gives_its_output_conductance_in_both_orders(tmp_path, header, supplies):
    # 1 / 20 kOhm, less 0.2 ohm of supply source against it
    value = model.tail_current_per_volt(tmp_path / "tail", header, STAND_IN, 1.2, supplies=supplies)
    assert value == pytest.approx(50e-6, rel=1e-4)


def test_stand_in_tail_mirrors_the_reference(tmp_path, header):
    model.tail_current_per_volt(tmp_path / "tail", header, STAND_IN, 1.2, reference=90e-6)
    (supply, current), _ = model.read_tail_log(tmp_path / "tail/run.log", model.TAIL_SUPPLIES)
    # 13 x 90 uA, and 0.51 V less the source's 0.26 mV drop across 20 kOhm
    assert supply == 1.71
    assert current == pytest.approx(13 * 90e-6 + (1.71 - 0.2 * 1.29e-3 - 1.2) / 20e3, rel=1e-5)


def test_tail_run_without_its_netlist_fails(tmp_path, header):
    with pytest.raises(model.ModelError):
        model.tail_current_per_volt(tmp_path / "tail", header, tmp_path / "cells.spice", 1.2)
