"""Single-tone compression."""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy

from .measure import MeasureError, fourier, read_raw

PLAN = "p1db.plan"
RAW = "p1db.raw"
VCE_NODE = "p1db_vce"

LOAD_OHMS = 50.0
COMPRESSION_DB = 1.0

# The two lowest levels must agree this well to count as small-signal
SMALL_SIGNAL_DB = 0.05


@dataclasses.dataclass(frozen=True)
class Level:
    pin_dbm: float
    start: float
    window: float


@dataclasses.dataclass(frozen=True)
class Plan:
    raw: str
    output: str
    vce: str
    frequency: float
    levels: tuple


@dataclasses.dataclass(frozen=True)
class Point:
    """Output power, gain and highest vce of one level."""
    pin_dbm: float
    pout_dbm: float
    gain_db: float
    vce_max: float


@dataclasses.dataclass(frozen=True)
class Compression:
    small_signal_gain_db: float
    icp1db_dbm: float
    ocp1db_dbm: float
    vce_peak_v: float


def _numbers(path, number, line, words):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}:{number}: a value is not a number: {line!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}:{number}: a value is not finite: {line!r}")
    return values


def read_plan(folder):
    """The raw file, vectors, frequency and level windows that a p1db deck recorded in its folder."""
    path = Path(folder) / PLAN
    if not path.is_file():
        raise MeasureError(f"{path}: no plan; the p1db deck did not finish")
    run, levels = None, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "run" and run is not None:
            raise MeasureError(f"{path}:{number}: a second run line: {line!r}")
        if words[0] == "run" and len(words) == 5:
            run = (words[1], words[2], words[3], *_numbers(path, number, line, words[4:]))
        elif words[0] == "level" and len(words) == 4:
            levels.append(Level(*_numbers(path, number, line, words[1:])))
        else:
            raise MeasureError(f"{path}:{number}: neither the run nor a level: {line!r}")
    if run is None:
        raise MeasureError(f"{path}: names no run")
    if len(levels) < 3:
        raise MeasureError(f"{path}: lists {len(levels)} levels, not three or more")
    if any(upper.pin_dbm <= lower.pin_dbm for lower, upper in zip(levels, levels[1:])):
        raise MeasureError(f"{path}: the levels do not rise")
    return Plan(*run, tuple(levels))


def _dbm(amplitude):
    if not amplitude > 0:
        raise MeasureError(f"an output amplitude of {amplitude:g} V has no power in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHMS) / 1e-3)


def read_points(folder):
    """Output power, gain and highest vce of every level in a p1db run folder."""
    plan = read_plan(folder)
    vectors = read_raw(Path(folder) / plan.raw, ["time", plan.output, plan.vce])
    time = vectors["time"]
    points = []
    for level in plan.levels:
        amplitude = abs(fourier(time, vectors[plan.output], [plan.frequency], level.start, level.window)[0])
        pout = _dbm(amplitude)
        points.append(Point(level.pin_dbm, pout, pout - level.pin_dbm,
                            window_maximum(time, vectors[plan.vce], level.start, level.window)))
    return points


def window_maximum(time, values, start, window):
    """The highest value of the piecewise-linear waveform over [start, start + window]."""
    inside = (time > start) & (time < start + window)
    edges = numpy.interp([start, start + window], time, values)
    return float(max(edges.max(), values[inside].max(initial=-math.inf)))


def compression(points):
    """ICP1dB, the output power there and the interpolated vce peak from points of rising input."""
    if len(points) < 3:
        raise MeasureError(f"{len(points)} levels are too few; three or more are needed")
    if any(upper.pin_dbm <= lower.pin_dbm for lower, upper in zip(points, points[1:])):
        raise MeasureError("the levels do not rise")

    # Check that the lowest level is small-signal
    small = points[0].gain_db
    spread = points[1].gain_db - small
    if abs(spread) > SMALL_SIGNAL_DB:
        raise MeasureError(f"the gain changes by {spread:+.3f} dB from {points[0].pin_dbm:g} to "
                           f"{points[1].pin_dbm:g} dBm, more than {SMALL_SIGNAL_DB:g} dB, so the lowest level "
                           f"is not small-signal")

    # Find the first level 1 dB under the small-signal gain
    target = small - COMPRESSION_DB
    for below, above in zip(points, points[1:]):
        if above.gain_db <= target:
            break
    else:
        raise MeasureError(f"the gain never compresses by {COMPRESSION_DB:g} dB (it is {points[-1].gain_db:.3f} dB "
                           f"at {points[-1].pin_dbm:g} dBm against {small:.3f} dB small-signal)")

    # Interpolate input and vce between the bracketing levels
    fraction = (below.gain_db - target) / (below.gain_db - above.gain_db)
    icp = below.pin_dbm + fraction * (above.pin_dbm - below.pin_dbm)
    vce = below.vce_max + fraction * (above.vce_max - below.vce_max)
    return Compression(small, icp, icp + target, vce)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m loire.compression",
                                     description="Print ICP1dB and the vce peak of a p1db run folder.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the p1db deck (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("p1db: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result = compression(read_points(arguments.folder))
    except MeasureError as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1
    print(f"small_signal_gain_db = {result.small_signal_gain_db:.3f}")
    print(f"icp1db_dbm = {result.icp1db_dbm:.3f}")
    print(f"ocp1db_dbm = {result.ocp1db_dbm:.3f}")
    print(f"vce_peak_v = {result.vce_peak_v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
