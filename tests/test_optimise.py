"""Area search: ranking, choice, stages, margins, repeatability and refusals."""

import os
import re
import signal
import subprocess
import sys
import time

import optuna
import pytest

import stand_in
from conftest import CASES, ROOT
from loire import search, spec
from loire.search import SearchError
from loire.search.stages import Record, Row
from loire.sizing import SIZING, load

PYTHON = sys.executable


# Ranking and choice


def test_summed_shortfall_scales_each_row_by_its_limit():
    print("optimise: shortfalls in V, dBm and mA summed, in both orders")
    vce = Row("vce_peak_v", 1.6, False, 1.6, "vce_peak", 3)
    icp = Row("icp1db_dbm", -14.0, True, 1.0, "icp1db", 3)
    hot = Row("hot_ma", 4.0, False, 4.0, "hot_max", 1)

    # 0.16 V over 1.6 V is 0.10, 0.30 dB is 0.30, and 0.1 mA over 4 mA is 0.025
    figures = {"vce_peak_v": 1.76, "icp1db_dbm": -14.3, "hot_ma": 4.1}
    for order in ((vce, icp, hot), (hot, icp, vce)):
        total, missed = search.stages.summed_shortfall(figures, order)
        assert total == pytest.approx(0.425) and missed == ["icp1db", "vce_peak", "hot_max"]

    # 0.64 V over 1.6 V is 0.40, now ahead of the same 0.30 dB
    figures["vce_peak_v"] = 2.24
    for order in ((vce, icp, hot), (icp, hot, vce)):
        total, missed = search.stages.summed_shortfall(figures, order)
        assert total == pytest.approx(0.725) and missed == ["vce_peak", "icp1db", "hot_max"]

    # A met row and a missing figure give no shortfall
    assert search.stages.summed_shortfall({"vce_peak_v": 1.5}, (vce, icp)) == (0.0, [])
    assert search.stages.summed_shortfall({}, (vce, icp)) == (0.0, [])


def test_out_of_reach_rows_leave_the_sum():
    print("optimise: vce_peak recorded as out of reach leaves the sum; both ends of a two-sided row go together")
    vce = Row("vce_peak_v", 1.6, False, 1.6, "vce_peak", 3)
    hot = Row("hot_ma", 4.0, False, 4.0, "supply_current_temperature_max", 1)
    cold = Row("cold_ma", 2.0, True, 2.0, "supply_current_temperature_min", 1)
    figures = {"vce_peak_v": 2.232, "hot_ma": 4.14, "cold_ma": 1.9}
    total, missed = search.stages.summed_shortfall(figures, (vce, hot, cold), ("vce_peak",))
    assert total == pytest.approx(0.035 + 0.05) and missed == ["supply_current_temperature_min",
                                                               "supply_current_temperature_max"]
    total, missed = search.stages.summed_shortfall(figures, (vce, hot, cold), ("supply_current_temperature",))
    assert total == pytest.approx(0.395) and missed == ["vce_peak"]


def test_pending_list_records_rows_out_of_reach(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lna:spec:s21                 the top cell is not laid out yet\n"
                    "loire:stretch:vce_peak       out of reach: 2.23 V at best, three attempts in doc/stretch_rows.md\n"
                    "loire:stretch:icp1db         missed: -14.2 dBm\n")
    assert search.stages.out_of_reach(path) == ("vce_peak",)
    path.write_text("loire:stretch:vce_peak       missed: 2.23 V\n")
    assert search.stages.out_of_reach(path) == ()


@pytest.mark.parametrize("text, reason", [
    (None, "can't read the pending list"),
    ("loire:stretch:vce_peak\n", "gives no reason"),
    ("loire:stretch:nokit_row    out of reach: three attempts\n", "not a stretch row"),
])
def test_pending_list_refused(tmp_path, text, reason):
    path = tmp_path / "pending"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SearchError, match=reason):
        search.stages.out_of_reach(path)


def test_rows_scale_by_the_limit_file():
    binding, stretch = search.stages.rows()
    scales = {row.name: row.scale for row in (*binding, *stretch)}
    print(f"optimise: scales {scales}")
    assert scales["vce_peak"] == spec.bound("vce_peak", "max", "V")
    assert scales["supply_current_temperature_max"] == 4.0 and scales["supply_current_temperature_min"] == 2.0
    assert scales["icp1db"] == scales["s22"] == scales["bypass_loss"] == 1.0


def test_two_sided_rows_judge_their_own_end():
    print("optimise: the temperature row's highest current counts against its 4 mA, its lowest against 2 mA")
    _, stretch = search.stages.rows()
    figures = {"hot_cold_current_ma_low": 2.23, "hot_cold_current_ma_high": 4.14}
    total, missed = search.stages.summed_shortfall(figures, stretch)
    assert total == pytest.approx(0.035) and missed == ["supply_current_temperature_max"]
    figures = {"hot_cold_current_ma_low": 1.9, "hot_cold_current_ma_high": 3.9}
    total, missed = search.stages.summed_shortfall(figures, stretch)
    assert total == pytest.approx(0.05) and missed == ["supply_current_temperature_min"]

    # A trial's dc stage records both ends of the supply current and its binding rows judge each
    record = search.stages.evaluate(load(SIZING), None, {}, runner=CountingRunner(4.01))
    assert record.failed_row == "supply_current_max"
    assert record.figures["supply_current_ma_low"] == record.figures["supply_current_ma_high"] == 4.01


def test_choice_within_tolerance_of_the_best_shortfall():
    print("optimise: smallest design within 0.1 of the front's best shortfall")
    points = [(1000.0, 0.20), (800.0, 0.29), (600.0, 0.31), (1200.0, 0.25), (700.0, 0.30 + 1e-9), (900.0, 0.35)]
    order = search.study.ranked(points)

    # 800 is the smallest within 0.30; 600 and 700 lie just past it, and 1200 within but larger
    assert order[0] == 1
    assert set(order[:2]) == {0, 1} and 3 not in order
    assert order.index(4) > order.index(0) and order.index(2) > order.index(0)

    # The same points listed in the other order choose the same design
    reversed_points = points[::-1]
    assert reversed_points[search.study.ranked(reversed_points)[0]] == (800.0, 0.29)


def test_choice_takes_the_larger_design_when_the_smaller_is_past_the_tolerance():
    points = [(600.0, 0.45), (900.0, 0.30)]
    assert search.study.ranked(points)[0] == 1
    assert search.study.ranked(points[::-1])[0] == 0
    assert search.study.ranked([]) == []


def test_pareto_front_drops_beaten_points():
    points = [(1.0, 3.0), (2.0, 2.0), (2.5, 2.5), (3.0, 1.0), (3.0, 1.0)]
    assert search.study.pareto_front(points) == [0, 1, 3, 4]


# Trial 132 of the committed study: vce_peak 0.395 and the hot current 0.036 short; trial 186: vce_peak 0.331
# and the cold current 0.075 short
TRIAL_132 = (49472.0, {"vce_peak": 0.395, "supply_current_temperature_max": 0.036, "supply_current_temperature_min": 0.0})
TRIAL_186 = (52081.0, {"vce_peak": 0.331, "supply_current_temperature_max": 0.0, "supply_current_temperature_min": 0.075})


def _choice(designs, unreached=()):
    """The index that ranked() chooses among (area, shortfall by row) designs."""
    measured = [{name: value for name, value in found.items() if name not in unreached} for _, found in designs]
    points = [(area, sum(found.values())) for (area, _), found in zip(designs, measured)]
    return search.study.ranked(points, measured)[0]


@pytest.mark.parametrize("area", [49472.0, 49480.0, 49600.0])
def test_choice_takes_the_design_that_meets_the_hot_current_row(area):
    print(f"optimise: trial 132's figures against a design of {area:.0f} um2 that meets the hot-current row")
    meets = (area, {"vce_peak": 0.395, "supply_current_temperature_max": 0.0, "supply_current_temperature_min": 0.0})
    assert _choice([TRIAL_132, meets]) == 1
    assert _choice([meets, TRIAL_132]) == 0
    assert _choice([TRIAL_132, meets], ("vce_peak",)) == 1
    assert _choice([meets, TRIAL_132], ("vce_peak",)) == 0


def test_tolerance_never_takes_a_design_that_misses_a_row_the_best_meets():
    print("optimise: a design 0.04 short on the hot current is not taken on area inside the 0.1 tolerance")
    best = (52000.0, {"vce_peak": 0.30, "supply_current_temperature_max": 0.0})
    small = (40000.0, {"vce_peak": 0.30, "supply_current_temperature_max": 0.04})
    within = (45000.0, {"vce_peak": 0.32, "supply_current_temperature_max": 0.0})
    assert _choice([best, small, within]) == 2
    assert _choice([within, small, best]) == 0

    # A row the best has not measured counts against no one
    unmeasured = (41000.0, {"vce_peak": 0.31})
    assert _choice([best, small, unmeasured]) == 2
    assert _choice([unmeasured, small, best]) == 0


def test_choice_with_a_row_out_of_reach():
    print("optimise: trials 132 and 186 with vce_peak out of reach, and with it counted, in both orders")
    # Counted, 186 sums 0.406 against 0.431 and meets the hot end that 132 misses
    assert _choice([TRIAL_132, TRIAL_186]) == 1
    assert _choice([TRIAL_186, TRIAL_132]) == 0

    # Out of reach, 132 sums 0.036 against 0.075 and meets the cold end that 186 misses
    assert _choice([TRIAL_132, TRIAL_186], ("vce_peak",)) == 0
    assert _choice([TRIAL_186, TRIAL_132], ("vce_peak",)) == 1


@pytest.mark.parametrize("first, second", [(0.20, 0.26), (0.26, 0.20)])
def test_unequal_sums_choose_by_tolerance_in_both_orders(first, second):
    print(f"optimise: sums {first} and {second} of rows both designs miss")
    smaller = (1000.0, {"icp1db": first / 2, "s22": first / 2})
    larger = (1500.0, {"icp1db": second / 2, "s22": second / 2})
    chosen = _choice([smaller, larger])
    assert chosen == (0 if first <= second + search.study.SHORTFALL_TOLERANCE else 1)
    assert _choice([larger, smaller]) == 1 - chosen

    # Past the tolerance the smaller design with the larger sum loses
    far = (1000.0, {"icp1db": second + 0.2})
    assert _choice([far, larger]) == 1 and _choice([larger, far]) == 0


# Centred reference


@pytest.mark.parametrize("currents", [(2.23, 3.1, 4.14), (4.14, 3.1, 2.23)])
def test_centring_puts_both_ends_at_equal_scaled_margins(currents):
    print(f"optimise: currents {currents} mA centred in the 2.0 to 4.0 mA row")
    scale = search.stages.centring_scale(currents)

    # By hand: (2.23 s - 2) / 2 = (4 - 4.14 s) / 4, so s = 2 / (2.23 / 2 + 4.14 / 4) = 0.93023
    assert scale == pytest.approx(2 / (2.23 / 2 + 4.14 / 4), rel=1e-12)
    assert scale == pytest.approx(0.93023, abs=1e-5)
    assert (2.23 * scale - 2) / 2 == pytest.approx((4 - 4.14 * scale) / 4)


@pytest.mark.parametrize("currents", [(), (2.2, float("nan")), (2.2, 0.0), (2.2, -1.0)])
def test_centring_refuses_currents_it_cannot_scale(currents):
    with pytest.raises(SearchError, match="can't be centred"):
        search.stages.centring_scale(currents)


@pytest.mark.parametrize("currents, scale", [
    ((2.23, 4.14), 0.995 * 4.0 / 4.14),    # the hot end outside
    ((4.14, 2.23), 0.995 * 4.0 / 4.14),
    ((1.9, 3.5), 1.005 * 2.0 / 1.9),       # the cold end outside
    ((2.02, 3.97), 1.0),                   # both inside with the spare
    ((2.0, 3.9), 1.005 * 2.0 / 2.0),       # the cold end just past its spare
    ((2.02, 3.99), 0.995 * 4.0 / 3.99),    # the hot end just past its spare
    ((1.9, 4.1), None),                    # wider than the row
])
def test_edge_scale_is_the_least_move_inside_the_row(currents, scale):
    found = search.stages.edge_scale(currents)
    print(f"optimise: currents {currents} mA, edge scale {found}")
    assert found == (None if scale is None else pytest.approx(scale, rel=1e-12))


def _fake_currents(exponent, at_base, base=None):
    """Currents by extreme that follow Rptat^-exponent from at_base on base, by default the committed sizing."""
    ohms = search.stages.rptat_ohms(base or load(SIZING))

    def measure(sizing, name):
        factor = (ohms / search.stages.rptat_ohms(sizing)) ** exponent
        return {extreme: value * factor for extreme, value in at_base.items()}
    return measure


@pytest.mark.parametrize("exponent", [1.0, 0.94])
def test_centred_starts_place_rptat_by_the_measured_exponent(exponent):
    print(f"optimise: centred and edge starts of the committed sizing with Rptat at 8.2 um when I ~ R^-{exponent}")
    base = load(SIZING).changed({("rptat", "l_um"): 8.2})
    at_base = {"fast_cap_high_85C_1.26V": 4.14, "slow_cap_low_-20C_1.14V": 2.23, "typical_27C_1.2V": 3.0}
    measure = _fake_currents(exponent, at_base, base)
    before, starts = search.space.centred_starts(base, None, 1, measure=measure)
    assert before == at_base and [name for name, _, _ in starts] == ["centred", "edge"]
    for name, params, (low, high) in starts:
        found = measure(search.space.sizing_of(params, base), name)
        print(f"optimise: {name} Rptat {params['rptat.l_um']} um, {min(found.values()):.4f} to "
              f"{max(found.values()):.4f} mA, expected {low:.4f} to {high:.4f} mA")
        assert min(found.values()) == pytest.approx(low, rel=2e-3) and max(found.values()) == pytest.approx(high, rel=2e-3)
    (_, centred, (low, high)), (_, edge, (_, edge_high)) = starts
    assert (low - 2.0) / 2.0 == pytest.approx((4.0 - high) / 4.0)
    assert edge_high == pytest.approx(0.995 * 4.0)

    # By hand at I ~ 1/R: rppd of 1 um at 8.2 um is 260 x 8.2 / 1.006 + 70 = 2189.3 ohm; over 0.93023 it is
    # 2353.5 ohm, which is (2353.5 - 70) x 1.006 / 260 = 8.835 um
    if exponent == 1.0:
        assert centred["rptat.l_um"] == pytest.approx(8.835, abs=0.005)
    assert {name: value for name, value in centred.items() if name != "rptat.l_um"} == \
        {name: value for name, value in search.space.params_of(base).items() if name != "rptat.l_um"}


def test_drawn_lengths_land_on_the_drawing_grid():
    # Four digits of 8.744 um fall between the 5 nm grid points; the trial takes 8.745 um
    base = load(SIZING)
    params = {**search.space.params_of(base), "rptat.l_um": 8.7441, "rb1.l_um": 9.9987, "cdec.w_um": 15.003,
              "powerdown.node_off_w_um": 1.2341}
    sizing = search.space.sizing_of(params, base)
    found = (sizing.rptat.l_um, sizing.rb1.l_um, sizing.cdec.w_um, sizing.cdec.l_um, sizing.powerdown.node_off_w_um)
    print(f"optimise: drawn lengths {found}")
    assert found == (8.745, 10.0, 15.0, 15.0, 1.235)
    for name, params, _ in search.space.centred_starts(base, None, 1, measure=_fake_currents(1.0, {"a": 2.3, "b": 4.1}))[1]:
        assert round(params["rptat.l_um"] / 0.005, 6) % 1 == 0, f"{name} start: Rptat {params['rptat.l_um']} um"


def test_centred_starts_leave_out_an_edge_that_is_not_needed():
    base = load(SIZING)
    _, starts = search.space.centred_starts(base, None, 1, measure=_fake_currents(1.0, {"a": 2.1, "b": 3.9}))
    assert [name for name, _, _ in starts] == ["centred"]


def test_centred_starts_refuse_a_current_that_does_not_follow_rptat():
    base = load(SIZING)
    with pytest.raises(SearchError, match="not near 1/Rptat"):
        search.space.centred_starts(base, None, 1, measure=lambda sizing, name: {"a": 2.23, "b": 4.14})


def test_extreme_currents_refuse_a_run_without_a_figure():
    with pytest.raises(SearchError, match="fast_cap_high_85C_1.26V gave no supply current: SimulationError"):
        search.stages.supply_currents({"typical_27C_1.2V": {"supply_current_ma": 3.0},
                                       "fast_cap_high_85C_1.26V": {"error": "SimulationError: timestep too small"}})
    with pytest.raises(SearchError, match="no dc run"):
        search.stages.supply_currents({})


def test_centred_current_against_a_second_simulation(tmp_path):
    print("optimise: the centred start's highest current, expected from two dc passes, against its own dc run")
    base = load(SIZING)
    limits = spec.read(spec.LIMITS)
    corner = next(extreme for extreme in search.stages.extremes(spec.corner("fast_cap_high", limits), limits)
                  if extreme.temp == 85 and extreme.vdd == 1.26)

    def measure(sizing, name):
        folder = search.stages.corners.build_fresh(sizing, tmp_path / name, "Sizing of a centring test")
        return search.stages.supply_currents({corner.name: search.stages._dc_run((folder, corner))[1]})

    # The hot extreme alone, with a cold end 1.86 times lower as the committed sizing shows
    def measured(sizing, name):
        found = measure(sizing, name)
        return {**found, "cold": found[corner.name] / 1.86}

    _, starts = search.space.centred_starts(base, None, 1, measure=measured)
    _, params, (_, high) = starts[0]
    found = measure(search.space.sizing_of(params, base), "centred")[corner.name]
    print(f"optimise: Rptat {params['rptat.l_um']} um, {found:.4f} mA, expected {high:.4f} mA")
    assert found == pytest.approx(high, rel=2e-3)


# Margins


def test_margin_update_takes_the_largest_error_plus_guard():
    print("optimise: margins from hand-minus-measured errors")
    margins = {"typical": 1.0, "slow_cap_low": 1.0, "fast_cap_high": 1.0}
    for errors in ([0.4, 1.7], [1.7, 0.4]):
        new = search.margins.updated_margins(margins, {"slow_cap_low": errors})
        assert new["slow_cap_low"] == pytest.approx(2.0)
        assert new["typical"] == new["fast_cap_high"] == 1.0

    # A hand figure below the measured one loosens the screen
    assert search.margins.updated_margins(margins, {"typical": [-0.6, -0.2]})["typical"] == pytest.approx(0.1)
    assert search.margins.updated_margins(margins, {"typical": []}) == margins


def test_screen_applies_each_corners_margin():
    class Trial:
        user_attrs = {"passed": 3, "hand_iip3": {corner.name: -1.5 for corner in spec.corners()}}

    assert search.margins.screened(Trial, {})  # -1.5 - 1.0 >= -3
    assert not search.margins.screened(Trial, {"slow_cap_low": 1.6})
    assert search.margins.screened(Trial, {"slow_cap_low": 1.5})
    Trial.user_attrs = {"passed": 1, "hand_iip3": {}}
    assert not search.margins.screened(Trial, {})


def test_iip3_deficit_is_that_of_the_worst_screened_corner():
    print("optimise: the hand IIP3 less each corner's margin against the -3 dBm row, in both orders")
    names = [corner.name for corner in spec.corners()]
    hand = {name: -1.5 for name in names}
    hand.update({names[1]: -1.9, names[3]: -2.3})
    for order in (names, names[::-1]):
        ordered = {name: hand[name] for name in order}

        # -2.3 - 1.0 lies 0.3 dB under the row, -1.9 - 1.2 only 0.1 dB; with 1.6 the other way round
        assert search.margins.iip3_deficit(ordered, {names[1]: 1.2}) == pytest.approx(0.3)
        assert search.margins.iip3_deficit(ordered, {names[1]: 1.6}) == pytest.approx(0.5)
        assert search.margins.screened_iip3(ordered, {names[1]: 1.2})[names[1]] == pytest.approx(-3.1)

    # Just inside and just past the row at one corner
    assert search.margins.iip3_deficit({**hand, names[1]: -1.999, names[3]: -1.5}, {}) == pytest.approx(-0.001)
    assert search.margins.iip3_deficit({**hand, names[1]: -2.001, names[3]: -1.5}, {}) == pytest.approx(0.001)

    # Without a figure at every corner there is no deficit
    assert search.margins.iip3_deficit({name: -1.5 for name in names[1:]}, {}) is None
    assert search.margins.iip3_deficit({}, {}) is None


class FakeTrial:
    def __init__(self, number, hand, passed=3):
        self.number = number
        self.params = search.space.params_of(load(SIZING))
        self.user_attrs = {"passed": passed, "hand_iip3": hand, "area_um2": 1000.0}


class FakeStudy:
    def __init__(self, trials, margins):
        self.trials = trials
        self.user_attrs = {"margins": margins}

    def get_trials(self, deepcopy=True, states=None):
        return self.trials


def test_nearest_misses_take_the_least_deficit_first():
    names = [corner.name for corner in spec.corners()]

    def hand(worst):
        return {**{name: -1.0 for name in names}, names[2]: worst}

    trials = [FakeTrial(0, hand(-2.5)), FakeTrial(1, hand(-2.2)), FakeTrial(2, hand(-2.9)),
              FakeTrial(3, hand(-1.0), passed=1), FakeTrial(4, {name: -1.0 for name in names[1:]})]
    for order in (trials, trials[::-1]):
        found = [trial.number for trial in search.study.nearest_misses(FakeStudy(order, {names[2]: 0.5}), {})]
        print(f"optimise: nearest misses {found}")
        assert found == [1, 0, 2]
    assert [trial.number for trial in search.study.nearest_misses(FakeStudy(trials, {}), {"1": {}})] == [0, 2]


# Stages


class CountingRunner:
    def __init__(self, current_ma):
        self.count = {1: 0, 2: 0, 3: 0, 4: 0}
        self.current_ma = current_ma

    def __call__(self, stage, bench, corner, seed=None, extra=""):
        self.count[stage] += 1
        if bench == "dc":
            return {"supply_current_ma": self.current_ma, "bypass_current_ua": 0.01, "q1_collector_ma": 2.6}
        return {"s21_min_db": 9.0, "s11_max_db": -12.0, "s22_max_db": -12.0, "mu_min": 1.01, "mu_below_10ghz": 1.03,
                "nf_max_db": 1.3}


def test_trial_that_fails_stage_one_runs_no_stage_two():
    print("optimise: a 5 mA current stops the trial in stage 1")
    runner = CountingRunner(5.0)
    record = search.stages.evaluate(load(SIZING), None, {}, runner=runner)
    print(f"optimise: {record.simulations}")
    assert record.passed == 0 and record.failed_row == "supply_current_max"
    assert record.simulations[1] >= 1 and record.simulations[2] == 0 and record.simulations[3] == 0


def test_trial_that_fails_stage_two_runs_no_hand_stage():
    runner = CountingRunner(3.0)
    record = search.stages.evaluate(load(SIZING), None, {}, runner=runner)
    print(f"optimise: {record.simulations}, failed {record.failed_row}")
    corners = len(spec.corners())
    assert record.passed == 1 and record.failed_row == "s21"
    assert record.simulations[1] == corners * 5 + search.stages.samples()
    assert record.simulations[2] == 3 * corners and not record.hand_iip3


def test_trial_record_holds_bypass_figures():
    print("optimise: the small-signal stage records the bypass loss of every corner")
    record = search.stages.evaluate(load(SIZING), None, {}, runner=CountingRunner(3.0))
    assert record.figures["bypass_s21_min_db"] == 9.0 and record.figures["bypass_current_ua"] == 0.01
    assert all(values["bypass_s21_min_db"] == 9.0 for values in record.corners.values())
    assert len(record.corners) == len(spec.corners())


def test_refused_sizing_runs_nothing():
    runner = CountingRunner(3.0)
    record = search.stages.evaluate(load(SIZING).changed({("capacitors", "cin_pf"): 20.0}), None, {}, runner=runner)
    assert record.failed_row == "netlister" and "cap_cmim" in record.note
    assert sum(runner.count.values()) == 0


# Variables


def test_committed_sizing_is_a_point_of_the_search():
    base = load(SIZING)
    rebuilt = search.space.sizing_of(search.space.params_of(base), base)
    changed = {key: (base[key], rebuilt[key]) for key in base._values if base[key] != rebuilt[key]}
    print(f"optimise: values that follow others and differ: {changed}")
    assert set(changed) <= {("rbal", "l_um")}
    assert rebuilt["rbal", "l_um"] == pytest.approx(base["rbal", "l_um"], rel=0.01)


def test_qref_follows_q1_at_one_current_density():
    base = load(SIZING)
    params = search.space.params_of(base)
    for groups, nx in ((3, 8), (5, 2), (6, 1)):
        sizing = search.space.sizing_of({**params, "q1.groups": groups, "q1.nx": nx}, base)
        assert sizing.q1.units * sizing.q1.nx == search.space.MIRROR_AREA * sizing.qref.units * sizing.qref.nx
    with pytest.raises(SearchError, match="current density"):
        search.space.params_of(base.changed({("qref", "units"): 4}))
    with pytest.raises(SearchError, match="bounds"):
        search.space.params_of(base.changed({("offchip", "lb_nh"): 40.0}))


# Study machinery on the stand-in


def _params(study):
    return [trial.params for trial in sorted(study.trials, key=lambda trial: trial.number)]


# Trials of the repeatability studies: the enqueued start, then moves from parents
# that the sampler draws, so each study shows the seed deciding at least three times
REPEATED_TRIALS = 4


def test_same_seed_gives_the_same_trials(tmp_path):
    print(f"optimise: two studies of seed 1 and one of seed 2 on the stand-in, {REPEATED_TRIALS} trials each")
    first = stand_in.run(f"sqlite:///{tmp_path / 'first.db'}", tmp_path / "first", REPEATED_TRIALS)
    second = stand_in.run(f"sqlite:///{tmp_path / 'second.db'}", tmp_path / "second", REPEATED_TRIALS)
    other = stand_in.run(f"sqlite:///{tmp_path / 'other.db'}", tmp_path / "other", REPEATED_TRIALS, seed=2)
    assert _params(first) == _params(second)
    assert _params(first)[1:] != _params(other)[1:]
    assert any(search.study._feasible(trial) for trial in first.trials)


def test_stopped_study_resumes_with_every_finished_trial_once(tmp_path):
    url = f"sqlite:///{tmp_path / 'study.db'}"
    print("optimise: a stand-in study killed after three trials, then resumed to ten")
    process = subprocess.Popen([PYTHON, str(ROOT / "tests/stand_in.py"), url, str(tmp_path / "work"), "20"],
                               cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "tests")))
    try:
        for _ in range(600):
            time.sleep(0.1)
            try:
                if search.study.finished(optuna.load_study(study_name=search.study.STUDY, storage=url)) >= 3:
                    break
            except KeyError:
                continue
        else:
            pytest.fail("the stand-in study finished no three trials")
    finally:
        process.send_signal(signal.SIGKILL)
        process.wait()
    study = optuna.load_study(study_name=search.study.STUDY, storage=url)
    before = {trial.number: trial.params for trial in study.get_trials(states=(optuna.trial.TrialState.COMPLETE,))}
    running = study.get_trials(states=(optuna.trial.TrialState.RUNNING,))
    print(f"optimise: killed with {len(before)} finished and {len(running)} running")

    resumed = stand_in.run(url, tmp_path / "work", 10 - len(before))
    complete = resumed.get_trials(states=(optuna.trial.TrialState.COMPLETE,))
    assert len(complete) == 10 and len({trial.number for trial in complete}) == 10
    assert not resumed.get_trials(states=(optuna.trial.TrialState.RUNNING,))
    assert {number: params for number, params in
            ((trial.number, trial.params) for trial in complete) if number in before} == before
    # A trial stopped while drawing its values is not enqueued again
    for trial in running:
        if set(trial.params) == set(search.space.BY_NAME):
            assert any(other.params == trial.params for other in complete if other.number > trial.number)
        assert resumed.trials[trial.number].state == optuna.trial.TrialState.FAIL


def test_parallel_workers_run_every_enqueued_start_once(tmp_path):
    print("optimise: four workers on one SQLite file start from four enqueued trials at once")
    url = f"sqlite:///{tmp_path / 'study.db'}"
    base = load(SIZING)
    starts = []
    for length in (8.2, 8.4, 8.6, 8.8):
        params = search.space.params_of(base)
        params["rptat.l_um"] = length
        starts.append(params)
    search.study.open_study(url, search.study.STUDY, SIZING.read_text(), "local", 1, starts, True)
    search.study.run_trials(url, search.study.STUDY, "local", 1, 8, 4, tmp_path / "work", spec.LIMITS, stand_in.slowly)
    study = optuna.load_study(study_name=search.study.STUDY, storage=url)
    complete = study.get_trials(states=(optuna.trial.TrialState.COMPLETE,))
    assert len(complete) == 8 and not study.get_trials(states=(optuna.trial.TrialState.FAIL,
                                                                 optuna.trial.TrialState.WAITING))
    assert sorted(trial.params["rptat.l_um"] for trial in complete if trial.number < 4) == [8.2, 8.4, 8.6, 8.8]


def test_study_of_another_seed_is_refused(tmp_path):
    url = f"sqlite:///{tmp_path / 'study.db'}"
    stand_in.run(url, tmp_path / "work", 2)
    with pytest.raises(SearchError, match="seed"):
        stand_in.run(url, tmp_path / "work", 2, seed=5)


def test_trial_table_gives_the_choice_of_the_study(tmp_path):
    print("optimise: the trial table of a stand-in study chooses what the study chooses")
    study = stand_in.run(f"sqlite:///{tmp_path / 'study.db'}", tmp_path / "work", 6)
    path = search.study.write_trials(study, tmp_path / "trials.csv", "test")
    table, unreached = search.study.read_trials(path)
    assert len(table) == 6 and unreached == ()
    assert search.study.choice_of_table(table) == search.study.choose(study).number


def test_verified_round_reports_and_tables_the_choice(tmp_path, monkeypatch):
    print("optimise: a stand-in study with one verified design, vce_peak out of reach")
    url = f"sqlite:///{tmp_path / 'study.db'}"
    base = load(SIZING)
    search.study.open_study(url, search.study.STUDY, SIZING.read_text(), "local", 1, [search.space.params_of(base)],
                            True, unreached=("vce_peak",))
    study = optuna.load_study(study_name=search.study.STUDY, storage=url)
    study.optimize(lambda trial: search.study.objective(trial, tmp_path / "work", spec.LIMITS, stand_in.evaluate),
                   n_trials=5)
    names = [corner.name for corner in spec.corners()]
    worst = {"iip3_min_dbm": -2.0, "mc_s21_min_db": 13.0, "icp1db_dbm": -11.0, "vce_peak_v": 2.2,
             "hot_cold_s21_min_db": 12.5, "hot_cold_nf_max_db": 1.8, "bypass_iip3_min_dbm": 28.0}
    by_corner = {name: {"iip3_min_dbm": -2.0, "icp1db_dbm": -11.0, "vce_peak_v": 2.2} for name in names}
    monkeypatch.setattr(search.study, "verify", lambda sizing, folder, jobs, limits: (by_corner, worst, []))
    assert search.study.verify_round(study, 1, 1, tmp_path / "work", spec.LIMITS) == 1
    chosen = search.study.choose(study)
    assert str(chosen.number) in study.user_attrs["verified"]

    # The report leaves vce_peak out of the sum and still names it unmet
    text = search.study.report(study, chosen)
    print(text)
    assert "left out of the shortfall: vce_peak" in text
    assert "Stretch row vce_peak is missed by the chosen design at 2.200. It is recorded as out of reach." in text

    # The table makes the same choice
    path = search.study.write_trials(study, tmp_path / "trials.csv", "test")
    table, unreached = search.study.read_trials(path)
    assert unreached == ("vce_peak",)
    assert search.study.choice_of_table(table) == chosen.number
    line = next(line for line in table if int(line["trial"]) == chosen.number)
    assert line["verified"] == "holds" and line["short_vce_peak"] == "" and line["order"] == "1"


def test_committed_trial_table_chooses_the_committed_sizing():
    table, unreached = search.study.read_trials(ROOT / "designs/lna/trials.csv")
    number = int(re.search(r"^# Trial (\d+),", SIZING.read_text(), re.MULTILINE).group(1))
    print(f"optimise: {len(table)} trials in the committed table, out of reach {unreached}, sizing of trial {number}")
    assert search.study.choice_of_table(table) == number
    assert unreached == search.stages.out_of_reach()


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("out of reach: none.", "nothing"), "does not name its out-of-reach rows"),
    (lambda text: text.rstrip("\n") + ",1,2\n", "does not have the header's columns"),
    (lambda text: "\n".join(line if not line.startswith("0,") else line.replace("0,", "0,garbled", 1)
                            for line in text.splitlines()), "garbled figure"),
])
def test_trial_table_refused(tmp_path, edit, reason):
    study = stand_in.run(f"sqlite:///{tmp_path / 'study.db'}", tmp_path / "work", 2)
    path = search.study.write_trials(study, tmp_path / "trials.csv", "test")
    path.write_text(edit(path.read_text()))
    with pytest.raises(SearchError, match=reason):
        search.study.choice_of_table(search.study.read_trials(path)[0])


# Refusals of the command


def size(tmp_path, *arguments):
    screening = [] if "--screening" in arguments else ["--screening", "none"]
    return subprocess.run([PYTHON, "-m", "loire", "size", "--trials", "1", "--jobs", "1", "--verify", "0",
                           "--work", str(tmp_path / "work"), "--out", str(tmp_path / "sizing.toml"), *screening,
                           *arguments],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("arguments, reason", [
    (["--sizing", str(CASES / "sizing_garbled.toml")], "garbled TOML"),
    (["--sizing", "nokit/sizing.toml"], "sizing.toml"),
    (["--limits", str(CASES / "limits_garbled.toml")], "limits_garbled.toml"),
    (["--limits", "nokit/lna.limits.toml"], "lna.limits.toml"),
    (["--storage", "not a url"], "not a database URL"),
    (["--storage", "nokit://server/study"], "storage nokit://server/study"),
    (["--screening", str(CASES / "screening_garbled.toml")], "sample_9 is not a corner"),
    (["--screening", "nokit/screening.toml"], "can't read the screening file"),
])
def test_command_refuses_bad_inputs(tmp_path, arguments, reason):
    done = size(tmp_path, *arguments)
    print(f"optimise: loire size {' '.join(arguments)}: {done.stderr.strip().splitlines()[-1:]}")
    assert done.returncode == 1 and reason in done.stderr
    assert not (tmp_path / "sizing.toml").exists()


def test_no_sizing_is_written_without_a_feasible_trial(tmp_path):
    study = stand_in.run(f"sqlite:///{tmp_path / 'study.db'}", tmp_path / "work", 1,
                         evaluator=lambda *arguments: Record(failed_row="supply_current_max"))
    with pytest.raises(SearchError, match="no trial holds"):
        search.study.write_sizing(study, search.study.choose(study), tmp_path / "sizing.toml", "test")
    assert not (tmp_path / "sizing.toml").exists()


def test_limits_are_read_once_per_worker(tmp_path, monkeypatch):
    print("optimise: a worker of four trials reads the limits file once")
    from loire import tomlfile

    reads = []
    real = tomlfile.read

    def counted(path, error, what):
        if what == "limits file":
            reads.append(path)
        return real(path, error, what)

    url = f"sqlite:///{tmp_path / 'study.db'}"
    stand_in.run(url, tmp_path / "work", 1)
    seen = []
    trial_objective = search.study.objective

    def objective(trial, folder, limits, evaluator=None):
        seen.append(limits)
        return trial_objective(trial, folder, limits, stand_in.evaluate)

    monkeypatch.setattr(tomlfile, "read", counted)
    monkeypatch.setattr(search.study, "objective", objective)
    search.study._worker((url, search.study.STUDY, "local", 1, 4, tmp_path / "work", spec.LIMITS, None))
    assert len(reads) == 1 and len(seen) == 4
    assert all(limits is seen[0] and isinstance(limits, spec.Limits) for limits in seen)

    # A file already read is taken as it is, and a garbled one is refused by its name
    assert spec.read(seen[0]) is seen[0] and len(reads) == 1
    with pytest.raises(spec.SpecError, match="limits_garbled.toml: garbled TOML"):
        spec.read(CASES / "limits_garbled.toml")


def test_screening_file_round_trip(tmp_path):
    study = stand_in.run(f"sqlite:///{tmp_path / 'study.db'}", tmp_path / "work", 1)
    study.set_user_attr("verified", {"0": {"hand_errors": {"typical": 0.4, "slow_cap_low": -0.2}}})
    study.set_user_attr("corrections", {"icp1db_dbm": {"typical": [5.5]}, "vce_peak_v": {"typical": [0.45]}})
    path = search.margins.write_screening(study, tmp_path / "screening.toml", "test")
    print(path.read_text())
    found = search.margins.read_screening(path)
    assert found["iip3_error_db"] == {"typical": [0.4], "slow_cap_low": [-0.2]}
    assert found["icp1db_correction_db"] == {"typical": [5.5]} and found["vce_peak_correction_v"] == {"typical": [0.45]}

    # A study started with it screens by those errors
    inherited = stand_in.run(f"sqlite:///{tmp_path / 'next.db'}", tmp_path / "next", 1, inherited=found)
    assert inherited.user_attrs["margins"] == pytest.approx({"typical": 0.7, "slow_cap_low": 0.1})


def test_corrected_compression_takes_each_corners_mean():
    by_corner = {"typical": {"estimated_icp1db_dbm": -16.0, "estimated_vce_peak_v": 1.7},
                 "slow_cap_low": {"estimated_icp1db_dbm": -15.0, "estimated_vce_peak_v": 1.6}}
    corrections = {"icp1db_dbm": {"typical": [5.0, 6.0], "slow_cap_low": [3.0]},
                   "vce_peak_v": {"typical": [0.4]}}
    found = search.margins.corrected(by_corner, corrections)
    assert found["icp1db_dbm"] == pytest.approx(-12.0) and found["vce_peak_v"] == pytest.approx(2.1)
    by_corner["slow_cap_low"]["estimated_vce_peak_v"] = 2.3
    assert search.margins.corrected(by_corner, corrections)["vce_peak_v"] == pytest.approx(2.3)


def test_startup_problems_at_the_tolerance():
    settled = {"settled_ma": 3.0, "bypass_ma": 0.001}
    assert not search.stages.startup_problems({**settled, "powerup_ma": 3.0 * 1.009, "restart_ma": 3.0 * 0.991})
    assert search.stages.startup_problems({**settled, "powerup_ma": 3.0 * 1.011, "restart_ma": 3.0})
    assert search.stages.startup_problems({**settled, "powerup_ma": 3.0, "restart_ma": 0.0})
    assert search.stages.startup_problems({"settled_ma": 3.0, "bypass_ma": 0.004, "powerup_ma": 3.0, "restart_ma": 3.0})


def test_verification_drops_a_design_only_for_a_binding_row():
    worst = {"iip3_min_dbm": -2.0, "mc_s21_min_db": 13.5}
    stretch_only = ["bypass at fast_cap_low: SimulationError: Timestep too small",
                    "sp at fast_cap_low_85C_1.26V: SimulationError: no figure",
                    "p1db at typical: MeasureError: the gain never compresses"]
    assert search.stages.judge_verified(worst, stretch_only) == (True, [])
    for error in ("iip3 at fast_cap_low: SimulationError: Timestep too small", "sp at typical sample 7: no figure",
                  "startup at slow_cap_low_85C_1.14V: restart_ma = 0 mA is not the .op current 2.9 mA"):
        passed, missed = search.stages.judge_verified(worst, [*stretch_only, error])
        assert not passed and missed == [error]

    # A binding figure just past its row, and one not measured
    assert search.stages.judge_verified({**worst, "iip3_min_dbm": -3.001}, []) == (False, ["iip3 -3.001"])
    assert search.stages.judge_verified({"iip3_min_dbm": -2.0}, []) == (False, ["mc_s21 not measured"])


# Verification's gathering of its runs


def verification_runs(first, second):
    """Runs of two corners whose figures are first at typical and second at slow_cap_high."""
    runs = []
    for corner, value in (("typical", first), ("slow_cap_high", second)):
        runs += [("iip3", corner, None, {"iip3_min_dbm": value}),
                 ("p1db", corner, None, {"icp1db_dbm": value - 12, "vce_peak_v": 2 + value / 10}),
                 ("sp", corner, 3, {"s21_min_db": 13 + value}),
                 ("noise", corner, None, {"nf_max_db": 1.4 + value / 10}),
                 ("startup", corner, None, {"settled_ma": 3.0})]
    return runs


@pytest.mark.parametrize("first, second", [(0.6, -2.0), (-2.0, 0.6)])
def test_gather_takes_the_worst_of_every_row_in_both_orders(first, second):
    by_corner, worst, errors = search.stages.gather(verification_runs(first, second), 2)
    print(f"optimise: gathered {worst}")
    assert not errors
    assert worst["iip3_min_dbm"] == -2.0 and worst["icp1db_dbm"] == -14.0
    assert worst["vce_peak_v"] == pytest.approx(2.06) and worst["mc_s21_min_db"] == 11.0
    assert worst["hot_cold_nf_max_db"] == pytest.approx(1.46)
    assert by_corner["typical"]["iip3_min_dbm"] == first


def test_gather_keeps_the_s21_of_a_stopped_bypass_run():
    runs = verification_runs(0.6, -2.0) + [
        ("bypass", "typical", None, {"s21_min_db": -3.8, "iip3_min_dbm": 29.5}),
        ("bypass", "slow_cap_high", None, {"s21_min_db": -3.4, "error": "iip3_min_dbm: Timestep too small"})]
    by_corner, worst, errors = search.stages.gather(runs, 2)
    print(f"optimise: {errors}")
    assert errors == ["bypass at slow_cap_high: iip3_min_dbm: Timestep too small"]
    assert worst["bypass_s21_min_db"] == -3.8
    assert "bypass_iip3_min_dbm" not in worst and by_corner["slow_cap_high"]["bypass_s21_min_db"] == -3.4


def test_gather_leaves_a_row_unmeasured_where_a_corner_gave_nothing():
    runs = [run for run in verification_runs(0.6, -2.0) if not (run[0] == "iip3" and run[1] == "slow_cap_high")]
    runs.append(("iip3", "slow_cap_high", None, {"error": "SimulationError: stopped"}))
    _, worst, errors = search.stages.gather(runs, 2)
    assert "iip3_min_dbm" not in worst and errors == ["iip3 at slow_cap_high: SimulationError: stopped"]
