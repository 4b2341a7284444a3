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

# TopMetal1, the layer of the crossings and feeds: sheet resistance RSTM1 and its temperature
# coefficient, SG13G2 Process Specification, section 2.13
TOPMETAL1_SHEET = 18e-3
TOPMETAL1_TC1 = 3700e-6

# TopVia2 between TopMetal1 and TopMetal2: RTV2 at typical, section 2.14 of the same document,
# and its size, space and enclosure by either metal, SG13G2 Layout Rules, section 5.24, in um
TOPVIA2_OHMS = 1.1
TOPVIA2_SIZE = 0.90
TOPVIA2_SPACE = 1.06
TOPVIA2_ENCLOSURE = 0.50

# Drawing of the spiral by loire/layout/spiral.py, in um. IND reaches KEEPOUT beyond the outer
# turn on every side, as the kit's inductor PCell draws it, and the feeds cross it to the pins on
# its edge. The TopMetal1 feeds are FEED_SCALE trace widths wide where they fit.
KEEPOUT = 30.0
FEED_SCALE = 2.0
DRAWING_GRID = 0.005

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


# Drawing


def grid(value):
    """A length in um on the drawing grid."""
    return round(round(value / DRAWING_GRID) * DRAWING_GRID, 4)


def intercept(apothem):
    """Where the octagon of this apothem meets the x axis along its diagonal sides (|x| + |y| = c),
    in um, on twice the drawing grid, so that a cut normal to a diagonal side meets both its edges
    on the grid."""
    step = 2 * DRAWING_GRID
    return round(round(apothem * math.sqrt(2) / step) * step, 4)


def grid_up(value):
    """A length in um rounded up to the drawing grid."""
    return round(math.ceil(value / DRAWING_GRID - 1e-6) * DRAWING_GRID, 4)


def via_count(length):
    """TopVia2 cuts in a row along length um of TopMetal1 under TopMetal2."""
    pitch = TOPVIA2_SIZE + TOPVIA2_SPACE
    return max(0, math.floor((length - 2 * TOPVIA2_ENCLOSURE + TOPVIA2_SPACE) / pitch + 1e-6))


@dataclasses.dataclass(frozen=True)
class Plan:
    """Where loire/layout/spiral.py draws the spiral's pieces, in um, about the spiral's centre.

    Turn k runs between the octagons of apothem inner(k) and inner(k) + w. Turns k and k + 1
    cross at the top for an even k and at the bottom for an odd k: the path from the inner
    turn's left end to the outer turn's right end stays on TopMetal2, the other drops to a
    TopMetal1 bridge. The outer turn is closed where it has no crossing, and the inner turn
    opens at the bottom into two feeds that run down to the pins on the edge of IND, LA on the
    left. The feeds are TopMetal2 for one turn and TopMetal1 under the outer turns otherwise.
    """
    w: float
    s: float
    d: float
    turns: int

    @classmethod
    def of(cls, spiral):
        return cls(grid(spiral.w * 1e6), grid(spiral.s * 1e6), grid(spiral.d * 1e6), spiral.nr_r)

    def __post_init__(self):
        if self.feed_width < self.w:
            raise SpiralError(f"the inner turn of d = {self.d:g} um has no room for a feed {self.w:g} um wide "
                              f"beside its crossings (w = {self.w:g} um, s = {self.s:g} um, {self.turns} turns)")

    @property
    def pitch(self):
        return self.w + self.s

    def inner(self, turn):
        return grid(self.d / 2 + turn * self.pitch)

    def flat(self, apothem):
        """Half the length of the octagon's straight top and bottom side at this apothem."""
        return round(intercept(apothem) - grid(apothem), 4)

    @property
    def outer(self):
        """Apothem of the outer turn's outer edge."""
        return self.inner(self.turns - 1) + self.w

    @property
    def keepout(self):
        """Apothem of IND."""
        return self.outer + KEEPOUT

    @property
    def gap(self):
        """Half the gap that a crossing opens in a turn: the TopMetal2 diagonal clears the turn it
        leaves by s."""
        return grid_up(self.w / math.sqrt(2) + self.s * (math.sqrt(2) - 0.5)) + DRAWING_GRID

    def pad_end(self, turn, top):
        """Where a pad along the turn ends: after the straight side and the diagonal for a top
        bridge, the feeds and a one-turn spiral; one trace width beyond the gap for a bottom bridge,
        so that the feeds pass beside it."""
        return None if top else self.gap + self.w

    @property
    def feed_gap(self):
        """Half the gap at the bottom of the inner turn, between the feeds."""
        if self.turns < 3:
            return grid(self.s / 2)
        return self.gap + self.w + self.s

    @property
    def feed_width(self):
        if self.turns == 1:
            return self.w
        room = self.flat(self.inner(0)) - self.feed_gap
        return grid(min(FEED_SCALE * self.w, room))

    def crossings(self):
        """The turns that cross, and whether at the top."""
        return [(turn, turn % 2 == 0) for turn in range(self.turns - 1)]

    @property
    def feed_length(self):
        """Each feed from the inner turn's middle to the edge of IND."""
        return self.keepout - self.inner(0) - self.w / 2

    def pad_vias(self, apothem, start, end=None):
        """TopVia2 cuts of a pad that runs from x = start to the right along the top of the turn of
        this inner apothem, in the first quadrant: a row along the straight side, then a stepped
        run down the diagonal, unless end (x) stops the pad on the straight side.

        Each cut keeps the enclosure from both edges of the turn and from its end at start."""
        size, space, margin = TOPVIA2_SIZE, TOPVIA2_SPACE, TOPVIA2_ENCLOSURE
        root = math.sqrt(2)
        inner_c = intercept(apothem)
        outer_c = intercept(apothem + self.w)
        bottom = grid(apothem + self.w / 2 - size / 2)
        limit = end - margin if end is not None else math.inf
        cuts = []

        # Along the straight side, while the cut clears the diagonal of the outer edge
        x = grid_up(start + margin)
        while x + size <= limit + 1e-9 and (outer_c - x - bottom - 2 * size) / root >= margin - 1e-9:
            cuts.append((x, bottom, grid(x + size), grid(bottom + size)))
            x = grid(x + size + space)
        if end is not None:
            return cuts

        # Down the diagonal, centred on it, each cut a step right and down from the last, the
        # first one far enough from the last cut on the straight side
        def spaced(box):
            if not cuts:
                return box[0] >= grid_up(start + margin)
            last = cuts[-1]
            return math.hypot(max(0.0, box[0] - last[2]), max(0.0, last[1] - box[3])) >= space - 1e-9

        # The pad ends where the diagonal meets the straight side below it
        floor = inner_c - grid(apothem)

        def inside(box):
            clear_inner = (box[0] + box[1] - inner_c) / root
            clear_outer = (outer_c - box[2] - box[3]) / root

            # The pad's end normal to the diagonal, margin beyond the cut, must meet the inner
            # edge before the straight side begins
            end = box[2] - box[1] + margin * root + 2 * DRAWING_GRID
            return min(clear_inner, clear_outer, box[1] - floor) >= margin - 1e-9 and end <= inner_c - 2 * floor

        centre = (inner_c + outer_c) / 2
        step = grid_up(size + space / root)
        x = cuts[-1][0] if cuts else grid_up(start + margin)
        while True:
            y = grid(centre - x - size)
            box = (x, y, grid(x + size), grid(y + size))
            if box[1] - floor < margin - 1e-9:
                break
            if not spaced(box):
                x = grid(x + DRAWING_GRID)
                continue
            if not inside(box):
                if cuts and box[0] > cuts[-1][2]:
                    break
                x = grid(x + DRAWING_GRID)
                continue
            cuts.append(box)
            x = grid(x + step)
        return cuts

    def vias(self):
        """TopVia2 cuts of each connection to TopMetal1: the two feeds, then each bridge's two ends."""
        if self.turns == 1:
            return []
        feed = len(self.pad_vias(self.inner(0), self.feed_gap))
        bridges = []
        for turn, top in self.crossings():
            inner = self.pad_vias(self.inner(turn), self.gap, self.pad_end(turn, top))
            outer = self.pad_vias(self.inner(turn + 1), self.gap, self.pad_end(turn, top))
            bridges += [len(inner), len(outer)]
        return [feed, feed] + bridges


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
