"""Receiver budget against the paper and hand figures."""

import math
import re

import pytest

from conftest import CASES, ROOT
from loire import budget, spec
from loire.__main__ import main
from loire.budget import BudgetError, Stage
from loire.spec import SpecError

RECEIVER = ROOT / "designs/wcdma_receiver.toml"
LIMITS = ROOT / "signoff/lna.limits.toml"

# Printed in "A direct-conversion receiver integrated circuit for WCDMA mobile
# systems": sections "Receiver noise", "Required Es/No and receiver
# implementation loss", "System test results" and "Low-noise amplifier design"
KT_ROUNDED = ("The paper takes kT at 290 K as -174 dBm/Hz, 0.025 dB below the exact figure; "
              "listed in tests/misses.md")
PAPER = [
    ("ktb", "-108.2", KT_ROUNDED),
    ("spreading_gain", "21", None),
    ("despread_floor", "-129.2", None),
    ("noise_floor", "-124.2", None),
    ("lna_signal", "-121", None),
    ("despread_snr", "3.2", None),
    ("snr_margin", "2.3", None),
    ("es_no_with_loss", "2.9", None),
    ("bits_per_symbol", "4", None),
    ("eb_no", "7", None),
    ("test_noise", "-104.2", KT_ROUNDED),
    ("test_despread", "-125.2", None),
    ("test_effective", "-125", None),
    ("test_sensitivity", "-124", None),
    ("efficiency_target", "0.2", None),
]


def rounding(printed):
    """Half a unit of the last printed digit."""
    decimals = len(printed.partition(".")[2])
    return 0.5 * 10 ** -decimals


def edited(tmp_path, source, pattern, replacement, name):
    text = source.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, f"pattern {pattern!r} not found in {source.name}"
    path = tmp_path / name
    path.write_text(changed)
    return path


@pytest.fixture(scope="module")
def committed():
    lines, margins = budget.budget(budget.load(RECEIVER), budget.specification(LIMITS))
    return {line.key: line for line in lines}, margins


# Paper's printed values

@pytest.mark.parametrize("key, printed", [
    pytest.param(key, printed, marks=pytest.mark.xfail(strict=True, reason=miss) if miss else ())
    for key, printed, miss in PAPER])
def test_value_within_the_papers_rounding(committed, key, printed):
    value = committed[0][key].value
    print(f"{key}: {value:.4f} against the paper's {printed}")
    assert abs(value - float(printed)) <= rounding(printed)


def test_report_prints_the_papers_values(committed):
    for key, printed, _ in PAPER:
        assert committed[0][key].paper == printed, key


def test_ktb_in_one_hertz_by_hand():
    # 1.380649e-23 J/K x 290 K = 4.0039e-21 W/Hz
    assert budget.ktb_dbm(1.0) == pytest.approx(-173.975, abs=0.001)
    assert budget.ktb_dbm(10.0) - budget.ktb_dbm(1.0) == pytest.approx(10.0)


def test_papers_ktb_follows_from_kt_rounded_to_174():
    assert -174 + budget.to_db(3.84e6) == pytest.approx(-108.2, abs=rounding("-108.2"))


# Linearity efficiency

def test_linearity_efficiency_by_hand():
    # 0 dBm is 1 mW, over 2 mA at 0.5 V
    assert budget.linearity_efficiency(0.0, 2.0, 0.5) == pytest.approx(1.0)
    assert budget.linearity_efficiency(10.0, 1.0, 1.0) == pytest.approx(10.0)


def test_table_2_efficiency_by_hand(committed):
    # +5.6 dBm is 3.631 mW, over 3.9 mA at 2.85 V (11.115 mW)
    assert committed[0]["efficiency_measured"].value == pytest.approx(0.3267, abs=1e-4)


def test_efficiency_follows_the_limits_file(tmp_path, committed):
    limits = edited(tmp_path, LIMITS, r'(name = "iip3"\nfigure = "[^"]*"\nmin = )(\S+)', r"\g<1>7.0",
                    "lna.limits.toml")
    lines, _ = budget.budget(budget.load(RECEIVER), budget.specification(limits))
    changed = {line.key: line.value for line in lines}["efficiency_spec"]
    print(f"efficiency {committed[0]['efficiency_spec'].value:.4f} -> {changed:.4f} with IIP3 raised to +7 dBm")
    assert changed / committed[0]["efficiency_spec"].value == pytest.approx(10.0)


# Cascade

def test_friis_by_hand():
    first = Stage("first", 10.0, 3.0, 0.0)
    second = Stage("second", 20.0, 10.0, 0.0)
    assert budget.friis([first, second]) == pytest.approx(budget.to_db(10 ** 0.3 + 9 / 10))
    assert budget.friis([second, first]) == pytest.approx(budget.to_db(10 + (10 ** 0.3 - 1) / 100))


def test_cascaded_iip3_by_hand():
    first = Stage("first", 10.0, 0.0, 10.0)
    second = Stage("second", 20.0, 0.0, 0.0)
    # 1/10 mW + 10/1 mW
    assert budget.cascaded_iip3([first, second]) == pytest.approx(-budget.to_db(10.1))
    # 1/1 mW + 100/10 mW
    assert budget.cascaded_iip3([second, first]) == pytest.approx(-budget.to_db(11.0))


def test_committed_cascade_by_hand(committed):
    # F = 10^0.25 + (10^1.05 - 1) / 10^1.2 = 2.423; 1/IIP3 = 1/0.501 + 15.85/0.251 mW
    values = committed[0]
    assert values["noise_figure:Table 3 measured"].value == pytest.approx(3.844, abs=0.002)
    assert values["iip3:Table 3 measured"].value == pytest.approx(-18.135, abs=0.002)


def test_committed_specification_fits_the_receiver(committed):
    for margin in committed[1]:
        print(f"{margin.label}: {margin.margin_db:+.2f} dB ({margin.column})")
        assert margin.met


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_in_both_orders(order):
    lna = Stage("lna", 12.0, 2.0, 0.0)
    noisy = Stage("noisy", 18.0, 12.0, 0.0)
    weak = Stage("weak", 18.0, 10.0, -8.0)
    downconverters = dict(list({"noisy": noisy, "weak": weak}.items())[::order])
    noise, linearity = budget.worst_margins(lna, downconverters, {"noise_figure_db": 5.0, "iip3_dbm": -19.5})
    assert noise.column == "noisy" and noise.margin_db == pytest.approx(5.0 - budget.friis([lna, noisy]))
    assert linearity.column == "weak" and linearity.margin_db == pytest.approx(
        budget.cascaded_iip3([lna, weak]) + 19.5)


def test_worst_margin_needs_a_downconverter():
    with pytest.raises(BudgetError, match="no downconverter"):
        budget.worst_margins(Stage("lna", 12.0, 2.0, 0.0), {}, {"noise_figure_db": 5.0, "iip3_dbm": -19.5})


def lna_for(target_nf_db, target_iip3_dbm, downconverter, gain_db=12.0):
    """An LNA whose cascade with the downconverter lands on the given figures."""
    gain = 10 ** (gain_db / 10)
    factor = 10 ** (target_nf_db / 10) - (10 ** (downconverter.noise_figure_db / 10) - 1) / gain
    inverse = 10 ** (-target_iip3_dbm / 10) - gain / 10 ** (downconverter.iip3_dbm / 10)
    return Stage("lna", gain_db, 10 * math.log10(factor), -10 * math.log10(inverse))


@pytest.mark.parametrize("step, met", [(0.01, False), (-0.01, True)])
def test_just_past_each_target(step, met):
    downconverter = Stage("downconverter", 17.4, 10.5, -6.0)
    target = {"noise_figure_db": 5.0, "iip3_dbm": -19.5}
    lna = lna_for(5.0 + step, -19.5 - step, downconverter)
    for margin in budget.worst_margins(lna, {"measured": downconverter}, target):
        print(f"{margin.label}: {margin.margin_db:+.3f} dB, {'met' if margin.met else 'miss'}")
        assert margin.margin_db == pytest.approx(-step, abs=1e-9)
        assert margin.met is met


def test_command_reports_a_missed_target(tmp_path, capsys):
    # NF 3.903 dB before the simulated downconverter gives 5.01 dB
    limits = edited(tmp_path, LIMITS, r'(name = "nf"\nfigure = "[^"]*"\nmax = )(\S+)', r"\g<1>3.903",
                    "lna.limits.toml")
    assert main(["budget", "--limits", str(limits)]) == 1
    out, err = capsys.readouterr()
    assert re.search(r"margin, noise figure below 5 dB \(Table 3 simulated\): MISS\s+-0\.01", out)
    assert "miss the receiver target: noise figure below 5 dB" in err


# Interstage loss and the measured chain

def test_interstage_loss_by_hand():
    lna = Stage("Table 2", 13.2, 1.8, 5.6)
    downconverter = Stage("Table 3", 17.4, 10.5, -6.0)
    # L = ((10^0.4 - 10^0.18) x 10^1.32 + 1) / 10^1.05
    assert budget.interstage_loss(lna, downconverter, 4.0) == pytest.approx(2.896, abs=0.002)


def test_interstage_loss_round_trip():
    lna = Stage("lna", 13.0, 2.0, 0.0)
    downconverter = Stage("downconverter", 17.0, 11.0, -6.0)
    loss = budget.interstage_loss(lna, downconverter, 4.5)
    assert budget.friis([lna, budget.with_loss(downconverter, loss)]) == pytest.approx(4.5)
    assert budget.cascaded_iip3([budget.with_loss(downconverter, loss)]) == pytest.approx(-6.0 + loss)


def test_no_interstage_loss_when_the_chain_is_already_noisier():
    lna = Stage("lna", 13.0, 2.0, 0.0)
    downconverter = Stage("downconverter", 17.0, 11.0, -6.0)
    assert budget.interstage_loss(lna, downconverter, budget.friis([lna, downconverter]) - 0.01) is None


def test_report_says_when_no_interstage_loss_is_implied(tmp_path):
    receiver = edited(tmp_path, RECEIVER, r"(\[receiver_measured\]\nnoise_figure_db = )\S+", r"\g<1>2.5",
                      "receiver.toml")
    lines, _ = budget.budget(budget.load(receiver), budget.specification(LIMITS))
    out = budget.report(lines)
    print(out)
    assert re.search(r"interstage loss: none, the chain is above Table 4's figure without one\s+-\s+dB", out)
    assert "nf_with_loss" not in {line.key for line in lines}


# Noise-figure expansion

def test_nf_expansion_by_hand():
    assert budget.nf_expansion(-12.0, -12.0, 2.5) == pytest.approx(2.5)
    assert budget.nf_expansion(-16.0, -12.0, 2.5) == pytest.approx(0.995, abs=0.001)


def test_nf_expansion_is_reported_beside_the_papers_statement(committed):
    line = committed[0]["expansion_target"]
    # 2.5 x 10^-0.9
    print(f"NF expansion {line.value:.3f} dB, paper: {line.paper} dB")
    assert line.value == pytest.approx(0.3148, abs=1e-4)
    assert line.paper == "< 0.3"


# Receiver file

def test_missing_receiver_file_names_the_file(tmp_path):
    with pytest.raises(BudgetError, match=r"nothere\.toml: can't read"):
        budget.load(tmp_path / "nothere.toml")


def test_garbled_receiver_file_names_the_file():
    with pytest.raises(BudgetError, match=r"receiver_garbled\.toml: garbled TOML"):
        budget.load(CASES / "receiver_garbled.toml")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^code_length = 128\n", "", r"channel\.code_length is missing"),
    (r"^\[system_test\]$", "[system_tests]", r"\[system_test\] is missing"),
    (r"^code_length = 128$", 'code_length = "128"', r"channel\.code_length = '128' is not a number"),
    (r"^antenna_dbm = -117\.0$", "antenna_dbm = true", r"sensitivity\.antenna_dbm = True is not a number"),
    (r"^antenna_dbm = -117\.0$", "antenna_dbm = nan", r"sensitivity\.antenna_dbm = nan is not a number"),
    (r"^bandwidth_hz = 3\.84e6$", "bandwidth_hz = 0.0", r"channel\.bandwidth_hz = 0\.0 must be above zero"),
    (r"^bandwidth_hz = 3\.84e6$", "bandwidth_hz = 3.84e6\nbandwidth = 5", r"channel\.bandwidth is not a receiver key"),
    (r"^\[blocker\]$", "[lna2]\ngain_db = 12.0\n\n[blocker]", r"\[lna2\] is not a receiver section"),
])
def test_bad_receiver_value_names_the_key(tmp_path, pattern, replacement, message):
    path = edited(tmp_path, RECEIVER, pattern, replacement, "receiver.toml")
    with pytest.raises(BudgetError, match=rf"receiver\.toml: {message}"):
        budget.load(path)


def test_negative_levels_load():
    assert budget.load(RECEIVER)["sensitivity"]["antenna_dbm"] < 0


# Limits file

@pytest.mark.parametrize("pattern, replacement, message", [
    (r'^name = "iip3"$', 'name = "iip3_inband"', r"no \[\[spec\]\] row named iip3"),
    (r'(name = "nf"\nfigure = "[^"]*"\n)max = \S+\n', r"\g<1>", r"row nf: max is missing"),
    (r'(name = "s21"\nfigure = "[^"]*"\nmin = )\S+', r'\g<1>"12"', r"row s21: min = '12' is not a number"),
    (r'(name = "supply_current"\n(?:.*\n){3})unit = "mA"', r'\g<1>unit = "A"', r"row supply_current is in 'A', not 'mA'"),
    (r'^name = "typical"$', 'name = "nominal"', r"no corner named typical"),
])
def test_bad_limits_file_fails(tmp_path, pattern, replacement, message):
    path = edited(tmp_path, LIMITS, pattern, replacement, "lna.limits.toml")
    with pytest.raises(SpecError, match=rf"lna\.limits\.toml: {message}"):
        budget.specification(path)


def test_garbled_limits_file_fails():
    with pytest.raises(SpecError, match=r"receiver_garbled\.toml: garbled TOML"):
        budget.specification(CASES / "receiver_garbled.toml")


# Command

def test_command_prints_the_budget(capsys):
    assert main(["budget"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert re.search(r"kTB in the channel at 290 K\s+-108\.132\s+dBm\s+-108\.2", out)
    assert re.search(r"margin, in-band IIP3 above -19\.5 dBm \(Table 3 measured\): met", out)


def test_command_fails_on_a_missing_receiver_file(tmp_path, capsys):
    assert main(["budget", "--receiver", str(tmp_path / "nothere.toml")]) == 1
    assert "nothere.toml: can't read" in capsys.readouterr().err
