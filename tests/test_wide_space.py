"""Wide-metal space check."""

import json
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from loire import wide_space
from loire.wide_space import WideSpaceError

METAL1, METAL2, METAL3 = wide_space.METALS["Metal1"], wide_space.METALS["Metal2"], wide_space.METALS["Metal3"]


def write(path, shapes):
    """A GDS of one cell from (layer, (left, bottom, right, top)) pairs in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for (number, datatype), box in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def judged(tmp_path, shapes):
    cell, misses, rules = wide_space.check(write(tmp_path / "probe.gds", shapes))
    print(wide_space.summary(cell, misses, rules))
    return misses


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "loire.wide_space", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def test_kit_values():
    found = {rule.name: rule for rule in wide_space.rules()}
    assert len(found) == 10
    assert (found["M2.e"].space, found["M2.e"].width, found["M2.e"].run) == (0.24, 0.39, 1.0)
    assert (found["M1.e"].space, found["M1.e"].width, found["M1.e"].run) == (0.22, 0.3, 1.0)
    assert (found["M5.f"].space, found["M5.f"].width, found["M5.f"].run) == (0.6, 10.0, 10.0)


# A narrow line beside a wide one, just under and at the space
@pytest.mark.parametrize("space, count", [(0.235, 1), (0.24, 0)])
def test_narrow_line_beside_wide_line(tmp_path, space, count):
    misses = judged(tmp_path, [(METAL2, (0, 0, 5, 1)), (METAL2, (0, 1 + space, 5, 1.24 + space))])
    assert len(misses) == count
    if count:
        assert misses[0].rule.name == "M2.e"
        assert misses[0].space == pytest.approx(0.235)
        assert misses[0].run == pytest.approx(5.0)
        assert misses[0].place == pytest.approx((2.5, 1.1175), abs=0.001)


# Both lines wide, and a wide plate with a narrow step towards a wide line
@pytest.mark.parametrize("shapes", [
    [(METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.235, 5, 2.5))],
    [(METAL2, (0, 0, 5, 1)), (METAL2, (1, 1.235, 3, 1.475)), (METAL2, (-1, 1.25, 6, 4))],
], ids=["two wide lines", "step of a plate"])
def test_wide_lines_the_kit_deck_passes(tmp_path, shapes):
    misses = judged(tmp_path, shapes)
    assert len(misses) == 1
    assert misses[0].space == pytest.approx(0.235)


# Width just at and past 0.39 um
@pytest.mark.parametrize("width, count", [(0.39, 0), (0.395, 1)])
def test_width_limit(tmp_path, width, count):
    misses = judged(tmp_path, [(METAL2, (0, 0, 5, width)), (METAL2, (0, width + 0.235, 5, width + 0.235 + 0.3))])
    assert len(misses) == count


# Run just at and past 1.0 um
@pytest.mark.parametrize("length, count", [(1.0, 0), (1.005, 1)])
def test_run_limit(tmp_path, length, count):
    misses = judged(tmp_path, [(METAL2, (0, 0, 5, 1)), (METAL2, (2, 1.235, 2 + length, 1.535))])
    assert len(misses) == count
    if count:
        assert misses[0].run == pytest.approx(length)


@pytest.mark.parametrize("space, count", [(0.215, 1), (0.22, 0)])
def test_metal1(tmp_path, space, count):
    misses = judged(tmp_path, [(METAL1, (0, 0, 5, 0.305)), (METAL1, (0, 0.305 + space, 5, 0.505 + space))])
    assert [miss.rule.name for miss in misses] == ["M1.e"] * count


# Lines over 10 um wide, over a run of more than 10 um
@pytest.mark.parametrize("space, count", [(0.595, 1), (0.6, 0)])
def test_very_wide_lines(tmp_path, space, count):
    misses = judged(tmp_path, [(METAL3, (0, 0, 10.05, 10.05)), (METAL3, (0, 10.05 + space, 10.05, 20.1 + space))])
    assert [miss.rule.name for miss in misses] == ["M3.f"] * count


# The least space is named whichever pair comes first
@pytest.mark.parametrize("spaces", [(0.235, 0.225), (0.225, 0.235)])
def test_least_space(tmp_path, spaces):
    shapes = []
    for index, space in enumerate(spaces):
        x = 20.0 * index
        shapes += [(METAL2, (x, 0, x + 5, 1)), (METAL2, (x, 1 + space, x + 5, 1.3 + space))]
    path = write(tmp_path / "pair.gds", shapes)
    cell, misses, rules = wide_space.check(path)
    assert len(misses) == 2
    line = wide_space.summary(cell, misses, rules)
    print(line)
    assert "least space 0.225 um" in line
    assert f"at ({2.5 + 20.0 * spaces.index(0.225):.3f}," in line


def test_command_passes_and_fails(tmp_path):
    clean = write(tmp_path / "clean.gds", [(METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.24, 5, 2.5))])
    narrow = write(tmp_path / "narrow.gds", [(METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.235, 5, 2.5))])
    done = command(clean)
    print(done.stdout)
    assert done.returncode == 0 and "wide_space: pass, probe, 10 rules, 0 misses" in done.stdout
    done = command(clean, narrow)
    print(done.stdout)
    assert done.returncode == 1 and "wide_space: FAIL, probe, 1 miss;" in done.stdout


def test_unreadable_inputs_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    empty = write(tmp_path / "empty.gds", [((1, 0), (0, 0, 5, 5))])
    clean = write(tmp_path / "clean.gds", [(METAL2, (0, 0, 5, 1))])
    for path, message in ((tmp_path / "missing.gds", "no such file"), (garbled, "not a GDS file"),
                          (empty, "no shapes on Metal1")):
        done = command(clean, path)
        print(done.stdout)
        assert done.returncode == 2 and message in done.stdout


@pytest.mark.parametrize("text, message", [
    ("{", "no drc_rules table"),
    ('{"drc_rules": {"M1_e": 0.22}}', "no value for M1_e_w"),
    ('{"drc_rules": {"M1_e": "wide", "M1_e_w": 0.3, "M1_e_cr": 1.0}}', "are not all numbers"),
])
def test_garbled_rule_file_fails(tmp_path, text, message):
    path = tmp_path / "rules.json"
    path.write_text(text)
    with pytest.raises(WideSpaceError, match=message):
        wide_space.rules(path)
    with pytest.raises(WideSpaceError, match="no such file"):
        wide_space.rules(tmp_path / "missing.json")


def test_rule_file_without_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(WideSpaceError, match="PDK_ROOT"):
        wide_space.rules()


def test_rule_values_of_zero_fail(tmp_path):
    values = {key: 1.0 for prefix in ("M1", "Mn") for rule in ("e", "f") for key in
              (f"{prefix}_{rule}", f"{prefix}_{rule}_w", f"{prefix}_{rule}_cr")}
    values["Mn_e"] = 0
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": values}))
    with pytest.raises(WideSpaceError, match="above zero"):
        wide_space.rules(path)
