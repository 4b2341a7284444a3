"""Stability study of the LNA: attempts at every corner and a seeded local search."""

import argparse
import csv
import dataclasses
import math
import random
import shutil
import sys
import time
from pathlib import Path

from . import ROOT, benches, corners, couplings, schematic, spec
from .corners import Target
from .sizing import SIZING, SizingError, dump, load

# The sizing of the stability review, from which every attempt starts
REVIEW = ROOT / "tests/cases/sizing_review.toml"
OUT = ROOT / "build/stability"

# Targets of the re-sizing, each scaled to its own unit. mu keeps the stability row; the others
# are the study's own margins inside their rows. The networks do not move the supply current,
# so its window is a constraint and not part of the margin.
TARGETS = (
    Target("mu_min", spec.bound("stability", "min", None), True, 0.005),
    Target("mu_below_10ghz", 1.02, True, 0.01),
    Target("s21_min_db", 12.5, True, 1.0),
    Target("s11_max_db", -11.0, False, 2.0),
    Target("nf_max_db", 1.6, False, 0.2),
)
CONSTRAINTS = (
    Target("supply_current_ma", spec.bound("supply_current", "min", "mA"), True, 0.5),
    Target("supply_current_ma", spec.bound("supply_current", "max", "mA"), False, 0.5),
)

# The stretch rows that the networks move: S22, and the loss through Mbyp with BYP high,
# without which a search shrinks the switch
STRETCH = (
    Target("s22_max_db", spec.bound("s22", "max", "dB"), False, 2.0),
    Target("bypass_s21_min_db", spec.bound("bypass_loss", "min", "dB"), True, 1.0),
)

# Q1 arrays with Qref at the same current density (eight emitters of Q1 for one of Qref)
ARRAYS = {
    "q1_24x1": {("q1", "units"): 24, ("q1", "nx"): 1, ("qref", "units"): 3, ("qref", "nx"): 1},
    "q1_16x1": {("q1", "units"): 16, ("q1", "nx"): 1, ("qref", "units"): 2, ("qref", "nx"): 1},
    "q1_32x1": {("q1", "units"): 32, ("q1", "nx"): 1, ("qref", "units"): 4, ("qref", "nx"): 1},
    "q1_12x2": {("q1", "units"): 12, ("q1", "nx"): 2, ("qref", "units"): 3, ("qref", "nx"): 1},
    "q1_4x8": {("q1", "units"): 4, ("q1", "nx"): 8, ("qref", "units"): 4, ("qref", "nx"): 1},
    "q1_8x8": {("q1", "units"): 8, ("q1", "nx"): 8, ("qref", "units"): 8, ("qref", "nx"): 1},
}


def networks(spiral, lb, lc, cin, cbe, rfb, cfb, c1, c2, rstab, cstab, bypass_um, fingers, w_um=2.0):
    return {("spiral", "w_um"): spiral[0], ("spiral", "s_um"): spiral[1], ("spiral", "d_um"): spiral[2],
            ("spiral", "turns"): spiral[3], ("offchip", "lb_nh"): lb, ("offchip", "lc_nh"): lc,
            ("capacitors", "cin_pf"): cin, ("capacitors", "cbe_pf"): cbe, ("resistors", "rfb_ohm"): rfb,
            ("capacitors", "cfb_pf"): cfb, ("capacitors", "c1_pf"): c1, ("capacitors", "c2_pf"): c2,
            ("resistors", "rstab_ohm"): rstab, ("capacitors", "cstab_pf"): cstab, ("bypass", "w_um"): bypass_um,
            ("bypass", "fingers"): fingers, ("resistors", "w_um"): w_um}


# The two starting points of the review, as changes to its sizing. A's Cin of 10 pF is
# more than one cap_cmim holds, so it starts at 8 pF. Both draw their resistors 2 um
# wide, which leaves Rstab room above the rppd's shortest length.
POINT_A = networks((11.6, 3.0, 192.8, 1), 1.30, 3.84, 8.0, 0.065, 683, 3.99, 1.82, 0.26, 1936, 4.62, 40.0, 4)
POINT_B = {**ARRAYS["q1_24x1"],
           **networks((6.8, 3.0, 82.0, 2), 1.55, 6.54, 7.08, 0.50, 1550, 2.40, 0.76, 0.05, 200, 4.53, 47.0, 5)}
STARTS = {"A": POINT_A, "B": POINT_B}

# Attempts of the study, each as changes to the review's sizing
HALVED = {("q1", "units"): 4, ("q1", "nx"): 8, ("qref", "units"): 4, ("qref", "nx"): 1}
ATTEMPTS = {
    "first sizing": {},
    "Q1 halved to 4 x Nx 8, Qref 4": HALVED,
    "Q1 halved, Cbe 0.6 pF (20 um square)": {**HALVED, ("capacitors", "cbe_pf"): 0.6},
    "A: Q1 kept, one-turn spiral": POINT_A,
    "B: Q1 of 24 x Nx 1, Qref 3": POINT_B,
}


def _drop(*instances):
    def edit(text):
        lines = [line for line in text.splitlines() if line.split(" ", 1)[0] not in instances]
        return "\n".join(lines) + "\n"
    return edit


def _spiral_rf_resistance(ohms):
    """The spiral's series resistance set to ohms at every frequency above dc.

    An ideal 1 F capacitor bypasses the dc resistance, and a plain resistor takes the place
    of the skin branch."""
    def edit(text):
        lines = []
        for line in text.splitlines():
            if line.startswith("rs LA skin"):
                lines += [line, "crs LA skin 1"]
            elif line.startswith("rx skin mid"):
                lines.append(f"rx skin mid {max(ohms, 1e-6):g}")
            elif not line.startswith("lx skin mid"):
                lines.append(line)
        return "\n".join(lines) + "\n"
    return edit


# Changes to the review's block at typical that show the mechanism: (lna netlist edit,
# spiral subcircuit edit, lines added beside the block)
MECHANISM = {
    "none": (None, None, ""),
    "Q1's Cmu cancelled by a negative capacitor from B to COL": (None, None, "cmu"),
    "spiral's resistance 0 ohm above dc, dc resistance kept": (None, _spiral_rf_resistance(0.0), ""),
    "spiral's resistance 3.3 ohm above dc": (None, _spiral_rf_resistance(3.3), ""),
    "spiral's resistance 6.6 ohm above dc": (None, _spiral_rf_resistance(6.6), ""),
    "Mbyp removed": (_drop("XMBYP"), None, ""),
    "Rfb removed": (_drop("XRFB"), None, ""),
    "Rstab and Cstab removed": (_drop("XRSTAB", "XCSTAB"), None, ""),
}


class Variable:
    """A sizing value searched on a log scale between low and high."""

    def __init__(self, section, key, low, high, whole=False):
        self.key, self.low, self.high, self.whole = (section, key), low, high, whole

    def step(self, value, generator, sigma):
        moved = min(self.high, max(self.low, value * math.exp(generator.gauss(0.0, sigma))))
        return round(moved) if self.whole else float(f"{moved:.4g}")


VARIABLES = (
    Variable("spiral", "w_um", 3.0, 20.0), Variable("spiral", "d_um", 40.0, 250.0),
    Variable("offchip", "lb_nh", 0.5, 10.0), Variable("offchip", "lc_nh", 1.0, 15.0),
    Variable("capacitors", "cin_pf", 0.5, 8.0), Variable("capacitors", "cbe_pf", 0.01, 2.0),
    Variable("resistors", "rfb_ohm", 200.0, 10000.0), Variable("capacitors", "cfb_pf", 0.2, 8.0),
    Variable("capacitors", "c1_pf", 0.1, 5.0), Variable("capacitors", "c2_pf", 0.01, 5.0),
    Variable("resistors", "rstab_ohm", 100.0, 5000.0), Variable("capacitors", "cstab_pf", 0.2, 8.0),
    Variable("bypass", "w_um", 10.0, 150.0),
)
TURNS = (1, 2, 3)


class StudyError(RuntimeError):
    pass


def judge(results, targets=TARGETS):
    """The least scaled margin over every target and corner, with the target and corner that set it.

    A sizing outside a constraint scores its margin there less 100."""
    errors = [f"{where[0]}: {'; '.join(figures['error'])}" for where, figures in results.items() if "error" in figures]
    if errors:
        return -math.inf, "error", errors[0]
    found = [(*corners.worst(results, target), target) for target in CONSTRAINTS]
    margin, where, target = min(found, key=lambda entry: entry[0])
    if margin >= 0:
        found = [(*corners.worst(results, target), target) for target in targets]
        margin, where, target = min(found, key=lambda entry: entry[0])
    else:
        margin -= 100
    bound = ">=" if target.least else "<="
    return margin, f"{target.figure} {bound} {target.bound:g}", where[0]


def summary(results):
    """Worst figures over the corners: value and corner, and the frequency of each lowest mu."""
    rows = {}
    for name, least in (("mu_min", True), ("mu_below_10ghz", True), ("s21_min_db", True), ("s11_max_db", False),
                        ("s22_max_db", False), ("nf_max_db", False), ("bypass_s21_min_db", True)):
        values = [(figures[name], where[0], figures.get(f"{name}_hz")) for where, figures in results.items()
                  if name in figures]
        if values:
            rows[name] = (min if least else max)(values, key=lambda entry: entry[0])
    currents = [figures["supply_current_ma"] for figures in results.values() if "supply_current_ma" in figures]
    if currents:
        rows["supply_current_ma"] = (min(currents), max(currents))
    return rows


def evaluate(sizing, folder, jobs=None, seeds=(None,), added="", corner_list=None, edits=(None, None)):
    """Build a sizing in folder and run dc, sp and noise at each corner (and seed).

    added holds netlist lines put beside the block in every bench, and edits may change the
    text of the block's netlist and of the spiral's subcircuit."""
    folder = corners.build_fresh(sizing, folder, "Sizing of a stability study run")
    (folder / "benches/bypass.sp").write_text(benches.render_bench("sp", sizing, byp="{vdd}"))
    for edit, built in zip(edits, (folder / "netlist/lna.spice", folder / "spice/inductor.spice")):
        if edit is not None:
            built.write_text(edit(built.read_text()))
    if added:
        for bench in (*corners.BENCHES, "bypass"):
            bench_path = folder / "benches" / f"{bench}.sp"
            text = bench_path.read_text()
            bench_path.write_text(text.replace("\nxlna ", f"\n* added beside the block\n{added.strip()}\n\nxlna ", 1))
    results = corners.run(folder, corner_list or spec.corners(), seeds=seeds, names=(*corners.BENCHES, "bypass"),
                          jobs=jobs)
    shutil.rmtree(folder / "run", ignore_errors=True)
    return results


def _changed(base, changes):
    try:
        return base.changed(changes)
    except SizingError as error:
        raise StudyError(str(error)) from None


def search(starts, trials, seed, folder, jobs=None, sigma=0.12, targets=TARGETS, report=print):
    """A seeded local search: each trial moves one to three values of the best point so far.

    Returns the trial records and the best sizing. The count of trials is fixed, so a run is
    repeatable for a given seed, kit and ngspice."""
    generator = random.Random(seed)
    base = load(REVIEW)
    records, best = [], None
    queue = [(name, _changed(base, changes)) for name, changes in starts.items()]
    for trial in range(trials):
        if queue:
            origin, candidate = queue.pop(0)
        elif best is None:
            raise StudyError("no starting point could be simulated")
        else:
            origin, candidate = f"trial {best[2]}", _mutate(best[1], generator, sigma)
        reason = schematic.refused(candidate)
        if reason:
            records.append({"trial": trial, "from": origin, "margin": "", "worst": "refused", "corner": reason})
            report(f"search: trial {trial} from {origin} refused: {reason}")
            continue
        started = time.monotonic()
        results = evaluate(candidate, Path(folder) / "trial", jobs=jobs)
        margin, what, where = judge(results, targets)
        record = {"trial": trial, "from": origin, "margin": f"{margin:.4f}", "worst": what, "corner": where}
        record.update({f"{section}.{key}": candidate[section, key] for section, key in _searched()})
        worst = summary(results)
        for name in ("mu_min", "mu_below_10ghz", "s21_min_db", "s11_max_db", "s22_max_db", "nf_max_db",
                     "bypass_s21_min_db"):
            if name in worst:
                record[name] = f"{worst[name][0]:.4f}"
        records.append(record)
        if best is None or margin > best[0]:
            best = (margin, candidate, trial)
        report(f"search: trial {trial} from {origin}: margin {margin:.3f} ({what} at {where}), "
               f"best {best[0]:.3f} at trial {best[2]}, {time.monotonic() - started:.0f} s")
    if best is None:
        raise StudyError("no trial was simulated")
    return records, best


def _searched():
    keys = [variable.key for variable in VARIABLES] + [("spiral", "turns"), ("bypass", "fingers")]
    return keys + sorted({key for array in ARRAYS.values() for key in array})


def _mutate(sizing, generator, sigma):
    """Move one to three values; a turn count or Q1 array now and then."""
    changes = {}
    for variable in generator.sample(VARIABLES, generator.randint(1, 3)):
        changes[variable.key] = variable.step(sizing[variable.key], generator, sigma)
    if generator.random() < 0.1:
        changes[("spiral", "turns")] = generator.choice(TURNS)
    if generator.random() < 0.05:
        changes.update(ARRAYS[generator.choice(sorted(ARRAYS))])
    width = changes.get(("bypass", "w_um"), sizing["bypass", "w_um"])
    changes[("bypass", "fingers")] = max(1, round(width / 10))
    return sizing.changed(changes)


def write_trials(records, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(dict.fromkeys(name for record in records for name in record))
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, names)
        writer.writeheader()
        writer.writerows(records)
    return path


def table_row(name, results):
    """A markdown row: worst mu (value, corner, frequency), below 10 GHz, S21, S11, S22, NF and current."""
    rows = summary(results)
    margin, what, where = judge(results)

    def at(name, digits, hertz=False):
        if name not in rows:
            return "failed"
        value, corner, frequency = rows[name]
        text = f"{value:.{digits}f} ({corner}"
        if hertz and frequency:
            text += f", {frequency / 1e9:.3g} GHz"
        return text + ")"

    low, high = rows.get("supply_current_ma", (math.nan, math.nan))
    return (f"| {name} | {at('mu_min', 4, True)} | {at('mu_below_10ghz', 4, True)} | {at('s21_min_db', 2)} | "
            f"{at('s11_max_db', 2)} | {at('s22_max_db', 2)} | {at('nf_max_db', 2)} | {low:.2f} to {high:.2f} | "
            f"{at('bypass_s21_min_db', 2)} |")


TABLE_HEAD = ("| Attempt | Lowest mu to 20 GHz | Lowest mu below 10 GHz | S21, dB | S11, dB | S22, dB | NF, dB | "
              "Current, mA | Bypass S21, dB |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- |")


def q1_cmu(sizing, folder):
    """Base-collector capacitance of Q1 at its bias at typical, from the kit's model."""
    from . import equations
    corner = spec.corner("typical")
    current = equations.q1_current(sizing, corner.temp) / sizing.q1.units
    unit = equations.unit_device(corner, sizing.q1.nx, current, corner.vdd, 2.14e9, Path(folder) / "q1_unit")
    return unit.cmu * sizing.q1.units


def attempts(folder, jobs=None, report=print):
    """Every attempt of the study at every corner, as table rows."""
    base = load(REVIEW)
    rows = []
    for index, (name, changes) in enumerate(ATTEMPTS.items()):
        results = evaluate(_changed(base, changes), Path(folder) / f"attempt_{index}", jobs)
        rows.append(table_row(name, results))
        report(rows[-1])
    return rows


def mechanism(folder, jobs=None, report=print):
    """The review's block at typical with one thing changed at a time: lowest mu and where."""
    base = load(REVIEW)
    typical = [spec.corner("typical")]
    rows = []
    for index, (name, (netlist, subcircuit, lines)) in enumerate(MECHANISM.items()):
        if lines == "cmu":
            cmu = q1_cmu(base, Path(folder) / "cmu")
            lines = f"cmu_cancel xlna.b col_pad {-cmu:.4g}"
            name = name.replace("capacitor", f"capacitor of {cmu * 1e15:.1f} fF")
        results = evaluate(base, Path(folder) / f"change_{index}", jobs, added=lines, corner_list=typical,
                           edits=(netlist, subcircuit))
        figures = results["typical", None]
        if "error" in figures:
            raise StudyError(f"{name}: {'; '.join(figures['error'])}")
        rows.append(f"| {name} | {figures['mu_min']:.3f} at {figures['mu_min_hz'] / 1e9:.3g} GHz | "
                    f"{figures['s21_min_db']:.2f} |")
        report(rows[-1])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m loire.stability",
                                     description="Stability study of the LNA at every corner.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("search", help="seeded local search from the review's points A and B")
    command.add_argument("--trials", type=int, default=60, help="trial count (default: %(default)s)")
    command.add_argument("--seed", type=int, default=1, help="seed (default: %(default)s)")
    command.add_argument("--stretch", action="store_true", help="hold S22 and the bypass loss to their stretch rows too")
    command = commands.add_parser("attempts", help="the study's attempts at every corner, as a table")
    command = commands.add_parser("mechanism", help="the review's block at typical with one change at a time")
    command = commands.add_parser("corners", help="dc, sp and noise of a sizing file at every corner")
    command.add_argument("sizing", type=Path, nargs="?", default=SIZING)
    command.add_argument("--samples", type=int, default=0, help="mismatch samples at typical instead")
    command.add_argument("--couplings", type=Path, help="extracted lna_gain whose B-E, COL-E and B-COL couplings "
                                                        "are added to the block")
    command.add_argument("--coupling-scale", type=float, default=1.0, help="couplings scaled by this")
    command.add_argument("--bond", type=float, default=1.0, help="bond wires and ground return scaled by this")
    for command in commands.choices.values():
        command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores this process may use)")
        command.add_argument("--out", type=Path, default=None, help="work folder (default: build/stability/COMMAND)")
    arguments = parser.parse_args(argv)
    out = (arguments.out or OUT / arguments.command).resolve()

    try:
        if arguments.command == "search":
            targets = TARGETS + STRETCH if arguments.stretch else TARGETS
            records, (margin, best, trial) = search(STARTS, arguments.trials, arguments.seed, out, arguments.jobs,
                                                    targets=targets)
            print(f"search: trials written to {write_trials(records, out / 'trials.csv')}")
            path = out / "sizing.toml"
            stretch = " --stretch" if arguments.stretch else ""
            path.write_text(dump(best, f"Generated by python -m loire.stability search --seed {arguments.seed} "
                                       f"--trials {arguments.trials}{stretch}:\nthe best of its trials, trial "
                                       f"{trial}, least scaled margin {margin:.3f}."))
            print(f"search: best trial {trial}, margin {margin:.3f}, written to {path}")
        elif arguments.command == "attempts":
            print(TABLE_HEAD)
            attempts(out, arguments.jobs, report=print)
        elif arguments.command == "mechanism":
            print("| Change to the first sizing, typical | Lowest mu | S21, dB |\n| --- | --- | --- |")
            mechanism(out, arguments.jobs, report=print)
        else:
            corners_list = [_bonds(corner, arguments.bond) for corner in spec.corners()]
            if arguments.samples:
                corners_list = [corner for corner in corners_list if corner.name == "typical"]
            seeds = tuple(range(1, arguments.samples + 1)) if arguments.samples else (None,)
            added = ""
            if arguments.couplings:
                found = couplings.couplings(arguments.couplings)
                found = {name: value * arguments.coupling_scale for name, value in found.items()}
                added = couplings.spice_lines(found, "xlna.b", "xlna.e", "col_pad")
                print(f"couplings added beside the block:\n{added}", end="")
            results = evaluate(load(arguments.sizing), out, arguments.jobs, seeds, added, corners_list)
            for (corner, seed), figures in results.items():
                label = corner + (f" sample {seed}" if seed else "")
                print(f"{label}: " + ", ".join(f"{name} = {figures[name]:.5g}" for name in
                                              ("supply_current_ma", "s21_min_db", "s11_max_db", "s22_max_db",
                                               "mu_min", "mu_below_10ghz", "nf_max_db") if name in figures)
                      + (f", error: {figures['error']}" if "error" in figures else ""))
            print(TABLE_HEAD)
            print(table_row(arguments.sizing.name, results))
            margin, what, where = judge(results)
            print(f"least scaled margin {margin:.3f} ({what} at {where})")
    except (StudyError, SizingError, couplings.CouplingError, OSError) as error:
        print(f"loire.stability: {error}", file=sys.stderr)
        return 1
    return 0


def _bonds(corner, scale):
    """A corner with its bond wires and ground return scaled."""
    if scale == 1.0:
        return corner
    params = tuple((name, value * scale if name in ("l_bond", "l_ground") else value) for name, value in corner.params)
    return dataclasses.replace(corner, params=params)


if __name__ == "__main__":
    sys.exit(main())
