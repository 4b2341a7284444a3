"""Reading the figures and run folders of a finished sign-off run."""

import pytest

from loire import signoff_run
from loire.signoff_run import SignoffRunError


def values_text(*lines):
    return "\n".join([",".join(signoff_run.HEADER), *lines]) + "\n"


def fake_run(folder, text, runs=(("iip3", "typical"),)):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec/values.csv").write_text(text)
    for bench, where in runs:
        (folder / "spec" / bench / where).mkdir(parents=True)
        (folder / "spec" / bench / where / "run.log").write_text("iip3_min_dbm = 0.65\nnote\n")
    return folder


def test_figures_and_folders_are_read(tmp_path):
    print("signoff run: a values file of two rows and one run folder")
    folder = fake_run(tmp_path, values_text("iip3,typical,0.65,dBm,schematic",
                                            "mc_s21,typical sample 3,13.7,dB,schematic"),
                      runs=(("iip3", "typical"), ("sp", "typical_sample_3")))
    figures = signoff_run.values(folder)
    assert figures[("iip3", "typical")] == (0.65, "schematic")
    path = signoff_run.run_folder(folder, "iip3", "typical", "iip3", figures)
    assert path == folder / "spec/iip3/typical"
    assert signoff_run.printed(path) == {"iip3_min_dbm": 0.65}
    assert signoff_run.run_folder(folder, "sp", "typical sample 3", "mc_s21", figures).name == "typical_sample_3"


@pytest.mark.parametrize("case, text, reason", [
    ("no values file", None, "missing: run signoff run"),
    ("another header", "row,corner,value\niip3,typical,0.65\n", "first line is not"),
    ("a field short", values_text("iip3,typical,0.65,dBm"), "line 2: 4 fields"),
    ("garbled value", values_text("iip3,typical,high,dBm,schematic"), "line 2: 'high' is not a number"),
])
def test_missing_or_garbled_values_are_refused(tmp_path, case, text, reason):
    if text is not None:
        fake_run(tmp_path, text)
    with pytest.raises(SignoffRunError, match=reason) as refusal:
        signoff_run.values(tmp_path)
    print(f"signoff run: {case}: {refusal.value}")


@pytest.mark.parametrize("case, line, runs, reason", [
    ("row not measured there", "iip3,slow_cap_high,-2.1,dBm,schematic", (("iip3", "typical"),), "gives no iip3 at typical"),
    ("another netlist", "iip3,typical,0.6,dBm,extracted", (("iip3", "typical"),), "on the extracted netlist"),
    ("no run folder", "iip3,typical,0.65,dBm,schematic", (("iip3", "slow_cap_high"),), "no run of bench iip3"),
])
def test_a_run_that_cannot_stand_for_the_comparison_is_refused(tmp_path, case, line, runs, reason):
    folder = fake_run(tmp_path, values_text(line), runs)
    with pytest.raises(SignoffRunError, match=reason) as refusal:
        signoff_run.run_folder(folder, "iip3", "typical", "iip3", signoff_run.values(folder))
    print(f"signoff run: {case}: {refusal.value}")


def test_garbled_or_missing_log_is_refused(tmp_path):
    folder = fake_run(tmp_path, values_text("iip3,typical,0.65,dBm,schematic"))
    (folder / "spec/iip3/typical/run.log").write_text("iip3_min_dbm = high\n")
    with pytest.raises(SignoffRunError, match="is not a number"):
        signoff_run.printed(folder / "spec/iip3/typical")
    (folder / "spec/iip3/typical/run.log").unlink()
    with pytest.raises(SignoffRunError, match="can't read run.log"):
        signoff_run.printed(folder / "spec/iip3/typical")
