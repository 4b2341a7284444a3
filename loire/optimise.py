"""Area search of the LNA sizing."""

import dataclasses
import math
import multiprocessing
import shutil
import tempfile
import warnings
from pathlib import Path

import numpy
import optuna

from . import ROOT, benches, compression, corners, couplings, equations, measure, schematic, simulate, spec, spiral, tomlfile
from .sizing import HAND, SIZING, SizingError, dump, load, load_hand

OUT = ROOT / "build/size"
STUDY = "lna"
SEED = 1

# Screening margin of the hand IIP3 before any two-tone run, and what a measured error gets on top
FIRST_MARGIN_DB = 1.0
MARGIN_GUARD_DB = 0.3

# A design is chosen from the front within this much scaled shortfall of its best
SHORTFALL_TOLERANCE = 0.1

# Candidates verified by the large-signal benches after each round
VERIFIED = 3

# Emitters of Q1 for one of Qref, so both run at the same current density
MIRROR_AREA = 8

# Emitters of the drawn Q1 array whose couplings (couplings.ASSUMED_FF) the small-signal stage scales
EMITTERS_DRAWN = 24

# Area given to a sizing that the netlister refuses, so it lies beyond every drawn one
REFUSED_AREA = 1e9

# Local moves: one to three values a trial, log-normal steps of this sigma
STEP_SIGMA = 0.15


class OptimiseError(RuntimeError):
    pass


# Variables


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
GRID_KEYS = {"spiral.w_um", "spiral.s_um", "spiral.d_um"}


def _four_digits(value):
    return float(f"{value:.4g}")


def sizing_of(params, base):
    """The sizing of a trial: base with the searched values and those that follow them."""
    changes = {}
    for name, value in params.items():
        if name not in BY_NAME:
            raise OptimiseError(f"{name} is not a searched value")
        if name in ("q1.groups", "q1.nx"):
            continue
        section, key = name.split(".")
        variable = BY_NAME[name]
        if variable.whole:
            changes[section, key] = int(value)
        elif name in GRID_KEYS:
            changes[section, key] = equations.on_grid(_four_digits(value))
        else:
            changes[section, key] = _four_digits(value)

    # Q1 in eights of emitters, Qref one unit of Nx 1 an eight
    groups, nx = int(params["q1.groups"]), int(params["q1.nx"])
    changes.update({("q1", "units"): MIRROR_AREA * groups // nx, ("q1", "nx"): nx,
                    ("qref", "units"): groups, ("qref", "nx"): 1})

    # Rbal balances the base-current drop across Rb1, eight times its resistance in equal segments
    rb1 = changes.get(("rb1", "l_um"), base["rb1", "l_um"])
    segment = equations.rppd_length_um(MIRROR_AREA * equations.rppd_ohms(base["rb1", "w_um"], rb1)
                                       / base["rbal", "segments"], base["rbal", "w_um"])
    changes[("rbal", "l_um")] = segment

    # Square Cdec, and Mbyp in fingers of about 10 um
    changes[("cdec", "l_um")] = changes.get(("cdec", "w_um"), base["cdec", "w_um"])
    width = changes.get(("bypass", "w_um"), base["bypass", "w_um"])
    changes[("bypass", "fingers")] = max(1, round(width / 10))
    try:
        return base.changed(changes)
    except SizingError as error:
        raise OptimiseError(str(error)) from None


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
        raise OptimiseError(f"Q1 of {sizing.q1.units} x Nx {sizing.q1.nx} and Qref of {sizing.qref.units} x Nx "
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
        raise OptimiseError(f"{', '.join(outside)} of the sizing lie outside the search's bounds")
    return params


def params_of_bounds():
    """A point inside every bound, the lower end of each."""
    return {variable.name: variable.choices[0] if variable.choices else variable.low for variable in VARIABLES}


# Rows


@dataclasses.dataclass(frozen=True)
class Row(corners.Target):
    """A row of the limits file as the search judges it, and the stage that measures its figure."""
    name: str = ""
    stage: int = 0

    def shortfall(self, value):
        return max(0.0, -self.margin(value))


def _row(name, key, figure, stage, unit, limits):
    entry = spec.row(name, limits)
    bound = spec.bound(name, key, unit, limits)

    # dB rows by 1 dB, the others as a fraction of the limit
    scale = 1.0 if unit in ("dB", "dBm") else abs(bound)

    # Keep the least and the greatest figure of a two-sided row apart
    if "min" in entry and "max" in entry:
        name, figure = f"{name}_{key}", f"{figure}_{'low' if key == 'min' else 'high'}"
    return Row(figure, bound, key == "min", scale, name, stage)


def rows(limits=spec.LIMITS):
    """Binding and stretch rows, each with the figure the trial records and the stage that measures it.

    The search's figures are the worst over the corners (or samples, or extremes) the row names."""
    binding = (
        _row("supply_current", "min", "supply_current_ma", 1, "mA", limits),
        _row("supply_current", "max", "supply_current_ma", 1, "mA", limits),
        _row("mc_supply_current", "min", "mc_supply_current_ma", 1, "mA", limits),
        _row("mc_supply_current", "max", "mc_supply_current_ma", 1, "mA", limits),
        _row("s21", "min", "s21_min_db", 2, "dB", limits),
        _row("nf", "max", "nf_max_db", 2, "dB", limits),
        _row("s11", "max", "s11_max_db", 2, "dB", limits),
        _row("stability", "min", "mu_min", 2, None, limits),
        _row("iip3", "min", "iip3_min_dbm", 3, "dBm", limits),
        _row("mc_s21", "min", "mc_s21_min_db", 4, "dB", limits),
    )
    stretch = (
        _row("bypass_current", "max", "bypass_current_ua", 1, "uA", limits),
        _row("supply_current_temperature", "min", "hot_cold_current_ma", 1, "mA", limits),
        _row("supply_current_temperature", "max", "hot_cold_current_ma", 1, "mA", limits),
        _row("s22", "max", "s22_max_db", 2, "dB", limits),
        _row("bypass_loss", "min", "bypass_s21_min_db", 2, "dB", limits),
        _row("icp1db", "min", "icp1db_dbm", 3, "dBm", limits),
        _row("vce_peak", "max", "vce_peak_v", 3, "V", limits),
        _row("bypass_iip3", "min", "bypass_iip3_min_dbm", 4, "dBm", limits),
        _row("s21_temperature", "min", "hot_cold_s21_min_db", 4, "dB", limits),
        _row("nf_temperature", "max", "hot_cold_nf_max_db", 4, "dB", limits),
    )
    return binding, stretch


def largest_shortfall(figures, stretch):
    """The largest scaled shortfall over the stretch rows that figures hold, and its row."""
    found = [(row.shortfall(figures[row.figure]), row.name) for row in stretch if row.figure in figures]
    if not found:
        return 0.0, ""
    return max(found, key=lambda pair: pair[0])


# Compression estimates: the class-A bound, moved by the mean error that verified runs showed at each corner
ESTIMATES = {"icp1db_dbm": ("estimated_icp1db_dbm", True), "vce_peak_v": ("estimated_vce_peak_v", False)}


def corrected(by_corner, corrections):
    """Worst ICP1dB and peak Vce over the corners from the estimates and each corner's mean correction."""
    found = {}
    for figure, (estimate, least) in ESTIMATES.items():
        values = []
        for name, values_at in by_corner.items():
            if values_at.get(estimate) is None:
                continue
            seen = corrections.get(figure, {}).get(name, [])
            values.append(values_at[estimate] + (sum(seen) / len(seen) if seen else 0.0))
        if values and len(values) == len(by_corner):
            found[figure] = _worst(values, least)
    return found


# Choice


def pareto_front(points):
    """Indices of the points (area, shortfall) that no other point beats in both."""
    front = []
    for index, (area, shortfall) in enumerate(points):
        beaten = any((other_area <= area and other_short <= shortfall) and (other_area, other_short) != (area, shortfall)
                     for other_area, other_short in points)
        if not beaten:
            front.append(index)
    return front


def ranked(points, tolerance=SHORTFALL_TOLERANCE):
    """Indices of the front within tolerance of its best shortfall, smallest area first, then the rest of the
    front by shortfall. The first is the chosen design."""
    if not points:
        return []
    front = pareto_front(points)
    best = min(points[index][1] for index in front)
    near = sorted((index for index in front if points[index][1] <= best + tolerance), key=lambda index: points[index])
    rest = sorted((index for index in front if index not in near), key=lambda index: (points[index][1], points[index][0]))
    return near + rest


def screened_iip3(hand, margins):
    """The hand IIP3 of each corner less that corner's screening margin."""
    return {name: value - margins.get(name, FIRST_MARGIN_DB) for name, value in hand.items()}


def iip3_deficit(hand, margins, limits=spec.LIMITS):
    """How far the screened hand IIP3 of the worst corner lies under the iip3 row, at or below zero when every
    corner holds it; None unless hand holds every corner."""
    names = {corner.name for corner in spec.corners(limits)}
    if set(hand) != names:
        return None
    bound = spec.bound("iip3", "min", "dBm", limits)
    return max(bound - value for value in screened_iip3(hand, margins).values())


def updated_margins(margins, errors, guard=MARGIN_GUARD_DB):
    """Each corner's screening margin: the largest hand-minus-measured IIP3 error seen there, plus guard.

    errors maps a corner to the list of errors seen; a corner with none keeps its margin."""
    new = dict(margins)
    for corner, seen in errors.items():
        if seen:
            new[corner] = max(seen) + guard
    return new


# Errors seen by earlier studies


SCREENING = ROOT / "designs/lna/screening.toml"
SCREENING_TABLES = {"iip3_error_db": None, "icp1db_correction_db": "icp1db_dbm", "vce_peak_correction_v": "vce_peak_v"}


def read_screening(path, limits=spec.LIMITS):
    """Hand IIP3 errors and compression corrections that verified runs of earlier studies saw, by corner."""
    table = tomlfile.read(path, OptimiseError, "screening file")
    names = {corner.name for corner in spec.corners(limits)}
    found = {}
    for section in SCREENING_TABLES:
        values = table.get(section)
        if not isinstance(values, dict):
            raise OptimiseError(f"{path}: [{section}] is missing")
        for corner, seen in values.items():
            if corner not in names:
                raise OptimiseError(f"{path}: {section}.{corner} is not a corner of {limits}")
            if not isinstance(seen, list):
                raise OptimiseError(f"{path}: {section}.{corner} is not a list of numbers")
            for value in seen:
                tomlfile.number(path, f"{section}.{corner}", value, OptimiseError)
        found[section] = {corner: [float(value) for value in seen] for corner, seen in values.items()}
    for section in table.keys() - SCREENING_TABLES.keys():
        raise OptimiseError(f"{path}: [{section}] is not a screening section")
    return found


def seen_errors(study):
    """Hand-minus-measured IIP3 errors by corner: those the study inherited and those its verified runs saw."""
    seen = {corner: list(values) for corner, values in study.user_attrs.get("inherited", {}).get("iip3_error_db", {}).items()}
    for entry in study.user_attrs.get("verified", {}).values():
        for name, error in entry["hand_errors"].items():
            seen.setdefault(name, []).append(error)
    return seen


def write_screening(study, path, command):
    corrections = study.user_attrs.get("corrections", {})
    tables = {"iip3_error_db": seen_errors(study),
              "icp1db_correction_db": corrections.get("icp1db_dbm", {}),
              "vce_peak_correction_v": corrections.get("vce_peak_v", {})}
    lines = ["# Screening of the hand figures", "#", f"# Generated by {command}", f"# (study {study.study_name}).",
             "# Hand-minus-measured IIP3 and measured-minus-estimated compression figures that the verified runs",
             "# saw at each corner, inherited by a study that starts from the sizing written with this file."]
    for section, values in tables.items():
        lines += ["", f"[{section}]"] + [f"{corner} = [{', '.join(f'{value:.4f}' for value in seen)}]"
                                         for corner, seen in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# Trial stages


@dataclasses.dataclass
class Record:
    """What a trial found: figures by name, stages passed, simulations by stage, hand IIP3 by corner."""
    figures: dict = dataclasses.field(default_factory=dict)
    passed: int = 0
    failed_row: str = ""
    simulations: dict = dataclasses.field(default_factory=lambda: {1: 0, 2: 0, 3: 0})
    hand_iip3: dict = dataclasses.field(default_factory=dict)
    q1_current: dict = dataclasses.field(default_factory=dict)
    gain_db: dict = dataclasses.field(default_factory=dict)
    corners: dict = dataclasses.field(default_factory=dict)
    note: str = ""


def extremes(corner, limits=spec.LIMITS):
    """The corner at each temperature and supply of the temperature rows."""
    at = spec.row("supply_current_temperature", limits).get("at", {})
    if not at.get("temp") or not at.get("vdd"):
        raise OptimiseError(f"{limits}: supply_current_temperature names no temperatures and supplies")
    return [dataclasses.replace(corner, name=f"{corner.name}_{temp:g}C_{vdd:g}V", temp=float(temp), vdd=float(vdd))
            for temp in at["temp"] for vdd in at["vdd"]]


def samples(limits=spec.LIMITS):
    return int(spec.row("mc_supply_current", limits)["samples"])


Q1_CURRENT = 'let q1_collector_ma = op1.lc#branch * 1e3\necho "q1_collector_ma = $&q1_collector_ma"'


class Runner:
    """ngspice runs of one trial's built benches, one at a time in the trial's folder, counted by stage."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.count = {1: 0, 2: 0, 3: 0, 4: 0}

    def __call__(self, stage, bench, corner, seed=None, extra=""):
        self.count[stage] += 1
        tag = f"{bench}_{corner.name}" + (f"_sample_{seed}" if seed is not None else "")
        where = self.folder / "run" / tag
        try:
            return simulate.block(self.folder / "benches" / f"{bench}.sp", corner, where,
                                  netlist_folder=self.folder / "netlist", seed=seed, extra=extra)
        finally:
            shutil.rmtree(where, ignore_errors=True)


def build(sizing, folder, coupling_lines):
    """Netlists and benches of a sizing in folder, with the bypass sp deck and Q1's couplings beside the block."""
    folder = corners.build_fresh(sizing, folder, "Sizing of an optimiser trial")
    (folder / "benches/bypass_sp.sp").write_text(benches.render_bench("sp", sizing, byp="{vdd}"))
    for bench in ("sp", "noise", "bypass_sp"):
        bench_path = folder / "benches" / f"{bench}.sp"
        text = bench_path.read_text()
        if "\nxlna " not in text:
            raise OptimiseError(f"{bench_path} has no block instance to add the couplings beside")
        bench_path.write_text(text.replace("\nxlna ", f"\n* couplings of Q1's array\n{coupling_lines}\nxlna ", 1))
    return folder


def coupling_lines(sizing):
    """Q1's B-E, C-E and B-C couplings, scaled from the drawn array to this sizing's emitter count."""
    scale = sizing.q1.units * sizing.q1.nx / EMITTERS_DRAWN
    found = {name: value * scale for name, value in couplings.ASSUMED_FF.items()}
    return couplings.spice_lines(found, "xlna.b", "xlna.e", "col_pad")


def _worst(values, least):
    return min(values) if least else max(values)


def stage_dc(sizing, run, record, binding, limits):
    """dc at every corner, over the mismatch samples at typical and at the temperature and supply extremes."""
    nominal = spec.corners(limits)
    currents, leaks, q1 = [], [], {}
    for corner in nominal:
        figures = run(1, "dc", corner, extra=Q1_CURRENT)
        currents.append(figures["supply_current_ma"])
        leaks.append(figures["bypass_current_ua"])
        q1[corner.name] = figures["q1_collector_ma"] * 1e-3
        record.corners.setdefault(corner.name, {}).update(
            {name: figures[name] for name in ("supply_current_ma", "bypass_current_ua", "q1_collector_ma")})
    record.figures.update(supply_current_ma_low=min(currents), supply_current_ma_high=max(currents),
                          bypass_current_ua=max(leaks))
    record.q1_current = q1
    if not _holds(record, binding, 1, {"supply_current": currents}):
        return False

    typical = next(corner for corner in nominal if corner.name == "typical")
    mismatch = [run(1, "dc", typical, seed)["supply_current_ma"] for seed in range(1, samples(limits) + 1)]
    if not _holds(record, binding, 1, {"mc_supply_current": mismatch}):
        return False

    extreme = [run(1, "dc", corner)["supply_current_ma"] for each in nominal for corner in extremes(each, limits)]
    record.figures.update(hot_cold_current_ma_low=min(extreme), hot_cold_current_ma_high=max(extreme))
    return True


def _holds(record, binding, stage, values):
    """Record each row's worst figure of this stage and say whether every binding row holds."""
    for row in binding:
        if row.stage != stage:
            continue
        base = row.name.rsplit("_", 1)[0] if row.name.endswith(("_min", "_max")) else row.name
        if base not in values:
            continue
        figure = _worst(values[base], row.least)
        record.figures[row.figure] = figure if row.figure not in record.figures else \
            _worst([record.figures[row.figure], figure], row.least)
        if row.margin(figure) < 0:
            record.failed_row = row.name
            return False
    return True


def stage_small_signal(sizing, run, record, binding, limits, s21_guard=0.0):
    """sp with the fine mu sweep, noise and bypass sp at every corner, Q1's couplings beside the block."""
    values = {"s21": [], "nf": [], "s11": [], "stability": []}
    s22, bypass = [], []
    gains = {}
    for corner in spec.corners(limits):
        sp = run(2, "sp", corner)
        noise = run(2, "noise", corner)
        loss = run(2, "bypass_sp", corner)
        values["s21"].append(sp["s21_min_db"] - s21_guard)
        values["s11"].append(sp["s11_max_db"])
        values["stability"].append(sp["mu_min"])
        values["nf"].append(noise["nf_max_db"])
        s22.append(sp["s22_max_db"])
        bypass.append(loss["s21_min_db"])
        gains[corner.name] = sp["s21_min_db"]
        record.corners.setdefault(corner.name, {}).update(
            s21_min_db=sp["s21_min_db"], s11_max_db=sp["s11_max_db"], s22_max_db=sp["s22_max_db"],
            mu_min=sp["mu_min"], mu_below_10ghz=sp["mu_below_10ghz"], nf_max_db=noise["nf_max_db"],
            bypass_s21_min_db=loss["s21_min_db"])
    record.figures.update(s22_max_db=max(s22), bypass_s21_min_db=min(bypass))
    record.gain_db = gains
    return _holds(record, binding, 2, values)


def hand_figures(sizing, corner, folder, current, gain_db, limits=spec.LIMITS):
    """Hand IIP3 and the compression estimate of the sizing at a corner and a Q1 current.

    The compression estimate is the class-A bound P = Vpk Ipk / 2, with Vpk = Ic RL at the
    collector and the loss to the load taken off."""
    package = equations.Package.of(corner)
    units, nx = sizing.q1.units, sizing.q1.nx
    unit, junction = equations.unit_junction(corner, nx, current / units, corner.vdd, package.f_centre,
                                             Path(folder) / "q1")
    q1 = unit.array(units)
    network = equations.sizing_network(sizing)
    qref_current = current * sizing.qref.nx / (units * nx)
    reference = equations.unit_device(corner, sizing.qref.nx, qref_current, unit.vbe, package.f_centre,
                                      Path(folder) / "qref")
    bias = equations.Bias(rb1=equations.rppd_ohms(sizing.rb1.w_um, sizing.rb1.l_um),
                          rbal=equations.rppd_ohms(sizing.rbal.w_um, sizing.rbal.l_um) * sizing.rbal.segments,
                          cdec=equations.cmim_farads(sizing.cdec.w_um, sizing.cdec.l_um),
                          qref=reference.array(sizing.qref.units))
    iip3 = min(min(equations.hand_iip3(q1, junction.array(units), network, package, bias, low, high))
               for low, high in equations.TONE_PAIRS)

    # Class-A bound at the collector
    load = 1 / (1 / equations.collector_impedance(q1, network, package, package.f_centre)).real
    swing = current * load
    loss = equations.collector_loss_db(q1, network, package)
    icp1db = equations.icp1db_bound_dbm(swing * current / 2, loss, gain_db)
    return {"iip3_dbm": iip3, "icp1db_dbm": icp1db, "vce_peak_v": corner.vdd + swing}


def stage_hand(sizing, run, record, binding, limits, margins, folder):
    """Hand IIP3 at every corner, less each corner's screening margin, and the compression estimate."""
    icp, vce = [], []
    for corner in spec.corners(limits):
        hand = hand_figures(sizing, corner, Path(folder) / "hand" / corner.name, record.q1_current[corner.name],
                            record.gain_db[corner.name], limits)
        record.hand_iip3[corner.name] = hand["iip3_dbm"]
        record.corners.setdefault(corner.name, {}).update(
            hand_iip3_dbm=hand["iip3_dbm"], estimated_icp1db_dbm=hand["icp1db_dbm"],
            estimated_vce_peak_v=hand["vce_peak_v"])
        icp.append(hand["icp1db_dbm"])
        vce.append(hand["vce_peak_v"])
    record.figures.update(icp1db_dbm=min(icp), vce_peak_v=max(vce))
    return _holds(record, binding, 3, {"iip3": list(screened_iip3(record.hand_iip3, margins).values())})


def evaluate(sizing, folder, margins, limits=spec.LIMITS, s21_guard=0.0, runner=None):
    """Run the stages in order and stop at the first that fails; the record holds what was found."""
    binding, _ = rows(limits)
    record = Record()
    reason = schematic.refused(sizing)
    if reason:
        record.failed_row, record.note = "netlister", reason
        return record
    if runner is None:
        build(sizing, folder, coupling_lines(sizing))
        runner = Runner(folder)
    try:
        for stage, step in enumerate((
                lambda: stage_dc(sizing, runner, record, binding, limits),
                lambda: stage_small_signal(sizing, runner, record, binding, limits, s21_guard),
                lambda: stage_hand(sizing, runner, record, binding, limits, margins, folder)), 1):
            if not step():
                break
            record.passed = stage
    except (simulate.SimulationError, equations.EquationsError, KeyError) as error:
        record.failed_row = record.failed_row or "simulation"
        record.note = f"{type(error).__name__}: {error}"
    record.simulations = {stage: runner.count[stage] for stage in (1, 2, 3)}
    return record


# Starting points


def hand_start(base, match, limits=spec.LIMITS):
    """The hand design of loire equations at typical as a sizing: its networks from the first choices in
    match, and the spiral's outer turns of the base stretched or shrunk to its Le. The bias, Rstab, Cstab
    and Mbyp are the base's."""
    corner = spec.corner("typical", limits)
    network = equations.hand_design(base, match, corner, OUT / "hand_start", limits).network
    coil = base.spiral

    # Solve the inner diameter for Le by bisection on the modified Wheeler inductance
    def inductance(d_um):
        return spiral.inductance(spiral.Spiral(coil.w_um * 1e-6, coil.s_um * 1e-6, d_um * 1e-6, coil.turns))

    low, high = BY_NAME["spiral.d_um"].low, BY_NAME["spiral.d_um"].high
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if inductance(middle) < network.le else (low, middle)
    changes = {("spiral", "d_um"): equations.on_grid(high), ("capacitors", "cin_pf"): network.cin * 1e12,
               ("capacitors", "cbe_pf"): network.cbe * 1e12, ("capacitors", "cfb_pf"): network.cfb * 1e12,
               ("capacitors", "c1_pf"): network.c1 * 1e12, ("capacitors", "c2_pf"): network.c2 * 1e12,
               ("resistors", "rfb_ohm"): network.rfb, ("offchip", "lb_nh"): network.lb * 1e9,
               ("offchip", "lc_nh"): network.lc * 1e9}
    params = params_of(base)
    for (section, key), value in changes.items():
        variable = BY_NAME[f"{section}.{key}"]
        params[variable.name] = min(variable.high, max(variable.low, value))
    return params


# Sampler


def _feasible(trial):
    return trial.user_attrs.get("violation", math.inf) <= 0


def parent(trials, generator):
    """The trial a local move starts from: one of the feasible front at random, else the least violation."""
    trials = [trial for trial in trials if inside(trial.params)]
    feasible = [trial for trial in trials if _feasible(trial)]
    if feasible:
        points = [(trial.values[0], trial.values[1]) for trial in feasible]
        front = pareto_front(points)
        return feasible[front[generator.integers(len(front))]]
    if not trials:
        return None
    return min(trials, key=lambda trial: (trial.user_attrs.get("violation", math.inf), trial.number))


class LocalSampler(optuna.samplers.BaseSampler):
    """Moves one to three values of a trial on the feasible front, or of the least infeasible trial.

    Each trial's draws come from the seed and the trial number, so one worker repeats a study."""

    def __init__(self, seed=SEED):
        self.seed = seed

    def infer_relative_search_space(self, study, trial):
        return {variable.name: variable.distribution() for variable in VARIABLES}

    def sample_relative(self, study, trial, search_space):
        if not search_space:
            return {}
        generator = numpy.random.default_rng([self.seed, trial.number])
        done = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
        start = parent(done, generator)
        if start is not None and set(start.params) == set(search_space):
            params = dict(start.params)
        else:
            # Move from an enqueued start while the first trials still run, and draw at random only without one
            starts = [other.system_attrs["fixed_params"] for other in study.get_trials(deepcopy=False)
                      if other.number != trial.number and set(other.system_attrs.get("fixed_params", {})) == set(search_space)]
            if not starts:
                return {name: BY_NAME[name].drawn(generator) for name in search_space}
            params = dict(starts[generator.integers(len(starts))])
        for index in generator.choice(len(VARIABLES), size=int(generator.integers(1, 4)), replace=False):
            variable = VARIABLES[index]
            params[variable.name] = variable.moved(params[variable.name], generator)
        return params

    def sample_independent(self, study, trial, param_name, param_distribution):
        generator = numpy.random.default_rng([self.seed, trial.number, list(BY_NAME).index(param_name)])
        return BY_NAME[param_name].drawn(generator)


def _violation(trial):
    return (trial.user_attrs.get("violation", 10.0),)


def sampler(kind, seed):
    if kind == "local":
        return LocalSampler(seed)
    if kind == "tpe":
        return optuna.samplers.TPESampler(seed=seed, multivariate=True, constraints_func=_violation)
    raise OptimiseError(f"no sampler named {kind}")


# Study


def storage_of(url):
    """Optuna's relational storage at url; a worker that dies is failed after its heartbeat stops."""
    if not isinstance(url, str) or "://" not in url:
        raise OptimiseError(f"storage {url!r} is not a database URL such as sqlite:///build/size/study.db")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            return optuna.storages.RDBStorage(
                url, heartbeat_interval=60, grace_period=180,
                heartbeat_stale_trial_callback=optuna.storages.RetryHeartbeatStaleTrialCallback(max_retry=1))
    except Exception as error:  # SQLAlchemy raises its own kinds for a bad URL or an unreachable server
        raise OptimiseError(f"storage {url}: {type(error).__name__}: {error}") from None


def suggest(trial, variable):
    if variable.choices:
        return trial.suggest_categorical(variable.name, variable.choices)
    if variable.whole:
        return trial.suggest_int(variable.name, int(variable.low), int(variable.high))
    return trial.suggest_float(variable.name, variable.low, variable.high, log=True)


def base_of(study):
    text = study.user_attrs.get("base")
    if not text:
        raise OptimiseError(f"study {study.study_name} holds no base sizing")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "base.toml"
        path.write_text(text)
        return load(path)


def _jsonable(values):
    return {str(key): (value if not isinstance(value, float) or math.isfinite(value) else None)
            for key, value in values.items()}


def objective(trial, folder, limits, evaluator=None):
    """One trial: its sizing through the stages; area and the largest scaled stretch shortfall."""
    from . import area

    study = trial.study
    params = {variable.name: suggest(trial, variable) for variable in VARIABLES}
    base = base_of(study)
    sizing = sizing_of(params, base)
    margins = study.user_attrs.get("margins", {})
    guard = study.user_attrs.get("s21_guard", 0.0)
    reason = schematic.refused(sizing)
    if reason:
        record = Record(failed_row="netlister", note=reason)
    else:
        record = (evaluator or evaluate)(sizing, Path(folder), margins, limits, guard)
    if record.hand_iip3:
        record.figures.update(corrected(record.corners, study.user_attrs.get("corrections", {})))

    binding, stretch = rows(limits)
    shortfall, short_row = largest_shortfall(record.figures, stretch)
    if record.passed == 3:
        violation = -min(row.margin(record.figures[row.figure]) for row in binding if row.figure in record.figures)
        violation = min(violation, 0.0)
    else:
        failed = next((row for row in binding if row.name == record.failed_row), None)
        depth = min(1.0, failed.shortfall(record.figures.get(failed.figure))) if failed else 1.0
        violation = (3 - record.passed) + depth
    size = area.block_um2(sizing) if record.failed_row != "netlister" else REFUSED_AREA
    trial.set_user_attr("area_um2", size)
    trial.set_user_attr("passed", record.passed)
    trial.set_user_attr("failed_row", record.failed_row)
    trial.set_user_attr("note", record.note[:500])
    trial.set_user_attr("figures", _jsonable(record.figures))
    trial.set_user_attr("corners", {name: _jsonable(values) for name, values in record.corners.items()})
    trial.set_user_attr("hand_iip3", record.hand_iip3)
    trial.set_user_attr("simulations", {str(stage): count for stage, count in record.simulations.items()})
    trial.set_user_attr("shortfall_row", short_row)
    trial.set_user_attr("violation", violation)

    # Report progress with the best feasible area so far
    done = [other for other in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
            if _feasible(other)]
    best = min([other.user_attrs["area_um2"] for other in done] + ([size] if violation <= 0 else []), default=None)
    reached = f"passed stage {record.passed}" + (f", failed {record.failed_row}" if record.passed < 3 else "")
    print(f"size: trial {trial.number} {reached}, area {size:.0f} um2, shortfall {shortfall:.3f}"
          f"{f' ({short_row})' if short_row else ''}; best feasible area "
          f"{'none yet' if best is None else f'{best:.0f} um2'}", flush=True)
    return size, shortfall


def _worker(arguments):
    url, name, kind, seed, count, folder, limits = arguments

    # Read the limits once for every trial of this worker
    limits = spec.read(limits)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.load_study(study_name=name, storage=storage_of(url), sampler=sampler(kind, seed))
    study.optimize(lambda trial: objective(trial, folder, limits), n_trials=count, catch=(Exception,))
    return count


def finished(study):
    return len(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)))


def open_study(url, name, base_text, kind, seed, starts, fresh_storage, inherited=None):
    """Create the study or load it to resume; a study of another sampler or seed is refused.

    A killed run leaves its trials RUNNING. On its own default file no other worker can hold them,
    so they are failed at once, and those that had drawn all their values are enqueued again. A
    shared storage waits for their heartbeat."""
    storage = storage_of(url)
    study = optuna.create_study(study_name=name, storage=storage, directions=["minimize", "minimize"],
                                sampler=sampler(kind, seed), load_if_exists=True)
    if "base" not in study.user_attrs:
        study.set_user_attr("base", base_text)
        study.set_user_attr("sampler", kind)
        study.set_user_attr("seed", seed)
        inherited = inherited or {table: {} for table in SCREENING_TABLES}
        study.set_user_attr("inherited", inherited)
        study.set_user_attr("margins", updated_margins({}, inherited["iip3_error_db"]))
        study.set_user_attr("corrections", {figure: inherited[table] for table, figure in SCREENING_TABLES.items()
                                            if figure})
        study.set_user_attr("s21_guard", 0.0)
        study.set_user_attr("verified", {})
        for params in starts:
            study.enqueue_trial(params)
    elif (study.user_attrs.get("sampler"), study.user_attrs.get("seed")) != (kind, seed):
        raise OptimiseError(f"study {name} in {url} was run with sampler {study.user_attrs.get('sampler')} and seed "
                            f"{study.user_attrs.get('seed')}, not {kind} and {seed}")
    if fresh_storage:
        for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
            storage.set_trial_state_values(trial._trial_id, optuna.trial.TrialState.FAIL)
            if set(trial.params) == set(BY_NAME):
                study.enqueue_trial(trial.params)
                print(f"size: trial {trial.number} was left running by a stopped run; enqueued again")
            else:
                print(f"size: trial {trial.number} was stopped while drawing its values; failed")
    return study


def run_trials(url, name, kind, seed, count, jobs, out, limits):
    """count more trials over jobs worker processes, each in its own folder."""
    shares = [count // jobs + (index < count % jobs) for index in range(jobs)]
    work = [(url, name, kind, seed, share, Path(out) / f"worker_{index}", limits)
            for index, share in enumerate(shares) if share]
    if len(work) == 1:
        _worker(work[0])
        return
    context = multiprocessing.get_context("spawn")
    with context.Pool(len(work)) as pool:
        pool.map(_worker, work)


# Verification

STARTUP = ROOT / "benches/startup.sp"

# A ramp or restart must reach the operating point within this share of its current
STARTUP_TOLERANCE = 0.01


def startup_problems(figures):
    """What a start-up run got wrong: a ramp or restart that did not reach the operating point, or a bias
    that draws current in bypass."""
    problems = []
    settled = figures["settled_ma"]
    for name in ("powerup_ma", "restart_ma"):
        if abs(figures[name] / settled - 1) > STARTUP_TOLERANCE:
            problems.append(f"{name} = {figures[name]:.4g} mA is not the .op current {settled:.4g} mA")
    if figures["bypass_ma"] > 1e-3 * settled:
        problems.append(f"bypass_ma = {figures['bypass_ma']:.4g} mA")
    return problems


def _verify_run(job):
    """One large-signal, small-signal or start-up run of a candidate and the figures its measurement gives."""
    folder, bench, corner, seed = job
    where = Path(folder) / "run" / (f"{bench}_{corner.name}" + (f"_sample_{seed}" if seed is not None else ""))
    try:
        if bench == "startup":
            cells = [Path(folder) / "netlist" / f"{cell}.spice" for cell in ("lna_bias", "lna_gain")]
            figures = simulate.run(simulate.deck("start-up", corner, cells, STARTUP), where)
            problems = startup_problems(figures)
            return bench, corner.name, seed, ({"error": "; ".join(problems)} if problems else figures)
        printed = simulate.block(Path(folder) / "benches" / f"{bench}.sp", corner, where,
                                 netlist_folder=Path(folder) / "netlist", seed=seed)
        if bench in ("iip3", "bypass"):
            figures = {"iip3_min_dbm": measure.lowest_iip3(measure.iip3_folders(where, None, "v(rf_load)")).iip3_dbm}
            if bench == "bypass":
                figures["s21_min_db"] = printed["s21_min_db"]
        elif bench == "p1db":
            found = compression.compression(compression.read_points(where))
            figures = {"icp1db_dbm": found.icp1db_dbm, "vce_peak_v": found.vce_peak_v}
        else:
            figures = printed
    except (simulate.SimulationError, measure.MeasureError, KeyError) as error:
        figures = {"error": f"{type(error).__name__}: {error}"}
    finally:
        shutil.rmtree(where, ignore_errors=True)
    return bench, corner.name, seed, figures


def verify(sizing, folder, jobs, limits=spec.LIMITS):
    """The large-signal benches at every corner, S21 over the mismatch samples and sp and noise at the
    temperature and supply extremes. Returns figures by corner and the worst of each row's figure."""
    folder = corners.build_fresh(sizing, folder, "Sizing of an optimiser candidate")
    nominal = spec.corners(limits)
    typical = next(corner for corner in nominal if corner.name == "typical")
    tasks = [(folder, bench, corner, None) for corner in nominal for bench in ("p1db", "iip3", "bypass")]
    tasks += [(folder, "sp", typical, seed) for seed in range(1, samples(limits) + 1)]
    tasks += [(folder, bench, corner, None) for each in nominal for corner in extremes(each, limits)
              for bench in ("sp", "noise")]
    tasks += [(folder, "startup", corner, None) for each in nominal for corner in (each, *extremes(each, limits))]
    by_corner, worst, errors = {}, {}, []
    with multiprocessing.get_context("spawn").Pool(jobs) as pool:
        for bench, corner, seed, figures in pool.imap_unordered(_verify_run, tasks):
            if "error" in figures:
                errors.append(f"{bench} at {corner}{f' sample {seed}' if seed else ''}: {figures['error']}")
                continue
            if bench == "startup":
                continue
            if seed is not None:
                worst["mc_s21_min_db"] = min(worst.get("mc_s21_min_db", math.inf), figures["s21_min_db"])
            elif bench in ("sp", "noise"):
                for name, key, least in (("hot_cold_s21_min_db", "s21_min_db", True),
                                         ("hot_cold_nf_max_db", "nf_max_db", False)):
                    if key in figures:
                        worst[name] = _worst([worst.get(name, math.inf if least else -math.inf), figures[key]], least)
            else:
                prefix = "bypass_" if bench == "bypass" else ""
                entry = by_corner.setdefault(corner, {})
                entry.update({prefix + name: value for name, value in figures.items()})
    for name, least in (("iip3_min_dbm", True), ("icp1db_dbm", True), ("vce_peak_v", False),
                        ("bypass_iip3_min_dbm", True), ("bypass_s21_min_db", True)):
        values = [entry[name] for entry in by_corner.values() if name in entry]
        if len(values) == len(nominal):
            worst[name] = _worst(values, least)
    shutil.rmtree(folder / "run", ignore_errors=True)
    return by_corner, worst, errors


def binding_error(error):
    """Whether a run that gave no figure held a binding row: the iip3 bench, S21 over the samples or start-up.

    The bypass and p1db benches and the runs at the temperature extremes hold stretch rows only, so
    their rows stay unmeasured and the design is kept."""
    bench, _, where = error.partition(" at ")
    return bench in ("iip3", "startup") or (bench == "sp" and " sample " in where)


def judge_verified(worst, errors, limits=spec.LIMITS):
    """Whether a verified candidate holds every binding row the verification measures, and why not."""
    binding, _ = rows(limits)
    missed = []
    for row in binding:
        if row.stage in (3, 4):
            value = worst.get(row.figure)
            if value is None:
                missed.append(f"{row.name} not measured")
            elif row.margin(value) < 0:
                missed.append(f"{row.name} {value:.3f}")
    missed += [error for error in errors if binding_error(error)]
    return not missed, missed


# Choice over the study


def merged_figures(trial, verified, corrections=None):
    """A trial's worst figures: measured where it was verified, else with today's compression corrections."""
    figures = {name: value for name, value in trial.user_attrs.get("figures", {}).items() if value is not None}
    entry = verified.get(str(trial.number))
    if entry:
        figures.update(entry["worst"])
    elif corrections and trial.user_attrs.get("hand_iip3"):
        figures.update(corrected(trial.user_attrs.get("corners", {}), corrections))
    return figures


def screened(trial, margins, limits=spec.LIMITS):
    """Whether a trial passes the dc and small-signal stages and the hand IIP3 at today's margins."""
    if trial.user_attrs.get("passed", 0) < 2:
        return False
    deficit = iip3_deficit(trial.user_attrs.get("hand_iip3", {}), margins, limits)
    return deficit is not None and deficit <= 0


def candidates(study, limits=spec.LIMITS):
    """Trials that may be chosen, their (area, shortfall) points and the front's order of choice."""
    verified = study.user_attrs.get("verified", {})
    margins = study.user_attrs.get("margins", {})
    corrections = study.user_attrs.get("corrections", {})
    _, stretch = rows(limits)
    chosen = []
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
        entry = verified.get(str(trial.number))
        if not inside(trial.params) or (entry is not None and not judge_verified(entry["worst"], entry["errors"],
                                                                                  limits)[0]):
            continue
        if entry is None and not screened(trial, margins, limits):
            continue
        chosen.append(trial)
    points = [(trial.user_attrs["area_um2"],
               largest_shortfall(merged_figures(trial, verified, corrections), stretch)[0]) for trial in chosen]
    return chosen, points, ranked(points)


def nearest_misses(study, verified, limits=spec.LIMITS):
    """Trials that passed the small-signal stage and missed only the hand IIP3 screen, least deficit first.

    While no trial passes the screen, no measurement can correct its margins, so these are verified
    in its place."""
    margins = study.user_attrs.get("margins", {})
    found = []
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
        if trial.user_attrs.get("passed", 0) < 2 or str(trial.number) in verified or not inside(trial.params):
            continue
        deficit = iip3_deficit(trial.user_attrs.get("hand_iip3", {}), margins, limits)
        if deficit is None:
            continue
        found.append((deficit, trial.user_attrs["area_um2"], trial.number, trial))
    return [entry[-1] for entry in sorted(found, key=lambda entry: entry[:3])]


def verify_round(study, count, jobs, out, limits):
    """Verify the chosen design and the next ones not yet verified, then update the margins."""
    verified = dict(study.user_attrs.get("verified", {}))
    trials, points, order = candidates(study, limits)
    todo = [trials[index] for index in order if str(trials[index].number) not in verified][:count]
    if not trials:
        todo = nearest_misses(study, verified, limits)[:count]
    base = base_of(study)
    for trial in todo:
        print(f"size: verifying trial {trial.number} (area {trial.user_attrs['area_um2']:.0f} um2) with the "
              f"large-signal benches at every corner", flush=True)
        sizing = sizing_of(trial.params, base)
        by_corner, worst, errors = verify(sizing, Path(out) / "verify", jobs, limits)
        passed, missed = judge_verified(worst, errors, limits)
        hand = trial.user_attrs.get("hand_iip3", {})
        hand_errors = {name: hand[name] - entry["iip3_min_dbm"] for name, entry in by_corner.items()
                       if name in hand and "iip3_min_dbm" in entry}
        verified[str(trial.number)] = {"passed": passed, "missed": missed, "errors": [error[:300] for error in errors],
                                       "worst": worst,
                                       "corners": by_corner, "hand_errors": hand_errors}
        unmeasured = [error for error in errors if not binding_error(error)]
        print(f"size: trial {trial.number} {'holds every binding row' if passed else 'misses ' + ', '.join(missed)}"
              f"{'; not measured: ' + ', '.join(unmeasured) if unmeasured else ''}; "
              + ", ".join(f"{name} = {value:.3f}" for name, value in sorted(worst.items())), flush=True)

        # Update every corner's margin from the errors seen so far
        study.set_user_attr("verified", verified)
        margins = updated_margins(study.user_attrs.get("margins", {}), seen_errors(study))
        study.set_user_attr("margins", margins)
        print("size: screening margins " + ", ".join(f"{name} {value:.2f} dB" for name, value in margins.items()),
              flush=True)

        # Correct later compression estimates by what this run measured
        corrections = study.user_attrs.get("corrections", {})
        for figure, (estimate, _) in ESTIMATES.items():
            for name, entry in by_corner.items():
                value = trial.user_attrs.get("corners", {}).get(name, {}).get(estimate)
                if figure in entry and value is not None:
                    corrections.setdefault(figure, {}).setdefault(name, []).append(entry[figure] - value)
        study.set_user_attr("corrections", corrections)

        # Hold S21 in later trials by what the mismatch samples took off it
        bound = spec.bound("mc_s21", "min", "dB", limits)
        if worst.get("mc_s21_min_db", bound) < bound:
            study.set_user_attr("s21_guard", study.user_attrs.get("s21_guard", 0.0) + bound - worst["mc_s21_min_db"])
        study.set_user_attr("verified", verified)
    return len(todo)


# Study report


def stage_counts(study):
    """Trials that reached each stage and the simulations each stage cost."""
    trials = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
    reached = {stage: 0 for stage in (1, 2, 3, 4)}
    runs = {stage: 0 for stage in (1, 2, 3, 4)}
    for trial in trials:
        passed = trial.user_attrs.get("passed", 0)
        if trial.user_attrs.get("failed_row") != "netlister":
            reached[1] += 1
        for stage in (2, 3):
            reached[stage] += passed >= stage - 1
        for stage, count in trial.user_attrs.get("simulations", {}).items():
            runs[int(stage)] += count
    verified = study.user_attrs.get("verified", {})
    reached[4] = len(verified)
    runs[4] = len(verified) * verification_runs()
    return reached, runs


def verification_runs(limits=spec.LIMITS):
    nominal = spec.corners(limits)
    extreme = sum(len(extremes(corner, limits)) for corner in nominal)
    return 3 * len(nominal) + samples(limits) + 2 * extreme + len(nominal) + extreme


def first_feasible(study):
    """The first trial that passed every stage, and the trials and simulations spent up to it."""
    runs = 0
    trials = sorted(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)),
                    key=lambda trial: trial.number)
    for count, trial in enumerate(trials, 1):
        runs += sum(trial.user_attrs.get("simulations", {}).values())
        if _feasible(trial):
            return trial.number, count, runs
    return None, len(trials), runs


# Smallest scaled move of a row that the report counts as moving against another
MOVED = 0.01


def moved_against(best, chosen, binding, stretch):
    """Rows whose margin is smaller on the trial with a row's best figure than on the chosen design."""
    rows_moved = []
    for row in (*binding, *stretch):
        if row.figure in best and row.figure in chosen and \
                row.margin(best[row.figure]) < row.margin(chosen[row.figure]) - MOVED:
            rows_moved.append(f"{row.name} ({chosen[row.figure]:.3f} to {best[row.figure]:.3f})")
    return rows_moved


def report(study, chosen, limits=spec.LIMITS):
    """Markdown of the study: stages, margins, front, the chosen design by corner and the unmet stretch rows."""
    binding, stretch = rows(limits)
    verified = study.user_attrs.get("verified", {})
    corrections = study.user_attrs.get("corrections", {})
    reached, runs = stage_counts(study)
    lines = [f"Study {study.study_name}, sampler {study.user_attrs.get('sampler')}, seed {study.user_attrs.get('seed')}, "
             f"{finished(study)} finished trials.", "",
             "| Stage | Trials that reached it | Simulations |", "| --- | --- | --- |"]
    names = {1: "1: dc, mismatch and extremes", 2: "2: sp, noise and bypass sp", 3: "3: hand IIP3 and compression",
             4: "4: verification"}
    lines += [f"| {names[stage]} | {reached[stage]} | {runs[stage]} |" for stage in (1, 2, 3, 4)]
    margins = study.user_attrs.get("margins", {})
    lines += ["", "Screening margins of the hand IIP3: " + (", ".join(f"{name} {value:.2f} dB" for name, value in
                                                                        margins.items()) or
                                                             f"{FIRST_MARGIN_DB:g} dB at every corner (nothing verified)")]
    trials, points, order = candidates(study, limits)
    front = pareto_front(points)
    lines += ["", "| Trial | Area (um2) | Largest scaled shortfall | Row | Verified |", "| --- | --- | --- | --- | --- |"]
    for index in sorted(front, key=lambda index: points[index]):
        trial = trials[index]
        _, row = largest_shortfall(merged_figures(trial, verified, corrections), stretch)
        mark = "yes" if str(trial.number) in verified else "no"
        lines.append(f"| {trial.number} | {points[index][0]:.0f} | {points[index][1]:.3f} | {row or 'none'} | {mark} |")
    if chosen is None:
        lines += ["", "No trial holds every binding row."]
        return "\n".join(lines) + "\n"

    # Chosen design by corner
    figures = merged_figures(chosen, verified, corrections)
    by_corner = chosen.user_attrs.get("corners", {})
    measured = verified.get(str(chosen.number), {}).get("corners", {})
    columns = [("supply_current_ma", "Current (mA)"), ("s21_min_db", "S21 (dB)"), ("s11_max_db", "S11 (dB)"),
               ("s22_max_db", "S22 (dB)"), ("nf_max_db", "NF (dB)"), ("mu_min", "mu"), ("hand_iip3_dbm", "Hand IIP3"),
               ("iip3_min_dbm", "IIP3 (dBm)"), ("icp1db_dbm", "ICP1dB (dBm)"), ("vce_peak_v", "Peak Vce (V)"),
               ("bypass_s21_min_db", "Bypass S21 (dB)"), ("bypass_iip3_min_dbm", "Bypass IIP3 (dBm)")]
    lines += ["", f"Chosen: trial {chosen.number}, area {chosen.user_attrs['area_um2']:.0f} um2.", "",
              "| Corner | " + " | ".join(title for _, title in columns) + " |",
              "| --- |" + " --- |" * len(columns)]
    for name, values in by_corner.items():
        merged = {**values, **measured.get(name, {})}
        cells = [f"{merged[key]:.3f}" if merged.get(key) is not None else "not run" for key, _ in columns]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")

    # Runs of the verification that gave no figure
    unmeasured = [error for error in verified.get(str(chosen.number), {}).get("errors", []) if not binding_error(error)]
    if unmeasured:
        lines += ["", "Runs of the chosen design's verification that gave no figure, so their stretch rows are "
                      "not measured there: " + "; ".join(unmeasured) + "."]

    # Stretch rows left unmet, with their best figure and what moved against them
    lines += [""]
    for row in stretch:
        if row.figure not in figures or row.shortfall(figures[row.figure]) == 0:
            continue
        values = [(row.margin(merged_figures(trial, verified, corrections)[row.figure]), trial) for trial in trials
                  if row.figure in merged_figures(trial, verified, corrections)]
        margin, best = max(values, key=lambda pair: (pair[0], -pair[1].number))
        best_figures = merged_figures(best, verified, corrections)
        against = moved_against(best_figures, figures, binding, stretch)
        lines.append(f"Stretch row {row.name} is missed by the chosen design at {figures[row.figure]:.3f}. Its best "
                     f"figure on a feasible trial is {best_figures[row.figure]:.3f} (trial {best.number}, area "
                     f"{best.user_attrs['area_um2']:.0f} um2), where these rows moved against it: "
                     f"{', '.join(against) or 'none'}.")
    return "\n".join(lines) + "\n"


# Command


def choose(study, limits=spec.LIMITS):
    trials, points, order = candidates(study, limits)
    return trials[order[0]] if order else None


def run_study(trials, jobs, seed=SEED, url=None, out=OUT, verified=VERIFIED, rounds=2, kind="local", starts=True,
              base_path=SIZING, limits=spec.LIMITS, screening=SCREENING, hand=HAND):
    """Run a study to its trial count in rounds, verifying the chosen designs after each round.

    screening names the errors inherited from the study that wrote the base sizing, or is None, and
    hand the hand design's first choices, from which the first trial starts."""
    out = Path(out).resolve()
    default = url is None
    url = url or f"sqlite:///{out / 'study.db'}"
    base = load(base_path)
    limits = spec.read(limits)
    rows(limits)
    inherited = read_screening(screening, limits) if screening is not None else None
    out.mkdir(parents=True, exist_ok=True)
    storage_of(url)
    first = [hand_start(base, load_hand(hand), limits), params_of(base)] if starts else []
    study = open_study(url, STUDY, Path(base_path).read_text(), kind, seed, first, default, inherited)

    # Run the rounds; a resumed study takes up where its trials stopped
    for round_index in range(1, rounds + 1):
        target = math.ceil(trials * round_index / rounds)
        more = target - finished(study)
        if more > 0:
            print(f"size: round {round_index}, {more} trials on {jobs} workers", flush=True)
            run_trials(url, STUDY, kind, seed, more, jobs, out, limits)
        if verified and study.user_attrs.get("rounds_verified", 0) < round_index:
            verify_round(study, verified, jobs, out, limits)
            study.set_user_attr("rounds_verified", round_index)

    # Verify the chosen design until one holds every row or none is left
    chosen = choose(study, limits)
    while verified and chosen is not None and str(chosen.number) not in study.user_attrs.get("verified", {}):
        verify_round(study, 1, jobs, out, limits)
        chosen = choose(study, limits)
    return study, chosen


def write_sizing(study, chosen, path, command):
    if chosen is None:
        raise OptimiseError("no trial holds every binding row, so no sizing is written")
    sizing = sizing_of(chosen.params, base_of(study))
    checked = "held to the large-signal benches" if str(chosen.number) in study.user_attrs.get("verified", {}) else \
        "not run through the large-signal benches"
    header = (f"LNA sizing\n\nGenerated by {command}\n(study {study.study_name}, sampler "
              f"{study.user_attrs.get('sampler')}, seed {study.user_attrs.get('seed')}, {finished(study)} trials).\n"
              f"Trial {chosen.number}, area {chosen.user_attrs['area_um2']:.0f} um2, {checked}.\n"
              f"Edit the search in loire/optimise.py and run it again; do not edit this file.")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(dump(sizing, header))
    return path
