# ----------------------------------------------------------------------
# test_spiral.py    inductance fit and unit checks of the spiral model
# ----------------------------------------------------------------------

import pytest

from ossra import spiral
from ossra.technology import SKY130

# Table 1 of "Optimization of Inductor Circuits via Geometric Programming": n, d_out, w, s, L (nH)
TABLE_1 = {
    "L1": (4.75, 206.3, 7.8, 1.9, 6.0),
    "L2": (7.5, 166.5, 3.2, 1.9, 12.0),
    "L3": (9.5, 152.9, 1.9, 1.9, 18.0),
    "L4": (8.0, 221.6, 4.3, 1.9, 18.0),
    "L5": (3.75, 292.2, 13.0, 1.9, 6.0),
    "L6": (6.5, 216.7, 5.4, 1.9, 12.0),
}


@pytest.mark.parametrize("name", sorted(TABLE_1))
def test_inductance_fit_against_table_1(name):
    n, d_out, w, s, inductance = TABLE_1[name]
    assert spiral.inductance_nh(n, w, s, d_out) == pytest.approx(inductance, rel=0.05)


def test_average_diameter_from_geometry():
    assert spiral.average_diameter_um(4, 10, 2, 300) == pytest.approx(300 - 40 - 6)


def test_metres_for_micrometres_refused():
    with pytest.raises(ValueError, match="micrometres"):
        spiral.inductance_nh(4.75, 7.8e-6, 1.9e-6, 206.3e-6)


def test_metres_refused_by_spiral():
    with pytest.raises(ValueError, match="d_out.*um"):
        spiral.Spiral(n=5, w=8, s=2, d_out=300e-6)


def test_metres_refused_by_elements():
    with pytest.raises(ValueError, match="micrometres"):
        spiral.elements(5, 8e-6, 2e-6, 300e-6, 250e-6, 2.4e9)


def test_turns_that_do_not_fit_refused():
    with pytest.raises(ValueError, match="do not fit"):
        spiral.Spiral(n=20, w=10, s=2, d_out=200)


def test_skin_factor_of_met5():
    # 1.26 um of 29 mohm/sq met5 at 2.442 GHz: delta 1.95 um, eq. 3 factor 1.36
    assert spiral.skin_depth_m(2.442e9) == pytest.approx(1.95e-6, rel=0.01)
    assert spiral.skin_factor(2.442e9) == pytest.approx(1.358, rel=0.002)
    assert spiral.skin_factor(1e6) == pytest.approx(1.0, abs=0.01)


def test_series_resistance_counts_squares():
    coil = spiral.Spiral(n=2, w=10, s=2, d_out=200)
    parts = coil.elements(2.442e9)
    squares = 4 * 2 * coil.d_avg / 10
    assert parts["Rs"] == pytest.approx(0.029 * spiral.skin_factor(2.442e9) * squares, rel=1e-9)


# ---------------------------------------------------------------- met4 under met5

def test_skin_factor_of_the_stack():
    # 2.105 um of met4 and met5 at 55.76 S a square: 2.649e7 S/m, delta 1.979 um, eq. 3 factor 1.624
    stack = SKY130.with_stack("met4_met5")
    assert spiral.skin_depth_m(2.442e9, stack) == pytest.approx(1.979e-6, rel=0.002)
    assert spiral.skin_factor(2.442e9, stack) == pytest.approx(1.624, rel=0.002)


def test_series_resistance_of_the_stack_at_dc():
    # n 2, w 10 um, d_avg 178 um: 142.4 squares of 29 and 47 mohm/sq in parallel, 2.554 ohm
    stack = SKY130.with_stack("met4_met5")
    coil = spiral.Spiral(n=2, w=10, s=2, d_out=200)
    resistance = coil.elements(2.442e9, stack)["Rs"] / spiral.skin_factor(2.442e9, stack)
    assert resistance == pytest.approx(2.554, rel=0.002)


def test_stack_capacitance_to_substrate_and_underpass():
    # Cox over met4's 4.0211 um against met5's 5.3711 um; underpass on met3, 0.39 um of k 4.1
    coil = spiral.Spiral(n=2, w=10, s=2, d_out=200)
    alone = coil.elements(2.442e9, SKY130)
    stacked = coil.elements(2.442e9, SKY130.with_stack("met4_met5"))
    assert stacked["Cox"] / alone["Cox"] == pytest.approx(5.3711 / 4.0211, rel=1e-6)
    assert stacked["Cs"] / alone["Cs"] == pytest.approx((4.1 / 0.39) / (4.0 / 0.505), rel=1e-6)


def test_underpass_capacitance_to_substrate():
    # met3 strip 10 um wide and 4.25 (10 + 2) = 51 um long: 510 um2 of 12.37 aF and 122 um of edge of 40.99 aF
    coil = spiral.Spiral(n=4.25, w=10, s=2, d_out=240)
    parts = coil.elements(2.442e9, SKY130.with_stack("met4_met5"))
    assert parts["Cu"] == pytest.approx(11.3095e-15, rel=1e-4)
    # on met4 under a met5 spiral: 8.42 aF/um2 and 36.68 aF/um
    assert coil.elements(2.442e9, SKY130)["Cu"] == pytest.approx(8.7693e-15, rel=1e-4)


def test_underpass_counts_a_quarter_across_the_tank():
    parts = {"Cs": 40e-15, "Cp": 50e-15, "Cu": 12e-15}
    assert spiral.differential_capacitance(parts) == pytest.approx(68e-15)


def test_stack_minimums_are_the_larger_metal_rules():
    stack = SKY130.with_stack("met4_met5").stack
    assert stack.width_min_um == 1.6 and stack.spacing_min_um == 1.6
    assert stack.height_um == 4.0211 and stack.thickness_um == pytest.approx(2.105)
