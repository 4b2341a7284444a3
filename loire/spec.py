"""Corners and rows of the locked limits file."""

import dataclasses
import os
from pathlib import Path

from . import ROOT, tomlfile

LIMITS = ROOT / "signoff/lna.limits.toml"
MODEL_FILES = {"MOSlv": "mos", "MOShv": "mos", "RES": "res", "CAP": "cap", "HBT": "hbt"}


class SpecError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: tuple = ()

    def models(self, mismatch=False):
        """The .lib lines of the kit's models at this corner."""
        folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
        end = "_mismatch" if mismatch else ""
        sections = {"MOSlv": f"mos_{self.process}", "MOShv": f"mos_{self.process}", "RES": f"res_{self.res}",
                    "CAP": f"cap_{self.cap}", "HBT": f"hbt_{self.hbt}"}
        lines = [f".lib {folder}/corner{file}.lib {section}{end}" for file, section in sections.items()]
        return lines + [f".include {folder}/sg13g2_bondpad.lib"]

    def header(self, seed=None):
        """Models, temperature and parameters for a deck at this corner; a seed draws a mismatch sample."""
        lines = self.models(mismatch=seed is not None)
        lines += [f".option seed={seed or 1}", f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
        lines += [f".param {name}={value:g}" for name, value in self.params]
        return "\n".join(lines) + "\n"


class Limits:
    """A limits file read once; every function here takes it in place of the file's path."""

    def __init__(self, path):
        self.path = Path(path)
        self.table = tomlfile.read(self.path, SpecError, "limits file")

    def __str__(self):
        return str(self.path)

    def __fspath__(self):
        return str(self.path)


def read(path=LIMITS):
    """The limits file as a Limits, read now unless it is one already."""
    return path if isinstance(path, Limits) else Limits(path)


def load(path=LIMITS):
    if isinstance(path, Limits):
        return path.table
    return tomlfile.read(path, SpecError, "limits file")


def corners(path=LIMITS):
    found = []
    for entry in load(path).get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                                tuple(entry.get("params", {}).items())))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
    if not found:
        raise SpecError(f"{path}: no [[corner]] entries")
    return found


def corner(name, path=LIMITS):
    for each in corners(path):
        if each.name == name:
            return each
    raise SpecError(f"{path}: no corner named {name}")


def row(name, path=LIMITS):
    for entry in load(path).get("spec", []):
        if entry.get("name") == name:
            return entry
    raise SpecError(f"{path}: no [[spec]] row named {name}")


def bound(name, key, unit, path=LIMITS):
    """One limit of a row, as a number in the unit the caller expects."""
    entry = row(name, path)
    value = tomlfile.number(path, f"row {name}: {key}", entry.get(key), SpecError)
    if entry.get("unit") != unit:
        raise SpecError(f"{path}: row {name} is in {entry.get('unit')!r}, not {unit!r}")
    return float(value)
