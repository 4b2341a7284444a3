"""Bypass bench in two ngspice runs."""

from pathlib import Path

from . import ROOT, benches, measure, simulate

OUTPUT = "v(rf_load)"


def figures(bench, corner, folder, netlist_folder=ROOT / "build/netlist", seed=None):
    """s21_min_db from the bench's .sp and iip3_min_dbm from its two-tone runs, each part an ngspice run of its own.

    Sign-off runs the bench as one deck and voids both figures when a
    transient stops. Here a part that fails leaves out only its own figure,
    and the reason is given under error, named by that figure.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    band, two_tone = benches.split_operating(Path(bench).read_text())
    found, missing = {}, []

    # Band figures
    deck = folder / "bypass_band.sp"
    deck.write_text(band)
    try:
        printed = simulate.block(deck, corner, folder / "band", netlist_folder=netlist_folder, seed=seed)
        if "s21_min_db" in printed:
            found["s21_min_db"] = printed["s21_min_db"]
        else:
            missing.append("s21_min_db: the band run printed no s21_min_db")
    except simulate.SimulationError as error:
        missing.append(f"s21_min_db: SimulationError: {error}")

    # Two-tone runs and their measurement
    deck = folder / "bypass_two_tone.sp"
    deck.write_text(two_tone)
    try:
        simulate.block(deck, corner, folder / "two_tone", netlist_folder=netlist_folder, seed=seed)
        found["iip3_min_dbm"] = measure.lowest_iip3(measure.iip3_folders(folder / "two_tone", None, OUTPUT)).iip3_dbm
    except (simulate.SimulationError, measure.MeasureError) as error:
        missing.append(f"iip3_min_dbm: {type(error).__name__}: {error}")

    if missing:
        found["error"] = "; ".join(missing)
    return found
