"""Hand equations of the degenerated stage against hand values and second simulations."""

import dataclasses
import math

import pytest

from conftest import CASES, ROOT
from loire import equations, simulate, spec
from loire.equations import BOLTZMANN, CHARGE, Device, EquationsError, Network
from loire.sizing import HAND, load, load_hand

SIZING = ROOT / "designs/lna/sizing.toml"

# Agreement asked of each hand figure with its second simulation. The hand
# model lumps the base-collector capacitance at the base terminal and leaves
# out the substrate network and the collector resistances; the noise match
# differed by 7 to 10 % and the input resistance by 2 to 4 % at the typical
# corner. A factor of 2 or a swapped sign lies far outside.
ZOPT_TOLERANCE = 0.15
EXCESS_NOISE_TOLERANCE = 0.10
RN_TOLERANCE = 0.15
RIN_TOLERANCE = 0.10
GAIN_TOLERANCE_DB = 0.15
GM_TOLERANCE = 0.10


def ideal_device(**changes):
    """An npn13G2 array with gm = Ic/VT at 300 K and no series resistance."""
    ic = 2.75e-3
    gm = ic * CHARGE / (BOLTZMANN * (26.85 + 273.15))
    values = dict(nx=8, units=8, temp=26.85, vce=1.2, vbe=0.77, ic=ic, gm=gm, cpi=0.2e-12, cmu=0.1e-12,
                  ccs=0.08e-12, rb=0.0, re=0.0, beta=800.0, ft=gm / (2 * math.pi * 0.3e-12))
    values.update(changes)
    return Device(**values)


# Choices of the hand design in the cases that solve it without the kit's model
MATCH = {"le_nh": 1.0, "lc_nh": 3.9, "cin_pf": 5.0, "rfb_ohm": 2900, "cfb_pf": 4.5, "r_collector_ohm": 140}


def relative(hand, simulated):
    return abs(hand / simulated - 1)


# Hand values


def test_noise_match_without_series_resistance_is_the_textbook_limit():
    # With rb = re = 0 and gm = Ic/VT: Fmin = 1 + 1/beta + sqrt(1/beta + 1/beta^2),
    # Yopt = gm sqrt(1/beta + 1/beta^2) - j 2 pi f (Cpi + Cmu)
    device = ideal_device()
    frequency = 2.14e9
    found = equations.noise_match(device, frequency, source_kelvin=300.0)
    beta = device.beta
    fmin = 1 + 1 / beta + math.sqrt(1 / beta + 1 / beta ** 2)
    yopt = complex(device.gm * math.sqrt(1 / beta + 1 / beta ** 2), -2 * math.pi * frequency * 0.3e-12)
    assert found.nfmin_db == pytest.approx(10 * math.log10(fmin), rel=1e-9)
    assert found.zopt == pytest.approx(1 / yopt, rel=1e-9)
    assert found.rn == pytest.approx(1 / (2 * device.gm), rel=1e-9)


def test_noise_match_is_inductive_and_series_resistance_adds_noise():
    clean = equations.noise_match(ideal_device(), 2.14e9)
    resistive = equations.noise_match(ideal_device(rb=2.0, re=0.5), 2.14e9)
    assert clean.zopt.imag > 0 and resistive.zopt.imag > 0
    assert resistive.nfmin_db > clean.nfmin_db
    assert resistive.rn == pytest.approx(clean.rn + 2.5, rel=1e-9)


def test_noise_figure_is_referred_to_the_source_temperature():
    device = ideal_device()
    at_device = equations.noise_match(device, 2.14e9, source_kelvin=300.0)
    at_290 = equations.noise_match(device, 2.14e9)
    excess = 10 ** (at_device.nfmin_db / 10) - 1
    assert 10 ** (at_290.nfmin_db / 10) - 1 == pytest.approx(excess * 300.0 / 290.0, rel=1e-9)


def test_core_impedance_real_part_is_gm_le_over_ct():
    # No rb, re or gpi: Re(Zin) = gm (Le + Lground) / (Cpi + Cbe) exactly
    device = ideal_device(beta=1e12)
    network = Network(le=1e-9, cbe=0.5e-12, cin=5e-12, lb=2e-9, rfb=2900, cfb=4.5e-12, c1=1.8e-12, c2=1e-12, lc=3.9e-9)
    package = equations.Package.of(spec.corner("typical"))
    found = equations.core_impedance(device, network, package, 2.14e9)
    hand = device.gm * 1.1e-9 / 0.7e-12
    assert found.real == pytest.approx(hand, rel=1e-9)
    assert equations.degeneration_resistance(device, network, package) == pytest.approx(hand, rel=1e-9)
    w = 2 * math.pi * 2.14e9
    assert found.imag == pytest.approx(w * 1.1e-9 - 1 / (w * 0.7e-12), rel=1e-9)


def test_divider_of_a_lossless_load_transforms_up():
    # With no pad or bond wire, C2 across 50 ohm is a series R and X with
    # Q2 = w C2 50, C1 adds its reactance, and the parallel form is R (1 + (X/R)^2)
    package = dataclasses.replace(equations.Package.of(spec.corner("typical")), c_pad=1e-21, l_bond=1e-21)
    network = Network(le=1e-9, cbe=0, cin=5e-12, lb=0, rfb=2900, cfb=4.5e-12, c1=1e-12, c2=1e-12, lc=3.9e-9)
    c1, c2 = equations.divider(ideal_device(), network, package, 140.0)
    w = 2 * math.pi * package.f_centre
    q2 = w * c2 * 50
    series_r = 50 / (1 + q2 ** 2)
    series_x = -q2 * 50 / (1 + q2 ** 2) - 1 / (w * c1)
    assert series_r * (1 + (series_x / series_r) ** 2) == pytest.approx(140.0, rel=1e-6)


@pytest.fixture(scope="module")
def package():
    return equations.Package.of(spec.corner("typical"))


@pytest.fixture(scope="module")
def ideal_design(package):
    return equations.design(ideal_device(), MATCH, package)


def test_design_matches_the_port_and_resonates_the_collector(ideal_design, package):
    device, centre = ideal_device(), package.f_centre
    assert equations.port_impedance(device, ideal_design, package, centre) == pytest.approx(50.0, abs=1e-6)
    assert equations.output_admittance(ideal_design, package, centre).real == pytest.approx(1 / 140, rel=1e-6)
    collector = equations.collector_impedance(device, ideal_design, package, centre)
    assert abs(collector.imag) < 1e-6 * abs(collector)


def test_matched_gain_is_the_available_power_into_the_collector(ideal_design, package):
    # Matched input: |vc| = gm Zc |vpi|, and the load takes |vc|^2 Re(Yout) / 2
    # of the 1 / (8 * 50) W available from a 1 V source
    device, centre = ideal_device(), package.f_centre
    gain = equations.transducer_gain_db(device, ideal_design, package, centre)
    assert 10 < gain < 20
    wider = dataclasses.replace(ideal_design, c1=ideal_design.c1 * 1.2)
    assert equations.transducer_gain_db(device, wider, package, centre) < gain


def test_design_fails_when_le_is_too_small(package):
    with pytest.raises(EquationsError, match="no Cbe gives the input 50 ohm with Le of 0.01 nH"):
        equations.design(ideal_device(), {**MATCH, "le_nh": 0.01}, package)


def test_design_fails_when_lc_cannot_resonate(package):
    with pytest.raises(EquationsError, match="resonate Lc of 300 nH"):
        equations.design(ideal_device(), {**MATCH, "lc_nh": 300.0}, package)


@pytest.mark.parametrize("values, least", [
    ([(2.11e9, 13.9), (2.14e9, 14.0), (2.17e9, 13.8)], (2.17e9, 13.8)),
    ([(2.11e9, 13.8), (2.14e9, 14.0), (2.17e9, 13.9)], (2.11e9, 13.8)),
])
def test_lowest_gain_in_both_orders(values, least):
    assert equations.lowest(values) == least


def test_first_crossing_in_each_direction_and_past_gaps():
    # Falls through zero at 2, rises at 5; the step with no value is passed over
    def wave(x):
        return None if x < 0.5 else (x - 2) * (x - 5)
    steps = [0.0, 1.0, 3.0, 4.0, 6.0, 7.0]
    assert equations._first_crossing(wave, steps, rising=False) == pytest.approx(2.0)
    assert equations._first_crossing(wave, steps, rising=True) == pytest.approx(5.0)
    assert equations._first_crossing(wave, steps[::-1], rising=True) == pytest.approx(2.0)
    assert equations._first_crossing(lambda x: x + 1, steps, rising=True) is None


def test_lowest_of_nothing_fails():
    with pytest.raises(EquationsError, match="no values"):
        equations.lowest([])


# Reading the device run

GOOD_FIGURES = {"vbe_op": 0.7657, "ic": 344e-6, "ib": 4.2e-7, "gm": 0.01275, "gx": 0.103, "rbx": 3.587, "re": 3.565,
                "xrbx": 0.9, "xre": -0.42, "tnom": 27.0, "y11_im_low": 2.454e-5, "y12_im_low": -8.935e-6,
                "y22_im_low": 1.523e-5, "h21_probe": 23.33}


def test_device_figures_give_hand_values():
    device = equations.device_from(GOOD_FIGURES, 27.0, 8, 344e-6, 1.2, 2.14e9)
    omega = 2 * math.pi * 100e6
    assert device.cmu == pytest.approx(8.935e-6 / omega)
    assert device.cpi == pytest.approx((2.454e-5 - 8.935e-6) / omega)
    assert device.rb == pytest.approx(3.587 + 1 / 0.103)
    assert device.beta == pytest.approx(344e-6 / 4.2e-7)
    assert device.ft == pytest.approx(23.33 * 2.14e9)


def test_device_series_resistance_follows_temperature():
    hot = equations.device_from(GOOD_FIGURES, 85.0, 8, 344e-6, 1.2, 2.14e9)
    ratio = (85 + 273.15) / (27 + 273.15)
    assert hot.re == pytest.approx(3.565 * ratio ** -0.42)
    assert hot.rb == pytest.approx(3.587 * ratio ** 0.9 + 1 / 0.103)


@pytest.mark.parametrize("change, message", [
    ({"gm": None}, "printed no gm"),
    ({"ib": float("nan")}, "not finite"),
    ({"ic": 350e-6}, "settled at"),
    ({"y12_im_low": 8.935e-6}, "cmu"),
])
def test_garbled_device_figures_fail(change, message):
    figures = {**GOOD_FIGURES, **change}
    figures = {name: value for name, value in figures.items() if value is not None}
    with pytest.raises(EquationsError, match=message):
        equations.device_from(figures, 27.0, 8, 344e-6, 1.2, 2.14e9)


def test_package_without_a_parameter_fails():
    corner = spec.corner("typical")
    corner = dataclasses.replace(corner, params=tuple(pair for pair in corner.params if pair[0] != "c_pad"))
    with pytest.raises(EquationsError, match="corner typical has no c_pad"):
        equations.Package.of(corner)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(simulate.SimulationError, match="ngspice is not on PATH"):
        equations.unit_device(spec.corner("typical"), 8, 344e-6, 1.2, 2.14e9, tmp_path / "run")


def test_current_out_of_reach_fails(tmp_path):
    # 1 A in one Nx 1 instance lies past the dc sweep of the deck
    with pytest.raises(simulate.SimulationError, match="ngspice failed"):
        equations.unit_device(spec.corner("typical"), 1, 1.0, 1.2, 2.14e9, tmp_path / "run")


def test_hand_file_without_match_key_fails(tmp_path):
    text = HAND.read_text().replace("r_collector_ohm = 140\n", "")
    (tmp_path / "hand.toml").write_text(text)
    with pytest.raises(Exception, match=r"hand\.toml: match\.r_collector_ohm is missing"):
        load_hand(tmp_path / "hand.toml")


def test_sizing_with_the_hand_designs_section_fails(tmp_path):
    # The hand design's choices live in their own file; the sizing file holds the block only
    (tmp_path / "sizing.toml").write_text(SIZING.read_text() + "\n" + HAND.read_text())
    with pytest.raises(Exception, match=r"\[match\] is not a sizing section"):
        load(tmp_path / "sizing.toml")


# Second simulations at the typical corner


# Sizings the second simulations run on: the committed one unless a test asks for the review's
# Q1 of 8 units of Nx 8 as well
SIZINGS = {"committed": SIZING, "review": CASES / "sizing_review.toml"}

# Listed miss: on the committed Q1 of 24 units of Nx 1 the hand Zopt and input resistance lie
# outside their tolerances; which left-out parasitic causes it is not isolated
SMALL_UNITS = "the hand noise match and input resistance miss the .sp figures of Q1 in small units (12 of Nx 2)"
BOTH = [pytest.param("committed", marks=pytest.mark.xfail(strict=True, reason=SMALL_UNITS)), "review"]


@pytest.fixture(scope="module")
def hand(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("equations")
    sizing = SIZINGS[getattr(request, "param", "committed")]
    return equations.hand_design(load(sizing), load_hand(), spec.corner("typical"), folder / "device")


@pytest.fixture(scope="module")
def noise_run(hand, tmp_path_factory):
    unit = hand.unit
    params = {"units": hand.q1.units, "nx": unit.nx, "vbe": unit.vbe, "vce": unit.vce, "f_test": hand.package.f_centre}
    text = simulate.deck("npn13G2 array noise", spec.corner("typical"), [], CASES / "npn_noise.sp", params=params)
    return simulate.run(text, tmp_path_factory.mktemp("noise") / "run")


@pytest.fixture(scope="module")
def stage_run(hand, tmp_path_factory):
    params = {"units": hand.q1.units, "nx": hand.unit.nx, "vbe": hand.unit.vbe, "f_test": hand.package.f_centre,
              **dataclasses.asdict(hand.network)}
    text = simulate.deck("degenerated stage", spec.corner("typical"), [], CASES / "stage_sp.sp", params=params)
    return simulate.run(text, tmp_path_factory.mktemp("stage") / "run")


def test_gm_is_ic_over_vt(hand):
    unit = hand.unit
    hand_gm = unit.ic / equations.thermal_voltage(unit.temp)
    print(f"gm {unit.gm * 1e3:.3f} mS from the model, Ic/VT {hand_gm * 1e3:.3f} mS")
    assert relative(unit.gm, hand_gm) < GM_TOLERANCE
    assert relative(unit.gm, 2 * hand_gm) > GM_TOLERANCE and relative(unit.gm, hand_gm / 2) > GM_TOLERANCE


def test_ft_agrees_with_gm_over_input_capacitance(hand):
    unit = hand.unit
    terminal_gm = unit.gm / (1 + unit.gm * unit.re)
    print(f"fT {unit.ft / 1e9:.2f} GHz from |h21|, {terminal_gm / (2 * math.pi * (unit.cpi + unit.cmu)) / 1e9:.2f} GHz "
          "from gm / (Cpi + Cmu)")
    assert relative(unit.ft, terminal_gm / (2 * math.pi * (unit.cpi + unit.cmu))) < 0.05


def test_array_runs_at_the_hand_current(hand, noise_run, stage_run):
    assert noise_run["ic_ma"] == pytest.approx(hand.q1.ic * 1e3, rel=0.01)
    assert stage_run["ic_ma"] == pytest.approx(hand.q1.ic * 1e3, rel=0.02)


@pytest.mark.parametrize("hand", BOTH, indirect=True)
def test_noise_match_against_sp_noise(hand, noise_run):
    found = equations.noise_match(hand.q1, hand.package.f_centre, source_kelvin=hand.q1.temp + 273.15)
    simulated = complex(noise_run["zopt_re"], noise_run["zopt_im"])
    print(f"Zopt {found.zopt:.1f} ohm by hand, {simulated:.1f} ohm from .sp; NFmin {found.nfmin_db:.3f} dB by hand, "
          f"{noise_run['nfmin_db']:.3f} dB from .sp; Rn {found.rn:.2f} ohm by hand, {noise_run['rn_ohm']:.2f} ohm")
    assert relative(found.zopt.real, simulated.real) < ZOPT_TOLERANCE
    assert relative(found.zopt.imag, simulated.imag) < ZOPT_TOLERANCE
    excess = 10 ** (found.nfmin_db / 10) - 1
    assert relative(excess, 10 ** (noise_run["nfmin_db"] / 10) - 1) < EXCESS_NOISE_TOLERANCE
    assert relative(found.rn, noise_run["rn_ohm"]) < RN_TOLERANCE


def test_noise_tolerance_catches_a_swapped_sign_and_a_factor_of_two(noise_run):
    simulated = complex(noise_run["zopt_re"], noise_run["zopt_im"])
    assert relative(-simulated.imag, simulated.imag) > ZOPT_TOLERANCE
    for wrong in (2 * simulated.real, simulated.real / 2):
        assert relative(wrong, simulated.real) > ZOPT_TOLERANCE


@pytest.mark.parametrize("hand", BOTH, indirect=True)
def test_input_resistance_against_sp(hand, stage_run):
    found = equations.base_impedance(hand.q1, hand.network, hand.package, hand.package.f_centre)
    simulated = complex(stage_run["zbase_re"], stage_run["zbase_im"])
    print(f"Zin at the base {found:.1f} ohm by hand, {simulated:.1f} ohm from .sp")
    assert relative(found.real, simulated.real) < RIN_TOLERANCE
    assert relative(found.imag, simulated.imag) < RIN_TOLERANCE


def test_port_is_matched_in_the_second_simulation(stage_run):
    # The hand design puts the port at 50 ohm; the simulated S11 must show a match
    print(f"S11 {stage_run['s11_db']:.1f} dB, Zport {stage_run['zport_re']:.1f} {stage_run['zport_im']:+.1f}j ohm")
    assert stage_run["s11_db"] < -20


def test_gain_against_sp(hand, stage_run):
    found = equations.transducer_gain_db(hand.q1, hand.network, hand.package, hand.package.f_centre)
    print(f"gain {found:.2f} dB by hand, S21 {stage_run['s21_db']:.2f} dB from .sp")
    assert abs(found - stage_run["s21_db"]) < GAIN_TOLERANCE_DB
    assert abs(found + 3.01 - stage_run["s21_db"]) > GAIN_TOLERANCE_DB


def test_command_prints_the_hand_design(capsys):
    from loire.__main__ import main

    assert main(["equations"]) == 0
    printed = capsys.readouterr().out
    sized, _, starting = printed.partition("Hand design's starting point")
    assert sized.startswith("Block as sized") and starting
    for part in (sized, starting):
        for name in ("Q1", "Ic", "Le", "Cbe", "Lb", "Rfb", "Cfb", "C1", "C2", "Lc", "Zopt", "NFmin",
                     "Impedance at the RF port", "Transducer gain", "Hand IIP3"):
            assert f"\n{name} " in part or f"  {name} " in part or f"\n{name}," in part, name
    assert "spiral of the sizing file" in sized and "hand design file" in starting


def test_command_fails_on_unknown_corner(capsys):
    from loire.__main__ import main

    assert main(["equations", "--corner", "nocorner"]) == 1
    assert "no corner named nocorner" in capsys.readouterr().err
