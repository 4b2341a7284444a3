"""Peak-Vce study: the attempts reader, the emitter resistors and the netlist edit."""

import math

import pytest

from conftest import CASES
from loire import devices, peak_vce
from loire.peak_vce import PeakVceError, read_attempts


def test_good_table():
    rows = read_attempts(CASES / "peak_vce_good.csv")
    print(f"peak_vce: read {len(rows)} rows")
    assert len(rows) == 10
    assert [row["corner"] for row in rows[:5]] == ["typical", "slow_cap_high", "slow_cap_low", "fast_cap_high",
                                                   "fast_cap_low"]
    assert rows[4]["vce_peak_v"] == pytest.approx(2.230)
    assert rows[5]["name"] == "second hand-written case, with a comma"

    # Check that an iip3 run left out reads as None, not as a figure
    assert rows[0]["iip3_min_dbm"] is None
    assert rows[1]["iip3_min_dbm"] == pytest.approx(-2.08)


@pytest.mark.parametrize("case, message", [
    ("peak_vce_missing.csv", "no icp1db_dbm"),
    ("peak_vce_failed.csv", "failed: p1db"),
    ("peak_vce_garbled.csv", "fields"),
    ("peak_vce_word.csv", "is not a number"),
    ("peak_vce_absent.csv", "no attempts table"),
])
def test_broken_tables_raise(case, message):
    print(f"peak_vce: reading {case}")
    with pytest.raises(PeakVceError, match=message):
        read_attempts(CASES / case)


def test_worst_figures_and_verdict():
    rows = read_attempts(CASES / "peak_vce_good.csv")
    first = [peak_vce_row(row) for row in rows[:5]]
    second = [peak_vce_row(row) for row in rows[5:]]

    # Take the worst corner of each figure by hand
    found = peak_vce.worst(first)
    assert found["vce_peak_v"] == (pytest.approx(2.230), "fast_cap_low")
    assert found["icp1db_dbm"] == (pytest.approx(-10.97), "slow_cap_high")
    assert found["supply_current_ma"] == (pytest.approx(2.692), pytest.approx(3.404))

    # The first case misses vce_peak only, the second S21, IIP3, icp1db and S22
    assert peak_vce.verdict(first) == ([], ["vce_peak"])
    assert peak_vce.verdict(second) == (["iip3", "s21"], ["icp1db", "s22"])


def peak_vce_row(row):
    """A row of the reader written back as the text of a record."""
    return {name: (peak_vce.NOT_RUN if value is None else f"{value}") if name in peak_vce.NAMES else value
            for name, value in row.items()}


@pytest.mark.parametrize("ohms", [15.0, 30.0, 60.0])
def test_emitter_resistors_by_hand(ohms):
    re_um, ref_um = peak_vce.emitter_resistors(ohms)
    print(f"peak_vce: Re {ohms:g} ohm is {re_um:g} um at 20 um, Qref's {8 * ohms:g} ohm {ref_um:g} um at 2 um")

    # Solve R = 260 l / (w + 0.006) + 2 x 35 / w for l by hand
    assert re_um == pytest.approx((ohms - 70 / 20) * 20.006 / 260, abs=0.005)
    assert ref_um == pytest.approx((8 * ohms - 70 / 2) * 2.006 / 260, abs=0.005)

    # Check the mirror ratio: both resistors drop the same voltage at currents 8 to 1
    drop_q1 = 8 * devices.rppd_ohms(20.0, re_um)
    drop_qref = devices.rppd_ohms(2.0, ref_um)
    assert drop_q1 == pytest.approx(drop_qref, rel=0.01)


def test_emitter_edit(tmp_path):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist/lna.spice").write_text(
        ".subckt lna VDD GND RFIN RFOUT COL BYP\nXLE E GND GND inductor w=5.81u s=3.18u d=93u nr_r=2 m=1\n.ends\n")
    (tmp_path / "netlist/lna_bias.spice").write_text(
        ".subckt lna_bias VDD GND BYP VB\nXQR1 VB ref_base GND GND npn13G2 Nx=1\n"
        "XQR2 VB ref_base GND GND npn13G2 Nx=1\nXCDEC VB GND cap_cmim w=44.79u l=44.79u m=1\n.ends\n")
    peak_vce.stabilised_emitter(30.0, 4)(tmp_path)
    block = (tmp_path / "netlist/lna.spice").read_text()
    bias = (tmp_path / "netlist/lna_bias.spice").read_text()
    print(block + bias)
    assert "XLE E le_return GND inductor w=5.81u s=3.18u d=93u nr_r=2 m=1" in block
    assert "XRE le_return GND GND rppd w=20u l=2.04u m=1 b=0" in block
    assert block.count("le_return GND cap_cmim w=72.975u") == 4
    assert bias.count("VB ref_base ref_emitter GND npn13G2") == 2
    assert "XRREF ref_emitter GND GND rppd w=2u l=1.58u m=1 b=0" in bias

    # Check that a netlist without the spiral is refused, not left unchanged
    (tmp_path / "netlist/lna.spice").write_text(".subckt lna VDD GND RFIN RFOUT COL BYP\n.ends\n")
    with pytest.raises(PeakVceError, match="no spiral"):
        peak_vce.stabilised_emitter(30.0)(tmp_path)


def test_collector_load_by_hand():
    # Leave only Lc with its loss and C1 into 50 ohm, and solve the parallel resistance by hand
    sizing = {("offchip", "lc_nh"): 4.0, ("capacitors", "c1_pf"): 1.6, ("capacitors", "c2_pf"): 1e-9,
              ("capacitors", "cstab_pf"): 1e6, ("resistors", "rstab_ohm"): 1e15, ("resistors", "rfb_ohm"): 1e15,
              ("capacitors", "cfb_pf"): 1e6}
    ohms, _ = peak_vce.collector_load(sizing, l_bond=0.0, c_pad=1e-24)
    omega = 2 * math.pi * 2.14e9
    x_c1 = 1 / (omega * 1.6e-12)
    branch = 50 * (1 + (x_c1 / 50) ** 2)
    x_lc = omega * 4e-9
    loss = x_lc / 30
    choke = (loss ** 2 + x_lc ** 2) / loss
    print(f"peak_vce: collector load {ohms:.2f} ohm against {1 / (1 / branch + 1 / choke):.2f} ohm by hand")
    assert ohms == pytest.approx(1 / (1 / branch + 1 / choke), rel=1e-6)
