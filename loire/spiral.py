"""Lumped model of the degeneration spiral."""

import argparse
import dataclasses
import math
import sys
from collections.abc import Mapping
from pathlib import Path

from . import ROOT
from .devices import RPPD_CORNER_STEP_OHMS, RPPD_SHEET_OHMS, inductor_minimum_d_um, inductor_snapped_d_um

MU0 = 4e-7 * math.pi

# Octagon coefficients of the modified Wheeler expression and of the current
# sheet expression: "Simple Accurate Expressions for Planar Spiral
# Inductances", section II, tables I and II
WHEELER_K1 = 2.25
WHEELER_K2 = 3.55
SHEET_C1 = 1.07
SHEET_C2 = 2.29
SHEET_C3 = 0.0
SHEET_C4 = 0.19

# TopMetal2 sheet resistance at typical, best and worst case, and its
# temperature coefficient from 27 C: SG13G2 Process Specification, sections
# 2.13 and 1.2
TOPMETAL2_SHEET = 11e-3
TOPMETAL2_SHEET_BEST = 7.5e-3
TOPMETAL2_SHEET_WORST = 14.5e-3
TOPMETAL2_TC1 = 3800e-6
REFERENCE_C = 27.0

# TopMetal2 thickness: SG13G2 Process Specification, section 2.16, as in the
# kit's layer stack
TOPMETAL2_THICKNESS = 3.0e-6

# TopMetal2 to substrate, per area and per edge length. Section 2.17 of the
# process specification has no TopMetal2-to-substrate row, so these are the
# nominal topmetal2-to-substrate values of the kit's Magic extraction rules
# (3.233 aF/um2 and 31.175 aF/um). A parallel plate through the 12.3 um of
# oxide (er 4.1) below TopMetal2 in the kit's layer stack gives 2.96 aF/um2.
TOPMETAL2_AREA_CAPACITANCE = 3.233e-6
TOPMETAL2_FRINGE_CAPACITANCE = 31.175e-12

# Band centre of the LNA specification (2110 to 2170 MHz)
BAND_CENTRE = 2.14e9

# The skin effect's excess resistance sits across an inductor of this many
# times its reactance at the band centre, so the bias sees the dc resistance
SKIN_REACTANCE = 10.0

# Defaults of the kit's inductor symbol, used by the subcircuit when a value is absent
SYMBOL_DEFAULTS = (("w", 10e-6), ("s", 10e-6), ("d", 222e-6), ("nr_r", 2))

SUBCIRCUIT = ROOT / "build/spice/inductor.spice"

PARAMETERS = ("w", "s", "d", "nr_r")


class SpiralError(ValueError):
    pass


# Kit's minimum inner diameter


def minimum_inner_diameter(w, s, nr_r):
    """Smallest d the kit's inductor PCell draws for w, s and nr_r, in m."""
    return inductor_minimum_d_um(w * 1e6, s * 1e6, nr_r) * 1e-6


# Geometry


def _number(name, value):
    if isinstance(value, bool):
        raise SpiralError(f"{name} = {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SpiralError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise SpiralError(f"{name} = {value!r} is not a finite number")
    return number


@dataclasses.dataclass(frozen=True)
class Spiral:
    """Octagonal TopMetal2 spiral of the kit's inductor: w, s, inner diameter d in m, and nr_r turns."""
    w: float
    s: float
    d: float
    nr_r: int

    def __post_init__(self):
        for name in PARAMETERS:
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        for name in ("w", "s", "d"):
            if getattr(self, name) <= 0:
                raise SpiralError(f"{name} = {getattr(self, name):g} m must be above zero")
        if self.nr_r < 1 or self.nr_r != int(self.nr_r):
            raise SpiralError(f"nr_r = {self.nr_r:g} must be a whole number of turns, 1 or more")
        object.__setattr__(self, "nr_r", int(self.nr_r))

        # The PCell widens a d below its minimum without a word; here it is an error
        smallest = inductor_minimum_d_um(self.w * 1e6, self.s * 1e6, self.nr_r)
        if inductor_snapped_d_um(self.d * 1e6) < smallest:
            raise SpiralError(f"d = {self.d * 1e6:.6g} um is below the kit's minimum inner diameter "
                              f"{smallest:.6g} um for w = {self.w * 1e6:g} um, s = {self.s * 1e6:g} um "
                              f"and {self.nr_r} turns")

    @classmethod
    def of(cls, params):
        """The spiral of an instance's parameters w, s, d and nr_r; any other key, as m, is left alone."""
        if not isinstance(params, Mapping):
            raise SpiralError(f"the spiral's parameters {params!r} are not a table of w, s, d and nr_r")
        missing = [name for name in PARAMETERS if name not in params]
        if missing:
            raise SpiralError(f"the spiral has no {', '.join(missing)}")
        return cls(**{name: params[name] for name in PARAMETERS})

    @property
    def d_out(self):
        return self.d + 2 * self.nr_r * self.w + 2 * (self.nr_r - 1) * self.s

    @property
    def length(self):
        """Trace length, each turn an octagon on its mean inscribed diameter."""
        diameters = (self.d + self.w + 2 * turn * (self.w + self.s) for turn in range(self.nr_r))
        return sum(8 * diameter * math.tan(math.pi / 8) for diameter in diameters)


# Inductance


def wheeler_inductance(turns, d_out, d_in):
    d_avg = (d_out + d_in) / 2
    fill = (d_out - d_in) / (d_out + d_in)
    return WHEELER_K1 * MU0 * turns ** 2 * d_avg / (1 + WHEELER_K2 * fill)


def current_sheet_inductance(turns, d_out, d_in):
    d_avg = (d_out + d_in) / 2
    fill = (d_out - d_in) / (d_out + d_in)
    return MU0 * turns ** 2 * d_avg * SHEET_C1 / 2 * (math.log(SHEET_C2 / fill) + SHEET_C3 * fill + SHEET_C4 * fill ** 2)


def inductance(spiral):
    return wheeler_inductance(spiral.nr_r, spiral.d_out, spiral.d)


# Series resistance


def sheet_resistance(rsh_rppd=RPPD_SHEET_OHMS, temp_c=REFERENCE_C):
    """TopMetal2 sheet resistance at the res corner of rsh_rppd and at temp_c, in ohm."""
    # The kit has no res corner of its own for TopMetal2, so rsh_rppd stands in
    spread = TOPMETAL2_SHEET_WORST - TOPMETAL2_SHEET
    corner = TOPMETAL2_SHEET + (rsh_rppd - RPPD_SHEET_OHMS) / RPPD_CORNER_STEP_OHMS * spread
    return corner * (1 + TOPMETAL2_TC1 * (temp_c - REFERENCE_C))


def skin_depth(sheet, frequency):
    return math.sqrt(sheet * TOPMETAL2_THICKNESS / (math.pi * frequency * MU0))


def skin_factor(sheet, frequency):
    """R_ac / R_dc of a TopMetal2 trace: t / (delta (1 - exp(-t / delta)))."""
    ratio = TOPMETAL2_THICKNESS / skin_depth(sheet, frequency)
    return ratio / (1 - math.exp(-ratio))


def series_resistance(spiral, frequency=BAND_CENTRE, rsh_rppd=RPPD_SHEET_OHMS, temp_c=REFERENCE_C):
    sheet = sheet_resistance(rsh_rppd, temp_c)
    return sheet * spiral.length / spiral.w * skin_factor(sheet, frequency)


# Capacitance to the substrate


def port_capacitance(spiral):
    """Half the spiral's capacitance to the substrate, on each port.

    Both edges of every turn count as fringe, which overstates it where the
    spacing is small against the 12 um of oxide below TopMetal2.
    """
    area = spiral.length * spiral.w
    edges = 2 * spiral.length
    return (area * TOPMETAL2_AREA_CAPACITANCE + edges * TOPMETAL2_FRINGE_CAPACITANCE) / 2


# Pi model


@dataclasses.dataclass(frozen=True)
class Model:
    """L in series with R from LA to LB, and c_port from each of them to SUB (SI units).

    R is dc_resistance, plus the skin effect's excess across an inductor, so
    that the series resistance is resistance at the band centre and
    dc_resistance at dc.
    """
    inductance: float
    resistance: float
    c_port: float
    dc_resistance: float

    @property
    def skin_branch(self):
        """Resistance and inductance of the skin branch."""
        excess = (self.resistance - self.dc_resistance) * (1 + SKIN_REACTANCE ** 2) / SKIN_REACTANCE ** 2
        return excess, SKIN_REACTANCE * excess / (2 * math.pi * BAND_CENTRE)

    def series_impedance(self, frequency):
        omega = 2 * math.pi * frequency
        excess, inductance = self.skin_branch
        skin = 1 / (1 / excess + 1 / (1j * omega * inductance)) if frequency > 0 else 0
        return self.dc_resistance + skin + 1j * omega * self.inductance

    def input_impedance(self, frequency):
        """Impedance into LA with LB and SUB grounded."""
        omega = 2 * math.pi * frequency
        return 1 / (1j * omega * self.c_port + 1 / self.series_impedance(frequency))


def model(spiral, rsh_rppd=RPPD_SHEET_OHMS, temp_c=REFERENCE_C):
    sheet = sheet_resistance(rsh_rppd, temp_c)
    return Model(inductance(spiral), series_resistance(spiral, BAND_CENTRE, rsh_rppd, temp_c), port_capacitance(spiral),
                 sheet * spiral.length / spiral.w)


# ngspice subcircuit


def subcircuit():
    """The kit's inductor as an ngspice subcircuit of the same equations."""
    defaults = " ".join(f"{name}={value:g}" for name, value in SYMBOL_DEFAULTS)
    spread = TOPMETAL2_SHEET_WORST - TOPMETAL2_SHEET
    return f"""\
* Generated by loire/spiral.py; do not edit this file. Change loire/spiral.py
* and run python -m loire.spiral to write it again.
*
* TopMetal2 octagonal spiral of the kit's inductor symbol: L and R in series
* from LA to LB, half the capacitance to the substrate on each port. R is the
* dc resistance, and the skin effect's excess at {BAND_CENTRE / 1e9:g} GHz sits across an
* inductor of {SKIN_REACTANCE:g} times its reactance there.
* The sheet resistance follows rsh_rppd of the kit's res corner, so
* cornerRES.lib must be loaded. The kit's minimum inner diameter is checked
* by loire/spiral.py, not here.
.subckt inductor LA LB SUB {defaults}

* Modified Wheeler inductance
.param d_out = {{d + 2 * nr_r * w + 2 * (nr_r - 1) * s}}
.param d_avg = {{(d_out + d) / 2}}
.param fill = {{(d_out - d) / (d_out + d)}}
.param l_spiral = {{{WHEELER_K1:.12g} * {MU0:.12g} * nr_r * nr_r * d_avg / (1 + {WHEELER_K2:.12g} * fill)}}

* Trace length, the sum of the turns' octagons on their mean diameters
.param length = {{8 * (sqrt(2) - 1) * (nr_r * (d + w) + nr_r * (nr_r - 1) * (w + s))}}

* Sheet resistance at the res corner and at the circuit temperature
.param sheet = {{{TOPMETAL2_SHEET:.12g} + (rsh_rppd - {RPPD_SHEET_OHMS:.12g}) / {RPPD_CORNER_STEP_OHMS:.12g} * {spread:.12g}}}
.func sheet_at(celsius) {{sheet * (1 + {TOPMETAL2_TC1:.12g} * (celsius - {REFERENCE_C:.12g}))}}

* Skin effect: t / delta = sqrt(pi f mu0 t / sheet)
.param skin = {{sqrt({math.pi:.12g} * {BAND_CENTRE:.12g} * {MU0:.12g} * {TOPMETAL2_THICKNESS:.12g})}}
.func ratio_at(celsius) {{skin / sqrt(sheet_at(celsius))}}

* Capacitance to the substrate, half on each port
.param c_port = {{(length * w * {TOPMETAL2_AREA_CAPACITANCE:.12g} + 2 * length * {TOPMETAL2_FRINGE_CAPACITANCE:.12g}) / 2}}

* dc resistance, and the skin effect's excess across its inductor
.func dc_at(celsius) {{sheet_at(celsius) * length / w}}
.func excess_at(celsius) {{dc_at(celsius) * (ratio_at(celsius) / (1 - exp(-ratio_at(celsius))) - 1) * {(1 + SKIN_REACTANCE ** 2) / SKIN_REACTANCE ** 2:.12g}}}
rs LA skin r = {{dc_at(temper)}}
rx skin mid r = {{excess_at(temper)}}
lx skin mid {{{SKIN_REACTANCE:.12g} * excess_at({REFERENCE_C:.12g}) / {2 * math.pi * BAND_CENTRE:.12g}}}
ls mid LB {{l_spiral}}
cla LA SUB {{c_port}}
clb LB SUB {{c_port}}
.ends inductor
"""


def write_subcircuit(path=SUBCIRCUIT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subcircuit())
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m loire.spiral",
                                     description="Write the ngspice subcircuit of the kit's inductor.")
    parser.add_argument("path", nargs="?", default=SUBCIRCUIT, help="file to write (default: %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        print(write_subcircuit(arguments.path))
    except OSError as error:
        print(f"loire.spiral: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
