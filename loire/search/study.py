"""Optuna study of the LNA sizing."""

import csv
import fcntl
import math
import multiprocessing
import tempfile
import warnings
from pathlib import Path

import numpy
import optuna

from .. import ROOT, schematic, spec
from ..sizing import HAND, SIZING, dump, load, load_hand
from . import SearchError
from .margins import (ESTIMATES, FIRST_MARGIN_DB, SCREENING, SCREENING_TABLES, corrected, iip3_deficit,
                      read_screening, screened, seen_errors, updated_margins)
from .space import BY_NAME, VARIABLES, centred_starts, hand_start, inside, params_of, sizing_of
from .stages import (PENDING, Record, binding_error, evaluate, extremes, judge_verified, out_of_reach, rows,
                     samples, shortfalls, spec_name, summed_shortfall, verify)

OUT = ROOT / "build/size"
STUDY = "lna"
SEED = 1

# A design is chosen from the front within this much scaled shortfall of its best
SHORTFALL_TOLERANCE = 0.1

# Candidates verified by the large-signal benches after each round
VERIFIED = 3

# Area given to a sizing that the netlister refuses, so it lies beyond every drawn one
REFUSED_AREA = 1e9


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


def ranked(points, measured=None, tolerance=SHORTFALL_TOLERANCE):
    """Indices of the front in the order of choice; the first is the chosen design.

    points holds (area, summed shortfall), and measured each point's scaled shortfall by stretch row for
    the rows it has measured. The front's best is its point of least shortfall (then least area). A point
    that misses a row which the best meets is never chosen while the best stands, so those come last; a
    row a point has not measured does not count against it. The others within tolerance of the best
    shortfall come first, smallest area first, then the rest by shortfall."""
    if not points:
        return []
    measured = measured if measured is not None else [{} for _ in points]
    front = pareto_front(points)
    best = min(front, key=lambda index: (points[index][1], points[index][0]))
    met = {name for name, value in measured[best].items() if value <= 0}
    eligible = [index for index in front if not any(measured[index].get(name, 0) > 0 for name in met)]
    near = sorted((index for index in eligible if points[index][1] <= points[best][1] + tolerance),
                  key=lambda index: points[index])
    by_shortfall = lambda index: (points[index][1], points[index][0])  # noqa: E731
    rest = sorted((index for index in eligible if index not in near), key=by_shortfall)
    barred = sorted((index for index in front if index not in eligible), key=by_shortfall)
    return near + rest + barred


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
    raise SearchError(f"no sampler named {kind}")


# Study


def storage_of(url):
    """Optuna's relational storage at url; a worker that dies is failed after its heartbeat stops."""
    if not isinstance(url, str) or "://" not in url:
        raise SearchError(f"storage {url!r} is not a database URL such as sqlite:///build/size/study.db")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            return optuna.storages.RDBStorage(
                url, heartbeat_interval=60, grace_period=180,
                heartbeat_stale_trial_callback=optuna.storages.RetryHeartbeatStaleTrialCallback(max_retry=1))
    except Exception as error:  # SQLAlchemy raises its own kinds for a bad URL or an unreachable server
        raise SearchError(f"storage {url}: {type(error).__name__}: {error}") from None


def suggest(trial, variable):
    if variable.choices:
        return trial.suggest_categorical(variable.name, variable.choices)
    if variable.whole:
        return trial.suggest_int(variable.name, int(variable.low), int(variable.high))
    return trial.suggest_float(variable.name, variable.low, variable.high, log=True)


def base_of(study):
    text = study.user_attrs.get("base")
    if not text:
        raise SearchError(f"study {study.study_name} holds no base sizing")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "base.toml"
        path.write_text(text)
        return load(path)


def _jsonable(values):
    return {str(key): (value if not isinstance(value, float) or math.isfinite(value) else None)
            for key, value in values.items()}


def objective(trial, folder, limits, evaluator=None):
    """One trial: its sizing through the stages; area and the summed scaled stretch shortfall."""
    from .. import area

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
    shortfall, missed = summed_shortfall(record.figures, stretch, study.user_attrs.get("out_of_reach", ()))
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
    trial.set_user_attr("missed_rows", missed)
    trial.set_user_attr("violation", violation)

    # Report progress with the best feasible area so far
    done = [other for other in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
            if _feasible(other)]
    best = min([other.user_attrs["area_um2"] for other in done] + ([size] if violation <= 0 else []), default=None)
    reached = f"passed stage {record.passed}" + (f", failed {record.failed_row}" if record.passed < 3 else "")
    rows_missed = f" ({', '.join(missed)})" if missed else ""
    print(f"size: trial {trial.number} {reached}, area {size:.0f} um2, shortfall {shortfall:.3f}{rows_missed}; "
          f"best feasible area "
          f"{'none yet' if best is None else f'{best:.0f} um2'}", flush=True)
    return size, shortfall


def serialised_ask(study, lock):
    """Make study.ask take a file lock, so that two workers on one machine never pop the same enqueued trial.

    Optuna pops an enqueued trial under a row lock that SQLite ignores, and two workers that both
    read it as waiting both run it; the second then fails on telling a finished trial."""
    ask = study.ask

    def locked(*arguments, **options):
        with open(lock, "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            try:
                return ask(*arguments, **options)
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
    study.ask = locked
    return study


def _worker(arguments):
    url, name, kind, seed, count, folder, limits, evaluator = arguments

    # Read the limits once for every trial of this worker
    limits = spec.read(limits)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.load_study(study_name=name, storage=storage_of(url), sampler=sampler(kind, seed))
    serialised_ask(study, Path(folder).parent / "trials.lock")
    study.optimize(lambda trial: objective(trial, folder, limits, evaluator), n_trials=count, catch=(Exception,))
    return count


def finished(study):
    return len(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)))


def open_study(url, name, base_text, kind, seed, starts, fresh_storage, inherited=None, unreached=()):
    """Create the study or load it to resume; a study of another sampler or seed is refused. unreached names
    the stretch rows that the shortfall leaves out, kept with the study.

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
        study.set_user_attr("out_of_reach", list(unreached))
        for params in starts:
            study.enqueue_trial(params)
    elif (study.user_attrs.get("sampler"), study.user_attrs.get("seed")) != (kind, seed):
        raise SearchError(f"study {name} in {url} was run with sampler {study.user_attrs.get('sampler')} and seed "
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


def run_trials(url, name, kind, seed, count, jobs, out, limits, evaluator=None):
    """count more trials over jobs worker processes, each in its own folder."""
    shares = [count // jobs + (index < count % jobs) for index in range(jobs)]
    Path(out).mkdir(parents=True, exist_ok=True)
    work = [(url, name, kind, seed, share, Path(out) / f"worker_{index}", limits, evaluator)
            for index, share in enumerate(shares) if share]
    if len(work) == 1:
        _worker(work[0])
        return
    context = multiprocessing.get_context("spawn")
    with context.Pool(len(work)) as pool:
        pool.map(_worker, work)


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


def candidates(study, limits=spec.LIMITS):
    """Trials that may be chosen, their (area, summed shortfall) points and the front's order of choice."""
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
    unreached = study.user_attrs.get("out_of_reach", ())
    measured = [shortfalls(merged_figures(trial, verified, corrections), stretch, unreached) for trial in chosen]
    points = [(trial.user_attrs["area_um2"], sum(found.values())) for trial, found in zip(chosen, measured)]
    return chosen, points, ranked(points, measured)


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
    unreached = study.user_attrs.get("out_of_reach", ())
    lines += ["", "Stretch rows recorded as out of reach, left out of the shortfall: " + (", ".join(unreached) or "none"),
              "", "| Trial | Area (um2) | Summed scaled shortfall | Rows missed | Order of choice | Verified |",
              "| --- | --- | --- | --- | --- | --- |"]
    for index in sorted(front, key=lambda index: points[index]):
        trial = trials[index]
        _, missed = summed_shortfall(merged_figures(trial, verified, corrections), stretch, unreached)
        mark = "yes" if str(trial.number) in verified else "no"
        lines.append(f"| {trial.number} | {points[index][0]:.0f} | {points[index][1]:.3f} | {', '.join(missed) or 'none'} | "
                     f"{order.index(index) + 1} | {mark} |")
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
        recorded = " It is recorded as out of reach." if spec_name(row.name) in unreached else ""
        lines.append(f"Stretch row {row.name} is missed by the chosen design at {figures[row.figure]:.3f}.{recorded} Its best "
                     f"figure on a feasible trial is {best_figures[row.figure]:.3f} (trial {best.number}, area "
                     f"{best.user_attrs['area_um2']:.0f} um2), where these rows moved against it: "
                     f"{', '.join(against) or 'none'}.")
    return "\n".join(lines) + "\n"


# Command


def choose(study, limits=spec.LIMITS):
    trials, points, order = candidates(study, limits)
    return trials[order[0]] if order else None


def run_study(trials, jobs, seed=SEED, url=None, out=OUT, verified=VERIFIED, rounds=2, kind="local", starts=True,
              base_path=SIZING, limits=spec.LIMITS, screening=SCREENING, hand=HAND, pending=PENDING):
    """Run a study to its trial count in rounds, verifying the chosen designs after each round.

    screening names the errors inherited from the study that wrote the base sizing, or is None, hand
    the hand design's first choices, and pending the list that records stretch rows out of reach.
    The first trials are the base itself, the base with its reference centred and moved to the edge of
    the supply_current_temperature row, and the hand design."""
    out = Path(out).resolve()
    default = url is None
    url = url or f"sqlite:///{out / 'study.db'}"
    base = load(base_path)
    limits = spec.read(limits)
    rows(limits)
    inherited = read_screening(screening, limits) if screening is not None else None
    out.mkdir(parents=True, exist_ok=True)
    storage_of(url)
    unreached = out_of_reach(pending, limits)
    first = []
    if starts:
        before, moved = centred_starts(base, out / "centred_start", jobs, limits)
        for name, params, (low, high) in moved:
            print(f"size: {name} start, Rptat {base.rptat.l_um:g} to {params['rptat.l_um']:g} um takes the current at "
                  f"the temperature and supply extremes from {min(before.values()):.3f} to "
                  f"{max(before.values()):.3f} mA to about {low:.3f} to {high:.3f} mA", flush=True)
        first = [params_of(base), *(params for _, params, _ in moved),
                 hand_start(base, load_hand(hand), out / "hand_start", limits)]
    study = open_study(url, STUDY, Path(base_path).read_text(), kind, seed, first, default, inherited, unreached)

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
        raise SearchError("no trial holds every binding row, so no sizing is written")
    sizing = sizing_of(chosen.params, base_of(study))
    checked = "held to the large-signal benches" if str(chosen.number) in study.user_attrs.get("verified", {}) else \
        "not run through the large-signal benches"
    header = (f"LNA sizing\n\nGenerated by {command}\n(study {study.study_name}, sampler "
              f"{study.user_attrs.get('sampler')}, seed {study.user_attrs.get('seed')}, {finished(study)} trials).\n"
              f"Trial {chosen.number}, area {chosen.user_attrs['area_um2']:.0f} um2, {checked}.\n"
              f"Edit the search in loire/search and run it again; do not edit this file.")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(dump(sizing, header))
    return path


# Trial table


def trial_table(study, limits=spec.LIMITS):
    """Every finished trial as a row: what the choice reads (area, screen, verification, each stretch row's
    scaled shortfall and the order of choice), the worst figures and the searched values."""
    binding, stretch = rows(limits)
    verified = study.user_attrs.get("verified", {})
    margins = study.user_attrs.get("margins", {})
    corrections = study.user_attrs.get("corrections", {})
    unreached = study.user_attrs.get("out_of_reach", ())
    trials, points, order = candidates(study, limits)
    place = {trials[index].number: rank for rank, index in enumerate(order, 1)}
    figures = dict.fromkeys(row.figure for row in (*binding, *stretch))
    table = []
    for trial in sorted(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)),
                        key=lambda trial: trial.number):
        merged = merged_figures(trial, verified, corrections)
        found = shortfalls(merged, stretch, unreached)
        entry = verified.get(str(trial.number))
        line = {"trial": trial.number, "area_um2": f"{trial.user_attrs.get('area_um2', math.inf):.1f}",
                "passed": trial.user_attrs.get("passed", 0), "failed_row": trial.user_attrs.get("failed_row", ""),
                "screened": "yes" if screened(trial, margins, limits) else "no",
                "verified": "" if entry is None else ("holds" if judge_verified(entry["worst"], entry["errors"], limits)[0]
                                                       else "misses"),
                "shortfall": f"{sum(found.values()):.4f}", "order": place.get(trial.number, "")}
        line.update({f"short_{row.name}": "" if row.name not in found else f"{found[row.name]:.4f}" for row in stretch})
        line.update({figure: "" if merged.get(figure) is None else f"{merged[figure]:.5g}" for figure in figures})
        line.update({name: trial.params.get(name, "") for name in BY_NAME})
        table.append(line)
    return table


def write_trials(study, path, command, limits=spec.LIMITS):
    table = trial_table(study, limits)
    path = Path(path)
    with path.open("w", newline="") as out:
        out.write(f"# Trials of study {study.study_name}, generated by {command}; do not edit.\n"
                  f"# Stretch rows left out of the shortfall as out of reach: "
                  f"{', '.join(study.user_attrs.get('out_of_reach', ())) or 'none'}.\n")
        writer = csv.DictWriter(out, fieldnames=list(table[0]) if table else ["trial"])
        writer.writeheader()
        writer.writerows(table)
    return path


def read_trials(path):
    """The trial table and the out-of-reach rows its header names; refused when garbled."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SearchError(f"can't read the trial table {path}: {error}") from None
    notes = [line for line in lines if line.startswith("#")]
    marker = "out of reach: "
    named = [line.split(marker, 1)[1].rstrip(".") for line in notes if marker in line]
    if not named:
        raise SearchError(f"{path} does not name its out-of-reach rows")
    unreached = () if named[0] == "none" else tuple(name.strip() for name in named[0].split(","))
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    table = list(reader)
    for number, line in enumerate(table, 1):
        if None in line or None in line.values():
            raise SearchError(f"{path}: row {number} does not have the header's columns")
    return table, unreached


def choice_of_table(table):
    """The trial that the choice takes from a trial table: candidates are the rows with an order."""
    chosen = [line for line in table if line.get("order")]
    if not chosen:
        return None
    try:
        points = [(float(line["area_um2"]), float(line["shortfall"])) for line in chosen]
        measured = [{key[len("short_"):]: float(value) for key, value in line.items()
                     if key.startswith("short_") and value != ""} for line in chosen]
    except (KeyError, ValueError) as error:
        raise SearchError(f"the trial table has a garbled figure: {error}") from None
    return int(chosen[ranked(points, measured)[0]]["trial"])
