# ----------------------------------------------------------------------
# test_whole.py    measures and deck of the whole-circuit benches
# ----------------------------------------------------------------------

import numpy as np
import pytest

from ossra import whole

FREQUENCY = 2.442e9
VDD = 1.8


def grid(stop, seed=7):
    steps = np.random.default_rng(seed).uniform(2e-12, 4e-12, int(stop / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# ---------------------------------------------------------------- cycle mean

def test_cycle_mean_of_offset_sine():
    time = grid(30e-9)
    volts = 0.25 + np.sin(2 * np.pi * FREQUENCY * time)
    waves = whole.Waves(time, {"tank": volts - 0.25})
    first, last = whole.whole_cycles(waves, 5e-9, minimum=50)
    assert whole.cycle_mean(time, volts, first, last) == pytest.approx(0.25, abs=2e-4)


def test_dead_tank_is_no_oscillation():
    time = grid(30e-9)
    waves = whole.Waves(time, {"tank": 1e-3 * np.exp(-time / 1e-9)})
    with pytest.raises(whole.NoOscillation):
        whole.whole_cycles(waves, 5e-9)


# ---------------------------------------------------------------- start-up time

def growing(time, delay, rise):
    enable = np.where(time < delay, 0.0, VDD)
    envelope = np.where(time < delay, 0.0, 1.0 - np.exp(-(time - delay) / rise))
    return enable, envelope * np.sin(2 * np.pi * FREQUENCY * time)


def test_start_time_of_known_envelope():
    time = grid(120e-9)
    enable, tank = growing(time, 5e-9, 4e-9)
    answer = 4e-9 * np.log(10)
    assert whole.start_time(time, tank, enable, VDD, 1.0) == pytest.approx(answer, abs=0.25e-9)


def test_start_time_counts_from_enable():
    time = grid(120e-9)
    enable, tank = growing(time, 5e-9, 4e-9)
    early = whole.start_time(time, tank, enable, VDD, 1.0)
    enable, tank = growing(time, 25e-9, 4e-9)
    late = whole.start_time(time, tank, enable, VDD, 1.0)
    assert late == pytest.approx(early, abs=0.25e-9)


def test_start_time_none_when_swing_decays():
    time = grid(120e-9)
    enable, tank = growing(time, 5e-9, 4e-9)
    tank = tank * np.where(time > 60e-9, np.exp(-(time - 60e-9) / 5e-9), 1.0)
    assert whole.start_time(time, tank, enable, VDD, 1.0) is None


def test_start_time_none_for_dead_tank():
    time = grid(120e-9)
    enable, _ = growing(time, 5e-9, 4e-9)
    assert whole.start_time(time, 1e-3 * np.sin(2 * np.pi * FREQUENCY * time), enable, VDD, 1.0) is None


def test_start_time_needs_one_enable_edge():
    time = grid(120e-9)
    _, tank = growing(time, 5e-9, 4e-9)
    with pytest.raises(whole.RunError):
        whole.start_time(time, tank, np.zeros_like(time), VDD, 1.0)


# ---------------------------------------------------------------- deck

@pytest.mark.parametrize("code, bits", [(4, (0, 0, 1)), (1, (1, 0, 0)), (6, (0, 1, 1))])
def test_band_bits_of_code(code, bits):
    lines, _ = whole.deck(whole.Setting(code=code, vdd=VDD), "header.spice", "cells.spice")
    for k, bit in enumerate(bits):
        assert f"vb{k} bs{k} 0 {bit * VDD}" in lines


def test_initial_condition_is_differential():
    lines, _ = whole.deck(whole.Setting(vdd=VDD, common_mode=0.75, kick=0.01), "header.spice", "cells.spice")
    assert ".ic v(xdut.tp)=0.755000 v(xdut.tn)=0.745000" in lines


# ---------------------------------------------------------------- wave files

def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1 0.2\n1e-12 nan 0.2\n")
    with pytest.raises(whole.RunError):
        whole.read_columns(path, 2)


def test_short_row_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1 0.2\n1e-12 0.1\n")
    with pytest.raises(whole.RunError):
        whole.read_columns(path, 2)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(whole.RunError):
        whole.read_columns(tmp_path / "waves.txt", 2)


# ---------------------------------------------------------------- tail devices and saturation

SCHEMATIC_TAIL = """.subckt vco_tail vdd vss iref top
xmref    bias bias vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1
xmtail01 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1
xmcas01  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5
.ends vco_tail
"""


def test_tail_devices_of_the_schematic():
    assert whole.tail_devices(SCHEMATIC_TAIL) == {"tail": "xmtail01", "cascode": "xmcas01"}


def test_tail_devices_with_diffusions_in_either_order():
    merged = SCHEMATIC_TAIL.replace("xmtail01 mid  gate vdd vdd", "xmerged2 vdd gate mid vdd").replace(
        "xmcas01  top  iref mid mid", "xmerged1 mid iref top mid")
    assert whole.tail_devices(merged) == {"tail": "xmerged2", "cascode": "xmerged1"}


@pytest.mark.parametrize("text", [SCHEMATIC_TAIL.replace("xmcas01  top", "xmcas01  tn"), "* no tail here\n"])
def test_tail_without_its_stack_fails(text):
    with pytest.raises(whole.NetlistError):
        whole.tail_devices(text)


def test_saturation_margins_take_each_device_at_its_worst():
    time = np.linspace(0, 1e-9, 101)
    ripple = 0.05 * np.sin(2 * np.pi * 4.884e9 * time)
    waves = whole.Waves(time, {"vddpin": np.full_like(time, 1.8), "mid": 1.6 + ripple, "top": 1.3 + 2 * ripple,
                               "vdsat_tail": np.full_like(time, -0.1), "vdsat_cascode": np.full_like(time, 0.08)})
    margins = whole.saturation_margins(waves, time >= 0)
    # Mtail: 0.2 V less 0.05 of ripple less 0.1; cascode: 0.3 V less 0.05 less 0.08
    assert margins["tail_margin_mv"] == pytest.approx(50, abs=0.5)
    assert margins["cascode_margin_mv"] == pytest.approx(170, abs=0.5)


def test_gate_start_moves_by_the_error_then_along_the_secant():
    assert whole.corrected_start([(0.51, 2e-3)]) == pytest.approx(0.508)
    # error = 0.5 (start - 0.5104): two tries put the next start on the zero
    tried = [(0.512, 0.5 * (0.512 - 0.5104)), (0.511, 0.5 * (0.511 - 0.5104))]
    assert whole.corrected_start(tried) == pytest.approx(0.5104)
    assert whole.corrected_start(tried[::-1]) == pytest.approx(0.5104)


# ---------------------------------------------------------------- names inside the core

FLAT_CORE = """.subckt ossra_core vdd vss en hold b0 b1 b2 vctrl iref outp outn tp tn
X3 vdd xtail_gate xtail_mid vdd sky130_fd_pr__pfet_01v8 w=320 l=1
X7 xtail_mid iref top xtail_mid sky130_fd_pr__pfet_01v8 w=320 l=0.5
X9 xpair_enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X11 outp xbuf_mp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
X12 vdd xbuf_mn outn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
X14 xbuf_qp xbuf_mp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
X13 xbuf_mn xbuf_gaten vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw0 tp vss 10f
.ends ossra_core
"""

SCHEMATIC_CORE = (SCHEMATIC_TAIL + """.subckt vco_buffer vdd vss en tp tn outp outn
xstbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xs2pn outp mp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
xs2pp outp mp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
.ends vco_buffer
.subckt ossra_core vdd vss en hold b0 b1 b2 vctrl iref outp outn tp tn
xpair   vdd vss top tp tn en        vco_pair
xtail   vdd vss iref top            vco_tail
xbuf    vdd vss en tp tn outp outn  vco_buffer
.ends ossra_core
""")


def test_flat_core_names():
    names = whole.read_core_names(FLAT_CORE)
    assert names.flat and names.node("gate") == "xdut.xcore.xtail_gate" and names.node("top") == "xdut.xcore.top"
    assert names.tail == {"tail": "@m.xdut.xcore.x3.msky130_fd_pr__pfet_01v8",
                          "cascode": "@m.xdut.xcore.x7.msky130_fd_pr__pfet_01v8"}
    assert names.buffer == ("@m.xdut.xcore.x11.msky130_fd_pr__pfet_01v8", "@m.xdut.xcore.x12.msky130_fd_pr__pfet_01v8",
                            "@m.xdut.xcore.x14.msky130_fd_pr__pfet_01v8")


def test_schematic_core_names():
    names = whole.read_core_names(SCHEMATIC_CORE)
    assert not names.flat and names.node("mid") == "xdut.xcore.xtail.mid"
    assert names.tail["tail"] == "@m.xdut.xcore.xtail.xmtail01.msky130_fd_pr__pfet_01v8"
    assert names.buffer == ("@m.xdut.xcore.xbuf.xstbp.msky130_fd_pr__pfet_01v8",
                            "@m.xdut.xcore.xbuf.xs2pp.msky130_fd_pr__pfet_01v8")


@pytest.mark.parametrize("text", [SCHEMATIC_TAIL, FLAT_CORE.replace("X7 xtail_mid iref top", "X7 xtail_mid iref tn")])
def test_core_without_its_names_fails(text):
    with pytest.raises(whole.NetlistError):
        whole.read_core_names(text)


def test_deck_presets_inner_nodes_by_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT_CORE)
    lines, _ = whole.deck(whole.Setting(vdd=VDD, top_ic=1.3, gate_ic=0.7), "header.spice", netlist)
    assert ".ic v(xdut.xcore.top)=1.300000 v(xdut.xcore.xtail_gate)=0.700000" in lines
