"""ngspice runs and their figures."""

import pytest

from conftest import ROOT
from loire import simulate, spec


def test_parse_reads_figures():
    assert simulate.parse("supply_current_ma = 3.2\nnoise\n  gain_db = -1.5e1\n") == {"supply_current_ma": 3.2, "gain_db": -15.0}


def test_parse_rejects_garbled_value():
    with pytest.raises(simulate.SimulationError, match="supply_current_ma = 3.2mA is not a number"):
        simulate.parse("supply_current_ma = 3.2mA\n")


def test_failed_deck_raises(tmp_path):
    text = "broken deck\n.include models_that_are_not_there.lib\nv1 a 0 1\nr1 a 0 nosuchmodel\n.op\n.end\n"
    with pytest.raises(simulate.SimulationError, match="ngspice failed"):
        simulate.run(text, tmp_path / "run")


def test_deck_runs_and_prints(tmp_path):
    text = ("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet middle_v = v(b)\n"
            "echo \"middle_v = $&middle_v\"\n.endc\n.end\n")
    assert simulate.run(text, tmp_path / "run") == {"middle_v": pytest.approx(0.75)}


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(simulate.SimulationError, match="lna_bias.spice is missing"):
        simulate.typical_dc(folder=tmp_path / "run", netlist_folder=tmp_path)


def test_slow_corner_header_loads_its_sections():
    header = spec.corner("slow_cap_low").header()
    assert "cornerHBT.lib hbt_wcs\n" in header and "cornerRES.lib res_wcs\n" in header
    assert "cornerCAP.lib cap_bcs\n" in header and "cornerMOSlv.lib mos_ss\n" in header
    assert ".temp 27\n" in header and ".param vdd=1.2\n" in header and ".param l_bond=9e-10\n" in header


def test_mismatch_header_loads_mismatch_sections():
    header = spec.corner("typical").header(seed=7)
    assert "hbt_typ_mismatch" in header and ".option seed=7" in header


def test_unknown_corner_fails():
    with pytest.raises(spec.SpecError, match="no corner named nocorner"):
        spec.corner("nocorner")


def test_limits_file_faults_fail(tmp_path):
    with pytest.raises(spec.SpecError, match="can't read"):
        spec.corners(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text("[[corner]\nname = 1\n")
    with pytest.raises(spec.SpecError, match="garbled TOML"):
        spec.corners(tmp_path / "garbled.toml")
    (tmp_path / "partial.toml").write_text('[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(spec.SpecError, match="corner typical is incomplete"):
        spec.corners(tmp_path / "partial.toml")
