# ----------------------------------------------------------------------
# sizer.py    tank coil sizing by geometric programming
# ----------------------------------------------------------------------

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ossra import spiral
from ossra.gp import GPError, Infeasible, solve, variable
from ossra.technology import SKY130, STACKS

DEFAULT_INPUT = Path(__file__).with_name("tank.toml")
COMMAND       = "python3 -m ossra.sizer --write circuit/coil.sp"
OUTER_STEPS   = 40


class TankInputError(ValueError):
    """A tank input file that is missing, unreadable or incomplete."""


# ---------------------------------------------------------------- input

SCHEMA = {
    "band": ("f_min_ghz", "f_max_ghz", "f_carrier_ghz", "srf_ratio"),
    "load": ("c_fixed_side_pf", "alpha"),
    "coil": ("d_out_max_um", "turns_grid", "length_grid_um"),
}
NAMES = {"coil": ("stacks",)}


@dataclass(frozen=True)
class Tank:
    f_min_ghz: float
    f_max_ghz: float
    f_carrier_ghz: float
    srf_ratio: float
    c_fixed_side_pf: float
    alpha: float
    d_out_max_um: float
    turns_grid: float
    length_grid_um: float
    stacks: tuple

    @property
    def c_fixed_diff_pf(self):
        return self.c_fixed_side_pf / 2


def read_tank(path=DEFAULT_INPUT):
    path = Path(path)
    if not path.is_file():
        raise TankInputError(f"tank input {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TankInputError(f"tank input {path} cannot be read: {error}") from None

    unknown = sorted(set(data) - set(SCHEMA))
    if unknown:
        raise TankInputError(f"tank input {path}: unknown table(s) {', '.join(unknown)}")
    values = {}
    for table, keys in SCHEMA.items():
        section = data.get(table)
        if not isinstance(section, dict):
            raise TankInputError(f"tank input {path}: table [{table}] is missing")
        extra = sorted(set(section) - set(keys) - set(NAMES.get(table, ())))
        if extra:
            raise TankInputError(f"tank input {path}: unknown key(s) in [{table}]: {', '.join(extra)}")
        for key in keys:
            if key not in section:
                raise TankInputError(f"tank input {path}: [{table}] {key} is missing")
            value = section[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TankInputError(f"tank input {path}: [{table}] {key} = {value!r} is not a number")
            if value <= 0:
                raise TankInputError(f"tank input {path}: [{table}] {key} = {value} must be positive")
            values[key] = float(value)

    if not values["f_min_ghz"] < values["f_carrier_ghz"] < values["f_max_ghz"]:
        raise TankInputError(f"tank input {path}: f_min_ghz < f_carrier_ghz < f_max_ghz must hold")
    if values["srf_ratio"] < 1 or values["alpha"] <= 1:
        raise TankInputError(f"tank input {path}: srf_ratio must be at least 1 and alpha above 1")
    return Tank(**values, stacks=_read_stacks(path, data["coil"]))


def _read_stacks(path, section):
    if "stacks" not in section:
        raise TankInputError(f"tank input {path}: [coil] stacks is missing")
    stacks = section["stacks"]
    if not isinstance(stacks, list) or not stacks or not all(isinstance(name, str) for name in stacks):
        raise TankInputError(f"tank input {path}: [coil] stacks = {stacks!r} is not a list of stack names")
    unknown = [name for name in stacks if name not in STACKS]
    if unknown:
        raise TankInputError(f"tank input {path}: [coil] stacks: unknown stack(s) {', '.join(map(repr, unknown))}; "
                             f"known are {', '.join(STACKS)}")
    if len(set(stacks)) != len(stacks):
        raise TankInputError(f"tank input {path}: [coil] stacks names a stack twice")
    return tuple(stacks)


# ---------------------------------------------------------------- program
# The coil works differentially between tp and tn. All capacitances of the program are
# differential (across tp-tn): a side's capacitance to ground counts half. The half-circuit is
# Ls/2 and Rs/2 to the virtual ground at the coil's middle, loaded by twice the differential C.

def _program(tank, technology, fixed_turns=None):
    n, w, s = variable("n"), variable("w"), variable("s")
    d_out, d_avg = variable("d_out"), variable("d_avg")
    c_min, c_max = variable("c_min_pf"), variable("c_max_pf")

    carrier = tank.f_carrier_ghz * 1e9
    omega = 2 * math.pi * carrier
    omega_max = 2 * math.pi * tank.f_max_ghz * 1e9
    omega_sr = 2 * math.pi * tank.srf_ratio * carrier
    ratio = (tank.f_max_ghz / tank.f_min_ghz) ** 2

    parts = spiral.elements(n, w, s, d_out, d_avg, carrier, technology)
    ls, rs = parts["Ls"], parts["Rs"]
    c_coil = spiral.differential_capacitance(parts)
    c_load = tank.c_fixed_diff_pf * 1e-12
    l_tank = ls + rs ** 2 / (omega ** 2 * ls)

    objective = rs / (omega * ls) ** 2 + 1 / spiral.differential_shunt_resistance(parts)
    constraints = [
        (l_tank * (c_load + c_coil + 1e-12 * c_min) * omega_max ** 2 <= 1).named("eq17_f_max"),
        ((ratio - 1) * (c_coil + c_load) / (1e-12 * c_max) + ratio * c_min / c_max <= 1).named("eq19_span"),
        (c_max <= tank.alpha * c_min).named("alpha"),
        (omega_sr ** 2 * ls * c_coil + rs ** 2 * c_coil / ls <= 1).named("eq13_srf"),
        (w >= technology.stack.width_min_um).named("w_min"),
        (s >= technology.stack.spacing_min_um).named("s_min"),
        (d_out <= tank.d_out_max_um).named("d_out_max"),
        (d_avg + n * s + n * w <= d_out).named("eq14_geometry"),
        (d_out <= 2 * d_avg).named("d_in_open"),
        (n >= 1).named("n_min"),
    ]
    if fixed_turns is not None:
        constraints.append(n.equals(fixed_turns).named("n_fixed"))
    return objective, constraints


def _grid_neighbours(value, grid, low=None, high=None):
    below = math.floor(value / grid + 1e-9) * grid
    candidates = {below, below + grid}
    if low is not None:
        candidates = {max(c, math.ceil(low / grid - 1e-9) * grid) for c in candidates}
    if high is not None:
        candidates = {min(c, math.floor(high / grid + 1e-9) * grid) for c in candidates}
    return sorted(candidates)


def _meets(design):
    tank, figures = design.tank, design.figures()
    return (figures["srf_GHz"] >= tank.srf_ratio * tank.f_carrier_ghz
            and figures["C_tune_min_diff_fF"] > 0
            and figures["C_tune_max_diff_fF"] <= tank.alpha * figures["C_tune_min_diff_fF"])


def size(tank, technology=SKY130):
    """Best spiral over the stacks that the tank input offers.

    The stack is a discrete choice, so each is sized on its own and the rounded design with the
    highest R_tank is kept; on equal R_tank the first offered stays.
    """
    offers, designs, reasons = [], {}, []
    for name in tank.stacks:
        try:
            designs[name] = size_stack(tank, technology.with_stack(name))
        except Infeasible as error:
            offers.append(Offer(name, None, None))
            reasons.append(f"{name}: {error}")
            continue
        offers.append(Offer(name, designs[name].figures()["Rtank_ohm"], 1 / designs[name].continuous_objective))
    feasible = [offer for offer in offers if offer.rtank_ohm is not None]
    if not feasible:
        raise Infeasible("no offered stack is feasible; " + "; ".join(reasons))
    best = designs[max(feasible, key=lambda offer: offer.rtank_ohm).stack]
    best.offers = tuple(offers)
    return best


def size_stack(tank, technology):
    """Best spiral on the drawing grid for one stack, and the figures of that rounded design.

    Turns are the coarsest step, so each of the two neighbouring quarter turns is fixed and the
    program solved again; width and spacing then take each neighbouring grid value. Rounding can
    break the self-resonance bound, which binds at the optimum, so the outer size steps down from
    its upper grid neighbour until the self-resonance and tuning constraints hold (a smaller coil
    has less L and C). Of those grid points, the one with the highest R_tank is kept.
    """
    objective, constraints = _program(tank, technology)
    continuous = solve(objective, constraints)

    grid = tank.length_grid_um
    candidates = []
    for turns in _grid_neighbours(continuous.values["n"], tank.turns_grid, low=1.0):
        objective, constraints = _program(tank, technology, fixed_turns=turns)
        try:
            fixed = solve(objective, constraints).values
        except Infeasible:
            continue
        for width in _grid_neighbours(fixed["w"], grid, low=technology.stack.width_min_um):
            for spacing in _grid_neighbours(fixed["s"], grid, low=technology.stack.spacing_min_um):
                top = _grid_neighbours(fixed["d_out"], grid, high=tank.d_out_max_um)[-1]
                for step in range(OUTER_STEPS):
                    try:
                        coil = spiral.Spiral(n=turns, w=width, s=spacing, d_out=top - step * grid)
                    except ValueError:
                        break
                    design = Design(tank, technology, coil, continuous.values, continuous.objective)
                    if _meets(design):
                        candidates.append((design.figures()["Rtank_ohm"], design))
                        break
    if not candidates:
        raise Infeasible("infeasible on the drawing grid: no rounded spiral next to the optimum "
                         "meets the self-resonance and tuning constraints")
    return max(candidates, key=lambda pair: pair[0])[1]


# ---------------------------------------------------------------- figures

@dataclass(frozen=True)
class Offer:
    """One offered stack's sizing: R_tank of its rounded and continuous optimum, None if infeasible."""
    stack: str
    rtank_ohm: float | None
    continuous_rtank_ohm: float | None


@dataclass
class Design:
    tank: Tank
    technology: object
    coil: spiral.Spiral
    continuous: dict
    continuous_objective: float
    offers: tuple = ()

    @property
    def stack(self):
        return self.technology.stack

    @property
    def carrier_hz(self):
        return self.tank.f_carrier_ghz * 1e9

    def kit_resistance(self):
        """Rs of the written netlist at the typical corner: the kit resistors of every metal in parallel."""
        skin = spiral.skin_factor(self.carrier_hz, self.technology)
        resistances = [metal.kit_sheet_ohm * skin * self.coil.length / (self.coil.w - 2 * metal.kit_narrowing_um)
                       for metal in self.stack.metals]
        return 1 / sum(1 / resistance for resistance in resistances)

    def figures(self, kit=False):
        """Figures of the rounded coil at the carrier; kit selects the netlist's kit resistors."""
        parts = self.coil.elements(self.carrier_hz, self.technology)
        if kit:
            parts["Rs"] = self.kit_resistance()
        omega = 2 * math.pi * self.carrier_hz
        ls, rs = parts["Ls"], parts["Rs"]
        c_coil = spiral.differential_capacitance(parts)
        rp_bar = spiral.differential_shunt_resistance(parts)
        l_tank = ls * (1 + (rs / (omega * ls)) ** 2)
        rs_parallel = (1 + (omega * ls / rs) ** 2) * rs
        c_fixed = self.tank.c_fixed_diff_pf * 1e-12 + c_coil
        c_total_min = 1 / ((2 * math.pi * self.tank.f_max_ghz * 1e9) ** 2 * l_tank)
        c_total_max = 1 / ((2 * math.pi * self.tank.f_min_ghz * 1e9) ** 2 * l_tank)
        return {
            "L_nH":             ls * 1e9,
            "Rs_ohm":           rs,
            "Q":                spiral.quality_factor(parts, self.carrier_hz),
            "srf_GHz":          spiral.self_resonance_hz(parts) / 1e9,
            "Rtank_ohm":        1 / (1 / rs_parallel + 1 / rp_bar),
            "Rp_bar_ohm":       rp_bar,
            "C_coil_diff_fF":   c_coil * 1e15,
            "Cs_fF":            parts["Cs"] * 1e15,
            "Cp_port_fF":       parts["Cp"] * 1e15,
            "Cu_fF":            parts["Cu"] * 1e15,
            "Cox_port_fF":      parts["Cox"] * 1e15,
            "Csi_port_fF":      parts["Csi"] * 1e15,
            "Rsi_port_ohm":     parts["Rsi"],
            "C_tune_min_diff_fF": (c_total_min - c_fixed) * 1e15,
            "C_tune_max_diff_fF": (c_total_max - c_fixed) * 1e15,
            "C_fixed_diff_fF":  c_fixed * 1e15,
        }

    def model_figures(self):
        """Figures of the written netlist at the typical corner: the kit's sheets and narrowing."""
        return self.figures(kit=True)

    @property
    def resistor_length_um(self):
        return self.coil.length * spiral.skin_factor(self.carrier_hz, self.technology)


def report(design):
    coil = design.coil
    f = design.figures()
    m = design.model_figures()
    side = lambda diff: 2 * diff
    stack = design.stack
    kit = ", ".join(f"{metal.name} {metal.kit_sheet_ohm * 1e3:g} mohm/sq, w - {2 * metal.kit_narrowing_um:g} um"
                    for metal in stack.metals)
    lines = [
        f"stack          {stack.name} ({stack.layers}), underpass on {stack.underpass}; "
        + ", ".join(_offer_text(offer) for offer in design.offers),
        f"geometry       n {coil.n:g}, w {coil.w:g} um, s {coil.s:g} um, d_out {coil.d_out:g} um, "
        f"d_in {coil.d_in:.1f} um, length {coil.length:.1f} um",
        f"continuous     n {design.continuous['n']:.3f}, w {design.continuous['w']:.2f} um, "
        f"s {design.continuous['s']:.2f} um, d_out {design.continuous['d_out']:.2f} um, "
        f"R_tank {1 / design.continuous_objective:.1f} ohm",
        f"L              {f['L_nH']:.3f} nH differential",
        f"Rs             {f['Rs_ohm']:.3f} ohm ({stack.sheet_ohm * 1e3:.3g} mohm/sq), {m['Rs_ohm']:.3f} ohm "
        f"in the netlist at tt (kit {kit}), skin factor "
        f"{spiral.skin_factor(design.carrier_hz, design.technology):.3f}",
        f"Q              {f['Q']:.2f} at {design.tank.f_carrier_ghz:g} GHz (netlist at tt {m['Q']:.2f})",
        f"self-resonance {f['srf_GHz']:.2f} GHz",
        f"R_tank         {f['Rtank_ohm']:.1f} ohm differential (netlist at tt {m['Rtank_ohm']:.1f} ohm); "
        f"Rp_bar {f['Rp_bar_ohm']:.0f} ohm",
        f"coil C         {f['C_coil_diff_fF']:.2f} fF differential (Cs {f['Cs_fF']:.2f} fF, "
        f"Cp {f['Cp_port_fF']:.2f} fF a port, underpass {f['Cu_fF']:.2f} fF on tn)",
        f"fixed C        {f['C_fixed_diff_fF']:.1f} fF differential, load and coil",
        f"tunable C_min  {f['C_tune_min_diff_fF']:.1f} fF differential, {side(f['C_tune_min_diff_fF']):.1f} fF a side",
        f"tunable C_max  {f['C_tune_max_diff_fF']:.1f} fF differential, {side(f['C_tune_max_diff_fF']):.1f} fF a side "
        f"(ratio {f['C_tune_max_diff_fF'] / f['C_tune_min_diff_fF']:.3f}, alpha {design.tank.alpha:g})",
    ]
    return "\n".join(lines)


def _offer_text(offer):
    if offer.rtank_ohm is None:
        return f"{offer.stack} infeasible"
    return f"{offer.stack} R_tank {offer.rtank_ohm:.1f} ohm (continuous {offer.continuous_rtank_ohm:.1f} ohm)"


# ---------------------------------------------------------------- netlist

def _stack_lines(design):
    """Header lines that name the stack and the netlist's resistors."""
    stack = design.stack
    skin = spiral.skin_factor(design.carrier_hz, design.technology)
    if len(stack.metals) == 1:
        layers = stack.layers
        resistors = f"the kit's {stack.layers} resistor"
        coefficients = f"{stack.layers}'s temperature coefficient"
    else:
        layers = f"{stack.layers} joined by vias"
        resistors = f"the kit's {stack.layers} resistors in parallel"
        coefficients = "each metal's temperature coefficient"
    coil = design.coil
    lines = [
        f"* Square spiral on {layers}: n {coil.n:g}, w {coil.w:g} um, s {coil.s:g} um, d_out {coil.d_out:g} um, "
        f"d_in {coil.d_in:.1f} um.",
        f"* Rs is {resistors} over the spiral length {coil.length:.1f} um times the skin",
        f"* factor {skin:.3f} at the carrier, so the res corners and {coefficients} move it.",
    ]
    others = [offer for offer in design.offers if offer.stack != stack.name]
    if others:
        lines.append(f"* Stack {stack.name} has the highest R_tank of those offered, "
                     f"{design.figures()['Rtank_ohm']:.1f} ohm against "
                     + ", ".join(_other_text(offer) for offer in others) + " (sizer model).")
    return lines


def _other_text(offer):
    return f"{offer.stack} infeasible" if offer.rtank_ohm is None else f"{offer.rtank_ohm:.1f} ohm on {offer.stack}"


def netlist_text(design, command=COMMAND):
    coil = design.coil
    m = design.model_figures()
    parts = coil.elements(design.carrier_hz, design.technology)
    half_length = design.resistor_length_um / 2
    resistors = []
    for index, metal in enumerate(design.stack.metals):
        for number, (start, end) in enumerate((("a", "b"), ("b", "tn")), start=2 * index + 1):
            name = f"R{number}"
            resistors.append(f"{name:<7}{start:<5}{end:<5}{metal.kit_model} w={coil.w:g} l={half_length:.2f}")
    rule = "* " + "-" * 70
    return "\n".join([
        rule,
        "* coil.sp    differential coil pi-model, generated",
        rule,
        f"* Generated by `{command}` from ossra/tank.toml; do not edit.",
        f"* L {m['L_nH']:.3f} nH, Q {m['Q']:.2f} at {design.tank.f_carrier_ghz:g} GHz, self-resonance "
        f"{m['srf_GHz']:.2f} GHz (sizer model, tt).",
        *_stack_lines(design),
        "",
        ".subckt coil tp tn vss",
        f"L1     tp   a    {parts['Ls'] * 1e9:.4f}n",
        *resistors,
        f"Cs     tp   tn   {parts['Cs'] * 1e15:.3f}f",
        f"Coxp   tp   sp   {parts['Cox'] * 1e15:.3f}f",
        f"Csip   sp   vss  {parts['Csi'] * 1e15:.3f}f",
        f"Rsip   sp   vss  {parts['Rsi']:.1f}",
        f"Coxn   tn   sn   {parts['Cox'] * 1e15:.3f}f",
        f"Csin   sn   vss  {parts['Csi'] * 1e15:.3f}f",
        f"Rsin   sn   vss  {parts['Rsi']:.1f}",
        f"Cu     tn   vss  {parts['Cu'] * 1e15:.3f}f",
        ".ends coil",
        "",
    ])


# ---------------------------------------------------------------- sweep

def sweep(tank, ratios, technology=SKY130):
    """R_tank of the continuous optimum over f_max/f_min, centre frequency held; None where no optimum was found.

    The plot's points at the ends of the range may leave the solver without an optimum where the
    self-resonance bound binds, so those are left out of the curve and named, not taken as infeasible.
    """
    centre = math.sqrt(tank.f_min_ghz * tank.f_max_ghz)
    points = []
    for ratio in ratios:
        trial = Tank(**{**tank.__dict__, "f_min_ghz": centre / math.sqrt(ratio),
                        "f_max_ghz": centre * math.sqrt(ratio)})
        if not trial.f_min_ghz < trial.f_carrier_ghz < trial.f_max_ghz:
            continue
        objective, constraints = _program(trial, technology)
        try:
            points.append((ratio, 1 / solve(objective, constraints).objective))
        except GPError:
            points.append((ratio, None))
    return points


def plot(tank, path, technology=SKY130):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ratios = [1.04 + 0.01 * k for k in range(29)]
    points = sweep(tank, ratios, technology)
    feasible = [(r, value) for r, value in points if value is not None]
    if not feasible:
        raise Infeasible("no point of the tuning-range sweep is feasible")
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    axes.plot([r for r, _ in feasible], [v for _, v in feasible], "o-", markersize=3)
    axes.axvline(tank.f_max_ghz / tank.f_min_ghz, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("tuning range f_max / f_min")
    axes.set_ylabel("R_tank, differential (ohm)")
    axes.set_title("Optimal R_tank against tuning range", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)
    return points


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ossra.sizer", description="Size the tank coil.")
    parser.add_argument("--input", default=str(DEFAULT_INPUT), help="tank input (TOML)")
    parser.add_argument("--write", metavar="PATH", help="write the coil subcircuit")
    parser.add_argument("--plot", action="store_true", help="write doc/figures/rtank_tuning.png")
    args = parser.parse_args(argv)

    try:
        tank = read_tank(args.input)
        design = size(tank)
    except (TankInputError, Infeasible) as error:
        print(f"sizer: {error}", file=sys.stderr)
        return 1
    print(report(design))
    if args.write:
        Path(args.write).parent.mkdir(parents=True, exist_ok=True)
        Path(args.write).write_text(netlist_text(design))
        print(f"wrote {args.write}")
    if args.plot:
        target = Path("doc/figures/rtank_tuning.png")
        points = plot(tank, target, design.technology)
        missing = [f"{r:.2f}" for r, value in points if value is None]
        print(f"wrote {target}" + (f"; no optimum at f_max/f_min {', '.join(missing)}" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
