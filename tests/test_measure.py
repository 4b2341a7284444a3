"""Coherent two-tone measurement against synthetic runs, a behavioural cubic and broken inputs."""

import math
import re

import jinja2
import numpy
import pytest
from spicelib import RawRead

from conftest import CASES, ROOT
from loire import benches, measure, simulate, spec
from loire.measure import MeasureError, TwoTone

WINDOW = 100e-9
LOW, HIGH = 2130e6, 2140e6


def waveform(amplitudes, start=500e-9, points=2 ** 15, lead=4, window=WINDOW, phase=0.3):
    """Cosines at the tones and their third-order products, sampled as ngspice would save them."""
    step = window / points
    time = start + step * numpy.arange(-lead, points + 1)
    frequencies = (LOW, HIGH, 2 * LOW - HIGH, 2 * HIGH - LOW)
    values = sum(amplitude * numpy.cos(2 * math.pi * frequency * time + phase * number)
                 for number, (frequency, amplitude) in enumerate(zip(frequencies, amplitudes)))
    return time, values


def run(tone, below, above, pin_dbm=-30.0):
    return TwoTone(LOW, HIGH, pin_dbm, tone, tone, below, above)


# Fourier coefficients


def test_fourier_reads_the_amplitudes_of_a_coherent_window():
    print("measure: four cosines over exactly 100 ns")
    amplitudes = (0.05, 0.04, 2e-6, 3e-6)
    time, values = waveform(amplitudes)
    found = numpy.abs(measure.fourier(time, values, (LOW, HIGH, 2 * LOW - HIGH, 2 * HIGH - LOW), 500e-9, WINDOW))
    # The piecewise-linear interpolant lowers a tone by sinc^2 of half a step's phase
    assert found == pytest.approx(amplitudes, rel=1e-3)


def test_fourier_integrates_a_window_that_starts_between_points():
    time, values = waveform((0.05, 0.04, 0, 0), start=500e-9)
    found = numpy.abs(measure.fourier(time, values, (LOW, 2 * LOW - HIGH), 500e-9 - 0.37 * WINDOW / 2 ** 15, WINDOW))
    assert found[0] == pytest.approx(0.05, rel=1e-3)
    assert found[1] < 1e-7 * 0.05


def test_window_that_is_not_a_whole_number_of_periods_is_refused():
    time, values = waveform((0.05, 0.04, 0, 0))
    with pytest.raises(MeasureError, match="not a whole number of periods"):
        measure.fourier(time, values, (LOW, 2135e6), 500e-9, WINDOW)
    with pytest.raises(MeasureError, match="not a whole number of periods"):
        measure.fourier(time, values, (LOW, HIGH), 500e-9, 0.95 * WINDOW)


@pytest.mark.parametrize("excess, refused", [(0.5e-6, False), (2e-6, True)])
def test_coherence_limit_is_a_millionth_of_a_cycle(excess, refused):
    frequency = (213 + excess) / WINDOW
    if refused:
        with pytest.raises(MeasureError, match="not a whole number of periods"):
            measure.check_coherent([LOW, frequency], WINDOW)
    else:
        measure.check_coherent([LOW, frequency], WINDOW)


@pytest.mark.parametrize("short, refused", [(0.5e-9, False), (2e-9, True)])
def test_window_end_may_lie_a_billionth_of_a_window_past_the_last_point(short, refused):
    time, values = waveform((0.05, 0.04, 0, 0))
    time = time.copy()
    time[-1] -= short * WINDOW
    if refused:
        with pytest.raises(MeasureError, match="do not cover the window"):
            measure.fourier(time, values, (LOW,), 500e-9, WINDOW)
    else:
        assert abs(measure.fourier(time, values, (LOW,), 500e-9, WINDOW)[0]) == pytest.approx(0.05, rel=1e-3)


def test_points_that_do_not_cover_the_window_are_refused():
    time, values = waveform((0.05, 0.04, 0, 0), lead=0)
    with pytest.raises(MeasureError, match="do not cover the window"):
        measure.fourier(time[1:], values[1:], (LOW,), 500e-9, WINDOW)
    with pytest.raises(MeasureError, match="do not cover the window"):
        measure.fourier(time[:-2], values[:-2], (LOW,), 500e-9, WINDOW)


def test_time_points_that_do_not_rise_are_refused():
    time, values = waveform((0.05, 0.04, 0, 0))
    time[10] = time[9]
    with pytest.raises(MeasureError, match="do not rise"):
        measure.fourier(time, values, (LOW,), 500e-9, WINDOW)


# IIP3 of a pair


def test_iip3_is_the_lower_of_the_two_products_in_either_order():
    print("measure: unequal products, lower one first and upper one first")
    floor = run(0.05, 1e-12, 1e-12)
    tone = 0.05 / math.sqrt(10)
    first = measure.iip3(run(0.05, 2e-6, 3e-6), run(tone, 2e-6 / 10 ** 1.5, 3e-6 / 10 ** 1.5, -40), floor)
    second = measure.iip3(run(0.05, 3e-6, 2e-6), run(tone, 3e-6 / 10 ** 1.5, 2e-6 / 10 ** 1.5, -40), floor)
    expected = -30 + 20 * math.log10(0.05 / 3e-6) / 2
    assert first.iip3_dbm == pytest.approx(expected, abs=1e-9)
    assert second.iip3_dbm == pytest.approx(expected, abs=1e-9)
    assert first.products_dbm[1] < first.products_dbm[0]
    assert second.products_dbm[0] < second.products_dbm[1]


def lower_run(fall_db, product=2e-6, pin_dbm=-40.0):
    """The second run, its products fall_db under the first run's and its tones set so that both IIP3 agree."""
    return run(0.05 * 10 ** (-(fall_db - 20) / 20), product * 10 ** (-fall_db / 20), product * 10 ** (-fall_db / 20),
               pin_dbm)


@pytest.mark.parametrize("fall_db", [26.9, 33.1])
def test_slope_outside_30_plus_minus_3_db_is_refused(fall_db):
    with pytest.raises(MeasureError, match="fell by"):
        measure.iip3(run(0.05, 2e-6, 2e-6), lower_run(fall_db), run(0.05, 1e-12, 1e-12))


@pytest.mark.parametrize("fall_db", [27.1, 32.9])
def test_slope_inside_30_plus_minus_3_db_is_taken(fall_db):
    result = measure.iip3(run(0.05, 2e-6, 2e-6), lower_run(fall_db), run(0.05, 1e-12, 1e-12))
    assert result.slope_db == pytest.approx((fall_db, fall_db), abs=1e-9)


@pytest.mark.parametrize("change_db, refused", [(0.49, False), (0.51, True)])
def test_iip3_at_the_two_inputs_must_agree_within_half_a_db(change_db, refused):
    # Products of the lower run raised by 2 x change_db move its IIP3 down by change_db
    product = 2e-6 * 10 ** (-(30 - 2 * change_db) / 20)
    second = run(0.05 / math.sqrt(10), product, product, -40)
    first = run(0.05, 2e-6, 2e-6)
    floor = run(0.05, 1e-12, 1e-12)
    if refused:
        with pytest.raises(MeasureError, match="more than 0.5 dB apart"):
            measure.iip3(first, second, floor)
    else:
        assert measure.iip3(first, second, floor).iip3_dbm == pytest.approx(-30 + 20 * math.log10(0.05 / 2e-6) / 2)


@pytest.mark.parametrize("floor_db, refused", [(-19.9, True), (-20.1, False)])
def test_floor_run_must_lie_20_db_under_the_products(floor_db, refused):
    floor_product = 2e-6 * 10 ** (floor_db / 20)
    arguments = (run(0.05, 2e-6, 2e-6), lower_run(30, product=2e-6), run(0.05, floor_product, floor_product / 2))
    if refused:
        with pytest.raises(MeasureError, match="only 19.9 dB below"):
            measure.iip3(*arguments)
    else:
        assert measure.iip3(*arguments).floor_dbc == pytest.approx(-20.1)


def test_runs_of_different_pairs_or_inputs_are_refused():
    floor = run(0.05, 1e-12, 1e-12)
    with pytest.raises(MeasureError, match="share their tone pair"):
        measure.iip3(run(0.05, 2e-6, 2e-6), TwoTone(LOW, 2150e6, -40, 0.01, 0.01, 1e-7, 1e-7), floor)
    with pytest.raises(MeasureError, match="not at a lower input"):
        measure.iip3(run(0.05, 2e-6, 2e-6), run(0.05, 2e-6, 2e-6), floor)
    with pytest.raises(MeasureError, match="floor run is at"):
        measure.iip3(run(0.05, 2e-6, 2e-6), lower_run(30), run(0.05, 1e-12, 1e-12, -40))


def test_the_lowest_pair_is_picked_in_either_order():
    low = measure.Iip3(2110e6, 2120e6, 3.0, (3.0, 4.0), 10, (30, 30), -100)
    high = measure.Iip3(2160e6, 2170e6, 4.0, (4.0, 5.0), 10, (30, 30), -100)
    assert measure.lowest_iip3([low, high]) is low
    assert measure.lowest_iip3([high, low]) is low
    with pytest.raises(MeasureError, match="no tone pair"):
        measure.lowest_iip3([])


# Raw files and the plan


def write_raw(path, time, values, names=("time", "v(rf_load)"), points=None, header_extra=""):
    lines = ["Title: probe", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points if points is not None else len(time)}", *header_extra.splitlines(), "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = numpy.column_stack([time, values]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)


def test_raw_file_is_read_and_its_faults_named(tmp_path):
    time, values = waveform((0.05, 0.04, 0, 0))
    write_raw(tmp_path / "good.raw", time, values)
    vectors = measure.read_raw(tmp_path / "good.raw", ["time", "v(rf_load)"])
    assert numpy.array_equal(vectors["time"], time)

    with pytest.raises(MeasureError, match="no raw file"):
        measure.read_raw(tmp_path / "missing.raw", ["time"])
    write_raw(tmp_path / "short.raw", time, values, points=len(time) + 5)
    with pytest.raises(MeasureError, match="bytes of data"):
        measure.read_raw(tmp_path / "short.raw", ["time"])
    (tmp_path / "text.raw").write_text("Title: probe\nValues:\n 0 0.0\n")
    with pytest.raises(MeasureError, match="only ngspice binary raw files"):
        measure.read_raw(tmp_path / "text.raw", ["time"])
    write_raw(tmp_path / "header.raw", time, values, header_extra="this line has no colon")
    with pytest.raises(MeasureError, match="garbled header line"):
        measure.read_raw(tmp_path / "header.raw", ["time"])
    with pytest.raises(MeasureError, match="has no vector v\\(out\\)"):
        measure.read_raw(tmp_path / "good.raw", ["time", "v(out)"])


def test_time_is_neither_made_absolute_nor_reordered(tmp_path):
    time = numpy.linspace(-2e-9, 2e-9, 9)
    write_raw(tmp_path / "early.raw", time, -time)
    vectors = measure.read_raw(tmp_path / "early.raw", ["TIME", "V(RF_LOAD)"])
    axis = RawRead(tmp_path / "early.raw", traces_to_read="*", dialect="ngspice", verbose=False).get_axis()
    print(f"measure: time from -2 ns read as {vectors['TIME'][:3]}, RawRead's axis starts {axis[:3]}")
    assert list(vectors) == ["TIME", "V(RF_LOAD)"]
    assert numpy.array_equal(vectors["TIME"], time)
    assert numpy.array_equal(vectors["V(RF_LOAD)"], -time)


def edit(old, new):
    return lambda data: data.replace(old, new, 1)


GARBLED = {
    "empty": (lambda data: b"", "no 'Binary:' line"),
    "header cut short": (lambda data: data[:data.index(b"Variables:")], "no 'Binary:' line"),
    "no point count": (edit(b"No. Points: 9\n", b""), "header has no 'No. Points' line"),
    "point count in words": (edit(b"No. Points: 9", b"No. Points: nine"), "ValueError"),
    "no variable list": (edit(b"Variables:\n", b""), "only ngspice binary raw files"),
    "variable count": (edit(b"No. Variables: 2", b"No. Variables: 3"), "lists 2 variables, not 3"),
    "variable line": (edit(b"\t1\tv(rf_load)\tvoltage", b"\tone\tv(rf_load)\tvoltage"), "garbled variable line"),
    "other simulator": (edit(b"Flags: real", b"Command: LTspice XVII\nFlags: real"), "written by LTspice"),
    "binary start": (lambda data: bytes(range(64)) + data, "only ngspice binary raw files"),
    "not finite": (lambda data: data[:-8] + numpy.array([numpy.nan]).tobytes(),
                   r"v\(rf_load\) holds a value that is not finite"),
}


@pytest.mark.parametrize("fault", GARBLED)
def test_garbled_raw_file_is_refused(tmp_path, fault):
    change, reason = GARBLED[fault]
    time = numpy.linspace(0, 8e-9, 9)
    write_raw(tmp_path / "good.raw", time, numpy.sin(time * 1e9))
    (tmp_path / "bad.raw").write_bytes(change((tmp_path / "good.raw").read_bytes()))
    with pytest.raises(MeasureError, match=reason) as refusal:
        measure.read_raw(tmp_path / "bad.raw", ["time", "v(rf_load)"])
    print(f"measure: {fault}: {refusal.value}")
    assert str(tmp_path / "bad.raw") in str(refusal.value)


def test_plan_faults_are_named(tmp_path):
    with pytest.raises(MeasureError, match="no plan"):
        measure.read_plan(tmp_path)
    (tmp_path / measure.PLAN).write_text("two_tone a.raw 2130e6 2140e6 -30 5e-7\n")
    with pytest.raises(MeasureError, match="not a two-tone run"):
        measure.read_plan(tmp_path)
    (tmp_path / measure.PLAN).write_text("two_tone a.raw 2130e6 2140e6 -30 5e-7 1e-7x\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_plan(tmp_path)
    (tmp_path / measure.PLAN).write_text("* heading only\n")
    with pytest.raises(MeasureError, match="lists no run"):
        measure.read_plan(tmp_path)


def test_post_script_fails_on_a_missing_raw_file(tmp_path, capsys):
    for folder in ("measured", "floor"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / measure.PLAN).write_text(
            "two_tone gone.raw 2130e6 2140e6 -30 5e-7 1e-7\ntwo_tone gone_lower.raw 2130e6 2140e6 -40 5e-7 1e-7\n")
    assert measure.main([str(tmp_path / "measured"), "--floor", str(tmp_path / "floor")]) == 1
    out = capsys.readouterr()
    assert "no raw file" in out.err
    assert "iip3_min_dbm" not in out.out


# Raw files of a real ngspice run


def read_ascii_raw(path):
    """Names and point table of an ngspice ASCII raw file."""
    header, values = path.read_text().split("Values:\n")
    names = [line.split()[1] for line in header.split("Variables:\n")[1].splitlines()]
    points = int(re.search(r"^No\. Points: *(\d+)$", header, re.M)[1])
    words = values.split()
    width = len(names) + 1
    assert len(words) == points * width
    rows = [words[start:start + width] for start in range(0, len(words), width)]
    assert [int(row[0]) for row in rows] == list(range(points))
    return names, numpy.array([[float(word) for word in row[1:]] for row in rows])


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc") / "run"
    print(f"measure: RC deck run in {folder}")
    simulate.run((CASES / "raw_rc.sp").read_text(), folder)
    return folder


def test_rawread_matches_the_ascii_copy_of_an_ngspice_transient(rc_run):
    names, table = read_ascii_raw(rc_run / "rc_ascii.raw")
    raw = RawRead(rc_run / "rc.raw", traces_to_read="*", dialect="ngspice", verbose=False)
    print(f"measure: {raw.nPoints} points of {', '.join(raw.get_trace_names())} against the ASCII copy")
    assert names == ["time", "v(out)"]
    assert raw.get_trace_names() == names and raw.nPoints == len(table)
    assert numpy.array_equal(raw.get_trace("time").data, table[:, 0])
    assert numpy.array_equal(raw.get_axis(), table[:, 0])
    assert numpy.array_equal(raw.get_trace("v(out)").get_wave(), table[:, 1])

    # Saved points run from tstart to tstop, and the output swings below zero
    assert numpy.all(numpy.diff(table[:, 0]) > 0)
    assert 1e-6 <= table[0, 0] < 1e-6 + 10e-9 and table[-1, 0] == pytest.approx(5e-6, rel=1e-12)
    assert table[:, 1].min() < 0


def test_read_raw_gives_the_ngspice_vectors_exactly(rc_run):
    table = read_ascii_raw(rc_run / "rc_ascii.raw")[1]
    vectors = measure.read_raw(rc_run / "rc.raw", ["time", "V(OUT)"])
    assert vectors["time"].dtype == float and vectors["V(OUT)"].dtype == float
    assert numpy.array_equal(vectors["time"], table[:, 0])
    assert numpy.array_equal(vectors["V(OUT)"], table[:, 1])


def test_faults_of_real_ngspice_files_are_named(rc_run, tmp_path):
    with pytest.raises(MeasureError, match="holds complex data"):
        measure.read_raw(rc_run / "rc_ac.raw", ["frequency", "v(out)"])
    with pytest.raises(MeasureError, match="holds ASCII values"):
        measure.read_raw(rc_run / "rc_ascii.raw", ["time", "v(out)"])
    with pytest.raises(MeasureError, match=r"has no vector v\(in\) \(it has time, v\(out\)\)"):
        measure.read_raw(rc_run / "rc.raw", ["time", "v(in)"])

    # Cut the body short or lengthen it by one point or more
    data = (rc_run / "rc.raw").read_bytes()
    for name, changed in (("short.raw", data[:-8]), ("long.raw", data + bytes(16)), ("longer.raw", data + bytes(64))):
        (tmp_path / name).write_bytes(changed)
        with pytest.raises(MeasureError, match="bytes of data"):
            measure.read_raw(tmp_path / name, ["time", "v(out)"])


# Deck template


def test_deck_refuses_tones_off_the_10_mhz_grid_and_bad_settling():
    with pytest.raises(benches.BenchError, match="whole multiple of 10 MHz"):
        benches.two_tone_deck("probe", "", -30, 10e-9, pairs=[(2135e6, 2145e6)])
    with pytest.raises(benches.BenchError, match="not 10 MHz apart"):
        benches.two_tone_deck("probe", "", -30, 10e-9, pairs=[(2130e6, 2150e6)])
    with pytest.raises(benches.BenchError, match="not positive"):
        benches.two_tone_deck("probe", "", -30, 0.0)


def test_deck_settles_ten_time_constants_on_the_output_grid():
    timing = benches.timing(benches.SETTLING * 38e-9)
    assert timing.step == WINDOW / 2 ** 15
    assert 380e-9 <= timing.start < 380e-9 + timing.step
    assert round(timing.start / timing.step) * timing.step == timing.start
    assert timing.begin < timing.start and timing.stop == timing.start + WINDOW
    deck = benches.two_tone_deck("probe", "* circuit", -10, benches.SETTLING * 38e-9)
    assert f"tran {timing.step!r} {timing.stop!r} {timing.begin!r} {timing.step!r}" in deck
    assert deck.count("\ntran ") == 6 and ".csparam pin_dbm = -10" in deck


# Behavioural cubic through ngspice

A1, A3 = 1.0, -4.0


def cubic_circuit(a3):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)
    return environment.get_template("two_tone_cubic.sp.j2").render(a1=A1, a3=a3)


@pytest.fixture(scope="module")
def cubic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic")
    corner = spec.corner("typical")
    results = {}
    for name, a3 in (("measured", A3), ("floor", 0.0)):
        bench = folder / f"{name}.sp"
        bench.write_text(benches.two_tone_deck(f"cubic, {name}", cubic_circuit(a3), -30, benches.SETTLING * 1e-9))
        print(f"measure: cubic {name} run in {folder / name}")
        simulate.run(simulate.deck(f"cubic {name}", corner, [], bench), folder / name)
        results[name] = folder / name
    return results


def test_cubic_iip3_matches_its_closed_form(cubic):
    # x = E/2 across the matched input; IM3 equals the tone at x^2 = 4 a1 / (3 |a3|)
    closed = 10 * math.log10(4 * A1 / (3 * abs(A3)) / (2 * 50) / 1e-3)
    result = measure.lowest_iip3(measure.iip3_folders(cubic["measured"], cubic["floor"], "v(rf_load)"))
    print(f"measure: cubic IIP3 {result.iip3_dbm:.3f} dBm, closed form {closed:.3f} dBm, "
          f"floor {result.floor_dbc:.0f} dBc")
    assert result.iip3_dbm == pytest.approx(closed, abs=0.2)
    assert result.floor_dbc < -20


def test_cubic_tone_amplitude_matches_the_hand_value(cubic):
    # The tone out is x (a1 + 9/4 a3 x^2) with x = E/2 at -30 dBm per tone
    x = math.sqrt(8 * 50 * 1e-6) / 2
    hand = x * (A1 + 9 / 4 * A3 * x ** 2)
    measured = measure.pair_runs(cubic["measured"], "v(rf_load)")[(LOW, HIGH)][0]
    assert 20 * math.log10(measured.tone_low / hand) == pytest.approx(0, abs=0.05)
    assert 20 * math.log10(measured.tone_high / hand) == pytest.approx(0, abs=0.05)


def test_post_script_prints_the_lowest_of_the_three_pairs(cubic, capsys):
    assert measure.main([str(cubic["measured"]), "--floor", str(cubic["floor"])]) == 0
    figures = simulate.parse(capsys.readouterr().out)
    pairs = [figures[f"iip3_{low / 1e6:.0f}_{high / 1e6:.0f}_dbm"] for low, high in benches.PAIRS]
    assert figures["iip3_min_dbm"] == pytest.approx(min(pairs), abs=1e-3)
    assert all(f"im3_floor_{low / 1e6:.0f}_{high / 1e6:.0f}_dbc" in figures for low, high in benches.PAIRS)


def test_post_script_reads_the_signoff_folder_without_a_floor(cubic, capsys, monkeypatch):
    # As a sign-off post script it takes $SIGNOFF_DIR and runs no floor
    monkeypatch.setenv("SIGNOFF_DIR", str(cubic["measured"]))
    assert measure.main([]) == 0
    figures = simulate.parse(capsys.readouterr().out)
    with_floor = measure.lowest_iip3(measure.iip3_folders(cubic["measured"], cubic["floor"], "v(rf_load)"))
    assert figures["iip3_min_dbm"] == pytest.approx(with_floor.iip3_dbm, abs=1e-3)
    assert not any(name.startswith("im3_floor") for name in figures)


def test_post_script_without_a_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
