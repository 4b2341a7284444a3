"""Large-signal benches of the block in the sign-off run against the reference runs and second calculations."""

import concurrent.futures
import math
import os
from pathlib import Path

import jinja2
import pytest

from conftest import CASES, ROOT
from loire import benches, compression, equations, large_signal, measure, signoff_run, simulate, spec
from loire.sizing import load

SIZING = ROOT / "designs/lna/sizing.toml"
OUTPUT = "v(rf_load)"

# The sign-off settings must read each pair's IIP3 within ACCURACY_DB of the
# reference run, and the hand Volterra figure must meet the block within HAND_DB
ACCURACY_DB = 0.2
HAND_DB = 1.0
BYPASS_AC_DB = 0.1

# The p1db bench against its reference: ICP1dB in dB and the peak Vce relative
P1DB_DB = 0.2
VCE_RELATIVE = 0.01


def render(name, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)
    return environment.get_template(name).render(**values)


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return large_signal.hand(load(SIZING), tmp_path_factory.mktemp("hand"))


def floor_circuit(hand):
    """The stage of the hand equations with Q1 and Qref as linear models and the block's networks."""
    from test_iip3 import circuit

    return circuit(hand, hand.network, hand.bias, "linear")


# The comparisons with the sign-off run's own benches run after signoff run, as
# pytest -m signoff_run; the default run leaves them out
after_signoff = pytest.mark.signoff_run

# Rows whose netlist column tells which netlist each bench ran on
ROWS = {"iip3": "iip3", "bypass": "bypass_iip3", "p1db": "icp1db"}


@pytest.fixture(scope="module")
def signoff(request):
    folder = Path(request.config.getoption("--signoff-run"))
    print(f"large-signal: sign-off run in {folder}")
    return folder, signoff_run.values(folder)


def bench_run(signoff, bench, corner="typical"):
    return signoff_run.run_folder(signoff[0], bench, corner, ROWS[bench], signoff[1])


@pytest.fixture(scope="module")
def second(hand, tmp_path_factory):
    """The linear floor deck at the sign-off grid and the AC run of the bypass bench's circuit, at typical."""
    folder = tmp_path_factory.mktemp("large_signal")
    corner = spec.corner("typical")
    sizing = load(SIZING)

    # Floor deck: the sign-off grid and tolerances on the linear stage
    floor = folder / "floor.sp"
    floor.write_text(benches.block_two_tone("linear floor of the iip3 bench", floor_circuit(hand),
                                            benches.IIP3_PIN_DBM, "* Rendered by tests/test_large_signal.py"))

    # AC run of the bypass bench's circuit
    ac = folder / "bypass_ac.sp"
    ac.write_text(render("lna_ac.sp.j2", package=benches.package(sizing, benches.BYPASS), points=benches.BAND_POINTS,
                         centre=(benches.BAND_POINTS - 1) // 2))

    def start(name):
        print(f"large-signal: {name} at typical in {folder / name}", flush=True)
        if name == "floor":
            return simulate.run(simulate.deck("floor", corner, [], floor), folder / name)
        return simulate.block(ac, corner, folder / name)

    with concurrent.futures.ThreadPoolExecutor(min(2, len(os.sched_getaffinity(0)))) as pool:
        figures = dict(zip(("floor", "bypass_ac"), pool.map(start, ("floor", "bypass_ac"))))
    return folder, figures


@pytest.fixture(scope="module")
def reference():
    return large_signal.read_reference()


def pair_key(entry):
    return (entry["low_mhz"] * 1e6, entry["high_mhz"] * 1e6)


def measured(folder):
    return {(result.low, result.high): result for result in measure.iip3_folders(folder, None, OUTPUT)}


@after_signoff
@pytest.mark.parametrize("mode", ["iip3", "bypass"])
def test_each_pair_within_0_2_db_of_the_reference_run(signoff, reference, mode):
    results = {}
    for entry in reference[mode]:
        corner = entry["corner"]
        if corner not in results:
            results[corner] = measured(bench_run(signoff, mode, corner))
        expected = min(entry["below_dbm"], entry["above_dbm"])
        found = results[corner][pair_key(entry)].iip3_dbm
        print(f"large-signal: {mode} at {corner}, {entry['low_mhz']}/{entry['high_mhz']} MHz: bench {found:.3f} dBm, "
              f"reference {expected:.3f} dBm")
        assert abs(found - expected) <= ACCURACY_DB


@pytest.mark.parametrize("mode", ["iip3", "bypass"])
def test_bench_settles_no_shorter_than_the_reference_took(reference, mode):
    longest = max(entry["settled_ns"] for entry in reference[mode])
    print(f"large-signal: {mode} settled to {large_signal.SETTLED_DB:g} dB after {longest:g} ns in the reference; "
          f"the bench settles {benches.SETTLE[mode] * 1e9:g} ns")
    assert benches.SETTLE[mode] * 1e9 >= longest


def test_reference_ran_ten_hand_time_constants_at_2_16_points(reference, hand, tmp_path):
    assert reference["points"] == 2 ** 16 and reference["options"] == benches.BLOCK_OPTIONS
    assert reference["bypass_options"] == benches.BYPASS_OPTIONS
    designs = {"typical": hand, "fast_cap_low": large_signal.hand(load(SIZING), tmp_path, "fast_cap_low")}
    for name, design in designs.items():
        tau = large_signal.time_constant(design)
        print(f"large-signal: hand time constant {tau * 1e9:.2f} ns at {name}, reference settled "
              f"{reference['settling'][name]['settle_ns']:.1f} ns")
        assert reference["settling"][name]["settle_ns"] == pytest.approx(10 * tau * 1e9, rel=1e-3)


@after_signoff
def test_block_iip3_against_the_hand_volterra_figure(signoff, hand):
    results = measured(bench_run(signoff, "iip3"))
    for low, high in benches.PAIRS:
        figure = min(equations.hand_iip3(hand.q1, hand.junction, hand.network, hand.package, hand.bias, low, high))
        found = results[(low, high)].iip3_dbm
        print(f"large-signal: {low / 1e6:.0f}/{high / 1e6:.0f} MHz: block {found:.3f} dBm, hand {figure:.3f} dBm")
        assert abs(found - figure) <= HAND_DB


@after_signoff
def test_floor_of_the_deck_lies_20_db_under_the_block_products(signoff, second):
    results = measure.iip3_folders(bench_run(signoff, "iip3"), second[0] / "floor", OUTPUT)
    for result in results:
        print(f"large-signal: floor of {result.low / 1e6:.0f}/{result.high / 1e6:.0f} MHz at {result.floor_dbc:.1f} dB")
    assert all(result.floor_dbc <= -measure.FLOOR_MARGIN_DB for result in results)


@after_signoff
def test_bypass_s21_against_an_ac_run(signoff, second):
    bench_run(signoff, "bypass")
    bench, ac = signoff[1][("bypass_loss", "typical")][0], second[1]["bypass_ac"]["gain_min_db"]
    print(f"large-signal: bypass S21 {bench:.3f} dB from .sp in the sign-off run, {ac:.3f} dB from .ac")
    assert abs(bench - ac) <= BYPASS_AC_DB


@after_signoff
def test_p1db_within_reach_of_the_reference_run(signoff, reference):
    result = compression.compression(compression.read_points(bench_run(signoff, "p1db")))
    expected = reference["p1db"]
    print(f"large-signal: ICP1dB {result.icp1db_dbm:.3f} dBm against {expected['icp1db_dbm']:.3f} dBm, peak Vce "
          f"{result.vce_peak_v:.4f} V against {expected['vce_peak_v']:.4f} V")
    assert abs(result.icp1db_dbm - expected["icp1db_dbm"]) <= P1DB_DB
    assert result.vce_peak_v == pytest.approx(expected["vce_peak_v"], rel=VCE_RELATIVE)


def test_stale_reference_is_refused(tmp_path):
    path = tmp_path / "reference.toml"
    path.write_text(large_signal.REFERENCE.read_text().replace('fingerprint = "', 'fingerprint = "0'))
    with pytest.raises(large_signal.LargeSignalError, match="run python -m loire.large_signal reference again"):
        large_signal.read_reference(path)
    with pytest.raises(large_signal.LargeSignalError, match="can't read"):
        large_signal.read_reference(tmp_path / "missing.toml")


def test_settled_after_takes_the_last_excursion():
    # Both products must stay inside the band; an excursion of either one counts
    curve = [(0.0, (0.0, 0.0)), (1.0, (1.0, 1.15)), (2.0, (1.05, 1.0)), (3.0, (1.0, 1.02))]
    assert large_signal.settled_after(curve) == 2.0
    swapped = [(start, (above, below)) for start, (below, above) in curve]
    assert large_signal.settled_after(swapped) == 2.0
    assert large_signal.settled_after([(0.0, (1.0, 1.0))]) == 0.0
    with pytest.raises(large_signal.LargeSignalError):
        large_signal.settled_after([])


def test_settled_after_a_case_just_past_the_band():
    curve = [(0.0, (1.0 + large_signal.SETTLED_DB + 0.001, 1.0)), (1.0, (1.0, 1.0))]
    assert large_signal.settled_after(curve) == 1.0
    curve = [(0.0, (1.0 + large_signal.SETTLED_DB - 0.001, 1.0)), (1.0, (1.0, 1.0))]
    assert large_signal.settled_after(curve) == 0.0


def reference_text(modes=large_signal.MODES, pairs=benches.PAIRS, p1db=True, settled=("typical", "fast_cap_low"),
                   levels=large_signal.LEVELS):
    lines = [f'fingerprint = "{large_signal.fingerprint()}"']
    for name in settled:
        lines += [f"[settling.{name}]", "settle_ns = 250.0"]
    if p1db:
        lines += ["[p1db]", "icp1db_dbm = -10.5", "vce_peak_v = 2.1"]
    for mode, corner_names in modes.items():
        for corner_name in corner_names:
            for low, high in pairs:
                lines += [f"[[{mode}]]", f'corner = "{corner_name}"', f"low_mhz = {low / 1e6:.0f}",
                          f"high_mhz = {high / 1e6:.0f}", f"pin_dbm = {levels[mode]:g}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("case, text, reason", [
    ("no compression", reference_text(p1db=False), r"no \[p1db\] reference"),
    ("a pair short", reference_text(pairs=benches.PAIRS[:2]), "not every tone pair"),
    ("no bypass runs", reference_text(modes={"iip3": ("typical",)}), "bypass runs at typical cover"),
    ("no bypass runs at fast_cap_low", reference_text(modes={"iip3": ("typical",), "bypass": ("typical",)}),
     "bypass runs at fast_cap_low cover"),
    ("no bypass runs at typical", reference_text(modes={"iip3": ("typical",), "bypass": ("fast_cap_low",)}),
     "bypass runs at typical cover"),
    ("bypass runs at another corner",
     reference_text(modes={"iip3": ("typical",), "bypass": ("typical", "fast_cap_low", "slow_cap_low")}),
     "name corners"),
    ("iip3 runs at fast_cap_low in place of typical",
     reference_text(modes={"iip3": ("fast_cap_low",), "bypass": ("typical", "fast_cap_low")}), "name corners"),
    ("no settling at fast_cap_low", reference_text(settled=("typical",)), "no settling span at fast_cap_low"),
    ("bypass runs at the earlier -10 dBm", reference_text(levels={**large_signal.LEVELS, "bypass": -10.0}),
     "not the bench's -20 dBm"),
    ("garbled", "fingerprint = \n", "garbled TOML"),
])
def test_incomplete_reference_is_refused(tmp_path, case, text, reason):
    path = tmp_path / "reference.toml"
    path.write_text(text)
    with pytest.raises(large_signal.LargeSignalError, match=reason) as refusal:
        large_signal.read_reference(path)
    print(f"large-signal: {case}: {refusal.value}")


def test_complete_reference_is_read(tmp_path):
    path = tmp_path / "reference.toml"
    path.write_text(reference_text())
    assert large_signal.read_reference(path)["p1db"]["icp1db_dbm"] == -10.5


def fake_run(folder, bench, corner, start, end):
    run = folder / bench / corner
    run.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", (start + end) / 2), ("post.log", end)):
        (run / name).write_text("")
        os.utime(run / name, (stamp, stamp))


def test_bench_times_take_each_run_from_its_deck_to_its_last_file(tmp_path, capsys):
    fake_run(tmp_path, "iip3", "typical", 1000.0, 1130.0)
    fake_run(tmp_path, "iip3", "slow_cap_high", 1000.0, 1150.0)
    fake_run(tmp_path, "p1db", "typical", 2000.0, 2090.0)
    fake_run(tmp_path, "p1db", "fast_cap_low", 2000.0, 2070.0)
    times = large_signal.bench_times(tmp_path)
    assert times == {"iip3": {"slow_cap_high": 150.0, "typical": 130.0},
                     "p1db": {"fast_cap_low": 70.0, "typical": 90.0}}
    large_signal.print_times(tmp_path)
    out = capsys.readouterr().out
    assert "| iip3 | 2 | 150 | 280 |" in out and "| p1db | 2 | 90 | 160 |" in out


def test_bench_times_refuse_a_missing_or_empty_folder(tmp_path):
    with pytest.raises(large_signal.LargeSignalError, match="no sign-off run folder"):
        large_signal.bench_times(tmp_path / "missing")
    with pytest.raises(large_signal.LargeSignalError, match="no bench runs"):
        large_signal.bench_times(tmp_path)
