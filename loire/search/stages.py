"""Trial stages and verification of the LNA sizing."""

import dataclasses
import math
import multiprocessing
import shutil
from pathlib import Path

from .. import ROOT, benches, compression, corners, couplings, devices, equations, measure, schematic, simulate, spec
from .. import bypass_runs
from . import SearchError
from .margins import screened_iip3, worst

# Emitters of the drawn Q1 array whose couplings (couplings.ASSUMED_FF) the small-signal stage scales
EMITTERS_DRAWN = 24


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


def shortfalls(figures, stretch, out_of_reach=()):
    """Scaled shortfall of every stretch row that figures hold, by row name, leaving out the rows recorded
    as out of reach (named as in the limits file, so both ends of a two-sided row go together)."""
    return {row.name: row.shortfall(figures[row.figure]) for row in stretch
            if row.figure in figures and spec_name(row.name) not in out_of_reach}


def summed_shortfall(figures, stretch, out_of_reach=()):
    """The sum of the scaled stretch shortfalls, and the rows that miss, largest first."""
    found = shortfalls(figures, stretch, out_of_reach)
    missed = sorted((name for name, value in found.items() if value > 0), key=lambda name: (-found[name], name))
    return sum(found.values()), missed


def spec_name(name):
    """The limits file's name of a search row: a two-sided row's end loses its suffix."""
    for end in ("_min", "_max"):
        if name.endswith(end):
            return name[:-len(end)]
    return name


PENDING = ROOT / "signoff/pending"
OUT_OF_REACH = "out of reach"


def out_of_reach(path=PENDING, limits=spec.LIMITS):
    """Stretch rows that the pending list records as out of reach: rows loire:stretch:NAME whose reason
    begins with "out of reach"."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SearchError(f"can't read the pending list {path}: {error}") from None
    _, stretch = rows(limits)
    names = {spec_name(row.name) for row in stretch}
    found = []
    for number, line in enumerate(lines, 1):
        words = line.split(None, 1)
        if not words or line.startswith("#") or not words[0].startswith("loire:stretch:"):
            continue
        name = words[0].split(":", 2)[2]
        if len(words) < 2:
            raise SearchError(f"{path}:{number}: {words[0]} gives no reason")
        if not words[1].lower().startswith(OUT_OF_REACH):
            continue
        if name not in names:
            raise SearchError(f"{path}:{number}: {name} is not a stretch row of {limits}")
        found.append(name)
    return tuple(found)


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
        raise SearchError(f"{limits}: supply_current_temperature names no temperatures and supplies")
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
            raise SearchError(f"{bench_path} has no block instance to add the couplings beside")
        bench_path.write_text(text.replace("\nxlna ", f"\n* couplings of Q1's array\n{coupling_lines}\nxlna ", 1))
    return folder


def coupling_lines(sizing):
    """Q1's B-E, C-E and B-C couplings, scaled from the drawn array to this sizing's emitter count."""
    scale = sizing.q1.units * sizing.q1.nx / EMITTERS_DRAWN
    found = {name: value * scale for name, value in couplings.ASSUMED_FF.items()}
    return couplings.spice_lines(found, "xlna.b", "xlna.e", "col_pad")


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


# Centred reference


def _dc_run(job):
    folder, corner = job
    where = Path(folder) / "run" / f"dc_{corner.name}"
    try:
        return corner.name, simulate.block(Path(folder) / "benches/dc.sp", corner, where,
                                           netlist_folder=Path(folder) / "netlist")
    except simulate.SimulationError as error:
        return corner.name, {"error": f"SimulationError: {error}"}
    finally:
        shutil.rmtree(where, ignore_errors=True)


def extreme_currents(sizing, folder, jobs, limits=spec.LIMITS):
    """Supply current of the sizing at every corner's temperature and supply extremes, by extreme."""
    folder = corners.build_fresh(sizing, folder, "Sizing of the search's centred start")
    tasks = [(folder, corner) for each in spec.corners(limits) for corner in extremes(each, limits)]
    with multiprocessing.get_context("spawn").Pool(jobs) as pool:
        found = dict(pool.map(_dc_run, tasks))
    shutil.rmtree(folder / "run", ignore_errors=True)
    return supply_currents(found)


def supply_currents(found):
    """The supply current of each dc run's figures, refused where a run gave none."""
    currents = {}
    for name, figures in found.items():
        if "supply_current_ma" not in figures:
            raise SearchError(f"dc at {name} gave no supply current: {figures.get('error', 'nothing printed')}")
        currents[name] = figures["supply_current_ma"]
    if not currents:
        raise SearchError("no dc run gave a supply current")
    return currents


def _temperature_ends(limits):
    _, stretch = rows(limits)
    ends = {row.least: row.bound for row in stretch if spec_name(row.name) == "supply_current_temperature"}
    return ends[True], ends[False]


def _range_of(currents):
    values = list(currents)
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise SearchError(f"currents {values} can't be centred")
    return min(values), max(values)


def centring_scale(currents, limits=spec.LIMITS):
    """The factor on the reference current that puts the lowest and the highest of currents at equal scaled
    margins from the ends of the supply_current_temperature row."""
    minimum, maximum = _temperature_ends(limits)
    low, high = _range_of(currents)
    return 2 / (low / minimum + high / maximum)


# Share of its end that the edge start keeps inside the row
EDGE_SPARE = 0.005


def edge_scale(currents, limits=spec.LIMITS, spare=EDGE_SPARE):
    """The factor nearest 1 that brings both ends of currents inside the supply_current_temperature row with
    spare to each end: 1 when they are inside, None when their spread is wider than the row."""
    minimum, maximum = _temperature_ends(limits)
    low, high = _range_of(currents)
    floor, ceiling = minimum * (1 + spare), maximum * (1 - spare)
    if high / low > ceiling / floor:
        return None
    if low >= floor and high <= ceiling:
        return 1.0
    return ceiling / high if high > ceiling else floor / low


def rptat_ohms(sizing):
    return devices.rppd_ohms(sizing.rptat.w_um, sizing.rptat.l_um)


def current_exponent(before, after, ohms_before, ohms_after):
    """k of I ~ R^-k from the highest currents at two values of Rptat; 1 when Rptat did not move.

    The PTAT current is the pair's delta-Vbe over Rptat, so k is near 1; the base currents and the
    contacts' own temperature coefficient take it a little under."""
    if abs(math.log(ohms_after / ohms_before)) < 1e-9:
        return 1.0
    exponent = math.log(max(after) / max(before)) / math.log(ohms_before / ohms_after)
    if not 0.5 < exponent < 1.5:
        raise SearchError(f"the current moved as Rptat^-{exponent:.3g} between {ohms_before:.1f} and "
                          f"{ohms_after:.1f} ohm, not near 1/Rptat")
    return exponent


def scaled_rptat_um(sizing, scale, exponent=1.0):
    """Rptat's length, at its width, that scales the reference current by scale when I ~ R^-exponent."""
    return devices.rppd_length_um(rptat_ohms(sizing) * scale ** (-1 / exponent), sizing.rptat.w_um)


def _holds(record, binding, stage, values):
    """Record each row's worst figure of this stage and say whether every binding row holds."""
    for row in binding:
        if row.stage != stage:
            continue
        base = row.name.rsplit("_", 1)[0] if row.name.endswith(("_min", "_max")) else row.name
        if base not in values:
            continue
        figure = worst(values[base], row.least)
        record.figures[row.figure] = figure if row.figure not in record.figures else \
            worst([record.figures[row.figure], figure], row.least)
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
    design = equations.sized_design(sizing, corner, folder, limits, current=current)
    q1, network, package = design.q1, design.network, design.package
    iip3 = min(min(equations.hand_iip3(q1, design.junction, network, package, design.bias, low, high))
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
        if bench == "bypass":
            return bench, corner.name, seed, bypass_runs.figures(Path(folder) / "benches" / "bypass.sp", corner, where,
                                                                 netlist_folder=Path(folder) / "netlist", seed=seed)
        printed = simulate.block(Path(folder) / "benches" / f"{bench}.sp", corner, where,
                                 netlist_folder=Path(folder) / "netlist", seed=seed)
        if bench == "iip3":
            figures = {"iip3_min_dbm": measure.lowest_iip3(measure.iip3_folders(where, None, "v(rf_load)")).iip3_dbm}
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

    # Run every task, one ngspice thread a worker
    with multiprocessing.get_context("spawn").Pool(jobs) as pool:
        found = gather(pool.imap_unordered(_verify_run, tasks), len(nominal))
    shutil.rmtree(folder / "run", ignore_errors=True)
    return found


def gather(results, corner_count):
    """Figures by corner, the worst of each row's figure and the errors, from the runs of a verification.

    A run that stops records its error and keeps the figures it still gave (the
    bypass bench's S21 when its two-tone runs stop). A row across the corners
    gets a worst figure only when every corner measured it."""
    by_corner, worst_figures, errors = {}, {}, []
    for bench, corner, seed, figures in results:
        figures = dict(figures)
        if "error" in figures:
            errors.append(f"{bench} at {corner}{f' sample {seed}' if seed else ''}: {figures.pop('error')}")
            if not figures:
                continue
        if bench == "startup":
            continue
        if seed is not None:
            worst_figures["mc_s21_min_db"] = min(worst_figures.get("mc_s21_min_db", math.inf), figures["s21_min_db"])
        elif bench in ("sp", "noise"):
            for name, key, least in (("hot_cold_s21_min_db", "s21_min_db", True),
                                     ("hot_cold_nf_max_db", "nf_max_db", False)):
                if key in figures:
                    start = math.inf if least else -math.inf
                    worst_figures[name] = worst([worst_figures.get(name, start), figures[key]], least)
        else:
            prefix = "bypass_" if bench == "bypass" else ""
            entry = by_corner.setdefault(corner, {})
            entry.update({prefix + name: value for name, value in figures.items()})
    for name, least in (("iip3_min_dbm", True), ("icp1db_dbm", True), ("vce_peak_v", False),
                        ("bypass_iip3_min_dbm", True), ("bypass_s21_min_db", True)):
        values = [entry[name] for entry in by_corner.values() if name in entry]
        if len(values) == corner_count:
            worst_figures[name] = worst(values, least)
    return by_corner, worst_figures, errors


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
