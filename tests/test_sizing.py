"""Sizing loader."""

import re

import pytest

from conftest import CASES, ROOT
from loire.sizing import SizingError, load

SIZING = ROOT / "designs/lna/sizing.toml"

# Q1's units and Nx, whatever their values
Q1_UNITS = r"(?<=\[q1\]\n)units = \d+$"
Q1_NX = r"(\[q1\]\nunits = \d+\n)nx = \d+$"


def edited(tmp_path, pattern, replacement):
    text = SIZING.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, f"pattern {pattern!r} not found in the sizing file"
    path = tmp_path / "sizing.toml"
    path.write_text(changed)
    return path


def test_committed_file_loads():
    sizing = load(SIZING)
    assert sizing.q1.units >= 1 and sizing.rb1.l_um > 0


def test_missing_file_names_the_file(tmp_path):
    with pytest.raises(SizingError, match=r"nothere\.toml: can't read"):
        load(tmp_path / "nothere.toml")


def test_garbled_file_names_the_file():
    with pytest.raises(SizingError, match=r"sizing_garbled\.toml: garbled TOML"):
        load(CASES / "sizing_garbled.toml")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^l_um = 15\.2$", "", r"rb1\.l_um is missing"),
    (r"^\[cdec\]$", "[cdecoupling]", r"\[cdec\] is missing"),
    (r"^l_um = 15\.2$", 'l_um = "9.4u"', r"rb1\.l_um = '9\.4u' is not a number"),
    (r"^l_um = 15\.2$", "l_um = true", r"rb1\.l_um = True is not a number"),
    (r"^l_um = 15\.2$", "l_um = nan", r"rb1\.l_um = nan is not a number"),
    (r"^l_um = 15\.2$", "l_um = -9.4", r"rb1\.l_um = -9\.4 must be above zero"),
    (r"^l_um = 15\.2$", "l_um = 0.0", r"rb1\.l_um = 0\.0 must be above zero"),
    (Q1_UNITS, "units = 0", r"q1\.units = 0 must be above zero"),
    (Q1_UNITS, "units = 7.5", r"q1\.units = 7\.5 must be a whole number"),
    (Q1_NX, r"\1nx = 11", r"q1\.nx = 11 is outside the npn13G2 range 1 to 10"),
    (r"^l_um = 15\.2$", "l_um = 15.2\nlength = 3", r"rb1\.length is not a sizing key"),
])
def test_bad_value_names_file_and_key(tmp_path, pattern, replacement, message):
    path = edited(tmp_path, pattern, replacement)
    with pytest.raises(SizingError, match=rf"sizing\.toml: {message}"):
        load(path)


@pytest.mark.parametrize("value", [1, 10])
def test_nx_range_ends_load(tmp_path, value):
    assert load(edited(tmp_path, Q1_NX, rf"\1nx = {value}")).q1.nx == value


def test_smallest_size_loads(tmp_path):
    assert load(edited(tmp_path, r"^l_um = 15\.2$", "l_um = 1e-3")).rb1.l_um == 1e-3
