"""Figures from simulation output."""

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy
from spicelib import RawRead

# Coherence: cycles in the window must be whole within this many cycles
WHOLE_CYCLES = 1e-6

# End of the window may lie this far past the last point, in windows, from rounding
COVER_SLACK = 1e-9

# Third-order slope for a 10 dB step, and the IIP3 agreement of the two inputs
SLOPE_TOLERANCE_DB = 3.0
IIP3_SPREAD_DB = 0.5
FLOOR_MARGIN_DB = 20.0

PLAN = "two_tone.plan"


class MeasureError(RuntimeError):
    pass


# ngspice binary raw files

BINARY_LINE = re.compile(rb"^binary:\r*\n", re.I | re.M)


def _unreadable(path, reason):
    return MeasureError(f"{path}: {reason}; only ngspice binary raw files are read")


def open_raw(path):
    """The header of a real ngspice binary raw file, checked against its body."""
    # Read the header only
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
    except KeyError as error:
        raise _unreadable(path, f"header has no '{error.args[0]}' line") from None
    except Exception as error:
        # RawRead raises KeyError, ValueError, AssertionError and its own
        # exception on a garbled header, so every one is taken as a refusal.
        raise _unreadable(path, f"{type(error).__name__}: {error}") from error

    # A header cut short before its Binary line gives no plot rather than an error
    if raw.get_nr_plots() == 0:
        raise _unreadable(path, "no 'Binary:' line")
    if raw.raw_type != "binary:":
        raise _unreadable(path, "holds ASCII values")
    plot = raw.plots[0]
    command = raw.get_raw_properties().get("Command", "ngspice")
    if "ngspice" not in command.lower():
        raise _unreadable(path, f"written by {command}")

    # Check every header line, because RawRead takes a line without a colon as a key
    listing = False
    for line in plot.header[:-1]:
        if listing:
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise MeasureError(f"{path}: garbled variable line {line!r}")
        elif ":" not in line:
            raise MeasureError(f"{path}: garbled header line {line!r}")
        else:
            listing = line.partition(":")[0].strip().lower() == "variables"

    if any(flag.lower() == "complex" for flag in raw.flags):
        raise MeasureError(f"{path}: holds complex data; a transient is real")
    names = raw.get_trace_names()
    if raw.nVariables != len(names):
        raise MeasureError(f"{path}: header lists {len(names)} variables, not {raw.nVariables}")

    # Size the body here, because RawRead ignores bytes past the last point
    data = path.read_bytes()
    found = BINARY_LINE.search(data)
    if found is None:
        raise _unreadable(path, "no 'Binary:' line in plain ASCII")
    body = len(data) - found.end()
    if body != 8 * raw.nVariables * raw.nPoints:
        raise MeasureError(f"{path}: holds {body} bytes of data, not {raw.nVariables} x {raw.nPoints} doubles")
    return raw


def read_raw(path, names):
    """The named vectors of a real ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no raw file")
    raw = open_raw(path)

    listed = {name.lower(): name for name in raw.get_trace_names()}
    vectors = {}
    for name in names:
        if name.lower() not in listed:
            raise MeasureError(f"{path}: has no vector {name} (it has {', '.join(listed.values())})")

        # Take the stored data, because get_wave() returns the magnitude of a vector named time
        try:
            vectors[name] = numpy.array(raw.get_trace(listed[name.lower()]).data, dtype=float)
        except Exception as error:
            raise _unreadable(path, f"{type(error).__name__}: {error}") from error
        if not numpy.all(numpy.isfinite(vectors[name])):
            raise MeasureError(f"{path}: {name} holds a value that is not finite")
    return vectors


# Fourier coefficients of a transient


def check_coherent(frequencies, window):
    """Reject a window that is not a whole number of periods of every frequency."""
    for frequency in frequencies:
        cycles = frequency * window
        if frequency <= 0 or round(cycles) < 1 or abs(cycles - round(cycles)) > WHOLE_CYCLES:
            raise MeasureError(f"the window of {window * 1e9:.6g} ns is not a whole number of periods of "
                               f"{frequency / 1e6:.6g} MHz ({cycles:.6g} cycles)")


def fourier(time, values, frequencies, start, window):
    """Complex amplitudes at the frequencies over exactly [start, start + window].

    The waveform is the piecewise-linear interpolant of the simulator's points,
    and each segment is integrated in closed form, so nothing is resampled.
    """
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("a transient needs time and value vectors of equal length, at least two points")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("the time points do not rise steadily")
    check_coherent(frequencies, window)
    end = start + window
    if time[0] > start or time[-1] < end - COVER_SLACK * window:
        raise MeasureError(f"the points from {time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns do not cover the window "
                           f"from {start * 1e9:.6g} to {end * 1e9:.6g} ns")

    # Clip the interpolant to the window
    inside = (time > start) & (time < end)
    edges = numpy.interp([start, end], time, values)
    t = numpy.concatenate(([start], time[inside], [end])) - start
    y = numpy.concatenate(([edges[0]], values[inside], [edges[1]]))
    slope = numpy.diff(y) / numpy.diff(t)

    # On each segment the integral of (a + b t) exp(-jwt) is exp(-jwt) ((a + b t) / (-jw) + b / w^2)
    amplitudes = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        phasor = numpy.exp(-1j * omega * t)
        ends = (y[-1] * phasor[-1] - y[0] * phasor[0]) / (-1j * omega)
        ramps = numpy.sum(slope * numpy.diff(phasor)) / omega ** 2
        amplitudes.append(2 * (ends + ramps) / window)
    return numpy.array(amplitudes)


# Two-tone runs


@dataclasses.dataclass(frozen=True)
class TwoTone:
    """Output amplitudes of one coherent two-tone run."""
    low: float
    high: float
    pin_dbm: float
    tone_low: float
    tone_high: float
    product_low: float
    product_high: float

    def iip3_dbm(self):
        """Input IP3 of each product against its neighbouring tone: (below the tones, above them)."""
        return (self.pin_dbm + _db(self.tone_low / self.product_low) / 2,
                self.pin_dbm + _db(self.tone_high / self.product_high) / 2)


def _db(ratio):
    if not ratio > 0:
        raise MeasureError(f"an amplitude ratio of {ratio:g} has no level in dB")
    return 20 * math.log10(ratio)


def two_tone(time, values, low, high, pin_dbm, start, window):
    """Tone and third-order amplitudes of a run with tones at low and high."""
    if not 0 < low < high:
        raise MeasureError(f"tones at {low:g} and {high:g} Hz are not a rising pair")
    frequencies = (low, high, 2 * low - high, 2 * high - low)
    amplitudes = numpy.abs(fourier(time, values, frequencies, start, window))
    return TwoTone(low, high, pin_dbm, *amplitudes)


@dataclasses.dataclass(frozen=True)
class Iip3:
    """IIP3 of a tone pair, the lower of its products' (below, above) at the measured input."""
    low: float
    high: float
    iip3_dbm: float
    products_dbm: tuple
    step_db: float
    slope_db: tuple
    floor_dbc: float | None


def iip3(measured, lower, floor=None):
    """IIP3 of a tone pair from the measured run, the run 10 dB lower and, where given, the linear floor run.

    The figure is the lower of the two products' IIP3, so the larger product
    sets it. A run that fails a test of the method raises MeasureError with
    the reason, and gives no figure. The products may differ by several dB,
    because the base impedance at the difference frequency adds to one and
    takes from the other.
    """
    runs = [run for run in (measured, lower, floor) if run is not None]
    if any((run.low, run.high) != (measured.low, measured.high) for run in runs):
        raise MeasureError("the runs of one IIP3 do not share their tone pair")
    name = f"{measured.low / 1e6:g}/{measured.high / 1e6:g} MHz"
    step = measured.pin_dbm - lower.pin_dbm
    if step <= 0:
        raise MeasureError(f"{name}: the second run is not at a lower input ({lower.pin_dbm:g} dBm "
                           f"against {measured.pin_dbm:g} dBm)")

    # Third-order products fall three times as fast as the input
    slope = (_db(measured.product_low / lower.product_low), _db(measured.product_high / lower.product_high))
    for value in slope:
        if abs(value - 3 * step) > SLOPE_TOLERANCE_DB:
            raise MeasureError(f"{name}: the third-order products fell by {slope[0]:.2f} and {slope[1]:.2f} dB "
                               f"for a {step:g} dB lower input, not {3 * step:g} +- {SLOPE_TOLERANCE_DB:g} dB")

    # The two inputs must give the same intercept
    value, second = min(measured.iip3_dbm()), min(lower.iip3_dbm())
    if abs(value - second) > IIP3_SPREAD_DB:
        raise MeasureError(f"{name}: IIP3 is {value:.2f} dBm at {measured.pin_dbm:g} dBm and {second:.2f} dBm at "
                           f"{lower.pin_dbm:g} dBm, more than {IIP3_SPREAD_DB:g} dB apart")

    # The linear deck's products show the numerical floor
    if floor is None:
        return Iip3(measured.low, measured.high, value, measured.iip3_dbm(), step, slope, None)
    if floor.pin_dbm != measured.pin_dbm:
        raise MeasureError(f"{name}: the floor run is at {floor.pin_dbm:g} dBm, not {measured.pin_dbm:g} dBm")
    floor_dbc = _db(max(floor.product_low, floor.product_high) / min(measured.product_low, measured.product_high))
    if floor_dbc > -FLOOR_MARGIN_DB:
        raise MeasureError(f"{name}: the floor run's products lie only {-floor_dbc:.1f} dB below the measured "
                           f"products, not {FLOOR_MARGIN_DB:g} dB")
    return Iip3(measured.low, measured.high, value, measured.iip3_dbm(), step, slope, floor_dbc)


# Stability of a two-port


def edwards_sinsky(s11, s12, s21, s22):
    """mu and mu' of a two-port; both above 1 means unconditionally stable."""
    delta = s11 * s22 - s12 * s21
    loop = abs(s12 * s21)
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + loop)
    mu_prime = (1 - abs(s22) ** 2) / (abs(s11 - delta * s22.conjugate()) + loop)
    return mu, mu_prime


def base_conductance(y11, y12, y21, y22):
    """The lowest input conductance at port 1 over every passive load on port 2.

    With Yin = y11 - y12 y21 / (y22 + YL), the least of Re Yin over Re YL >= 0 is
    Re y11 - (|y12 y21| + Re(y12 y21)) / (2 Re y22). A port 2 with no loss of its own
    (Re y22 <= 0) has no such bound."""
    if not y22.real > 0:
        raise ValueError(f"Re y22 = {y22.real:.4g} S: port 2 has no loss of its own")
    loop = y12 * y21
    return y11.real - (abs(loop) + loop.real) / (2 * y22.real)


# Plan file written by the two-tone deck


@dataclasses.dataclass(frozen=True)
class Run:
    raw: str
    low: float
    high: float
    pin_dbm: float
    start: float
    window: float


def read_plan(folder):
    """The runs that a two-tone deck recorded in its folder."""
    path = Path(folder) / PLAN
    if not path.is_file():
        raise MeasureError(f"{path}: no plan; the two-tone deck did not finish")
    runs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] != "two_tone" or len(words) != 7:
            raise MeasureError(f"{path}:{number}: not a two-tone run: {line!r}")
        try:
            runs.append(Run(words[1], *(float(word) for word in words[2:])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number: {line!r}") from None
    if not runs:
        raise MeasureError(f"{path}: lists no run")
    return runs


def read_run(folder, run, output):
    vectors = read_raw(Path(folder) / run.raw, ["time", output])
    return two_tone(vectors["time"], vectors[output], run.low, run.high, run.pin_dbm, run.start, run.window)


def pair_runs(folder, output):
    """Runs of a folder by tone pair, highest input first."""
    pairs = {}
    for run in read_plan(folder):
        pairs.setdefault((run.low, run.high), []).append(read_run(folder, run, output))
    for key, runs in pairs.items():
        if len(runs) != 2:
            raise MeasureError(f"{folder}: {len(runs)} runs of {key[0] / 1e6:g}/{key[1] / 1e6:g} MHz, not two")
        runs.sort(key=lambda run: -run.pin_dbm)
    return pairs


def iip3_folders(measured, floor, output):
    """IIP3 of every tone pair from the run folders of the measured and, unless None, the linear deck."""
    runs = pair_runs(measured, output)
    if floor is None:
        return [iip3(*runs[key]) for key in sorted(runs)]
    floors = pair_runs(floor, output)
    if set(runs) != set(floors):
        raise MeasureError(f"{measured} and {floor} do not hold the same tone pairs")
    return [iip3(*runs[key], floors[key][0]) for key in sorted(runs)]


def lowest_iip3(results):
    if not results:
        raise MeasureError("no tone pair was measured")
    return min(results, key=lambda result: result.iip3_dbm)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m loire.measure",
                                     description="Print IIP3 of the two-tone runs in a folder.")
    parser.add_argument("measured", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the two-tone deck (default: $SIGNOFF_DIR)")
    parser.add_argument("--floor", help="run folder of the same deck with linear elements")
    parser.add_argument("--output", default="v(rf_load)", help="output vector (default: %(default)s)")
    arguments = parser.parse_args(argv)
    if not arguments.measured:
        print("two-tone: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        results = iip3_folders(arguments.measured, arguments.floor, arguments.output)
        worst = lowest_iip3(results)
    except MeasureError as error:
        print(f"two-tone: {error}", file=sys.stderr)
        return 1
    for result in results:
        tag = f"{result.low / 1e6:.0f}_{result.high / 1e6:.0f}"
        below, above = result.products_dbm
        print(f"iip3_{tag}_dbm = {result.iip3_dbm:.3f}")
        print(f"iip3_{tag}_below_dbm = {below:.3f}")
        print(f"iip3_{tag}_above_dbm = {above:.3f}")
        print(f"im3_slope_{tag}_db = {max(result.slope_db, key=lambda value: abs(value - 3 * result.step_db)):.3f}")
        if result.floor_dbc is not None:
            print(f"im3_floor_{tag}_dbc = {result.floor_dbc:.1f}")
    print(f"iip3_min_dbm = {worst.iip3_dbm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
