"""Cheap stand-in for the trial stages of the optimiser."""

import sys
import time

import optuna

from loire import search, spec
from loire.sizing import SIZING, load


def evaluate(sizing, folder, margins, limits, guard):
    """Figures made up from the sizing: the current follows Rptat, S21 the spiral, and Cin above 7.5 pF fails s21.
    The hand IIP3 of 1 dBm passes the screen at every corner."""
    record = search.stages.Record()
    current = 24.6 / sizing.rptat.l_um
    record.figures.update(supply_current_ma=current, mc_supply_current_ma=current, hot_cold_current_ma_low=current,
                          hot_cold_current_ma_high=1.2 * current, bypass_current_ua=0.01)
    record.passed = 1
    record.simulations = {1: 65, 2: 0, 3: 0}
    if sizing.capacitors.cin_pf > 7.5:
        record.failed_row = "s21"
        record.figures["s21_min_db"] = 11.0
        return record
    record.figures.update(s21_min_db=13.0 + sizing.spiral.d_um / 100, nf_max_db=1.3, s11_max_db=-14.0, mu_min=1.01,
                          s22_max_db=-12.0, bypass_s21_min_db=-4.0, iip3_min_dbm=-1.0, icp1db_dbm=-15.0,
                          vce_peak_v=1.4 + sizing.spiral.d_um / 200)
    record.hand_iip3 = {corner.name: 1.0 for corner in spec.corners(limits)}
    record.simulations = {1: 65, 2: 15, 3: 0}
    record.passed = 3
    return record


def slowly(*arguments):
    time.sleep(0.3)
    return evaluate(*arguments)


def run(url, folder, trials, seed=1, evaluator=evaluate, fresh=True, inherited=None):
    """A study of trials more trials on the stand-in, from the committed sizing and one start."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    base = load(SIZING)
    study = search.study.open_study(url, search.study.STUDY, SIZING.read_text(), "local", seed,
                                    [search.space.params_of(base)], fresh, inherited)
    study.optimize(lambda trial: search.study.objective(trial, folder, spec.LIMITS, evaluator), n_trials=trials)
    return study


if __name__ == "__main__":
    run(sys.argv[1], sys.argv[2], int(sys.argv[3]), evaluator=slowly)
