"""Sizing file of the LNA cells."""

from pathlib import Path

from . import ROOT, tomlfile
from .devices import NPN_NX_RANGE

SIZING = ROOT / "designs/lna/sizing.toml"
HAND = ROOT / "designs/lna/hand.toml"

COUNT, SIZE, NX, VALUE = "count", "size", "nx", "value"

SCHEMA = {
    "ptat": {"units": COUNT, "nx_a": NX, "nx_b": NX},
    "rptat": {"w_um": SIZE, "l_um": SIZE},
    "mirror": {"w_um": SIZE, "l_um": SIZE, "fingers": COUNT, "ratio": COUNT},
    "startup": {"sense_nx": NX, "pullup_w_um": SIZE, "pullup_l_um": SIZE, "switch_w_um": SIZE, "switch_l_um": SIZE},
    "powerdown": {"inverter_p_w_um": SIZE, "inverter_n_w_um": SIZE, "gate_off_w_um": SIZE,
                  "node_off_w_um": SIZE, "clamp_w_um": SIZE, "l_um": SIZE},
    "qref": {"units": COUNT, "nx": NX},
    "rbal": {"w_um": SIZE, "l_um": SIZE, "segments": COUNT},
    "cdec": {"w_um": SIZE, "l_um": SIZE},
    "q1": {"units": COUNT, "nx": NX},
    "rb1": {"w_um": SIZE, "l_um": SIZE},
    "spiral": {"w_um": SIZE, "s_um": SIZE, "d_um": SIZE, "turns": COUNT},
    "capacitors": {"cin_pf": VALUE, "cbe_pf": VALUE, "cfb_pf": VALUE, "c1_pf": VALUE, "c2_pf": VALUE, "cstab_pf": VALUE},
    "resistors": {"rfb_ohm": VALUE, "rstab_ohm": VALUE, "rg_ohm": VALUE, "w_um": SIZE},
    "bypass": {"w_um": SIZE, "l_um": SIZE, "fingers": COUNT},
    "offchip": {"lb_nh": VALUE, "lc_nh": VALUE},
}

# First choices of the hand design, from which it solves Cbe, Lb, C1 and C2
HAND_SCHEMA = {
    "match": {"le_nh": VALUE, "lc_nh": VALUE, "cin_pf": VALUE, "rfb_ohm": VALUE, "cfb_pf": VALUE, "r_collector_ohm": VALUE},
}

class SizingError(ValueError):
    pass


def load(path):
    """Read and check a sizing file; every fault names the file and the key."""
    path = Path(path)
    table = tomlfile.read(path, SizingError, "sizing file")
    found = tomlfile.sections(path, table, SCHEMA, _value, SizingError, "sizing")
    sizing = {(section, key): value for section, values in found.items() for key, value in values.items()}
    return Sizing(sizing)


def load_hand(path=HAND):
    """Read and check the hand design's choices, as a table of the [match] keys."""
    path = Path(path)
    table = tomlfile.read(path, SizingError, "hand design file")
    found = tomlfile.sections(path, table, HAND_SCHEMA, _value, SizingError, "hand design")
    return _Section(found["match"])


def _value(path, name, value, kind):
    value = tomlfile.number(path, name, value, SizingError)
    if value <= 0:
        raise SizingError(f"{path}: {name} = {value} must be above zero")
    if kind in (COUNT, NX) and not isinstance(value, int):
        raise SizingError(f"{path}: {name} = {value} must be a whole number")
    if kind == NX and not NPN_NX_RANGE[0] <= value <= NPN_NX_RANGE[1]:
        raise SizingError(f"{path}: {name} = {value} is outside the npn13G2 range {NPN_NX_RANGE[0]} to "
                          f"{NPN_NX_RANGE[1]}")
    return value


class Sizing:
    """Values by section and key, as sizing["q1", "units"] or sizing.q1.units."""

    def __init__(self, values):
        self._values = values

    def __getitem__(self, key):
        return self._values[key]

    def __getattr__(self, section):
        if section.startswith("_") or section not in SCHEMA:
            raise AttributeError(section)
        return _Section({key: self._values[section, key] for key in SCHEMA[section]})

    def as_dict(self):
        return {section: {key: self._values[section, key] for key in keys} for section, keys in SCHEMA.items()}

    def changed(self, values):
        """A copy with values by (section, key) replaced; an unknown key raises SizingError."""
        for section, key in values:
            if key not in SCHEMA.get(section, {}):
                raise SizingError(f"{section}.{key} is not a sizing key")
        return Sizing({**self._values, **values})


def _toml_number(value):
    if isinstance(value, int):
        return str(value)
    return repr(float(f"{value:.4g}"))


def dump(sizing, header):
    """TOML text of a sizing under a header of comment lines, floats to four digits."""
    lines = [f"# {line}".rstrip() for line in header.splitlines()]
    for section, values in sizing.as_dict().items():
        lines += ["", f"[{section}]"] + [f"{key} = {_toml_number(value)}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


class _Section(dict):
    __getattr__ = dict.__getitem__
