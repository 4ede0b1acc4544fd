# ----------------------------------------------------------------------
# test_flowreport.py    flow report readers against known excerpts
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from ossra.flowreport import (FlowReportError, abstract_views, antenna_violations, cell_usage, read_text, route_drc,
                              sta_health, worst_slacks)

CASES = Path(__file__).parent / "cases"


def case(name):
    return read_text(CASES / name)


# ---------------------------------------------------------------- detailed route

def test_drc_counts_each_violation():
    assert route_drc(case("flow_route_drc.rpt"), case("flow_route_dirty.log")) == 3


def test_drc_clean_route():
    assert route_drc(case("flow_route_drc_clean.rpt"), case("flow_route_clean.log")) == 0


def test_drc_report_must_agree_with_log():
    with pytest.raises(FlowReportError, match="lists 3"):
        route_drc(case("flow_route_drc.rpt"), case("flow_route_clean.log"))
    with pytest.raises(FlowReportError, match="lists 0"):
        route_drc(case("flow_route_drc_clean.rpt"), case("flow_route_dirty.log"))


def test_drc_garbled_report():
    with pytest.raises(FlowReportError, match="line 4"):
        route_drc(case("flow_route_drc_garbled.rpt"), case("flow_route_dirty.log"))


def test_drc_log_without_count():
    with pytest.raises(FlowReportError, match="no violation count"):
        route_drc(case("flow_route_drc_clean.rpt"), case("flow_route_no_count.log"))


def test_antenna_takes_check_after_last_route():
    assert antenna_violations(case("flow_route_dirty.log")) == 2
    assert antenna_violations(case("flow_route_clean.log")) == 0


def test_antenna_check_missing_after_route():
    with pytest.raises(FlowReportError, match="no antenna check"):
        antenna_violations(case("flow_route_no_antenna.log"))
    with pytest.raises(FlowReportError):
        antenna_violations(case("flow_route_no_count.log"))


def test_missing_report():
    with pytest.raises(FlowReportError, match="no such file"):
        read_text(CASES / "flow_route_absent.rpt")


# ---------------------------------------------------------------- STA

def test_slacks_setup_printed_first():
    text = case("flow_sta_setup_first.log")
    assert worst_slacks(text) == (3.5, -0.2)


def test_slacks_hold_printed_first():
    text = case("flow_sta_hold_first.log")
    assert worst_slacks(text) == (-1.5, 2.0)


@pytest.mark.parametrize("name", ["flow_sta_no_hold.log", "flow_sta_infinite.log",
                                  "flow_sta_garbled.log", "flow_sta_picoseconds.log"])
def test_slacks_bad_output(name):
    with pytest.raises(FlowReportError):
        worst_slacks(case(name))


def test_health_clean():
    sta_health(case("flow_sta_setup_first.log"))


@pytest.mark.parametrize("name, message", [("flow_sta_unannotated.log", "no parasitics"),
                                           ("flow_sta_check_setup.log", "unconstrained"),
                                           ("flow_sta_warning.log", "not found"),
                                           ("flow_sta_no_hold.log", None)])
def test_health_failures(name, message):
    text = case(name)
    if message is None:
        text = text.replace("unannotated_nets = 0\n", "")
    with pytest.raises(FlowReportError, match=message):
        sta_health(text)


# ---------------------------------------------------------------- cells

def test_cells_leave_out_fill_decap_and_tap():
    cells, area = cell_usage(case("flow_sta_setup_first.log"))
    assert cells == 16
    assert area == pytest.approx(142.6368, abs=1e-4)


def test_cells_only_fill():
    with pytest.raises(FlowReportError, match="no logic cells"):
        cell_usage(case("flow_sta_fill_only.log"))


def test_cells_garbled_or_missing():
    with pytest.raises(FlowReportError, match="not a number"):
        cell_usage(case("flow_sta_garbled.log"))
    with pytest.raises(FlowReportError, match="no master lines"):
        cell_usage(case("flow_sta_no_hold.log"))


# ---------------------------------------------------------------- abstract

LEF = """MACRO ossra_cal
  CLASS BLOCK ;
  SIZE 175.315 BY 96.5 ;
  PIN band[0]
  END band[0]
  PIN clk_ref
  END clk_ref
  PIN VDD
  END VDD
  OBS
  END
END ossra_cal
"""

LIBERTY = """library (ossra_cal) {
  cell ("ossra_cal") {
    pin("clk_ref") {
    }
    pin("VDD") {
    }
    bus("band") {
      pin("band[0]") {
      }
    }
  }
}
"""


def test_abstract_size_and_pins():
    assert abstract_views(LEF, {"slow": LIBERTY, "fast": LIBERTY}, "ossra_cal") == (175.315, 96.5, 3)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_abstract_pin_in_one_view_only(corner):
    liberties = {"slow": LIBERTY, "fast": LIBERTY}
    liberties[corner] = LIBERTY.replace('pin("clk_ref")', 'pin("clk_div")')
    with pytest.raises(FlowReportError, match=corner):
        abstract_views(LEF, liberties, "ossra_cal")


@pytest.mark.parametrize("lef, liberty, message", [
    (LEF.replace("SIZE 175.315 BY 96.5 ;", ""), LIBERTY, "SIZE"),
    (LEF.replace("96.5", "9x.5"), LIBERTY, "not a number"),
    (LEF.replace("MACRO ossra_cal", "MACRO other_block"), LIBERTY, "macros"),
    (LEF, LIBERTY.replace('cell ("ossra_cal")', 'cell ("other")'), "cells"),
])
def test_abstract_garbled(lef, liberty, message):
    with pytest.raises(FlowReportError, match=message):
        abstract_views(lef, {"slow": liberty}, "ossra_cal")


def test_abstract_without_liberty():
    with pytest.raises(FlowReportError, match="no Liberty"):
        abstract_views(LEF, {}, "ossra_cal")
