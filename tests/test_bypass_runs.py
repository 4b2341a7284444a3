"""The bypass bench's band figures and two-tone runs apart, as the sizing search's verification runs them."""

import math

import jinja2
import pytest

from conftest import CASES, ROOT
from loire import benches, simulate, spec
from loire.search import stages

A3 = -4.0

# S21 of tests/cases/bypass_parts.sp.j2, and its IIP3: with x = 0.75 E across
# the 150 ohm input, IM3 equals the tone at x^2 = 4 / (3 |a3|)
CLOSED_S21_DB = 20 * math.log10(0.75)
CLOSED_IIP3_DBM = 10 * math.log10(4 / (3 * abs(A3)) / 0.75 ** 2 / (8 * 50) / 1e-3)
S21_DB = 0.001
IIP3_DB = 0.2


def case_deck(stop):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)
    circuit = environment.get_template("bypass_parts.sp.j2").render(a3=A3, stop=stop)
    return benches.two_tone_deck("bypass parts case", benches.BAND + "\n\n" + circuit, -30, 10e-9,
                                 operating=benches.bypass_band(), ports=True)


def verify_folder(folder, text):
    """A candidate's folder as the verification builds it, with the case as its bypass bench and empty cells."""
    (folder / "benches").mkdir(parents=True)
    (folder / "benches/bypass.sp").write_text(text)
    (folder / "netlist").mkdir()
    for cell in simulate.CELLS:
        (folder / "netlist" / f"{cell}.spice").write_text(f"* {cell} is not used by the case\n")
    (folder / "spice").mkdir()
    (folder / "spice/inductor.spice").write_text("* the spiral is not used by the case\n")
    return folder


def verified(folder):
    bench, corner, seed, figures = stages._verify_run((folder, "bypass", spec.corner("typical"), None))
    print(f"bypass runs: {bench} at {corner}: {figures}")
    assert (bench, corner, seed) == ("bypass", "typical", None)
    return figures


def test_stopped_two_tone_run_keeps_the_band_figure(tmp_path):
    figures = verified(verify_folder(tmp_path / "stop", case_deck(stop=True)))
    assert figures["s21_min_db"] == pytest.approx(CLOSED_S21_DB, abs=S21_DB)
    assert "iip3_min_dbm" not in figures
    assert figures["error"].startswith("iip3_min_dbm: SimulationError:")
    assert "Timestep too small" in figures["error"] and "s21_min_db" not in figures["error"]


def test_stopped_two_tone_run_fails_the_whole_deck_as_sign_off_runs_it(tmp_path):
    # The deck prints its band figure before the transients, and the stop still fails the run
    bench = tmp_path / "whole.sp"
    bench.write_text(case_deck(stop=True))
    with pytest.raises(simulate.SimulationError, match="Timestep too small"):
        simulate.run(simulate.deck("whole case", spec.corner("typical"), [], bench), tmp_path / "whole")
    log = (tmp_path / "whole/run.log").read_text()
    print(f"bypass runs: whole deck printed {log[log.index('s21_min_db'):].splitlines()[0]} before it stopped")
    assert 0 <= log.index("s21_min_db = ") < log.index("Timestep too small")


def test_both_parts_give_their_figures(tmp_path):
    figures = verified(verify_folder(tmp_path / "run", case_deck(stop=False)))
    assert "error" not in figures
    assert figures["s21_min_db"] == pytest.approx(CLOSED_S21_DB, abs=S21_DB)
    print(f"bypass runs: IIP3 {figures['iip3_min_dbm']:.3f} dBm, closed form {CLOSED_IIP3_DBM:.3f} dBm")
    assert figures["iip3_min_dbm"] == pytest.approx(CLOSED_IIP3_DBM, abs=IIP3_DB)


def test_band_run_without_its_figure_keeps_the_iip3(tmp_path):
    text = case_deck(stop=False).replace('echo "s21_min_db = $&s21_min_db"\n', "")
    figures = verified(verify_folder(tmp_path / "run", text))
    assert "s21_min_db" not in figures and "iip3_min_dbm" in figures
    assert figures["error"] == "s21_min_db: the band run printed no s21_min_db"


def test_split_of_the_committed_bypass_bench():
    text = (ROOT / "benches/bypass.sp").read_text()
    band, two_tone = benches.split_operating(text)
    assert "\nsp lin " in band and "\ntran " not in band and band.count('echo "s21_min_db = ') == 1
    assert two_tone.count("\ntran ") == 6 and "\nsp lin " not in two_tone
    assert two_tone.count("setplot const") == 1 and "s21_min_db" not in two_tone

    # Both parts keep the whole circuit and the end of the deck
    circuit = text[:text.index("\n.control\n")]
    assert band.startswith(circuit) and two_tone.startswith(circuit)
    assert band.rstrip().endswith(".end") and two_tone.rstrip().endswith(".end")


@pytest.mark.parametrize("case, text, reason", [
    ("no operating lines (the iip3 bench)", (ROOT / "benches/iip3.sp").read_text(), "runs no operating lines"),
    ("no control block", "title\nr1 a 0 1\n.end\n", "no single .control"),
    ("two control blocks", "t\n.control\nsp lin 7 1 2\n.endc\n.control\nsetplot const\ntran 1 2\n.endc\n.end\n",
     "no single .control"),
    ("two setplot lines", "t\n.control\nsp lin 7 1 2\nsetplot const\ntran 1 2\nsetplot const\n.endc\n.end\n",
     "no single setplot const"),
    ("no transient", "t\n.control\nsp lin 7 1 2\nsetplot const\nlet x = 1\n.endc\n.end\n", "runs no transient"),
])
def test_split_refuses_a_deck_it_cannot_cut(case, text, reason):
    with pytest.raises(benches.BenchError, match=reason) as refusal:
        benches.split_operating(text)
    print(f"bypass runs: {case}: {refusal.value}")
