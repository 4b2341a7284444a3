"""Study tools: margins, the worst corner, the search's repeatability and the kit limits of the netlister."""

import math

import pytest

from conftest import CASES, ROOT
from loire import corners, devices, schematic, stability
from loire.corners import Target
from loire.sizing import SizingError, dump, load

SIZING = ROOT / "designs/lna/sizing.toml"


def test_margin_in_both_senses():
    assert Target("s21_min_db", 12.5, True, 1.0).margin(13.0) == pytest.approx(0.5)
    assert Target("s11_max_db", -11.0, False, 2.0).margin(-12.0) == pytest.approx(0.5)
    assert Target("s21_min_db", 12.5, True, 1.0).margin(12.4) < 0
    assert Target("s11_max_db", -11.0, False, 2.0).margin(-10.9) < 0


@pytest.mark.parametrize("value", [None, math.nan])
def test_missing_figure_has_no_margin(value):
    assert Target("mu_min", 1.0, True, 0.005).margin(value) == -math.inf


@pytest.mark.parametrize("first, second, where", [(1.01, 1.02, "slow"), (1.02, 1.01, "fast")])
def test_worst_corner_in_both_orders(first, second, where):
    results = {("slow", None): {"mu_min": first}, ("fast", None): {"mu_min": second}}
    margin, found = corners.worst(results, Target("mu_min", 1.0, True, 0.005))
    assert found == (where, None)
    assert margin == pytest.approx(2.0)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no results"):
        corners.worst({}, Target("mu_min", 1.0, True, 0.005))


def figures(**changes):
    base = {"mu_min": 1.01, "mu_below_10ghz": 1.04, "s21_min_db": 14.0, "s11_max_db": -15.0, "nf_max_db": 1.2,
            "supply_current_ma": 3.0, "s22_max_db": -12.0, "bypass_s21_min_db": -4.0}
    return {**base, **changes}


def test_judge_names_the_least_target_and_corner():
    results = {("typical", None): figures(), ("slow", None): figures(s21_min_db=12.6)}
    margin, what, where = stability.judge(results)
    assert (what, where) == ("s21_min_db >= 12.5", "slow")
    assert margin == pytest.approx(0.1)


@pytest.mark.parametrize("current", [1.99, 4.01])
def test_judge_puts_a_current_outside_the_window_below_every_margin(current):
    results = {("typical", None): figures(supply_current_ma=current, mu_min=0.5)}
    margin, what, _ = stability.judge(results)
    assert what.startswith("supply_current_ma") and margin < -100


def test_judge_of_a_failed_run():
    margin, what, _ = stability.judge({("typical", None): {"error": ["sp: ngspice failed"]}})
    assert margin == -math.inf and what == "error"


def test_stretch_targets_join_the_margin():
    results = {("typical", None): figures(bypass_s21_min_db=-4.9)}
    assert stability.judge(results)[1] != "bypass_s21_min_db >= -5"
    assert stability.judge(results, stability.TARGETS + stability.STRETCH)[1] == "bypass_s21_min_db >= -5"


def test_search_repeats_for_a_seed(monkeypatch, tmp_path):
    # A cheap stand-in for the benches: the margin follows Rfb and Cbe
    def fake(sizing, folder, jobs=None, **options):
        value = 1.0 + 1e-5 * sizing["resistors", "rfb_ohm"] - abs(sizing["capacitors", "cbe_pf"] - 0.5)
        return {("typical", None): figures(mu_below_10ghz=value)}

    monkeypatch.setattr(stability, "evaluate", fake)
    runs = [stability.search(stability.STARTS, 12, 3, tmp_path, report=lambda line: None) for _ in range(2)]
    assert runs[0][0] == runs[1][0]
    other = stability.search(stability.STARTS, 12, 4, tmp_path, report=lambda line: None)
    assert other[0] != runs[0][0]
    margins = [float(record["margin"]) for record in runs[0][0] if record["margin"]]
    assert runs[0][1][0] == pytest.approx(max(margins), abs=1e-4)


def test_dump_loads_back(tmp_path):
    sizing = load(SIZING)
    path = tmp_path / "sizing.toml"
    path.write_text(dump(sizing, "a header"))
    assert load(path).as_dict() == sizing.as_dict()
    assert path.read_text().startswith("# a header\n")


def test_changed_refuses_an_unknown_key():
    with pytest.raises(SizingError, match="capacitors.cx_pf is not a sizing key"):
        load(SIZING).changed({("capacitors", "cx_pf"): 1.0})


@pytest.mark.parametrize("changes, message", [
    ({("capacitors", "cin_pf"): 8.01}, r"more than one cap_cmim holds"),
    ({("capacitors", "c2_pf"): 0.001}, r"side under the kit's 1.14 um"),
    ({("resistors", "rstab_ohm"): 150.0, ("resistors", "w_um"): 1.0}, r"shorter than the kit's 0.5 um"),
    ({("resistors", "w_um"): 0.45}, r"under the kit's rppd width"),
])
def test_netlister_refuses_sizes_past_the_kit(changes, message):
    with pytest.raises(SizingError, match=message):
        schematic.geometry(load(SIZING).changed(changes))


def test_netlister_takes_sizes_just_inside_the_kit():
    sizes = schematic.geometry(load(SIZING).changed({("capacitors", "cin_pf"): 8.0, ("resistors", "w_um"): 1.0,
                                                     ("resistors", "rstab_ohm"): 200.0}))
    assert sizes["rstab"] >= devices.RPPD_MIN_UM


def test_mechanism_edits():
    netlist = "XGAIN VB B COL E GND lna_gain\nXMBYP B g f GND sg13_lv_nmos\nXRFB B f GND rppd\n"
    assert stability._drop("XMBYP")(netlist) == "XGAIN VB B COL E GND lna_gain\nXRFB B f GND rppd\n"
    spiral = "rs LA skin r = {dc_at(temper)}\nrx skin mid r = {excess_at(temper)}\nlx skin mid {1e-9}\nls mid LB {l}\n"
    edited = stability._spiral_rf_resistance(3.3)(spiral)
    assert edited == "rs LA skin r = {dc_at(temper)}\ncrs LA skin 1\nrx skin mid 3.3\nls mid LB {l}\n"


def test_review_sizing_is_the_unstable_one():
    # The study starts from this file; the hand check of tests/test_lna_rf.py finds it unstable
    review = load(CASES / "sizing_review.toml")
    assert (review.q1.units, review.q1.nx) == (8, 8)
