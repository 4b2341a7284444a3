"""Single-tone compression on behavioural cubics, broken run folders and synthetic gain tables."""

import dataclasses
import math
import re
import shutil

import jinja2
import numpy
import pytest

from conftest import CASES
from loire import benches, compression, simulate, spec
from loire.compression import Compression, MeasureError, Point

FREQUENCY = 2140e6
WINDOW = 4 / FREQUENCY
HOLD = 10 / FREQUENCY
STEP = WINDOW / 256
LEVELS = numpy.arange(-40, 0.01, 0.5)
OPTIONS = "method=trap reltol=1e-5 vntol=1e-9 abstol=1e-15"
VCE = "v(known_collector) - v(known_emitter)"
VCE_DC, VCE_AMPLITUDE = 0.8, 0.4

# A cubic whose ICP1dB lies 9.64 dB under its IIP3 of about 5.2 dBm
A3 = 4.0

# ICP1dB of the limit cases, this far either side of the limit
LIMIT_OFFSET_DB = 0.3
ACCURACY_DB = 0.2

R0 = 50.0


def icp1db_closed(a3):
    """ICP1dB of y = x - a3 x^3 with x = E/2 across the matched port, so P = x^2 / (2 R0)."""
    x_squared = 4 / (3 * a3) * (1 - 10 ** (-1 / 20))
    return 10 * math.log10(x_squared / (2 * R0) / 1e-3)


def iip3_closed(a3):
    return 10 * math.log10(4 / (3 * a3) / (2 * R0) / 1e-3)


def a3_for(icp1db_dbm):
    return 4 / 3 * (1 - 10 ** (-1 / 20)) / (2 * R0 * 1e-3 * 10 ** (icp1db_dbm / 10))


def cubic_deck(a3):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)
    circuit = environment.get_template("p1db_cubic.sp.j2").render(a3=a3, vce_dc=VCE_DC, vce_amplitude=VCE_AMPLITUDE,
                                                                  frequency=FREQUENCY)
    return benches.p1db_deck(f"cubic with a3 = {a3:.6g}", circuit, LEVELS, FREQUENCY, HOLD, WINDOW, STEP, OPTIONS, VCE)


def limit():
    return spec.bound("icp1db", "min", "dBm")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run folders of the nominal cubic, the cubics either side of the limit and a linear circuit."""
    folder = tmp_path_factory.mktemp("p1db")
    corner = spec.corner("typical")
    cases = {"nominal": A3, "above": a3_for(limit() + LIMIT_OFFSET_DB), "below": a3_for(limit() - LIMIT_OFFSET_DB),
             "linear": 0.0}
    folders = {}
    for name, a3 in cases.items():
        bench = folder / f"{name}.sp"
        bench.write_text(cubic_deck(a3))
        simulate.run(simulate.deck(f"p1db {name}", corner, [], bench), folder / name)
        try:
            result = compression.compression(compression.read_points(folder / name))
            print(f"p1db: {name} run (a3 = {a3:.4g}): ICP1dB {result.icp1db_dbm:.3f} dBm, "
                  f"gain {result.small_signal_gain_db:.3f} dB, vce peak {result.vce_peak_v:.4f} V")
        except MeasureError as error:
            print(f"p1db: {name} run (a3 = {a3:.4g}): refused, {error}")
        folders[name] = folder / name
    return folders


def figures(folder, capsys):
    assert compression.main([str(folder)]) == 0
    return simulate.parse(capsys.readouterr().out)


# Behavioural cubic through ngspice


def test_cubic_icp1db_matches_its_closed_form(runs, capsys):
    closed, iip3 = icp1db_closed(A3), iip3_closed(A3)
    found = figures(runs["nominal"], capsys)
    print(f"p1db: cubic ICP1dB {found['icp1db_dbm']:.3f} dBm, closed form {closed:.3f} dBm, "
          f"{iip3 - closed:.2f} dB under its IIP3 of {iip3:.3f} dBm")
    assert iip3 - closed == pytest.approx(9.64, abs=0.005)
    assert found["icp1db_dbm"] == pytest.approx(closed, abs=ACCURACY_DB)
    assert found["small_signal_gain_db"] == pytest.approx(0, abs=0.05)
    assert found["ocp1db_dbm"] == pytest.approx(found["icp1db_dbm"] + found["small_signal_gain_db"] - 1, abs=2e-3)


@pytest.mark.parametrize("case, sign", [("above", 1), ("below", -1)])
def test_cubic_just_past_the_limit_lands_on_its_side(runs, capsys, case, sign):
    found = figures(runs[case], capsys)["icp1db_dbm"]
    closed = limit() + sign * LIMIT_OFFSET_DB
    print(f"p1db: {case} the limit of {limit():g} dBm, ICP1dB {found:.3f} dBm, closed form {closed:.3f} dBm")
    assert found == pytest.approx(closed, abs=ACCURACY_DB)
    assert (found - limit()) * sign > 0


def test_vce_peak_of_a_known_sine_on_its_bias(runs, capsys):
    found = figures(runs["nominal"], capsys)["vce_peak_v"]
    print(f"p1db: vce peak {found:.4f} V against {VCE_DC + VCE_AMPLITUDE:g} V")
    assert found == pytest.approx(VCE_DC + VCE_AMPLITUDE, rel=0.01)


def test_linear_circuit_never_compresses(runs, capsys):
    assert compression.main([str(runs["linear"])]) == 1
    out = capsys.readouterr()
    print(f"p1db: linear circuit: {out.err.strip()}")
    assert "never compresses" in out.err
    assert "icp1db_dbm" not in out.out


def test_folder_comes_from_signoff_dir(runs, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(runs["nominal"]))
    assert compression.main([]) == 0
    assert "icp1db_dbm = " in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    assert compression.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# Broken run folders


def break_raw(folder):
    raw = folder / compression.RAW
    raw.write_bytes(raw.read_bytes()[:-100])


def edit_plan(old, new):
    def edit(folder):
        plan = folder / compression.PLAN
        text = plan.read_text()
        assert old in text
        plan.write_text(text.replace(old, new, 1))
    return edit


FAULTS = {
    "missing raw file": (lambda folder: (folder / compression.RAW).unlink(), "no raw file"),
    "missing plan": (lambda folder: (folder / compression.PLAN).unlink(), "no plan"),
    "garbled plan line": (edit_plan("level -39.5 ", "level -39.5x "), "not a number"),
    "unknown plan line": (edit_plan("level -39.5 ", "step -39.5 "), "neither the run nor a level"),
    "non-finite plan value": (edit_plan("level -39.5 ", "level nan "), "not finite"),
    "garbled raw file": (break_raw, "bytes of data"),
    "missing vector": (edit_plan("v(p1db_vce)", "v(nowhere)"), "has no vector v\\(nowhere\\)"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_broken_folder_is_refused(runs, tmp_path, capsys, fault):
    damage, reason = FAULTS[fault]
    folder = tmp_path / "broken"
    shutil.copytree(runs["nominal"], folder)
    damage(folder)
    assert compression.main([str(folder)]) == 1
    out = capsys.readouterr()
    print(f"p1db: {fault}: {out.err.strip()}")
    assert out.err.startswith("p1db: ")
    assert re.search(reason, out.err)
    assert "icp1db_dbm" not in out.out


# Deck


def test_deck_refuses_falling_levels_and_incoherent_windows():
    with pytest.raises(benches.BenchError, match="do not rise"):
        benches.p1db_deck("probe", "", [-30, -20, -20], FREQUENCY, HOLD, WINDOW, STEP, OPTIONS, VCE)
    with pytest.raises(benches.BenchError, match="not a whole number of periods"):
        benches.p1db_deck("probe", "", LEVELS, FREQUENCY, HOLD, 4.5 / FREQUENCY, STEP, OPTIONS, VCE)
    with pytest.raises(benches.BenchError, match="not a whole number of .* steps"):
        benches.p1db_deck("probe", "", LEVELS, FREQUENCY, HOLD, WINDOW, WINDOW / 255.5, OPTIONS, VCE)
    with pytest.raises(benches.BenchError, match="leaves no room"):
        benches.p1db_deck("probe", "", LEVELS, FREQUENCY, 6 / FREQUENCY, WINDOW, STEP, OPTIONS, VCE)


def test_deck_ends_every_hold_with_its_window_on_the_step_grid():
    deck = benches.p1db_deck("probe", "* circuit", [-30, -20, -10], FREQUENCY, HOLD, WINDOW, STEP, OPTIONS, VCE,
                             first_hold=50e-9)
    starts = [float(line.split()[3]) for line in deck.splitlines() if line.startswith('echo "level ')]
    edges = numpy.array(starts) + WINDOW
    hold = math.ceil(HOLD / STEP - 1e-6) * STEP
    assert len(starts) == 3
    assert edges[0] == pytest.approx(math.ceil(50e-9 / STEP) * STEP, abs=1e-3 * STEP)
    assert numpy.diff(edges) == pytest.approx([hold, hold], abs=1e-3 * STEP)
    assert numpy.array(starts) / STEP == pytest.approx(numpy.round(numpy.array(starts) / STEP), abs=1e-6)
    assert f".options {OPTIONS}" in deck and f"= {VCE}" in deck


# Synthetic gain tables


def table(gains, vce=None, first=-20.0, spacing=1.0):
    vce = vce or [1.0] * len(gains)
    return [Point(first + spacing * number, first + spacing * number + gain, gain, peak)
            for number, (gain, peak) in enumerate(zip(gains, vce))]


def test_crossing_is_interpolated_between_its_two_levels():
    result = compression.compression(table([10, 10, 9.6, 8.6], vce=[1.0, 1.0, 1.2, 1.7]))
    print(f"p1db: synthetic crossing at {result.icp1db_dbm:.3f} dBm")
    assert dataclasses.astuple(result) == pytest.approx(dataclasses.astuple(Compression(10, -17.4, -8.4, 1.5)))


def test_first_crossing_is_taken_after_the_gain_expands():
    result = compression.compression(table([10, 10.01, 10.4, 10.2, 8.8, 9.3, 8.0]))
    assert result.icp1db_dbm == pytest.approx(-17 + 1.2 / 1.4)
    assert result.small_signal_gain_db == 10


@pytest.mark.parametrize("vce, expected", [([1.0, 1.0, 1.2, 1.7], 1.5), ([1.9, 1.9, 1.7, 1.2], 1.4)])
def test_vce_peak_follows_the_bracketing_maxima_either_way(vce, expected):
    assert compression.compression(table([10, 10, 9.6, 8.6], vce=vce)).vce_peak_v == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(1.3, 0.9), (0.9, 1.3)])
def test_window_maximum_is_the_greatest_peak(first, second):
    time = numpy.linspace(0, 4e-9, 401)
    values = (first * numpy.exp(-((time - 1.5e-9) / 0.1e-9) ** 2) + second * numpy.exp(-((time - 2.5e-9) / 0.1e-9) ** 2))
    values[380:] = 5.0
    assert compression.window_maximum(time, values, 1e-9, 2e-9) == pytest.approx(max(first, second), rel=1e-6)


@pytest.mark.parametrize("spread, refused", [(0.04, False), (-0.06, True)])
def test_lowest_level_must_be_small_signal(spread, refused):
    points = table([10, 10 + spread, 9.5, 8.5])
    if refused:
        with pytest.raises(MeasureError, match="not small-signal"):
            compression.compression(points)
    else:
        assert compression.compression(points).small_signal_gain_db == 10
