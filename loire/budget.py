"""Receiver budget of the WCDMA direct-conversion receiver."""

import dataclasses
import math
from pathlib import Path

from . import ROOT, spec, tomlfile
from .equations import BOLTZMANN

RECEIVER = ROOT / "designs/wcdma_receiver.toml"
REFERENCE_KELVIN = 290.0

# Keys of the receiver file; a positive value is a linear quantity that is taken to a logarithm
POSITIVE, LEVEL = "positive", "level"
STAGE = {"gain_db": LEVEL, "noise_figure_db": LEVEL, "iip3_dbm": LEVEL}
SCHEMA = {
    "channel": {"bandwidth_hz": POSITIVE, "code_length": POSITIVE, "symbol_rate_hz": POSITIVE,
                "bit_rate_hz": POSITIVE},
    "demodulator": {"required_es_no_db": LEVEL, "implementation_loss_db": LEVEL},
    "sensitivity": {"antenna_dbm": LEVEL, "front_end_loss_db": LEVEL},
    "system_test": {"implementation_loss_db": LEVEL, "despread_snr_db": LEVEL},
    "blocker": {"transmit_leakage_dbm": LEVEL},
    "lna_target": {"iip3_dbm": LEVEL, "current_ma": POSITIVE, "supply_v": POSITIVE, "icp1db_dbm": LEVEL},
    "nf_expansion": {"factor_db": POSITIVE},
    "lna_measured": {**STAGE, "current_ma": POSITIVE, "supply_v": POSITIVE},
    "downconverter_simulated": STAGE,
    "downconverter_measured": STAGE,
    "receiver_target": {"noise_figure_db": LEVEL, "iip3_dbm": LEVEL},
    "receiver_measured": {"noise_figure_db": LEVEL, "iip3_dbm": LEVEL},
}
DOWNCONVERTERS = {"downconverter_simulated": "Table 3 simulated", "downconverter_measured": "Table 3 measured"}


class BudgetError(ValueError):
    pass


def load(path=RECEIVER):
    """Read and check the receiver file; every fault names the file and the key."""
    path = Path(path)
    table = tomlfile.read(path, BudgetError, "receiver file")
    return tomlfile.sections(path, table, SCHEMA, _value, BudgetError, "receiver")


def _value(path, name, value, kind):
    value = tomlfile.number(path, name, value, BudgetError)
    if kind == POSITIVE and value <= 0:
        raise BudgetError(f"{path}: {name} = {value} must be above zero")
    return float(value)


def specification(path=spec.LIMITS):
    """The LNA rows that place it in the receiver, read from the limits file."""
    return {
        "gain_db": spec.bound("s21", "min", "dB", path),
        "noise_figure_db": spec.bound("nf", "max", "dB", path),
        "iip3_dbm": spec.bound("iip3", "min", "dBm", path),
        "current_ma": spec.bound("supply_current", "max", "mA", path),
        "icp1db_dbm": spec.bound("icp1db", "min", "dBm", path),
        "supply_v": spec.corner("typical", path).vdd,
    }


# Level conversions

def to_db(ratio):
    return 10 * math.log10(ratio)


def from_db(level):
    return 10 ** (level / 10)


# Cascade

@dataclasses.dataclass(frozen=True)
class Stage:
    name: str
    gain_db: float
    noise_figure_db: float
    iip3_dbm: float


def stage(name, figures):
    return Stage(name, figures["gain_db"], figures["noise_figure_db"], figures["iip3_dbm"])


def friis(stages):
    """Noise figure of a chain of matched stages, in dB."""
    factor, gain = 1.0, 1.0
    for each in stages:
        factor += (from_db(each.noise_figure_db) - 1) / gain
        gain *= from_db(each.gain_db)
    return to_db(factor)


def cascaded_iip3(stages):
    """Input IP3 of a chain, each stage's IP3 referred to the chain input, in dBm."""
    inverse, gain = 0.0, 1.0
    for each in stages:
        inverse += gain / from_db(each.iip3_dbm)
        gain *= from_db(each.gain_db)
    return -to_db(inverse)


@dataclasses.dataclass(frozen=True)
class Margin:
    """The lower margin of one receiver target over the downconverter columns."""
    target: str
    limit: float
    value: float
    margin_db: float
    column: str

    @property
    def met(self):
        return self.margin_db > 0

    @property
    def label(self):
        if self.target == "noise_figure":
            return f"noise figure below {self.limit:g} dB"
        return f"in-band IIP3 above {self.limit:g} dBm"


def worst_margins(lna, downconverters, target):
    """Noise-figure and IIP3 margins of the LNA before each downconverter, the lower of each kept."""
    if not downconverters:
        raise BudgetError("no downconverter to cascade with")
    noise, linearity = [], []
    for column, downconverter in downconverters.items():
        chain = [lna, downconverter]
        figure = friis(chain)
        intercept = cascaded_iip3(chain)
        limit = target["noise_figure_db"]
        noise.append(Margin("noise_figure", limit, figure, limit - figure, column))
        limit = target["iip3_dbm"]
        linearity.append(Margin("iip3", limit, intercept, intercept - limit, column))
    return [min(noise, key=lambda each: each.margin_db), min(linearity, key=lambda each: each.margin_db)]


def interstage_loss(lna, downconverter, measured_nf_db):
    """Passive loss between the stages that brings the chain to the measured noise figure, in dB.

    None when the chain without a loss is already at or above the measured figure.
    """
    needed = (from_db(measured_nf_db) - from_db(lna.noise_figure_db)) * from_db(lna.gain_db) + 1
    loss = needed / from_db(downconverter.noise_figure_db)
    return to_db(loss) if loss > 1 else None


def with_loss(downconverter, loss_db):
    """The downconverter behind a passive loss at 290 K, as one stage."""
    return Stage(f"{downconverter.name} behind {loss_db:.1f} dB", downconverter.gain_db - loss_db,
                 downconverter.noise_figure_db + loss_db, downconverter.iip3_dbm + loss_db)


# Sensitivity and linearity

def ktb_dbm(bandwidth_hz):
    return to_db(BOLTZMANN * REFERENCE_KELVIN * bandwidth_hz / 1e-3)


def linearity_efficiency(iip3_dbm, current_ma, supply_v):
    """IIP3 in mW over dc power in mW."""
    return from_db(iip3_dbm) / (current_ma * supply_v)


def nf_expansion(blocker_dbm, icp1db_dbm, factor_db):
    """Empirical noise-figure increase under a blocker, in dB."""
    return factor_db * from_db(blocker_dbm - icp1db_dbm)


@dataclasses.dataclass(frozen=True)
class Line:
    group: str
    key: str
    label: str
    value: float
    unit: str
    paper: str = ""


def budget(receiver, lna_spec):
    """Every line of the budget, with the paper's printed value where it prints one."""
    channel, demodulator = receiver["channel"], receiver["demodulator"]
    lines = []

    def add(group, key, label, value, unit, paper=""):
        lines.append(Line(group, key, label, value, unit, paper))
        return value

    # Sensitivity at the reference test
    group = "Sensitivity"
    ktb = add(group, "ktb", "kTB in the channel at 290 K", ktb_dbm(channel["bandwidth_hz"]), "dBm", "-108.2")
    spreading = add(group, "spreading_gain", "spreading gain of the code", to_db(channel["code_length"]),
                    "dB", "21")
    floor = add(group, "despread_floor", "de-spread noise floor", ktb - spreading, "dBm", "-129.2")
    target_nf = receiver["receiver_target"]["noise_figure_db"]
    noise = add(group, "noise_floor", f"de-spread noise floor with NF {target_nf:g} dB", floor + target_nf,
                "dBm", "-124.2")
    sensitivity = receiver["sensitivity"]
    signal = add(group, "lna_signal", "signal at the LNA input at sensitivity",
                 sensitivity["antenna_dbm"] - sensitivity["front_end_loss_db"], "dBm", "-121")
    snr = add(group, "despread_snr", "de-spread SNR at sensitivity", signal - noise, "dB", "3.2")
    add(group, "snr_margin", "margin over the required Es/No", snr - demodulator["required_es_no_db"],
        "dB", "2.3")
    es_no = add(group, "es_no_with_loss", "required Es/No with implementation loss",
                demodulator["required_es_no_db"] + demodulator["implementation_loss_db"], "dB", "2.9")
    bits = add(group, "bits_per_symbol", "Eb/Es from the symbol and bit rates",
               to_db(channel["symbol_rate_hz"] / channel["bit_rate_hz"]), "dB", "4")
    add(group, "eb_no", "required Eb/No", es_no + bits, "dB", "7")

    # Sensitivity from the measured noise figure
    group = "System test"
    test = receiver["system_test"]
    measured_nf = receiver["receiver_measured"]["noise_figure_db"]
    noise = add(group, "test_noise", f"kTB with NF {measured_nf:g} dB", ktb + measured_nf, "dBm", "-104.2")
    noise = add(group, "test_despread", "de-spread", noise - spreading, "dBm", "-125.2")
    noise = add(group, "test_effective", "with the demodulator's implementation loss",
                noise + test["implementation_loss_db"], "dBm", "-125")
    add(group, "test_sensitivity", "sensitivity at the LNA input", noise + test["despread_snr_db"],
        "dBm", "-124")

    # Linearity efficiency
    group = "Linearity efficiency (IIP3 over dc power)"
    for key, label, figures in [
            ("efficiency_target", "paper's LNA target", receiver["lna_target"]),
            ("efficiency_measured", "paper's LNA, Table 2", receiver["lna_measured"]),
            ("efficiency_spec", "Loire's rows, least IIP3 at highest current", lna_spec)]:
        paper = "0.2" if key == "efficiency_target" else ""
        add(group, key, f"{label} ({figures['iip3_dbm']:+g} dBm, {figures['current_ma']:g} mA, "
            f"{figures['supply_v']:g} V)", linearity_efficiency(figures["iip3_dbm"], figures["current_ma"],
                                                                  figures["supply_v"]), "", paper)

    # Loire's rows before the downconverter
    group = "Cascade of Loire's rows and the downconverter"
    lna = stage("Loire's rows", lna_spec)
    downconverters = {label: stage(label, receiver[section]) for section, label in DOWNCONVERTERS.items()}
    for label, downconverter in downconverters.items():
        chain = [lna, downconverter]
        add(group, f"gain:{label}", f"gain, {label}", lna.gain_db + downconverter.gain_db, "dB")
        add(group, f"noise_figure:{label}", f"noise figure, {label}", friis(chain), "dB")
        add(group, f"iip3:{label}", f"in-band IIP3, {label}", cascaded_iip3(chain), "dBm")
    margins = worst_margins(lna, downconverters, receiver["receiver_target"])
    for margin in margins:
        add(group, f"margin:{margin.target}",
            f"margin, {margin.label} ({margin.column}): {'met' if margin.met else 'MISS'}", margin.margin_db, "dB")

    # Interstage loss that the paper's measured chain implies
    group = "Comparison with the paper's measured chain (gates nothing)"
    paper_lna = stage("Table 2", receiver["lna_measured"])
    measured = downconverters["Table 3 measured"]
    add(group, "paper_chain_nf", "noise figure, Table 2 LNA and Table 3 measured", friis([paper_lna, measured]),
        "dB", f"{measured_nf:g} (Table 4)")
    loss = interstage_loss(paper_lna, measured, measured_nf)
    if loss is None:
        add(group, "interstage_loss", "interstage loss: none, the chain is above Table 4's figure without one",
            math.nan, "dB")
    else:
        add(group, "interstage_loss", "interstage loss that gives Table 4's figure", loss, "dB")
        add(group, "nf_with_loss", "noise figure, Loire's rows behind that loss",
            friis([lna, with_loss(measured, loss)]), "dB")

    # Noise-figure expansion under the transmit leakage
    group = "Noise-figure expansion under the transmit leakage (gates nothing)"
    leakage = receiver["blocker"]["transmit_leakage_dbm"]
    factor = receiver["nf_expansion"]["factor_db"]
    for key, label, icp1db, paper in [
            ("expansion_target", "paper's LNA target", receiver["lna_target"]["icp1db_dbm"], "< 0.3"),
            ("expansion_spec", "Loire's icp1db row", lna_spec["icp1db_dbm"], "")]:
        add(group, key, f"{label}, ICP1dB {icp1db:g} dBm, blocker {leakage:g} dBm",
            nf_expansion(leakage, icp1db, factor), "dB", paper)
    return lines, margins


def report(lines):
    """The budget as a table, a heading for each group."""
    width = max(len(line.label) for line in lines) + 2
    out, group = [], None
    for line in lines:
        if line.group != group:
            group = line.group
            out += ["", group, f"  {'':<{width}}{'value':>9}  {'unit':<5} paper"]
        value = "-" if math.isnan(line.value) else f"{line.value:.3f}"
        out.append(f"  {line.label:<{width}}{value:>9}  {line.unit:<5} {line.paper}".rstrip())
    return "\n".join(out[1:]) + "\n"
