"""RF benches of the block against second simulations, and the hand check of its stability."""

import itertools
import math
from pathlib import Path

import jinja2
import pytest

from conftest import CASES, ROOT
from loire import benches, corners, measure, signoff_run, simulate, spec
from loire.sizing import load

SIZING = ROOT / "designs/lna/sizing.toml"
REVIEW = CASES / "sizing_review.toml"

# Band points of the benches: the centre, 2140 MHz, is the fourth of seven
CENTRE = (benches.BAND_POINTS - 1) // 2
TOLERANCE_DB = 0.1

# Frequency of the lowest mu of the review's sizing, where Cmu sees the Lc tank as inductive
MECHANISM_HZ = 1.57e9


def render(name, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)
    return environment.get_template(name).render(**values)


def views(factory, sizing_path):
    folder = factory.mktemp("views")
    corners.build(sizing_path, folder)
    return folder, load(sizing_path)


@pytest.fixture(scope="module")
def chosen(tmp_path_factory):
    return views(tmp_path_factory, SIZING)


@pytest.fixture(scope="module")
def review(tmp_path_factory):
    return views(tmp_path_factory, REVIEW)


def run(folder, name, text=None, extra=""):
    bench = folder / "benches" / f"{name}.sp"
    if text is not None:
        bench = folder / f"{name}.sp"
        bench.write_text(text)
    print(f"rf: {name} in {folder / 'run' / name}")
    return simulate.block(bench, spec.corner("typical"), folder / "run" / name, netlist_folder=folder / "netlist",
                          extra=extra)


def at_centre(vector, plot=""):
    return (f"{f'setplot {plot}' if plot else ''}\nlet centre_value = {vector}[{CENTRE}]\n"
            f'echo "centre_value = $&centre_value"\n')


def test_noise_figure_against_two_port_noise_analysis(chosen):
    folder, sizing = chosen
    bench = run(folder, "noise", extra=at_centre("nf_db"))
    two_port = run(folder, "sp_noise", render("lna_sp_noise.sp.j2", ports=benches.SP_PORTS,
                                               package=benches.package(sizing)))

    # Refer ngspice's figure from a source at the circuit temperature to one at 290 K
    kelvin = spec.corner("typical").temp + 273.15
    referred = 10 * math.log10(1 + (10 ** (two_port["nf_circuit_db"] / 10) - 1) * kelvin / 290)
    print(f"rf: NF at 2140 MHz {bench['centre_value']:.3f} dB from the noise bench, {referred:.3f} dB from the "
          f"two-port analysis ({two_port['nf_circuit_db']:.3f} dB with the source at {kelvin:.2f} K)")
    assert bench["centre_value"] == pytest.approx(referred, abs=TOLERANCE_DB)


def test_s21_against_voltage_gain(chosen):
    folder, sizing = chosen
    bench = run(folder, "sp", extra=at_centre("s21_db", "sp1"))
    gain = run(folder, "ac", render("lna_ac.sp.j2", package=benches.package(sizing), points=benches.BAND_POINTS,
                                    centre=CENTRE))
    print(f"rf: S21 {bench['s21_min_db']:.3f} dB lowest and {bench['centre_value']:.3f} dB at 2140 MHz from .sp, "
          f"{gain['gain_min_db']:.3f} and {gain['gain_centre_db']:.3f} dB from .ac")
    assert bench["s21_min_db"] == pytest.approx(gain["gain_min_db"], abs=TOLERANCE_DB)
    assert bench["centre_value"] == pytest.approx(gain["gain_centre_db"], abs=TOLERANCE_DB)


@pytest.mark.signoff_run
def test_mismatch_samples_stay_stable(request):
    # The stability row holds over the mismatch samples that sign-off runs for the mc_s21 row
    folder = Path(request.config.getoption("--signoff-run"))
    figures = signoff_run.values(folder)
    samples = {}
    for seed in range(1, corners.SAMPLES + 1):
        where = f"typical sample {seed}"
        samples[seed] = signoff_run.printed(signoff_run.run_folder(folder, "sp", where, "mc_s21", figures))
    lowest, seed = min((printed["mu_min"], seed) for seed, printed in samples.items())
    below = min(printed["mu_below_10ghz"] for printed in samples.values())
    gains = [printed["s21_min_db"] for printed in samples.values()]
    print(f"rf: {len(samples)} samples at typical in the sign-off run: lowest mu {lowest:.4f} (sample {seed}), "
          f"below 10 GHz {below:.4f}, S21 {min(gains):.2f} to {max(gains):.2f} dB")
    assert lowest >= spec.bound("stability", "min", None)


def core_conductance(folder):
    figures = run(folder, "core_y", render("core_y.sp.j2", frequency=MECHANISM_HZ))
    y = {name: complex(figures[f"{name}_re"], figures[f"{name}_im"]) for name in ("y11", "y12", "y21", "y22")}
    return measure.base_conductance(y["y11"], y["y12"], y["y21"], y["y22"]), y


def test_review_sizing_gives_the_base_a_negative_conductance(review):
    conductance, y = core_conductance(review[0])
    print(f"rf: review's sizing at {MECHANISM_HZ / 1e9:g} GHz: lowest base conductance {conductance * 1e3:.3f} mS "
          f"(y11 {y['y11'] * 1e3:.3f} mS, y22 {y['y22'] * 1e3:.3f} mS)")
    assert conductance < 0


def test_chosen_sizing_keeps_the_base_conductance_positive(chosen):
    conductance, y = core_conductance(chosen[0])
    print(f"rf: chosen sizing at {MECHANISM_HZ / 1e9:g} GHz: lowest base conductance {conductance * 1e3:.3f} mS "
          f"(y11 {y['y11'] * 1e3:.3f} mS, y22 {y['y22'] * 1e3:.3f} mS)")
    assert conductance > 0


# Two-ports for the bound: Y in S, with unequal y12 and y21 in both orders
TWO_PORTS = [
    (2e-3 + 1e-3j, -1e-4j, 0.03 - 0.02j, 1e-3 + 2e-3j),
    (2e-3 + 1e-3j, 0.03 - 0.02j, -1e-4j, 1e-3 + 2e-3j),
    (5e-4 - 3e-3j, -2e-4 + 1e-4j, 0.05 + 0.01j, 4e-3 + 1e-3j),
]


@pytest.mark.parametrize("y11, y12, y21, y22", TWO_PORTS)
def test_base_conductance_against_a_scan_of_passive_loads(y11, y12, y21, y22):
    # Scan loads over a grid of conductance and susceptance; the bound is the least input
    # conductance, which the grid reaches within 1 %
    conductances = [0.0] + [10 ** (exponent / 20) for exponent in range(-100, 21)]
    susceptances = [sign * 10 ** (exponent / 40) for exponent in range(-200, 41) for sign in (-1, 1)] + [0.0]
    scanned = min((y11 - y12 * y21 / (y22 + complex(g, b))).real
                  for g, b in itertools.product(conductances, susceptances))
    bound = measure.base_conductance(y11, y12, y21, y22)
    print(f"rf: bound {bound * 1e3:.5f} mS, scan {scanned * 1e3:.5f} mS")
    assert bound <= scanned + 1e-12
    assert scanned == pytest.approx(bound, rel=0.01)


def test_base_conductance_of_a_unilateral_two_port_is_its_own():
    assert measure.base_conductance(2e-3 + 1j, 0j, 0.05 + 0j, 1e-3 + 0j) == pytest.approx(2e-3)


@pytest.mark.parametrize("g22", [0.0, -1e-3])
def test_base_conductance_refuses_a_lossless_output(g22):
    with pytest.raises(ValueError, match="no loss of its own"):
        measure.base_conductance(2e-3 + 0j, 1e-4 + 0j, 0.05 + 0j, complex(g22, 1e-3))
