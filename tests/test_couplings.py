"""Couplings of the extracted gain cell, by hand, broken and from signoff's extraction."""

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from loire import couplings, simulate
from loire.couplings import CouplingError
from loire.search.stages import EMITTERS_DRAWN
from loire.sizing import load



def command(*arguments):
    return subprocess.run([sys.executable, "-m", "loire.couplings", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def test_sums_every_piece_of_each_net():
    print("couplings: hand netlist with pieces, both orders and a third net")
    found = couplings.couplings(CASES / "couplings_gain.spice")
    assert found == pytest.approx({"b_e": 13.0, "col_e": 5.25, "b_col": 0.75})


def test_command_prints_the_three_couplings():
    print("couplings: python -m loire.couplings on the hand netlist")
    done = command(CASES / "couplings_gain.spice")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["coupling_b_e_ff = 13.000", "coupling_col_e_ff = 5.250",
                                        "coupling_b_col_ff = 0.750"]


@pytest.mark.parametrize("name, reason", [("missing.spice", "no such netlist"),
                                          ("couplings_garbled.spice", "cannot read the capacitor")])
def test_command_refuses(name, reason):
    print(f"couplings: {name} must fail")
    done = command(CASES / name)
    assert done.returncode != 0 and reason in done.stderr
    with pytest.raises(CouplingError, match=reason):
        couplings.couplings(CASES / name)


def test_refuses_a_netlist_without_the_collector(tmp_path):
    print("couplings: a netlist with no COL must fail")
    path = tmp_path / "no_collector.spice"
    path.write_text("\n".join(line for line in (CASES / "couplings_gain.spice").read_text().splitlines()
                              if "COL" not in line) + "\n")
    with pytest.raises(CouplingError, match="has no net COL"):
        couplings.couplings(path)


def test_spice_lines_load_in_ngspice(tmp_path):
    print("couplings: the three lines in ngspice, read back at 1 GHz")
    lines = couplings.spice_lines({"b_e": 13.0, "col_e": 5.25, "b_col": 0.75}, "base", "emitter", "collector")
    deck = f"""couplings into a bench
Vb base 0 dc 0 ac 1
Ve emitter 0 dc 0
Vc collector 0 dc 0 ac 0
{lines}.control
ac lin 1 1e9 1e9
let b_e_ff = abs(imag(i(ve))) / (2 * pi * 1e9) * 1e15
let b_col_ff = abs(imag(i(vc))) / (2 * pi * 1e9) * 1e15
print b_e_ff b_col_ff
alter @vb[acmag] = 0
alter @vc[acmag] = 1
ac lin 1 1e9 1e9
let col_e_ff = abs(imag(i(ve))) / (2 * pi * 1e9) * 1e15
print col_e_ff
.endc
.end
"""
    figures = simulate.run(deck, tmp_path / "run")
    assert figures == pytest.approx({"b_e_ff": 13.0, "col_e_ff": 5.25, "b_col_ff": 0.75}, rel=1e-3)


def test_extracted_gain_cell(tmp_path):
    print("couplings: signoff extract of build/gds/lna_gain.gds")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so lna_gain cannot be extracted")
    for path in ("build/gds/lna_gain.gds", "build/netlist/lna_gain.spice"):
        if not (ROOT / path).is_file():
            pytest.fail(f"{path} is missing: run make netlist layout")
    done = subprocess.run(["signoff", "extract", "signoff/lna.toml", "lna_gain", "--to", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    netlist = tmp_path / "lna_gain.spice"
    assert done.returncode == 0 and netlist.is_file(), f"signoff extract failed:\n{done.stdout}{done.stderr}"

    found = couplings.couplings(netlist)
    print(f"couplings: lna_gain {found}")
    assert all(value > 0 for value in found.values())
    q1 = load(ROOT / "designs/lna/sizing.toml").q1
    scale = q1.units * q1.nx / EMITTERS_DRAWN
    for name, limit in couplings.ASSUMED_FF.items():
        assert found[name] <= limit * scale, (f"{name} {found[name]:.2f} fF is above the {limit * scale:.2f} fF "
                                              f"the optimiser assumes for this array")
