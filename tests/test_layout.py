"""Generated layouts follow the sizing file."""

import json
from collections import Counter
from pathlib import Path

import pytest

from conftest import ROOT
from loire import klayout as kit_klayout
from loire import schematic, wide_space
from loire.sizing import dump, load

SIZING = ROOT / "designs/lna/sizing.toml"


def klayout(*arguments):
    return kit_klayout.run(*arguments)


def draw(cell, sizing, out):
    done = klayout("-r", f"loire/layout/{cell}.py", "-rd", f"out={out}", "-rd", f"sizing={sizing}")
    assert done.returncode == 0, done.stdout + done.stderr
    done = klayout("-r", "tests/layout_inventory.py", "-rd", f"gds={out}")
    assert done.returncode == 0, done.stdout + done.stderr
    line = next(line for line in done.stdout.splitlines() if line.startswith("inventory = "))
    inventory = json.loads(line.removeprefix("inventory = "))
    inventory["devices"] = Counter({tuple(json.loads(key)[:1]) + tuple(sorted(json.loads(key)[1].items())): count
                                    for key, count in inventory["devices"].items()})
    return inventory


def wide_space_misses(path):
    cell, misses, rules = wide_space.check(path)
    print("\n".join(wide_space.report(cell, misses, rules)))
    return misses


def count(inventory, kind, **size):
    wanted = {key: str(value) for key, value in size.items()}
    return sum(number for (name, *pairs), number in inventory["devices"].items()
               if name == kind and wanted.items() <= dict(pairs).items())


@pytest.fixture(scope="module")
def changed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    sizing = load(SIZING).changed({("q1", "units"): 16, ("q1", "nx"): 2, ("qref", "units"): 5, ("qref", "nx"): 1,
                                   ("rb1", "l_um"): 12.5, ("ptat", "units"): 2, ("rbal", "l_um"): 25.0,
                                   ("rbal", "segments"): 3})
    path = folder / "sizing.toml"
    path.write_text(dump(sizing, "Sizing of the layout test"))
    return path, folder


@pytest.mark.parametrize("source", ["committed", "changed"])
def test_gain_layout_follows_sizing(source, changed, tmp_path):
    path = SIZING if source == "committed" else changed[0]
    sizing = load(path)
    inventory = draw("lna_gain", path, tmp_path / "lna_gain.gds")
    print(f"lna_gain from {source} sizing: {dict(inventory['devices'])}")
    assert inventory["top"] == "lna_gain"
    assert set(schematic.CELLS["lna_gain"]) <= set(inventory["pins"])
    assert count(inventory, "npn13G2") == count(inventory, "npn13G2", Nx=sizing.q1.nx) == sizing.q1.units
    assert count(inventory, "rppd", l=f"{sizing.rb1.l_um:g}u", w=f"{sizing.rb1.w_um:g}u") == 1
    assert not wide_space_misses(tmp_path / "lna_gain.gds")


@pytest.mark.parametrize("source", ["committed", "changed"])
def test_bias_layout_follows_sizing(source, changed, tmp_path):
    path = SIZING if source == "committed" else changed[0]
    sizing = load(path)
    inventory = draw("lna_bias", path, tmp_path / "lna_bias.gds")
    print(f"lna_bias from {source} sizing: {dict(inventory['devices'])}")
    assert inventory["top"] == "lna_bias"
    assert set(schematic.CELLS["lna_bias"]) <= set(inventory["pins"])
    assert count(inventory, "npn13G2", Nx=sizing.ptat.nx_b) == sizing.ptat.units
    assert count(inventory, "npn13G2") == 2 * sizing.ptat.units + sizing.qref.units + 1
    assert count(inventory, "rppd", l=f"{sizing.rbal.l_um:g}u") == sizing.rbal.segments
    assert count(inventory, "rppd", l=f"{sizing.rptat.l_um:g}u") == 1
    assert count(inventory, "cmim") == 1
    assert not wide_space_misses(tmp_path / "lna_bias.gds")


def test_layout_refuses_garbled_sizing(tmp_path):
    done = klayout("-r", "loire/layout/lna_gain.py", "-rd", f"out={tmp_path / 'x.gds'}",
                   "-rd", f"sizing={ROOT / 'tests/cases/sizing_garbled.toml'}")
    assert done.returncode != 0 and "garbled TOML" in done.stdout + done.stderr
    assert not (tmp_path / "x.gds").exists()


def test_each_klayout_run_has_a_temporary_folder_of_its_own():
    # The kit's PCell library writes fixed names in the temporary folder, so two runs must not share one
    seen = []
    for _ in range(2):
        done = klayout("-r", "tests/cases/klayout_tmpdir.py")
        assert done.returncode == 0, done.stdout + done.stderr
        folder = next(line.split(" = ", 1)[1] for line in done.stdout.splitlines() if line.startswith("tmpdir = "))
        print(f"layout: klayout ran with TMPDIR {folder}")
        assert f"gettempdir = {folder}" in done.stdout
        seen.append(folder)
    assert seen[0] != seen[1]
    for folder in seen:
        assert Path(folder).parent == kit_klayout.SCRATCH and not Path(folder).exists()


def test_klayout_runner_fails_without_klayout(monkeypatch):
    monkeypatch.setenv("PATH", "/nokit")
    with pytest.raises(FileNotFoundError, match="klayout is not on PATH"):
        kit_klayout.run("-v")
