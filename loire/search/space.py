"""Search space of the LNA sizing."""

import dataclasses
import math
from pathlib import Path

import optuna

from .. import devices, equations, spec, spiral
from ..sizing import SizingError
from . import SearchError, stages

# Emitters of Q1 for one of Qref, so both run at the same current density
MIRROR_AREA = 8

# Local moves: one to three values a trial, log-normal steps of this sigma
STEP_SIGMA = 0.15


@dataclasses.dataclass(frozen=True)
class Variable:
    """A searched value: log-scaled between low and high, a whole number, or one of choices."""
    name: str
    low: float = 0.0
    high: float = 0.0
    whole: bool = False
    choices: tuple = ()

    def distribution(self):
        if self.choices:
            return optuna.distributions.CategoricalDistribution(self.choices)
        if self.whole:
            return optuna.distributions.IntDistribution(int(self.low), int(self.high))
        return optuna.distributions.FloatDistribution(self.low, self.high, log=True)

    def moved(self, value, generator):
        """A step from value: a neighbour for a choice or a whole number, a log-normal step otherwise."""
        if self.choices:
            index = self.choices.index(value) + generator.choice((-1, 1))
            return self.choices[min(len(self.choices) - 1, max(0, index))]
        if self.whole:
            return int(min(self.high, max(self.low, value + generator.choice((-1, 1)))))
        return float(min(self.high, max(self.low, value * math.exp(generator.normal(0.0, STEP_SIGMA)))))

    def drawn(self, generator):
        if self.choices:
            return self.choices[generator.integers(len(self.choices))]
        if self.whole:
            return int(generator.integers(int(self.low), int(self.high) + 1))
        return float(math.exp(generator.uniform(math.log(self.low), math.log(self.high))))


# Bounds: the kit's limits below (rppd and cap_cmim sizes and the spiral's inner diameter are
# checked by the netlister on the way), and what the cells and package can use above. Q1 starts at
# three eights because the layout of lna_bias with Qref of 2 units fails LVS.
VARIABLES = (
    Variable("q1.groups", 3, 6, whole=True),
    Variable("q1.nx", choices=(1, 2, 4, 8)),
    Variable("ptat.nx_b", 4, 10, whole=True),
    Variable("rptat.l_um", 4.0, 16.0),
    Variable("mirror.ratio", 6, 24, whole=True),
    Variable("rb1.l_um", 5.0, 40.0),
    Variable("cdec.w_um", 15.0, 50.0),
    Variable("powerdown.node_off_w_um", 0.5, 4.0),
    Variable("spiral.w_um", 3.0, 20.0),
    Variable("spiral.s_um", 2.0, 6.0),
    Variable("spiral.d_um", 40.0, 250.0),
    Variable("spiral.turns", 1, 3, whole=True),
    Variable("capacitors.cin_pf", 0.5, 8.0),
    Variable("capacitors.cbe_pf", 0.01, 2.0),
    Variable("capacitors.cfb_pf", 0.2, 8.0),
    Variable("capacitors.c1_pf", 0.1, 5.0),
    Variable("capacitors.c2_pf", 0.01, 5.0),
    Variable("capacitors.cstab_pf", 0.2, 8.0),
    Variable("resistors.rfb_ohm", 200.0, 10000.0),
    Variable("resistors.rstab_ohm", 100.0, 5000.0),
    Variable("resistors.rg_ohm", 2000.0, 20000.0),
    Variable("bypass.w_um", 10.0, 150.0),
    Variable("offchip.lb_nh", 0.5, 10.0),
    Variable("offchip.lc_nh", 1.0, 15.0),
)
BY_NAME = {variable.name: variable for variable in VARIABLES}
# Lengths that the layouts draw as given, snapped to the 5 nm drawing grid after the four digits
# of the sizing file: under 10 um four digits alone can fall between grid points (an Rptat of
# 8.744 um failed the kit's off-grid rule)
GRID_KEYS = {"spiral.w_um", "spiral.s_um", "spiral.d_um", "rptat.l_um", "rb1.l_um", "cdec.w_um",
             "powerdown.node_off_w_um"}


def _four_digits(value):
    return float(f"{value:.4g}")


def sizing_of(params, base):
    """The sizing of a trial: base with the searched values and those that follow them."""
    changes = {}
    for name, value in params.items():
        if name not in BY_NAME:
            raise SearchError(f"{name} is not a searched value")
        if name in ("q1.groups", "q1.nx"):
            continue
        section, key = name.split(".")
        variable = BY_NAME[name]
        if variable.whole:
            changes[section, key] = int(value)
        elif name in GRID_KEYS:
            changes[section, key] = devices.on_grid(_four_digits(value))
        else:
            changes[section, key] = _four_digits(value)

    # Q1 in eights of emitters, Qref one unit of Nx 1 an eight
    groups, nx = int(params["q1.groups"]), int(params["q1.nx"])
    changes.update({("q1", "units"): MIRROR_AREA * groups // nx, ("q1", "nx"): nx,
                    ("qref", "units"): groups, ("qref", "nx"): 1})

    # Rbal balances the base-current drop across Rb1, eight times its resistance in equal segments
    rb1 = changes.get(("rb1", "l_um"), base["rb1", "l_um"])
    segment = devices.rppd_length_um(MIRROR_AREA * devices.rppd_ohms(base["rb1", "w_um"], rb1)
                                       / base["rbal", "segments"], base["rbal", "w_um"])
    changes[("rbal", "l_um")] = segment

    # Square Cdec, and Mbyp in fingers of about 10 um
    changes[("cdec", "l_um")] = changes.get(("cdec", "w_um"), base["cdec", "w_um"])
    width = changes.get(("bypass", "w_um"), base["bypass", "w_um"])
    changes[("bypass", "fingers")] = max(1, round(width / 10))
    try:
        return base.changed(changes)
    except SizingError as error:
        raise SearchError(str(error)) from None


def inside(params):
    """Whether every searched value lies inside today's bounds."""
    for variable in VARIABLES:
        value = params.get(variable.name)
        if value is None:
            return False
        if not (value in variable.choices if variable.choices else variable.low <= value <= variable.high):
            return False
    return True


def params_of(sizing):
    """The searched values of a sizing, refused where it does not follow the search's rules."""
    emitters = sizing.q1.units * sizing.q1.nx
    if emitters % MIRROR_AREA or sizing.qref.units * sizing.qref.nx * MIRROR_AREA != emitters:
        raise SearchError(f"Q1 of {sizing.q1.units} x Nx {sizing.q1.nx} and Qref of {sizing.qref.units} x Nx "
                            f"{sizing.qref.nx} are not at one current density with {MIRROR_AREA} emitters of Q1 "
                            f"for one of Qref")
    params = {"q1.groups": emitters // MIRROR_AREA, "q1.nx": sizing.q1.nx}
    for variable in VARIABLES:
        if variable.name in params:
            continue
        section, key = variable.name.split(".")
        params[variable.name] = sizing[section, key]
    if not inside(params):
        outside = [name for name, value in params.items() if not inside({**params_of_bounds(), name: value})]
        raise SearchError(f"{', '.join(outside)} of the sizing lie outside the search's bounds")
    return params


def params_of_bounds():
    """A point inside every bound, the lower end of each."""
    return {variable.name: variable.choices[0] if variable.choices else variable.low for variable in VARIABLES}


# Starting points


def hand_start(base, match, folder, limits=spec.LIMITS):
    """The hand design of loire equations at typical as a sizing: its networks from the first choices in
    match, and the spiral's outer turns of the base stretched or shrunk to its Le. The bias, Rstab, Cstab
    and Mbyp are the base's."""
    corner = spec.corner("typical", limits)
    network = equations.hand_design(base, match, corner, folder, limits).network
    coil = base.spiral

    # Solve the inner diameter for Le by bisection on the modified Wheeler inductance
    def inductance(d_um):
        return spiral.inductance(spiral.Spiral(coil.w_um * 1e-6, coil.s_um * 1e-6, d_um * 1e-6, coil.turns))

    low, high = BY_NAME["spiral.d_um"].low, BY_NAME["spiral.d_um"].high
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if inductance(middle) < network.le else (low, middle)
    changes = {("spiral", "d_um"): devices.on_grid(high), ("capacitors", "cin_pf"): network.cin * 1e12,
               ("capacitors", "cbe_pf"): network.cbe * 1e12, ("capacitors", "cfb_pf"): network.cfb * 1e12,
               ("capacitors", "c1_pf"): network.c1 * 1e12, ("capacitors", "c2_pf"): network.c2 * 1e12,
               ("resistors", "rfb_ohm"): network.rfb, ("offchip", "lb_nh"): network.lb * 1e9,
               ("offchip", "lc_nh"): network.lc * 1e9}
    params = params_of(base)
    for (section, key), value in changes.items():
        variable = BY_NAME[f"{section}.{key}"]
        params[variable.name] = min(variable.high, max(variable.low, value))
    return params


def centred_starts(base, folder, jobs, limits=spec.LIMITS, measure=None):
    """Starting points with Rptat moved so that the supply current at every temperature and supply extreme
    fits the supply_current_temperature row: centred, with its two ends at equal scaled margins, and at
    the edge, the least move that brings both ends inside with stages.EDGE_SPARE to spare (left out
    when the base's current already fits or cannot be made to).

    measure(sizing, name) gives a sizing's currents by extreme; by default the dc runs in folder/name.
    A first guess with I ~ 1/R is measured too, and the exponent it shows places both starts. Returns
    the base's currents and the starts as (name, searched values, expected lowest and highest current)."""
    if measure is None:
        def measure(sizing, name):
            return stages.extreme_currents(sizing, Path(folder) / name, jobs, limits)
    before = measure(base, "base")
    scale = stages.centring_scale(before.values(), limits)
    guess = base.changed({("rptat", "l_um"): devices.on_grid(_four_digits(stages.scaled_rptat_um(base, scale)))})
    after = measure(guess, "guess")
    exponent = stages.current_exponent(before.values(), after.values(), stages.rptat_ohms(base),
                                       stages.rptat_ohms(guess))
    low, high = min(before.values()), max(before.values())
    scales = [("centred", scale), ("edge", stages.edge_scale(before.values(), limits))]
    starts = []
    variable = BY_NAME["rptat.l_um"]
    for name, factor in scales:
        if factor is None or factor == 1.0:
            continue
        params = params_of(base)
        length = devices.on_grid(_four_digits(stages.scaled_rptat_um(base, factor, exponent)))
        params[variable.name] = min(variable.high, max(variable.low, length))
        starts.append((name, params, (low * factor, high * factor)))
    return before, starts
