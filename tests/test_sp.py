"""Stability factors of the S-parameter deck against hand values and known two-ports."""

import math

import pytest

from conftest import CASES
from loire import benches, measure, simulate, spec

PORTS = """vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
"""

# Matched 3.01 dB attenuator: series 8.55 ohm, shunt 141.9 ohm
ATTENUATOR = PORTS + """r1 p1 mid 8.5499
r2 mid p2 8.5499
r3 mid 0 141.93
"""

# A lossless dip: a series LC trap from port 1 to ground at 14.8 GHz, between
# the 11.0 and 20.0 GHz points of a ten-point sweep from 50 MHz
DIP_HZ = 14.8e9
TRAP_H = 5e-9
TRAP = f"""ltrap p1 trap {TRAP_H}
ctrap trap trap_r {1 / ((2 * math.pi * DIP_HZ) ** 2 * TRAP_H)}
rtrap trap_r 0 0.1
"""


def run(name, circuit, folder, **options):
    bench = folder / f"{name}.sp"
    bench.write_text(benches.sp_deck(name, circuit, **options))
    print(f"sp: {name} in {folder / name}")
    return simulate.run(simulate.deck(name, spec.corner("typical"), [], bench), folder / name)


def test_attenuator_has_mu_of_one_over_its_loss(tmp_path):
    # S11 = S22 = 0, so mu = mu' = 1 / |S12 S21| = 10^(3.01 / 10)
    figures = run("attenuator", ATTENUATOR, tmp_path)
    loss = 10 ** (-figures["s21_min_db"] / 10)
    assert figures["mu_min"] == pytest.approx(loss, rel=1e-4)
    assert figures["mu_min"] == pytest.approx(2.0, abs=0.01)


def test_lossless_through_has_mu_of_one(tmp_path):
    figures = run("through", PORTS + "rthrough p1 p2 1e-6\n", tmp_path)
    assert figures["mu_min"] == pytest.approx(1.0, abs=1e-4)
    assert figures["s21_min_db"] == pytest.approx(0.0, abs=1e-4)


def test_negative_resistance_has_mu_below_one(tmp_path):
    figures = run("negative", ATTENUATOR + "rneg p1 0 -40\n", tmp_path)
    assert figures["mu_min"] < 1


def test_deck_mu_against_python_from_the_same_s_parameters(tmp_path):
    figures = run("dip", ATTENUATOR + TRAP, tmp_path)
    s = {name: complex(figures[f"fine_{name}_re"], figures[f"fine_{name}_im"]) for name in ("s11", "s12", "s21", "s22")}
    mu, mu_prime = measure.edwards_sinsky(s["s11"], s["s12"], s["s21"], s["s22"])
    print(f"sp: mu {mu:.5f} and mu' {mu_prime:.5f} in Python, {figures['mu_min_fine']:.5f} from the deck")
    assert min(mu, mu_prime) == pytest.approx(figures["mu_min_fine"], rel=1e-5)


def test_planted_dip_is_found_between_ten_sweep_points(tmp_path):
    # Ten logarithmic steps over 50 MHz to 20 GHz miss the dip; the bench's sweep and refinement find it
    coarse = run("ten_points", ATTENUATOR + TRAP, tmp_path, per_decade=10 / math.log10(400))
    bench = run("bench_sweep", ATTENUATOR + TRAP, tmp_path)
    print(f"sp: ten points {coarse['mu_min_coarse']:.4f}, bench {bench['mu_min']:.4f} at "
          f"{bench['mu_min_hz'] / 1e9:.3f} GHz")
    assert coarse["mu_min_coarse"] > 1.3
    assert bench["mu_min"] < 1.01
    assert bench["mu_min_hz"] == pytest.approx(DIP_HZ, rel=0.01)


def test_edwards_sinsky_by_hand():
    # A matched through with gain 2 and no reverse path: mu = 1 / 0 blows up; with S12 = 0.1 it is 1 / 0.2
    assert measure.edwards_sinsky(0j, 0.1 + 0j, 2 + 0j, 0j) == pytest.approx((5.0, 5.0))
    # Unequal reflections in both orders give mu and mu' swapped
    first = measure.edwards_sinsky(0.5 + 0j, 0.1 + 0j, 0.5 + 0j, 0.2 + 0j)
    second = measure.edwards_sinsky(0.2 + 0j, 0.1 + 0j, 0.5 + 0j, 0.5 + 0j)
    assert first == pytest.approx(second[::-1])


# Shunt elements at port 1 of the attenuator: an inductor pulls mu down towards the
# sweep's first point, a capacitor towards its last points
def shunts(inductance, capacitance):
    return ATTENUATOR + f"lshunt p1 0 {inductance}\ncshunt p1 0 {capacitance}\n"


SWEEP_FILE = "sweep.txt"
WRITE_SWEEP = f"setplot $sweep_plot\nwrdata {SWEEP_FILE} s_1_1 s_1_2 s_2_1 s_2_2\n"


def sweep_below(folder, limit):
    """mu and mu' in Python at every point of the written sweep below limit, as (factor, frequency)."""
    points = []
    for line in (folder / SWEEP_FILE).read_text().splitlines():
        values = [float(word) for word in line.split()]
        frequency = values[0]
        s11, s12, s21, s22 = (complex(values[3 * index + 1], values[3 * index + 2]) for index in range(4))
        if frequency < limit:
            points.append((min(measure.edwards_sinsky(s11, s12, s21, s22)), frequency))
    return points


@pytest.mark.parametrize("case, inductance, capacitance", [
    ("first", 20e-9, 0.3e-12),
    ("last", 200e-9, 1.5e-12),
])
def test_lowest_mu_below_10ghz_against_its_sweep(case, inductance, capacitance, tmp_path):
    bench = tmp_path / f"{case}.sp"
    bench.write_text(benches.sp_deck(case, shunts(inductance, capacitance)))
    folder = tmp_path / case
    figures = simulate.run(simulate.deck(case, spec.corner("typical"), [], bench, extra=WRITE_SWEEP), folder)
    points = sweep_below(folder, benches.BELOW_HZ)
    lowest, where = min(points)
    print(f"sp: {case}: lowest of {len(points)} points below 10 GHz {lowest:.5f} at {where / 1e9:.4g} GHz; "
          f"bench {figures['mu_below_10ghz']:.5f} at {figures['mu_below_10ghz_hz'] / 1e9:.4g} GHz, "
          f"whole sweep {figures['mu_min']:.5f} at {figures['mu_min_hz'] / 1e9:.4g} GHz")

    # The coarse figure is the sweep's own lowest point below the split, at its first or last point
    assert where == (points[0][1] if case == "first" else points[-1][1])
    assert figures["mu_below_10ghz_coarse"] == pytest.approx(lowest, rel=1e-5)
    assert figures["mu_below_10ghz_coarse_hz"] == pytest.approx(where, rel=1e-5)

    # Refinement may only go lower, and stays below the split
    assert figures["mu_below_10ghz"] <= figures["mu_below_10ghz_coarse"]
    assert figures["mu_below_10ghz"] == pytest.approx(lowest, abs=0.01)
    assert figures["mu_below_10ghz_hz"] < benches.BELOW_HZ

    # The whole sweep's figure sees the capacitor's fall above the split in the second case
    if case == "last":
        assert figures["mu_min"] < figures["mu_below_10ghz"]
        assert figures["mu_min_hz"] > benches.BELOW_HZ
    else:
        assert figures["mu_min"] == pytest.approx(figures["mu_below_10ghz"], rel=1e-9)
