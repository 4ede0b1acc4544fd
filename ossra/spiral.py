# ----------------------------------------------------------------------
# spiral.py    square-spiral pi-model on a metal stack
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

from ossra.gp import Posynomial
from ossra.technology import EPSILON_0, MU_0, SKY130

# ---------------------------------------------------------------- inductance fit
# Monomial fit of "Optimization of Inductor Circuits via Geometric Programming", section 3.2, eq. 2
# (nH, um).
BETA           = 1.66e-3
EXPONENT_D_OUT = -1.33
EXPONENT_W     = -0.125
EXPONENT_D_AVG = 2.50
EXPONENT_N     = 1.83
EXPONENT_S     = -0.022

# Smallest and largest length taken as micrometres; 300e-6 for 300 um lands far below the first.
SMALLEST_UM = 0.01
LARGEST_UM  = 1e5


def check_micrometres(**lengths):
    """Refuse lengths that are plainly not in micrometres."""
    for name, value in lengths.items():
        if isinstance(value, Posynomial) or value is None:
            continue
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number of micrometres, not {value!r}")
        if value <= 0:
            raise ValueError(f"{name} = {value} um: a length must be positive")
        if value < SMALLEST_UM:
            raise ValueError(
                f"{name} = {value:g} um is below {SMALLEST_UM} um: lengths are in micrometres "
                f"(um), and this looks like metres; pass {value * 1e6:g} for {value:g} m")
        if value > LARGEST_UM:
            raise ValueError(
                f"{name} = {value:g} um is above {LARGEST_UM:g} um: lengths are in micrometres "
                f"(um), and this looks like nanometres or another unit")


def check_turns(n):
    if isinstance(n, Posynomial):
        return
    if not isinstance(n, (int, float)) or isinstance(n, bool) or not math.isfinite(n) or n < 1:
        raise ValueError(f"n = {n!r}: the number of turns must be a number of at least 1")


def average_diameter_um(n, w, s, d_out):
    """d_avg from the drawn geometry, d_out - n w - (n - 1) s."""
    check_turns(n)
    check_micrometres(w=w, s=s, d_out=d_out)
    d_avg = d_out - n * w - (n - 1) * s
    if d_avg <= 0.5 * d_out:
        raise ValueError(f"n = {n}, w = {w} um, s = {s} um do not fit in d_out = {d_out} um")
    return d_avg


def inductance_nh(n, w, s, d_out, d_avg=None):
    """Series inductance in nH of a square spiral, eq. 2; lengths in um."""
    check_turns(n)
    check_micrometres(w=w, s=s, d_out=d_out, d_avg=d_avg)
    if d_avg is None:
        d_avg = average_diameter_um(n, w, s, d_out)
    return (BETA * d_out ** EXPONENT_D_OUT * w ** EXPONENT_W * d_avg ** EXPONENT_D_AVG
            * n ** EXPONENT_N * s ** EXPONENT_S)


def length_um(n, d_avg):
    return 4 * n * d_avg


def skin_depth_m(frequency_hz, technology=SKY130):
    return math.sqrt(2.0 / (2 * math.pi * frequency_hz * MU_0 * technology.stack.conductivity))


def skin_factor(frequency_hz, technology=SKY130):
    """AC over DC resistance of eq. 3: t / (delta (1 - exp(-t / delta)))."""
    thickness = technology.stack.thickness_um * 1e-6
    delta = skin_depth_m(frequency_hz, technology)
    return thickness / (delta * (1.0 - math.exp(-thickness / delta)))


def substrate_constants(frequency_hz, technology=SKY130):
    """k6 and k7 of eqs. 8 and 9, so that Rp = k6 / (l w) and Cp = k7 l w (ohm um2, F/um2).

    omega Rsi (Csi + Cox) does not depend on l w, so the k8 (l w)^2 term of eq. 9 is zero. Eq. 9 is
    used with Rsi squared in its numerator, the dimensionally sound form.
    """
    omega = 2 * math.pi * frequency_hz
    area = 1.0
    cox = oxide_capacitance_per_um2(technology) * area / 2
    csi = technology.substrate_c_f_per_um2 * area / 2
    rsi = 2 / (technology.substrate_g_s_per_um2 * area)
    tau = omega * rsi * (csi + cox)
    rp = (1 + tau ** 2) / (omega ** 2 * rsi * cox ** 2)
    cp = (cox + omega ** 2 * rsi ** 2 * (csi + cox) * csi * cox) / (1 + tau ** 2)
    return rp * area, cp / area


def oxide_capacitance_per_um2(technology=SKY130):
    return EPSILON_0 * technology.stack.oxide_k / (technology.stack.height_um * 1e-6) * 1e-12


def underpass_capacitance_per_um2(technology=SKY130):
    return EPSILON_0 * technology.stack.underpass_oxide_k / (technology.stack.underpass_gap_um * 1e-6) * 1e-12


def underpass_substrate_capacitance(n, w, s, technology=SKY130):
    """Underpass to the substrate, in F: a strip w wide from the inner end out past the outer turn.

    Its length n (w + s) runs one spacing beyond the turns that it crosses. It loads the inner port
    alone, so it is the model's only asymmetry.
    """
    stack = technology.stack
    length = n * (w + s)
    return 1e-18 * (stack.underpass_area_af * length * w + stack.underpass_edge_af * 2 * (length + w))


# ---------------------------------------------------------------- pi-model elements
# Each works on numbers or on GP posynomials alike, so that the sizer and the netlist writer share
# one set of formulas. SI units out (H, ohm, F), um in.

def elements(n, w, s, d_out, d_avg, frequency_hz, technology=SKY130):
    check_turns(n)
    check_micrometres(w=w, s=s, d_out=d_out, d_avg=d_avg)
    length = length_um(n, d_avg)
    sheet_ac = technology.stack.sheet_ohm * skin_factor(frequency_hz, technology)
    k6, k7 = substrate_constants(frequency_hz, technology)
    return {
        "Ls":  1e-9 * BETA * d_out ** EXPONENT_D_OUT * w ** EXPONENT_W * d_avg ** EXPONENT_D_AVG
               * n ** EXPONENT_N * s ** EXPONENT_S,
        "Rs":  sheet_ac * length / w,
        "Cox": oxide_capacitance_per_um2(technology) * length * w / 2,
        "Cs":  underpass_capacitance_per_um2(technology) * n * w ** 2,
        "Cu":  underpass_substrate_capacitance(n, w, s, technology),
        "Csi": technology.substrate_c_f_per_um2 * length * w / 2,
        "Rsi": 2 / (technology.substrate_g_s_per_um2 * length * w),
        "Rp":  k6 / (length * w),
        "Cp":  k7 * length * w,
    }


def differential_capacitance(parts):
    """Capacitance across tp-tn with both ends driven in antiphase.

    The two Cp to ground sit in series (Cp/2) and Cs bridges the ports whole. The paper's two-port
    convention halves Cs as well (Ctot/2); Cs is the smaller part, and the exact form is used here.
    Cu loads one port only, which sees half the differential swing, so it counts a quarter.
    """
    return parts["Cs"] + parts["Cp"] / 2 + parts["Cu"] / 4


def differential_shunt_resistance(parts):
    """Rp_bar = 2 Rp, the two shunt losses in series across tp-tn."""
    return 2 * parts["Rp"]


def quality_factor(parts, frequency_hz):
    """Eq. 11 with the differential Rp_bar and C_bar."""
    omega = 2 * math.pi * frequency_hz
    ls, rs = parts["Ls"], parts["Rs"]
    rp = differential_shunt_resistance(parts)
    c = differential_capacitance(parts)
    ratio = omega * ls / rs
    return ratio * rp * (1 - rs ** 2 * c / ls - omega ** 2 * ls * c) / (rp + (ratio ** 2 + 1) * rs)


def self_resonance_hz(parts):
    """Frequency where eq. 13 holds with equality, for the differential C_bar."""
    ls, rs = parts["Ls"], parts["Rs"]
    c = differential_capacitance(parts)
    radicand = (1 - rs ** 2 * c / ls) / (ls * c)
    return math.sqrt(radicand) / (2 * math.pi) if radicand > 0 else 0.0


@dataclass(frozen=True)
class Spiral:
    """A drawn square spiral; lengths in um."""
    n: float
    w: float
    s: float
    d_out: float

    def __post_init__(self):
        check_turns(self.n)
        check_micrometres(w=self.w, s=self.s, d_out=self.d_out)
        average_diameter_um(self.n, self.w, self.s, self.d_out)

    @property
    def d_avg(self):
        return self.d_out - self.n * self.w - (self.n - 1) * self.s

    @property
    def d_in(self):
        return 2 * self.d_avg - self.d_out

    @property
    def length(self):
        return length_um(self.n, self.d_avg)

    def elements(self, frequency_hz, technology=SKY130):
        return elements(self.n, self.w, self.s, self.d_out, self.d_avg, frequency_hz, technology)
