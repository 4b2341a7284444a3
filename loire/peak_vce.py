"""Peak-Vce study of the LNA."""

import argparse
import concurrent.futures
import csv
import dataclasses
import datetime
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import ROOT, compression, corners, devices, measure, simulate, spec
from .sizing import SIZING, SizingError, load

OUT = ROOT / "build/peak_vce"
DOC = ROOT / "doc/vce_peak"
COMMAND = "python -m loire.peak_vce attempts"

# Fast corner of the peak and slow corners of the gain and IIP3
FAST = "fast_cap_low"
SLOW = ("slow_cap_high", "slow_cap_low")

# Columns of the attempts table, with the digits each is written to
FIGURES = (
    ("supply_current_ma", 3), ("s21_min_db", 2), ("s11_max_db", 2), ("s22_max_db", 2), ("nf_max_db", 2), ("mu_min", 4),
    ("iip3_min_dbm", 2), ("small_signal_gain_db", 2), ("icp1db_dbm", 2), ("vce_peak_v", 3),
)
NAMES = tuple(name for name, _ in FIGURES)
COLUMNS = ("attempt", "name", "corner", *NAMES, "status")
NOT_RUN = "not run"

# Knob of the trade-off: the resistor that feeds Lc from the supply
KNOB = "Lc feed, ohm"
KNOB_COLUMN = "lc_feed_ohm"

# Emitter resistors: Re is drawn 20 um wide, Qref's 8 x Re 2 um wide
RE_WIDTH_UM = 20.0
QREF_RE_WIDTH_UM = 2.0
EMITTER_RATIO = 8

# Bypass of Re at RF: two full cap_cmim in parallel
BYPASS_PF = 8.0
BYPASS_COUNT = 2
DAMPING_WIDTH_UM = 80.0

# Feed of Lc in the probe: a decoupled node this far below the supply
LC_FEED_OHMS = 100.0
LC_FEED_NF = 100.0


class PeakVceError(RuntimeError):
    pass


# Binding rows the attempts keep, from the limits file


def _rows():
    return (
        ("supply_current", "supply_current_ma", spec.bound("supply_current", "min", "mA"),
         spec.bound("supply_current", "max", "mA")),
        ("s21", "s21_min_db", spec.bound("s21", "min", "dB"), None),
        ("nf", "nf_max_db", None, spec.bound("nf", "max", "dB")),
        ("s11", "s11_max_db", None, spec.bound("s11", "max", "dB")),
        ("stability", "mu_min", spec.bound("stability", "min", None), None),
        ("iip3", "iip3_min_dbm", spec.bound("iip3", "min", "dBm"), None),
    )


def _stretch():
    return (("icp1db", "icp1db_dbm", spec.bound("icp1db", "min", "dBm"), None),
            ("s22", "s22_max_db", None, spec.bound("s22", "max", "dB")),
            ("vce_peak", "vce_peak_v", None, spec.bound("vce_peak", "max", "V")))


def missed(figures, rows):
    """Names of the rows that a corner's figures miss; a figure that was not run misses nothing."""
    names = []
    for row, figure, low, high in rows:
        value = figures.get(figure)
        if value is None:
            continue
        if (low is not None and value < low) or (high is not None and value > high):
            names.append(row)
    return names


# Edits of the built netlists and benches


def emitter_resistors(ohms):
    """Lengths of Re (20 um wide) and of Qref's 8 x Re (2 um wide), in um."""
    return (devices.rppd_length_um(ohms, RE_WIDTH_UM),
            devices.rppd_length_um(EMITTER_RATIO * ohms, QREF_RE_WIDTH_UM))


def _replace(text, old, new):
    if old not in text:
        raise PeakVceError(f"the built netlist has no line {old!r} to change")
    return text.replace(old, new, 1)


def damping_length_um(ohms):
    return devices.rppd_length_um(ohms, DAMPING_WIDTH_UM)


def stabilised_emitter(ohms, count=BYPASS_COUNT, damping_ohms=0.0):
    """Re between the spiral's ground end and GND, bypassed by cap_cmim, and 8 x Re in Qref's emitter.

    With damping_ohms, an rppd of that value lies in series with the bypass capacitors."""
    re_um, ref_um = emitter_resistors(ohms)
    side = devices.cmim_side_um(BYPASS_PF * 1e-12)
    bypass = "bypass_return" if damping_ohms else "GND"

    def edit(folder):
        block = folder / "netlist/lna.spice"
        text = block.read_text()
        found = re.search(r"^XLE E GND GND (inductor .*)$", text, re.M)
        if not found:
            raise PeakVceError(f"{block}: no spiral XLE from E to GND")
        lines = [f"XLE E le_return GND {found[1]}",
                 f"XRE le_return GND GND rppd w={RE_WIDTH_UM:g}u l={re_um:g}u m=1 b=0"]
        lines += [f"XCRE{index} le_return {bypass} cap_cmim w={side:g}u l={side:g}u m=1"
                  for index in range(1, count + 1)]
        if damping_ohms:
            lines.append(f"XRDAMP bypass_return GND GND rppd w={DAMPING_WIDTH_UM:g}u "
                         f"l={damping_length_um(damping_ohms):g}u m=1 b=0")
        block.write_text(text.replace(found[0], "\n".join(lines), 1))

        bias = folder / "netlist/lna_bias.spice"
        text = bias.read_text()
        units = re.findall(r"^(XQR\d+) VB ref_base GND GND (npn13G2 .*)$", text, re.M)
        if not units:
            raise PeakVceError(f"{bias}: no Qref units from VB to GND")
        for name, device in units:
            text = _replace(text, f"{name} VB ref_base GND GND {device}", f"{name} VB ref_base ref_emitter GND {device}")
        text = _replace(text, "XCDEC ", f"XRREF ref_emitter GND GND rppd w={QREF_RE_WIDTH_UM:g}u l={ref_um:g}u m=1 b=0\n"
                                       "XCDEC ")
        bias.write_text(text)
    return edit


def fed_collector(ohms=LC_FEED_OHMS, nanofarads=LC_FEED_NF):
    """Lc returned to an off-chip node, decoupled to ground, ohms below the supply."""
    def edit(folder):
        for bench in sorted((folder / "benches").glob("*.sp")):
            text = bench.read_text()
            text = _replace(text, "\nlc supply lc_loss {l_c}\n",
                            f"\nlc lc_feed lc_loss {{l_c}}\nrlc_feed supply lc_feed {ohms:g}\n"
                            f"clc_feed lc_feed 0 {nanofarads:g}n\n")
            bench.write_text(text)
    return edit


@dataclasses.dataclass(frozen=True)
class Attempt:
    key: str
    name: str
    kind: str
    changed: str
    sizing: tuple = ()
    edits: tuple = ()
    knob: str = ""
    knob_value: float = math.nan


def _stabilised(key, ohms, count, sizing, changed, knob=""):
    re_um, ref_um = emitter_resistors(ohms)
    text = (f"Re of {ohms:g} ohm (rppd {RE_WIDTH_UM:g} x {re_um:g} um) between the spiral's ground end and GND, "
            f"bypassed by {count} cap_cmim of {BYPASS_PF:g} pF in parallel, and {EMITTER_RATIO * ohms:g} ohm "
            f"(rppd {QREF_RE_WIDTH_UM:g} x {ref_um:g} um) in Qref's emitter. {changed}")
    return Attempt(key, f"stabilised emitter, Re {ohms:g} ohm, {count} x {BYPASS_PF:g} pF", "dc-stabilised emitter",
                   text, tuple(sizing), (stabilised_emitter(ohms, count),), knob, ohms)


def collector_load(sizing, frequency=2.14e9, l_bond=1e-9, c_pad=100e-15, q_offchip=30.0, load=50.0):
    """Parallel resistance and susceptance at COL from the package, C1, C2, Rstab/Cstab and Rfb/Cfb, in ohm and S.

    Q1's own output capacitance is left out, and Rfb/Cfb returns to ground in place of the base."""
    omega = 2 * math.pi * frequency

    def capacitor(farads):
        return 1 / (1j * omega * farads)

    def parallel(*impedances):
        return 1 / sum(1 / impedance for impedance in impedances)

    lc = sizing["offchip", "lc_nh"] * 1e-9
    supply = parallel(capacitor(c_pad), 1j * omega * (l_bond + lc) + omega * lc / q_offchip)
    output = parallel(capacitor(c_pad), capacitor(sizing["capacitors", "c2_pf"] * 1e-12),
                      sizing["resistors", "rstab_ohm"] + capacitor(sizing["capacitors", "cstab_pf"] * 1e-12),
                      1j * omega * l_bond + load)
    feedback = sizing["resistors", "rfb_ohm"] + capacitor(sizing["capacitors", "cfb_pf"] * 1e-12)
    admittance = 1 / supply + 1 / (capacitor(sizing["capacitors", "c1_pf"] * 1e-12) + output) + 1 / feedback
    return 1 / admittance.real, admittance.imag


def _lowered(key, c1_pf, lc_nh, ohms=30.0, count=4):
    sizing = RECENTRED_32 + ((("capacitors", "c1_pf"), c1_pf), (("offchip", "lc_nh"), lc_nh))
    load_ohms = collector_load(load(SIZING).changed(dict(sizing)))[0]
    base = _stabilised(key, ohms, count, sizing, SPIRAL_32)
    return dataclasses.replace(
        base, name=f"Re {ohms:g} ohm, collector load lowered to {load_ohms:.0f} ohm", kind="current-limited, lower load",
        changed=base.changed + f". C1 from 0.8207 to {c1_pf:g} pF and Lc from 6.263 to {lc_nh:g} nH, which lower "
                               f"the collector's load at 2.14 GHz from {collector_load(load(SIZING))[0]:.0f} to "
                               f"{load_ohms:.0f} ohm by collector_load")


def _fed(key, ohms):
    return Attempt(key, f"Lc fed {ohms:g} ohm below the supply", "collector dc level (package)",
                   f"In every bench, Lc returns to an off-chip node fed from the supply through {ohms:g} ohm and "
                   f"decoupled by {LC_FEED_NF:g} nF, which lowers the collector's dc level by about "
                   f"{ohms * 3e-3:.2g} V at 3 mA", edits=(fed_collector(ohms),), knob="Lc feed, ohm", knob_value=ohms)


# Spiral re-centred for the bypass: 16 pF takes 0.346 nH at 2.14 GHz, so d goes from 75.89 to
# 110 um (0.649 to 0.995 nH); 32 pF takes 0.173 nH, so d goes to 93 um (0.82 nH)
RECENTRED_16 = ((("spiral", "d_um"), 110.0),)
RECENTRED_32 = ((("spiral", "d_um"), 93.0),)
SPIRAL_16 = "Spiral d from 75.89 to 110 um, which returns the inductance the bypass takes at 2.14 GHz"
SPIRAL_32 = "Spiral d from 75.89 to 93 um, which returns the inductance the bypass takes at 2.14 GHz"

# Base feed four times longer: Rb1 and each Rbal segment
HIGH_BASE = ((("rb1", "l_um"), 60.8), (("rbal", "l_um"), 122.68))

ATTEMPTS = (
    Attempt("reference", "committed sizing", "reference", "nothing", knob="Lc feed, ohm", knob_value=0.0),
    _stabilised("re_15", 15.0, 2, RECENTRED_16, SPIRAL_16),
    _stabilised("re_30", 30.0, 2, RECENTRED_16, SPIRAL_16),
    _stabilised("re_60", 60.0, 2, RECENTRED_16, SPIRAL_16),
    _stabilised("re32_15", 15.0, 4, RECENTRED_32, SPIRAL_32, "Re, ohm"),
    _stabilised("re32_30", 30.0, 4, RECENTRED_32, SPIRAL_32, "Re, ohm"),
    _stabilised("re32_60", 60.0, 4, RECENTRED_32, SPIRAL_32, "Re, ohm"),
    _stabilised("re32_120", 120.0, 4, RECENTRED_32, SPIRAL_32, "Re, ohm"),
    _lowered("load_105", 1.2, 4.0),
    _lowered("load_76", 1.6, 4.0),
    Attempt("base_feed", "base fed through 4 x Rb1", "high-impedance base feed",
            "Rb1 from 15.2 to 60.8 um (about 4 kohm to 16 kohm) and each of the four Rbal segments from 30.67 to "
            "122.68 um, so the mirror's base-current balance holds", HIGH_BASE),
    _fed("lc_feed", LC_FEED_OHMS),
    _fed("lc_feed_130", 130.0),
    _fed("lc_feed_170", 170.0),
)
ORDER = {attempt.key: index for index, attempt in enumerate(ATTEMPTS)}


# Runs


def _bench_job(job):
    folder, bench, corner = job
    where = folder / "run" / f"{bench}_{corner.name}"
    try:
        figures = simulate.block(folder / "benches" / f"{bench}.sp", corner, where, netlist_folder=folder / "netlist")
        if bench == "p1db":
            knee = compression.compression(compression.read_points(where))
            figures = {"small_signal_gain_db": knee.small_signal_gain_db, "icp1db_dbm": knee.icp1db_dbm,
                       "vce_peak_v": knee.vce_peak_v}
        elif bench == "iip3":
            figures = {"iip3_min_dbm": measure.lowest_iip3(measure.iip3_folders(where, None, "v(rf_load)")).iip3_dbm}
    except (simulate.SimulationError, measure.MeasureError) as error:
        figures = {"error": f"{bench}: {error}"}
    return folder.name, corner.name, bench, figures


def build(attempt, folder):
    """The attempt's sizing built in folder, with its netlist and bench edits applied."""
    try:
        sizing = load(SIZING).changed(dict(attempt.sizing))
    except SizingError as error:
        raise PeakVceError(f"{attempt.key}: {error}") from None
    folder = corners.build_fresh(sizing, folder, f"Sizing of the peak-Vce attempt {attempt.key}")
    for edit in attempt.edits:
        edit(folder)
    return folder


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise PeakVceError(f"git rev-parse failed: {found.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "loire", "designs", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return found.stdout.strip() + (" with uncommitted changes" if dirty else "")


def invocation(argv):
    """The command line of this run, with the cores it was pinned to."""
    cores = sorted(os.sched_getaffinity(0))
    spans = f"{cores[0]}-{cores[-1]}" if cores == list(range(cores[0], cores[-1] + 1)) else ",".join(map(str, cores))
    return f"taskset -c {spans} python -m loire.peak_vce {' '.join(argv)}"


def run(attempts, folder, jobs, iip3_corners, report=print, command=""):
    """Run every bench of the attempts in one pool and store each attempt's figures in its folder."""
    folder = Path(folder).resolve()
    corner_list = spec.corners()
    built = {attempt.key: build(attempt, folder / attempt.key) for attempt in attempts}
    tasks = []
    for attempt in attempts:
        for corner in corner_list:
            tasks.append((built[attempt.key], "p1db", corner))
            if corner.name in iip3_corners:
                tasks.append((built[attempt.key], "iip3", corner))
    for attempt in attempts:
        tasks += [(built[attempt.key], bench, corner) for corner in corner_list for bench in corners.BENCHES]

    # Long transients first, so the pool ends on the short runs
    tasks.sort(key=lambda task: ("p1db", "iip3").index(task[1]) if task[1] in ("p1db", "iip3") else 2)
    found = {attempt.key: {corner.name: {} for corner in corner_list} for attempt in attempts}
    started = datetime.datetime.now(datetime.timezone.utc)
    stamp = {"commit": commit(), "date": started.strftime("%Y-%m-%d"), "jobs": jobs,
             "iip3_corners": list(iip3_corners), "command": command}
    report(f"peak_vce: {len(tasks)} runs of {len(attempts)} attempts on {jobs} workers")
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        for done, (key, corner, bench, figures) in enumerate(pool.map(_bench_job, tasks), 1):
            entry = found[key][corner]
            if "error" in figures:
                entry.setdefault("error", []).append(figures["error"])
            else:
                entry.update(figures)
            if bench in ("p1db", "iip3") or done == len(tasks):
                report(f"peak_vce: {done}/{len(tasks)} {key} {bench} at {corner}: "
                       + ("; ".join(entry.get("error", [])) or ", ".join(f"{name} {value:.4g}" for name, value in
                                                                       figures.items())))
    for attempt in attempts:
        (built[attempt.key] / "figures.json").write_text(json.dumps({**stamp, "corners": found[attempt.key]},
                                                                    indent=1))
    return found


def stored(folder):
    """Figures of every attempt that has been run into folder, with the run's commit and date."""
    results = {}
    for attempt in ATTEMPTS:
        path = Path(folder) / attempt.key / "figures.json"
        if path.is_file():
            results[attempt.key] = json.loads(path.read_text())
    return results


# Table rows


def records(results):
    """One record per attempt and corner, in the order of the attempts and of the limits file."""
    rows = []
    for attempt in ATTEMPTS:
        if attempt.key not in results:
            continue
        stored_run = results[attempt.key]
        for corner in spec.corners():
            figures = stored_run["corners"].get(corner.name)
            if figures is None:
                raise PeakVceError(f"{attempt.key}: no figures at {corner.name}")
            row = {"attempt": attempt.key, "name": attempt.name, "corner": corner.name}
            for name, digits in FIGURES:
                if name == "iip3_min_dbm" and corner.name not in stored_run["iip3_corners"]:
                    row[name] = NOT_RUN
                elif name in figures:
                    row[name] = f"{figures[name]:.{digits}f}"
                else:
                    row[name] = ""
            errors = figures.get("error")
            row["status"] = "failed: " + "; ".join(errors) if errors else "ok"
            rows.append(row)
    return rows


def _number(text):
    return None if text in (NOT_RUN, "") else float(text)


def worst(rows):
    """Worst figure of each column over the corners of one attempt's rows, and the corner of it."""
    least = {"s21_min_db", "mu_min", "iip3_min_dbm", "small_signal_gain_db", "icp1db_dbm"}
    result = {}
    for name in NAMES:
        values = [(_number(row[name]), row["corner"]) for row in rows if _number(row[name]) is not None]
        if not values:
            continue
        if name == "supply_current_ma":
            result[name] = (min(values)[0], max(values)[0])
        else:
            result[name] = (min if name in least else max)(values, key=lambda entry: entry[0])
    return result


def verdict(rows):
    """Binding and stretch rows that an attempt misses at any corner."""
    figures = [{name: _number(row[name]) for name in NAMES} for row in rows]
    binding = sorted({name for entry in figures for name in missed(entry, _rows())})
    stretch = sorted({name for entry in figures for name in missed(entry, _stretch())})
    return binding, stretch


# Reader


def read_attempts(path):
    """The attempts table of a CSV file, each figure a float (None where the run was not made).

    A missing file, a garbled line, a failed run or a missing figure raises PeakVceError."""
    path = Path(path)
    if not path.is_file():
        raise PeakVceError(f"{path}: no attempts table")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise PeakVceError(f"{path}: no header line")
    reader = csv.reader(lines)
    header = next(reader)
    if tuple(header) != COLUMNS:
        raise PeakVceError(f"{path}: the header {header} is not {list(COLUMNS)}")
    rows = []
    for number, words in enumerate(reader, 2):
        if len(words) != len(COLUMNS):
            raise PeakVceError(f"{path}: line {number} has {len(words)} fields, not {len(COLUMNS)}: {words}")
        row = dict(zip(COLUMNS, words))
        if row["status"] != "ok":
            raise PeakVceError(f"{path}: line {number}, {row['attempt']} at {row['corner']}: {row['status']}")
        if row["corner"] not in {corner.name for corner in spec.corners()}:
            raise PeakVceError(f"{path}: line {number} names no corner of the limits file: {row['corner']!r}")
        for name in NAMES:
            text = row[name].strip()
            if not text:
                raise PeakVceError(f"{path}: line {number}, {row['attempt']} at {row['corner']}: no {name}")
            if text == NOT_RUN and name == "iip3_min_dbm":
                row[name] = None
                continue
            try:
                value = float(text)
            except ValueError:
                raise PeakVceError(f"{path}: line {number}: {name} = {text!r} is not a number") from None
            if not math.isfinite(value):
                raise PeakVceError(f"{path}: line {number}: {name} = {text!r} is not finite")
            row[name] = value
        rows.append(row)
    if not rows:
        raise PeakVceError(f"{path}: no rows")
    return rows


# Output files


def _banner(stamps):
    runs = ", ".join(sorted({f"commit {stamp['commit']} on {stamp['date']}" for stamp in stamps}))
    return (f"# Generated by {COMMAND} (loire/peak_vce.py) from its runs in build/peak_vce ({runs}).\n"
            f"# Do not edit; run the command again.\n")


def write_csv(rows, path, stamps):
    with open(path, "w", newline="") as handle:
        handle.write(_banner(stamps))
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return path


def _cell(row, name):
    text = row[name]
    return text if text else "missing"


def corner_table(rows):
    head = ("| Corner | Current, mA | S21, dB | S11, dB | S22, dB | NF, dB | mu | IIP3, dBm | Gain, dB | ICP1dB, dBm | "
            "Peak Vce, V | Run |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    lines = [head]
    for row in rows:
        lines.append(f"| {row['corner']} | " + " | ".join(_cell(row, name) for name in NAMES) + f" | {row['status']} |")
    return "\n".join(lines)


def summary_table(grouped):
    head = ("| Attempt | Current, mA | S21, dB | S11, dB | S22, dB | NF, dB | mu | IIP3, dBm | ICP1dB, dBm | Peak Vce, V | "
            "Binding rows missed | Stretch rows missed |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    lines = [head]
    for name, rows in grouped:
        found = worst(rows)
        binding, stretch = verdict(rows)
        failed = [row for row in rows if row["status"] != "ok"]

        def at(figure, digits):
            if figure not in found:
                return "missing"
            value, where = found[figure]
            return f"{value:.{digits}f} ({where})"

        low, high = found.get("supply_current_ma", (math.nan, math.nan))
        held = ", ".join(binding) or "none"
        if failed:
            held = "failed runs at " + ", ".join(row["corner"] for row in failed)
        lines.append(f"| {name} | {low:.2f} to {high:.2f} | {at('s21_min_db', 2)} | {at('s11_max_db', 2)} | "
                     f"{at('s22_max_db', 2)} | {at('nf_max_db', 2)} | {at('mu_min', 4)} | {at('iip3_min_dbm', 2)} | "
                     f"{at('icp1db_dbm', 2)} | {at('vce_peak_v', 3)} | {held} | {', '.join(stretch) or 'none'} |")
    return "\n".join(lines)


def tradeoff(rows):
    """Knob, peak Vce at the fast corner and the slow corners' ICP1dB and IIP3 of the knob's attempts.

    The peak of every corner is kept too, because the cap-low corners peak highest."""
    by_key = {}
    for row in rows:
        by_key.setdefault(row["attempt"], {})[row["corner"]] = row
    points = []
    for attempt in ATTEMPTS:
        if attempt.knob != KNOB or attempt.key not in by_key:
            continue
        found = by_key[attempt.key]
        points.append({
            "attempt": attempt.key, KNOB_COLUMN: f"{attempt.knob_value:g}",
            "vce_peak_fast_v": found[FAST]["vce_peak_v"],
            "vce_peak_max_v": f"{max(float(entry['vce_peak_v']) for entry in found.values()):.3f}",
            **{f"icp1db_{corner}_dbm": found[corner]["icp1db_dbm"] for corner in SLOW},
            **{f"iip3_{corner}_dbm": found[corner]["iip3_min_dbm"] for corner in SLOW},
            "s21_min_db": f"{min(float(entry['s21_min_db']) for entry in found.values()):.2f}",
        })
    return points


def write_tradeoff(points, path, stamps):
    with open(path, "w", newline="") as handle:
        handle.write(_banner(stamps))
        writer = csv.DictWriter(handle, list(points[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(points)
    return path


def plot_tradeoff(points, path):
    """Peak Vce at the fast corner against the slow corners' ICP1dB, as an SVG; skipped without matplotlib."""
    try:
        import matplotlib
        matplotlib.use("svg")
        from matplotlib import pyplot
    except ImportError:
        return None
    matplotlib.rcParams["svg.hashsalt"] = "loire"
    figure, axes = pyplot.subplots(figsize=(5.5, 3.8))
    peaks = [float(point["vce_peak_fast_v"]) for point in points]
    knees = [min(float(point[f"icp1db_{corner}_dbm"]) for corner in SLOW) for point in points]
    axes.plot(knees, peaks, "o-", color="tab:blue")
    for point, knee, peak in zip(points, knees, peaks):
        axes.annotate(f"{point[KNOB_COLUMN]} ohm", (knee, peak), textcoords="offset points", xytext=(4, 4),
                      fontsize=8)
    axes.axhline(spec.bound("vce_peak", "max", "V"), color="tab:red", linestyle="--", linewidth=1)
    axes.axvline(spec.bound("icp1db", "min", "dBm"), color="tab:red", linestyle=":", linewidth=1)
    axes.set_xlabel("ICP1dB, lower slow corner (dBm)")
    axes.set_ylabel(f"Peak Vce at {FAST} (V)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Date": None, "Creator": f"{COMMAND} (loire/peak_vce.py)"})
    pyplot.close(figure)
    return path


def write_records(results, rows, doc):
    """One record per attempt: what was changed, the run and its table."""
    paths = []
    for attempt in ATTEMPTS:
        if attempt.key not in results:
            continue
        stamp = results[attempt.key]
        mine = [row for row in rows if row["attempt"] == attempt.key]
        binding, stretch = verdict(mine)
        failed = [row for row in mine if row["status"] != "ok"]
        index = ORDER[attempt.key]
        qualifies = not failed and not binding and not stretch
        lines = [f"# Attempt {index}: {attempt.name}", "",
                 f"<!-- Generated by {COMMAND} (loire/peak_vce.py); do not edit, run the command again. -->", "",
                 f"Kind: {attempt.kind}. Changed from the committed sizing: {attempt.changed}.", "",
                 f"Run: `{stamp['command']}` on commit {stamp['commit']}, {stamp['date']}. The p1db, dc, sp and "
                 f"noise benches ran at every corner, and the iip3 bench at "
                 f"{', '.join(stamp['iip3_corners'])}.", "",
                 corner_table(mine), "",
                 f"Binding rows missed: {', '.join(binding) or 'none'}. Stretch rows missed: "
                 f"{', '.join(stretch) or 'none'}." + (" Failed runs: " + ", ".join(row["corner"] for row in failed)
                                                       + "." if failed else ""), "",
                 "The attempt meets vce_peak with every binding row and icp1db held." if qualifies else
                 "The attempt does not qualify for the vce_peak row.", ""]
        path = Path(doc) / f"attempt_{index}.md"
        path.write_text("\n".join(lines))
        paths.append(path)
    return paths


def write_outputs(folder, doc, report=print):
    results = stored(folder)
    if not results:
        raise PeakVceError(f"{folder}: no attempt has been run")
    absent = [attempt.key for attempt in ATTEMPTS if attempt.key not in results]
    if absent:
        report(f"peak_vce: not run into {folder}: {', '.join(absent)}")
    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    rows = records(results)
    stamps = list(results.values())
    report(f"peak_vce: wrote {write_csv(rows, doc / 'attempts.csv', stamps)}")
    points = tradeoff(rows)
    if points:
        report(f"peak_vce: wrote {write_tradeoff(points, doc / 'tradeoff.csv', stamps)}")
        plotted = plot_tradeoff(points, doc / "tradeoff.svg")
        report(f"peak_vce: wrote {plotted}" if plotted else "peak_vce: no matplotlib, so no tradeoff.svg")
    for path in write_records(results, rows, doc):
        report(f"peak_vce: wrote {path}")
    grouped = [(attempt.name, [row for row in rows if row["attempt"] == attempt.key]) for attempt in ATTEMPTS
               if attempt.key in results]
    return summary_table(grouped)


def more_iip3(key, folder, corner_names, jobs, command, report=print):
    """The iip3 bench at more corners on an attempt's stored build, added to its stored figures."""
    built = Path(folder).resolve() / key
    path = built / "figures.json"
    if not path.is_file():
        raise PeakVceError(f"{path}: the attempt {key} has not been run")
    stored_run = json.loads(path.read_text())
    tasks = [(built, "iip3", spec.corner(name)) for name in corner_names]
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        for _, corner, _, figures in pool.map(_bench_job, tasks):
            entry = stored_run["corners"][corner]
            if "error" in figures:
                entry.setdefault("error", []).append(figures["error"])
            else:
                entry.update(figures)
            report(f"peak_vce: {key} iip3 at {corner}: {figures}")
    stored_run["iip3_corners"] = [corner.name for corner in spec.corners()
                                  if corner.name in {*stored_run["iip3_corners"], *corner_names}]
    stored_run["command"] += f"; then {command} on commit {commit()}"
    path.write_text(json.dumps(stored_run, indent=1))


def probe(keys, folder, jobs, report=print):
    """dc, sp and noise of attempts at every corner, for the attempts whose transients are not run."""
    table = {attempt.key: attempt for attempt in ATTEMPTS}
    lines = ["| Attempt | Corner | Current, mA | S21, dB | S11, dB | NF, dB | mu | mu at, GHz |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for key in keys:
        built = build(table[key], Path(folder).resolve() / f"probe_{key}")
        results = corners.run(built, spec.corners(), jobs=jobs)
        for (corner, _), figures in results.items():
            if "error" in figures:
                raise PeakVceError(f"{key} at {corner}: {'; '.join(figures['error'])}")
            lines.append(f"| {key} | {corner} | {figures['supply_current_ma']:.3f} | {figures['s21_min_db']:.2f} | "
                         f"{figures['s11_max_db']:.2f} | {figures['nf_max_db']:.2f} | {figures['mu_min']:.4f} | "
                         f"{figures['mu_min_hz'] / 1e9:.3g} |")
            report(lines[-1])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m loire.peak_vce", description="Peak-Vce study of the LNA.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("attempts", help="run the attempts at every corner and write doc/vce_peak")
    command.add_argument("--jobs", type=int, default=min(4, len(os.sched_getaffinity(0))),
                         help="ngspice runs at once (default: %(default)s)")
    command.add_argument("--folder", type=Path, default=OUT, help="work folder (default: build/peak_vce)")
    command.add_argument("--doc", type=Path, default=DOC, help="output folder (default: doc/vce_peak)")
    command.add_argument("--only", nargs="+", choices=[attempt.key for attempt in ATTEMPTS],
                         help="run only these attempts; the tables take every attempt run into the folder")
    command.add_argument("--iip3", nargs="+", default=list(SLOW), help="corners of the iip3 bench "
                                                                       "(default: %(default)s)")
    command.add_argument("--write-only", action="store_true", help="write the tables from the stored runs")
    command = commands.add_parser("probe", help="dc, sp and noise of attempts at every corner")
    command.add_argument("keys", nargs="+", choices=[attempt.key for attempt in ATTEMPTS])
    command.add_argument("--jobs", type=int, default=min(4, len(os.sched_getaffinity(0))),
                         help="ngspice runs at once (default: %(default)s)")
    command.add_argument("--folder", type=Path, default=OUT, help="work folder (default: build/peak_vce)")
    command = commands.add_parser("iip3", help="the iip3 bench at more corners of an attempt already run")
    command.add_argument("key", choices=[attempt.key for attempt in ATTEMPTS])
    command.add_argument("corners", nargs="+", choices=[corner.name for corner in spec.corners()])
    command.add_argument("--jobs", type=int, default=min(4, len(os.sched_getaffinity(0))),
                         help="ngspice runs at once (default: %(default)s)")
    command.add_argument("--folder", type=Path, default=OUT, help="work folder (default: build/peak_vce)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "iip3":
            more_iip3(arguments.key, arguments.folder, arguments.corners, arguments.jobs,
                      invocation(sys.argv[1:] if argv is None else argv))
            return 0
        if arguments.command == "probe":
            print("\n".join(probe(arguments.keys, arguments.folder, arguments.jobs, report=lambda line: None)))
            return 0
        if not arguments.write_only:
            chosen = [attempt for attempt in ATTEMPTS if not arguments.only or attempt.key in arguments.only]
            run(chosen, arguments.folder, arguments.jobs, arguments.iip3,
                command=invocation(sys.argv[1:] if argv is None else argv))
        print(write_outputs(arguments.folder, arguments.doc))
    except (PeakVceError, SizingError, simulate.SimulationError) as error:
        print(f"peak_vce: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
