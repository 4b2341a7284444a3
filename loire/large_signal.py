"""Large-signal benches: run time and the reference runs."""

import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import resource
import sys
from pathlib import Path

from . import ROOT, benches, compression, devices, equations, measure, simulate, spec
from .sizing import SIZING, load

REFERENCE = ROOT / "tests/cases/large_signal_reference.toml"
REFERENCE_POINTS = 2 ** 16
REFERENCE_SETTLING = 10

# Corners of the reference runs in each mode; bypass runs at the corner where its step failed too
MODES = {"iip3": ("typical",), "bypass": ("typical", "fast_cap_low")}
LEVELS = {"iip3": benches.IIP3_PIN_DBM, "bypass": benches.BYPASS_PIN_DBM}

# Compression reference: 90 ns holds at the bench's tolerances
P1DB_REFERENCE_HOLD = 90e-9
P1DB_REFERENCE_OPTIONS = benches.P1DB_OPTIONS
SETTLED_DB = 0.1
SLIDE = 5e-9
OUTPUT = "v(rf_load)"

# Inputs of the reference runs; a change to any of them leaves the reference stale
SOURCES = ["designs/lna/sizing.toml", "designs/lna/netlist/lna.spice", "designs/lna/netlist/lna_bias.spice",
           "designs/lna/netlist/lna_gain.spice", "designs/lna/templates/package.sp.j2",
           "designs/lna/templates/two_tone.sp.j2", "designs/lna/templates/p1db.sp.j2", "loire/spiral.py"]


class LargeSignalError(RuntimeError):
    pass


def fingerprint(root=ROOT):
    digest = hashlib.sha256()
    for name in SOURCES:
        path = Path(root, name)
        if not path.is_file():
            raise LargeSignalError(f"{path} is missing")
        digest.update(name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def hand(sizing, folder, corner_name="typical"):
    """Hand figures of the block as sized at the corner."""
    return equations.sized_design(sizing, spec.corner(corner_name), Path(folder))


def time_constant(design):
    return equations.bias_time_constant(design.q1, design.network, design.package, design.bias)


# Settling of the products over sliding windows


def settling_curve(time, values, low, high, pin_dbm, last_start, window=benches.WINDOW, slide=SLIDE):
    """IIP3 of both products over windows that start every slide seconds, ending with the one at last_start."""
    starts = [index * slide for index in range(int(math.floor(last_start / slide - 1e-9)) + 1)] + [last_start]
    return [(start, measure.two_tone(time, values, low, high, pin_dbm, start, window).iip3_dbm()) for start in starts]


def settled_after(curve, tolerance=SETTLED_DB):
    """The earliest window start after which both products stay within tolerance of the last window's."""
    if not curve:
        raise LargeSignalError("no settling curve")
    final = curve[-1][1]
    settled = curve[-1][0]
    for start, figures in reversed(curve):
        if any(abs(value - last) > tolerance for value, last in zip(figures, final)):
            break
        settled = start
    return settled


# Runs


def run_deck(job):
    """Run one deck at a corner; return its folder, figures and the CPU seconds of ngspice."""
    title, text, folder, corner_name, *replaced = job
    netlists = simulate.block_netlists(replaced=replaced[0] if replaced else None)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"large-signal: {title} in {folder}", flush=True)
    bench = Path(folder).with_suffix(".sp")
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(text)
    try:
        figures = simulate.run(simulate.deck(title, spec.corner(corner_name), netlists, bench), folder)
        error = None
    except simulate.SimulationError as failure:
        figures, error = {}, str(failure)
    return folder, figures, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before, error


def run_all(jobs, workers):
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        return list(pool.map(run_deck, jobs))


def reference_decks(sizing, settles, folder):
    """One deck a tone pair in each mode and corner at the reference grid, keeping the settling span.

    settles gives the settling span of each corner in seconds."""
    decks = []
    for mode, bypass, options in (("iip3", False, benches.BLOCK_OPTIONS), ("bypass", True, benches.BYPASS_OPTIONS)):
        pin_dbm = LEVELS[mode]
        for corner_name in MODES[mode]:
            for low, high in benches.PAIRS:
                tag = f"{mode}_{corner_name}_{low / 1e6:.0f}_{high / 1e6:.0f}"
                text = benches.block_two_tone(f"reference {tag}", benches.two_tone_circuit(sizing, bypass), pin_dbm,
                                              "* Reference run of python -m loire.large_signal reference",
                                              ports=bypass, points=REFERENCE_POINTS, settle=settles[corner_name],
                                              pairs=[(low, high)], options=options, lower=False, keep_settling=True)
                decks.append((mode, corner_name, (low, high), pin_dbm,
                              (f"reference {tag}", text, folder / tag, corner_name)))
    return decks


def reference(folder, workers, out=REFERENCE):
    sizing = load(SIZING)
    taus = {name: time_constant(hand(sizing, folder / f"hand_{name}", name))
            for name in sorted(set(sum(MODES.values(), ())))}
    decks = reference_decks(sizing, {name: REFERENCE_SETTLING * value for name, value in taus.items()}, folder)
    compression_deck = ("reference p1db", benches.block_p1db("reference p1db", sizing,
                                                             "* Reference run of python -m loire.large_signal reference",
                                                             hold=P1DB_REFERENCE_HOLD, options=P1DB_REFERENCE_OPTIONS),
                        folder / "p1db", "typical")
    results = run_all([compression_deck] + [deck[-1] for deck in decks], workers)
    p1db_folder, _, p1db_cpu, p1db_error = results.pop(0)
    if p1db_error:
        raise LargeSignalError(p1db_error)
    knee = compression.compression(compression.read_points(p1db_folder))
    print(f"large-signal: p1db: ICP1dB {knee.icp1db_dbm:.3f} dBm, peak Vce {knee.vce_peak_v:.4f} V, "
          f"{p1db_cpu:.0f} s of CPU")

    lines = ["# Generated by python -m loire.large_signal reference; do not edit.",
             "# Reference runs of the block's large-signal benches, at typical and, in bypass, at",
             "# fast_cap_low too. The two-tone runs take 2^16 points a window, ten hand time constants",
             "# of the corner's settling and the sign-off benches' tolerances. The accuracy test of",
             "# tests/test_large_signal.py holds the benches to them.",
             f'fingerprint = "{fingerprint()}"', f"points = {REFERENCE_POINTS}", f'options = "{benches.BLOCK_OPTIONS}"',
             f'bypass_options = "{benches.BYPASS_OPTIONS}"', ""]
    for name, value in taus.items():
        lines += [f"# Hand time constant and settling at {name}", f"[settling.{name}]",
                  f"time_constant_ns = {value * 1e9:.4f}", f"settle_ns = {REFERENCE_SETTLING * value * 1e9:.4f}", ""]
    lines += ["# Compression with 90 ns holds",
              "[p1db]", f"hold_ns = {P1DB_REFERENCE_HOLD * 1e9:g}", f'options = "{P1DB_REFERENCE_OPTIONS}"',
              f"small_signal_gain_db = {knee.small_signal_gain_db:.4f}", f"icp1db_dbm = {knee.icp1db_dbm:.4f}",
              f"vce_peak_v = {knee.vce_peak_v:.5f}", f"cpu_s = {p1db_cpu:.0f}", ""]
    for (mode, corner_name, (low, high), pin_dbm, _), (run_folder, _, cpu, error) in zip(decks, results):
        if error:
            raise LargeSignalError(error)
        plan = measure.read_plan(run_folder)
        vectors = measure.read_raw(run_folder / plan[0].raw, ["time", OUTPUT])
        curve = settling_curve(vectors["time"], vectors[OUTPUT], low, high, pin_dbm, plan[0].start)
        below, above = curve[-1][1]
        settled = settled_after(curve)
        print(f"large-signal: {mode} at {corner_name} {low / 1e6:.0f}/{high / 1e6:.0f} MHz: IIP3 {below:.3f}/"
              f"{above:.3f} dBm, settled to {SETTLED_DB:g} dB after {settled * 1e9:.0f} ns, {cpu:.0f} s of CPU")
        lines += [f"[[{mode}]]", f'corner = "{corner_name}"', f"low_mhz = {low / 1e6:.0f}",
                  f"high_mhz = {high / 1e6:.0f}", f"pin_dbm = {pin_dbm:g}", f"below_dbm = {below:.4f}",
                  f"above_dbm = {above:.4f}", f"settled_ns = {settled * 1e9:.1f}", f"cpu_s = {cpu:.0f}", ""]
    Path(out).write_text("\n".join(lines))
    print(f"large-signal: reference -> {out}")


def read_reference(path=REFERENCE):
    """The committed reference, refused when its inputs have changed since it was run."""
    from . import tomlfile

    table = tomlfile.read(path, LargeSignalError, "reference")
    if table.get("fingerprint") != fingerprint():
        raise LargeSignalError(f"{path} was run on other sources than {', '.join(SOURCES)}; "
                               "run python -m loire.large_signal reference again")
    if not isinstance(table.get("p1db"), dict):
        raise LargeSignalError(f"{path}: no [p1db] reference")
    for mode, corner_names in MODES.items():
        entries = table.get(mode, [])
        levels = {entry.get("pin_dbm") for entry in entries}
        if levels - {LEVELS[mode]}:
            raise LargeSignalError(f"{path}: the {mode} runs are at {sorted(map(str, levels))} dBm per tone, "
                                   f"not the bench's {LEVELS[mode]:g} dBm")
        found = {entry.get("corner") for entry in entries}
        if found - set(corner_names):
            raise LargeSignalError(f"{path}: the {mode} runs name corners {sorted(map(str, found))}, "
                                   f"not only {', '.join(corner_names)}")
        for corner_name in corner_names:
            pairs = {(entry.get("low_mhz", 0) * 1e6, entry.get("high_mhz", 0) * 1e6) for entry in entries
                     if entry.get("corner") == corner_name}
            if pairs != set(benches.PAIRS):
                raise LargeSignalError(f"{path}: the {mode} runs at {corner_name} cover {sorted(pairs)}, "
                                       "not every tone pair")
            if "settle_ns" not in table.get("settling", {}).get(corner_name, {}):
                raise LargeSignalError(f"{path}: no settling span at {corner_name}")
    return table


# Where the time of one run goes

RUSAGE = re.compile(r"^(Transient timepoints|Transient iterations|Transient load time|Rejected timepoints|"
                    r"Transient analysis time) = ([\d.eE+-]+)", re.M)


def _edited(text, drop=(), add=()):
    lines = [line for line in text.splitlines() if line.split(" ")[0] not in drop]
    at = next(index for index, line in enumerate(lines) if line.startswith(".subckt")) + 2
    return "\n".join(lines[:at] + list(add) + lines[at:]) + "\n"


def variants(sizing):
    """Cell netlists of the timing study: the block as drawn, and three diagnostic changes."""
    bias = (ROOT / "build/netlist/lna_bias.spice").read_text()
    gain = (ROOT / "build/netlist/lna_gain.spice").read_text()
    q1 = [line.split(" ")[0] for line in gain.splitlines() if line.startswith("XQ1_")]
    reference_current = equations.q1_current(sizing) * sizing.qref.units * sizing.qref.nx / (
        sizing.q1.units * sizing.q1.nx)
    ideal = (".subckt lna_bias VDD GND BYP VB\n"
             f"iref VDD VB dc {reference_current:.6g}\n"
             f"XQR VB ref_base GND GND npn13G2 Nx={sizing.qref.nx} m={sizing.qref.units}\n"
             f"rbal VB ref_base {devices.rppd_ohms(sizing.rbal.w_um, sizing.rbal.l_um) * sizing.rbal.segments:.6g}\n"
             f"XCDEC VB GND cap_cmim w={sizing.cdec.w_um}u l={sizing.cdec.l_um}u m=1\n.ends\n")
    startup = ("XMSU", "XQS", "XMSW", "XMCL")
    return {
        "as drawn": {},
        "Q1 as one instance, m = 24": {"lna_gain": _edited(gain, q1, [f"XQ1 COL B E GND npn13G2 Nx={sizing.q1.nx} "
                                                                        f"m={sizing.q1.units}"])},
        "bias cell as an ideal mirror": {"lna_bias": ideal},
        "start-up circuit removed": {"lna_bias": _edited(bias, startup)},
    }


def timing_decks(sizing, folder):
    """A single -30 dBm run of 2130/2140 MHz at typical under each setting and netlist change."""
    span = dict(settle=benches.BLOCK_SETTLE)
    settings = [("sign-off bench", {}, "as drawn"),
                ("2^14 points", {"points": 2 ** 14}, "as drawn"),
                ("2^15 points", {"points": 2 ** 15}, "as drawn"),
                ("2^12 points", {"points": 2 ** 12}, "as drawn"),
                ("2^13 points, default trtol", {"options": benches.BLOCK_OPTIONS.replace(" trtol=50", "")}, "as drawn"),
                ("reltol 1e-3", {"options": benches.BLOCK_OPTIONS.replace("reltol=1e-5", "reltol=1e-3")}, "as drawn"),
                ("abstol 1e-15", {"options": benches.BLOCK_OPTIONS.replace("abstol=1e-12", "abstol=1e-15")},
                 "as drawn"),
                ("gear, order 2", {"options": benches.BLOCK_OPTIONS.replace("method=trap", "method=gear maxord=2")},
                 "as drawn"),
                ("ten time constants of settling", {"settle": 270e-9}, "as drawn")]
    settings += [(name, {}, name) for name in variants(sizing) if name != "as drawn"]
    decks = []
    for index, (name, change, cells) in enumerate(settings):
        grid = span | change
        text = benches.block_two_tone(f"timing: {name}", benches.two_tone_circuit(sizing), benches.IIP3_PIN_DBM,
                                      "* Timing run of python -m loire.large_signal timing", pairs=[(2130e6, 2140e6)],
                                      lower=False, **grid)
        text = text.replace("\n.endc", "\nrusage all\n.endc", 1)
        decks.append((name, cells, (f"timing {index}", text, folder / f"timing_{index}", "typical")))
    return decks


def timing(folder, workers):
    sizing = load(SIZING)
    netlists = variants(sizing)
    decks = timing_decks(sizing, folder)
    jobs = []
    for name, cells, job in decks:
        # Write the changed cells beside the run, in place of the built ones
        replaced = {}
        for cell, body in netlists[cells].items():
            path = Path(job[2]).with_name(f"{Path(job[2]).name}_{cell}.spice")
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(body)
            replaced[cell] = path
        jobs.append((*job, replaced))
    print("| Setting | CPU (s) | Time points | Newton iterations | Device load (s) | IIP3 below, above (dBm) |")
    print("| --- | --- | --- | --- | --- | --- |")
    for (name, cells, _), (run_folder, _, cpu, error) in zip(decks, run_all(jobs, workers)):
        if error:
            print(f"| {name} | {cpu:.1f} | stopped: {error.split(': ')[-1]} | | | |")
            continue
        log = (Path(run_folder) / "run.log").read_text()
        found = dict(RUSAGE.findall(log))
        plan = measure.read_plan(run_folder)
        run = measure.read_run(run_folder, plan[0], OUTPUT)
        below, above = run.iip3_dbm()
        print(f"| {name} | {cpu:.1f} | {int(float(found['Transient timepoints']))} | "
              f"{int(float(found['Transient iterations']))} | {float(found['Transient load time']):.1f} | "
              f"{below:.3f}, {above:.3f} |")


def compression_decks(sizing, folder):
    """The p1db bench at typical under other steps, truncation-error tests and holds."""
    base = benches.P1DB_OPTIONS.replace(" trtol=1", "")
    uniform = base + " trtol=1000"
    settings = [("sign-off bench", {}),
                ("hold 30 ns", {"hold": 30e-9}),
                ("hold 90 ns (reference)", {"hold": P1DB_REFERENCE_HOLD}),
                ("maximum step 1/32 cycle", {"steps_per_cycle": 32}),
                ("trtol 7, maximum step 1/32 cycle, hold 30 ns",
                 {"options": base, "steps_per_cycle": 32, "hold": 30e-9})]
    settings += [(f"uniform steps of 1/{steps} cycle, hold 30 ns",
                  {"options": uniform, "steps_per_cycle": steps, "hold": 30e-9}) for steps in (32, 64, 128, 256, 512)]
    settings += [("trtol 0.3", {"options": base + " trtol=0.3"}),
                 ("reltol 1e-6", {"options": benches.P1DB_OPTIONS.replace("reltol=1e-5", "reltol=1e-6")})]
    decks = []
    for index, (name, change) in enumerate(settings):
        text = benches.block_p1db(f"compression: {name}", sizing,
                                  "* Compression run of python -m loire.large_signal compression", **change)
        text = text.replace("\n.endc", "\nrusage all\n.endc", 1)
        decks.append((name, (f"compression {index}", text, folder / f"compression_{index}", "typical")))
    return decks


def compression_study(folder, workers):
    decks = compression_decks(load(SIZING), folder)
    print("| Setting | CPU (s) | Time points | Rejected | Small-signal gain (dB) | ICP1dB (dBm) | Peak Vce (V) |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for (name, _), (run_folder, _, cpu, error) in zip(decks, run_all([deck[1] for deck in decks], workers)):
        if error:
            print(f"| {name} | {cpu:.1f} | stopped: {error.split(': ')[-1]} | | | | |")
            continue
        found = dict(RUSAGE.findall((Path(run_folder) / "run.log").read_text()))
        knee = compression.compression(compression.read_points(run_folder))
        print(f"| {name} | {cpu:.1f} | {int(float(found['Transient timepoints']))} | "
              f"{int(float(found['Rejected timepoints']))} | {knee.small_signal_gain_db:.3f} | "
              f"{knee.icp1db_dbm:.3f} | {knee.vce_peak_v:.4f} |")


def bench_times(folder):
    """Wall seconds of each bench's run at each corner of a sign-off run, from its files' times.

    A run starts when sign-off writes its deck and ends with the last file it
    leaves, the post script's log where there is one."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LargeSignalError(f"{folder}: no sign-off run folder")
    times = {}
    for deck in sorted(folder.glob("*/*/run.sp")):
        run = deck.parent
        stamps = [path.stat().st_mtime for path in run.iterdir() if path.is_file()]
        times.setdefault(run.parent.name, {})[run.name] = max(stamps) - deck.stat().st_mtime
    if not times:
        raise LargeSignalError(f"{folder}: no bench runs (no */*/run.sp)")
    return times


def print_times(folder):
    times = bench_times(folder)
    print("| Bench | Runs | Longest run (s) | Sum of runs (s) |")
    print("| --- | --- | --- | --- |")
    for bench, runs in times.items():
        print(f"| {bench} | {len(runs)} | {max(runs.values()):.0f} | {sum(runs.values()):.0f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m loire.large_signal",
                                     description="Reference runs and the timing study of the large-signal benches.")
    parser.add_argument("command", choices=("reference", "timing", "compression", "times"))
    parser.add_argument("--folder", type=Path, default=ROOT / "build/large_signal",
                        help="run folder; for times, a sign-off run's spec folder (build/signoff/lna/spec)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "reference":
            reference(arguments.folder, arguments.jobs)
        elif arguments.command == "times":
            print_times(arguments.folder)
        elif arguments.command == "timing":
            timing(arguments.folder, arguments.jobs)
        else:
            compression_study(arguments.folder, arguments.jobs)
    except (LargeSignalError, measure.MeasureError, simulate.SimulationError) as error:
        print(f"large-signal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
