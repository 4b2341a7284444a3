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

# Heights above the Metal1 shield's top in the layer stack, from the thicknesses of SG13G2
# Process Specification, section 2.16 (Metal1 420 nm on 640 nm of ILD, TopMetal1 2000 nm on
# 850 nm over Metal5, TopMetal2 3000 nm on 2800 nm over TopMetal1), and the oxide's relative
# permittivity of 4.1 in its section 1.1. Section 2.17 gives area capacitances only, and none from
# TopMetal2 to Metal1; a plate over 9.77 um of this oxide is 3.716 aF/um2.
TOPMETAL2_OVER_METAL1 = 9.77e-6
TOPMETAL1_OVER_METAL1 = 4.97e-6
TOPMETAL1_THICKNESS = 2.0e-6
OXIDE_PERMITTIVITY = 4.1
EPSILON_0 = 8.8541878128e-12

# TopMetal1, the layer of the crossings and feeds: sheet resistance RSTM1 (typical and worst) and
# its temperature coefficient, SG13G2 Process Specification, section 2.13
TOPMETAL1_SHEET = 18e-3
TOPMETAL1_SHEET_WORST = 21e-3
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

# Turns that the subcircuit counts the bridges' cuts of
MAX_TURNS = 4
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
        if self.nr_r < 1 or self.nr_r != int(self.nr_r) or self.nr_r > MAX_TURNS:
            raise SpiralError(f"nr_r = {self.nr_r:g} must be a whole number of turns from 1 to {MAX_TURNS}")
        object.__setattr__(self, "nr_r", int(self.nr_r))

        # The PCell widens a d below its minimum without a word; here it is an error
        smallest = inductor_minimum_d_um(self.w * 1e6, self.s * 1e6, self.nr_r)
        if inductor_snapped_d_um(self.d * 1e6) < smallest:
            raise SpiralError(f"d = {self.d * 1e6:.6g} um is below the kit's minimum inner diameter "
                              f"{smallest:.6g} um for w = {self.w * 1e6:g} um, s = {self.s * 1e6:g} um "
                              f"and {self.nr_r} turns")

        # The drawing needs room for its feeds beside the crossings
        Plan.of(self)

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
        """Where a bridge's pad along the turn ends: None for a top bridge, whose pad runs along the
        straight side and down the diagonal as the feeds' pads do; one trace width past the gap
        for a bottom bridge, so that the feeds pass beside it."""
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


# Conductor of the drawn spiral


@dataclasses.dataclass(frozen=True)
class Conductor:
    """Lengths in m along the drawn spiral's path (loire.spiral.Plan), as the model counts them.

    TopMetal2 runs on every turn's octagon at its mean diameter, the crossings' diagonals taken
    as the turn they replace; a one-turn spiral's feeds are TopMetal2 too. The TopMetal1 bridges
    run from one turn's end to the next one's, and the TopMetal1 feeds from the inner turn's
    middle to the edge of IND. The TopVia2 cuts of each pad are its usable length over the cut
    pitch, along the straight side and down the diagonal, which comes within a cut or two of
    the drawing.
    """
    topmetal2: float
    topmetal1_bridges: float
    topmetal1_feeds: float
    feed_width: float
    vias: tuple

    @classmethod
    def of(cls, spiral):
        w, s, n = spiral.w, spiral.s, spiral.nr_r
        pitch = w + s
        side = math.sqrt(2) - 1
        gap = w / math.sqrt(2) + s * (math.sqrt(2) - 0.5)
        inner = [spiral.d / 2 + turn * pitch for turn in range(n)]
        feed = (n - 1) * pitch + w / 2 + KEEPOUT * 1e-6
        feed_gap = s / 2 if n < 3 else gap + w + s
        if n == 1:
            return cls(spiral.length + 2 * feed, 0.0, 0.0, w, ())
        bridge = 2 * (gap - pitch / 2) + pitch * math.sqrt(2)
        feed_width = min(FEED_SCALE * w, inner[0] * side - feed_gap)

        def cuts(apothem, start):
            enclosure, space = 2 * TOPVIA2_ENCLOSURE * 1e-6, TOPVIA2_SPACE * 1e-6
            pitch_flat = (TOPVIA2_SIZE + TOPVIA2_SPACE) * 1e-6
            pitch_diagonal = (TOPVIA2_SIZE + TOPVIA2_SPACE / math.sqrt(2)) * math.sqrt(2) * 1e-6
            flat = (apothem * side - start - enclosure + space) / pitch_flat
            return max(1.0, flat + (2 * apothem * side - enclosure) / pitch_diagonal)

        short = max(1.0, math.floor((w - 2 * TOPVIA2_ENCLOSURE * 1e-6 + TOPVIA2_SPACE * 1e-6)
                                    / ((TOPVIA2_SIZE + TOPVIA2_SPACE) * 1e-6)))
        vias = [cuts(inner[0], feed_gap)] * 2
        for turn in range(n - 1):
            if turn % 2 == 0:
                vias += [cuts(inner[turn], gap), cuts(inner[turn + 1], gap)]
            else:
                vias += [short, short]
        return cls(spiral.length, (n - 1) * bridge, 2 * feed, feed_width, tuple(vias))


def conductor(spiral):
    return Conductor.of(spiral)


# Series resistance


def _corner(typical, worst, rsh_rppd):
    # The kit has no res corner of its own for the top metals, so rsh_rppd stands in
    return typical + (rsh_rppd - RPPD_SHEET_OHMS) / RPPD_CORNER_STEP_OHMS * (worst - typical)


def sheet_resistance(rsh_rppd=RPPD_SHEET_OHMS, temp_c=REFERENCE_C):
    """TopMetal2 sheet resistance at the res corner of rsh_rppd and at temp_c, in ohm."""
    corner = _corner(TOPMETAL2_SHEET, TOPMETAL2_SHEET_WORST, rsh_rppd)
    return corner * (1 + TOPMETAL2_TC1 * (temp_c - REFERENCE_C))


def topmetal1_sheet_resistance(rsh_rppd=RPPD_SHEET_OHMS, temp_c=REFERENCE_C):
    """TopMetal1 sheet resistance at the res corner of rsh_rppd and at temp_c, in ohm."""
    corner = _corner(TOPMETAL1_SHEET, TOPMETAL1_SHEET_WORST, rsh_rppd)
    return corner * (1 + TOPMETAL1_TC1 * (temp_c - REFERENCE_C))


def skin_depth(sheet, frequency, thickness=TOPMETAL2_THICKNESS):
    return math.sqrt(sheet * thickness / (math.pi * frequency * MU0))


def skin_factor(sheet, frequency, thickness=TOPMETAL2_THICKNESS):
    """R_ac / R_dc of a trace: t / (delta (1 - exp(-t / delta)))."""
    ratio = thickness / skin_depth(sheet, frequency, thickness)
    return ratio / (1 - math.exp(-ratio))


def resistance_parts(spiral, rsh_rppd=RPPD_SHEET_OHMS, temp_c=REFERENCE_C):
    """dc resistance in ohm of the TopMetal2, the TopMetal1 and the TopVia2 cuts along the path.

    The cuts take RTV2 at typical at every corner and temperature: the process specification
    gives no temperature coefficient for them."""
    path = conductor(spiral)
    sheet2 = sheet_resistance(rsh_rppd, temp_c)
    sheet1 = topmetal1_sheet_resistance(rsh_rppd, temp_c)
    topmetal1 = path.topmetal1_bridges / spiral.w
    if path.topmetal1_feeds:
        topmetal1 += path.topmetal1_feeds / path.feed_width
    return {"TopMetal2": sheet2 * path.topmetal2 / spiral.w, "TopMetal1": sheet1 * topmetal1,
            "TopVia2": TOPVIA2_OHMS * sum(1 / count for count in path.vias)}


def dc_resistance(spiral, rsh_rppd=RPPD_SHEET_OHMS, temp_c=REFERENCE_C):
    return sum(resistance_parts(spiral, rsh_rppd, temp_c).values())


def series_resistance(spiral, frequency=BAND_CENTRE, rsh_rppd=RPPD_SHEET_OHMS, temp_c=REFERENCE_C):
    """Series resistance at frequency: each metal's dc part times its skin factor, and the cuts."""
    parts = resistance_parts(spiral, rsh_rppd, temp_c)
    sheet2 = sheet_resistance(rsh_rppd, temp_c)
    sheet1 = topmetal1_sheet_resistance(rsh_rppd, temp_c)
    return (parts["TopMetal2"] * skin_factor(sheet2, frequency)
            + parts["TopMetal1"] * skin_factor(sheet1, frequency, TOPMETAL1_THICKNESS) + parts["TopVia2"])


# Capacitance to the shield


def line_capacitance(width, thickness, height):
    """Capacitance per length in F/m of a line over a ground plane, in the layer stack's oxide.

    Sakurai and Tamaru's expression, C / eps = 1.15 w / h + 2.80 (t / h)^0.222, which counts
    both edges' fringe; neighbouring turns shield part of it, which this leaves out."""
    return EPSILON_0 * OXIDE_PERMITTIVITY * (1.15 * width / height + 2.80 * (thickness / height) ** 0.222)


def shield_capacitance(spiral):
    """The spiral's capacitance to the Metal1 shield under it, in F.

    TopMetal2 lies TOPMETAL2_OVER_METAL1 above the shield and TopMetal1 TOPMETAL1_OVER_METAL1."""
    path = conductor(spiral)
    topmetal2 = line_capacitance(spiral.w, TOPMETAL2_THICKNESS, TOPMETAL2_OVER_METAL1) * path.topmetal2
    bridges = line_capacitance(spiral.w, TOPMETAL1_THICKNESS, TOPMETAL1_OVER_METAL1) * path.topmetal1_bridges
    feeds = 0.0
    if path.topmetal1_feeds:
        feeds = line_capacitance(path.feed_width, TOPMETAL1_THICKNESS, TOPMETAL1_OVER_METAL1) * path.topmetal1_feeds
    return topmetal2 + bridges + feeds


def port_capacitance(spiral):
    """Half the spiral's capacitance to the shield, on each port."""
    return shield_capacitance(spiral) / 2


# Pi model


@dataclasses.dataclass(frozen=True)
class Model:
    """L in series with R from LA to LB, and c_port from each of them to SUB, the shield (SI units).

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
    return Model(inductance(spiral), series_resistance(spiral, BAND_CENTRE, rsh_rppd, temp_c), port_capacitance(spiral),
                 dc_resistance(spiral, rsh_rppd, temp_c))


# ngspice subcircuit


def subcircuit():
    """The kit's inductor as an ngspice subcircuit of the same equations."""
    defaults = " ".join(f"{name}={value:g}" for name, value in SYMBOL_DEFAULTS)
    um = 1e-6
    flat_pitch = (TOPVIA2_SIZE + TOPVIA2_SPACE) * um
    diagonal_pitch = (TOPVIA2_SIZE + TOPVIA2_SPACE / math.sqrt(2)) * math.sqrt(2) * um
    enclosure, space = 2 * TOPVIA2_ENCLOSURE * um, TOPVIA2_SPACE * um
    permittivity = EPSILON_0 * OXIDE_PERMITTIVITY
    return f"""\
* Generated by loire/spiral.py; do not edit this file. Change loire/spiral.py
* and run python -m loire.spiral to write it again.
*
* The kit's inductor symbol as the octagonal spiral that loire/layout/spiral.py
* draws: TopMetal2 turns, TopMetal1 bridges and feeds, TopVia2 cuts between them.
* L and R in series from LA to LB, and half the capacitance to the Metal1
* shield under it on each port, to SUB (the shield and the substrate are GND).
* R is the dc resistance, and the skin effect's excess at {BAND_CENTRE / 1e9:g} GHz sits across
* an inductor of {SKIN_REACTANCE:g} times its reactance there. shield=0 leaves the
* capacitance out, for a netlist whose extraction holds it.
* The sheet resistances follow rsh_rppd of the kit's res corner, so
* cornerRES.lib must be loaded. The cuts of bridges are counted for up to
* {MAX_TURNS} turns, which loire/spiral.py allows; it also checks the kit's
* minimum inner diameter, which this does not.
.subckt inductor LA LB SUB {defaults} shield=1

* Modified Wheeler inductance
.param d_out = {{d + 2 * nr_r * w + 2 * (nr_r - 1) * s}}
.param d_avg = {{(d_out + d) / 2}}
.param fill = {{(d_out - d) / (d_out + d)}}
.param l_spiral = {{{WHEELER_K1:.12g} * {MU0:.12g} * nr_r * nr_r * d_avg / (1 + {WHEELER_K2:.12g} * fill)}}

* Conductor: the turns' octagons on their mean diameters, the bridges and the
* feeds through the keep-out to the edge of IND
.param length = {{8 * (sqrt(2) - 1) * (nr_r * (d + w) + nr_r * (nr_r - 1) * (w + s))}}
.param pitch = {{w + s}}
.param side = {{sqrt(2) - 1}}
.param gap = {{w / sqrt(2) + s * (sqrt(2) - 0.5)}}
.param feed = {{(nr_r - 1) * pitch + w / 2 + {KEEPOUT * um:.12g}}}
.param feed_gap = {{nr_r < 3 ? s / 2 : gap + w + s}}
.param feed_width = {{nr_r < 2 ? w : min({FEED_SCALE:.12g} * w, d / 2 * side - feed_gap)}}
.param topmetal2 = {{nr_r < 2 ? length + 2 * feed : length}}
.param bridges = {{(nr_r - 1) * (2 * (gap - pitch / 2) + pitch * sqrt(2))}}
.param feeds = {{nr_r < 2 ? 0 : 2 * feed}}

* TopVia2 cuts of a pad along a turn's straight side and down its diagonal,
* and of a bottom bridge's short pad
.func cuts(apothem, start) {{max(1, (apothem * side - start - {enclosure:.12g} + {space:.12g}) / {flat_pitch:.12g} + (2 * apothem * side - {enclosure:.12g}) / {diagonal_pitch:.12g})}}
.param short = {{max(1, floor((w - {enclosure:.12g} + {space:.12g}) / {flat_pitch:.12g}))}}
.param a0 = {{d / 2}}
.param a1 = {{d / 2 + pitch}}
.param a2 = {{d / 2 + 2 * pitch}}
.param a3 = {{d / 2 + 3 * pitch}}
.param inverse_cuts = {{(nr_r > 1 ? 2 / cuts(a0, feed_gap) + 1 / cuts(a0, gap) + 1 / cuts(a1, gap) : 0) + (nr_r > 2 ? 2 / short : 0) + (nr_r > 3 ? 1 / cuts(a2, gap) + 1 / cuts(a3, gap) : 0)}}

* Sheet resistances at the res corner and at the circuit temperature
.param sheet2 = {{{TOPMETAL2_SHEET:.12g} + (rsh_rppd - {RPPD_SHEET_OHMS:.12g}) / {RPPD_CORNER_STEP_OHMS:.12g} * {TOPMETAL2_SHEET_WORST - TOPMETAL2_SHEET:.12g}}}
.param sheet1 = {{{TOPMETAL1_SHEET:.12g} + (rsh_rppd - {RPPD_SHEET_OHMS:.12g}) / {RPPD_CORNER_STEP_OHMS:.12g} * {TOPMETAL1_SHEET_WORST - TOPMETAL1_SHEET:.12g}}}
.func sheet2_at(celsius) {{sheet2 * (1 + {TOPMETAL2_TC1:.12g} * (celsius - {REFERENCE_C:.12g}))}}
.func sheet1_at(celsius) {{sheet1 * (1 + {TOPMETAL1_TC1:.12g} * (celsius - {REFERENCE_C:.12g}))}}

* Skin effect of each metal: t / delta = sqrt(pi f mu0 t / sheet)
.func ratio2_at(celsius) {{sqrt({math.pi * BAND_CENTRE * MU0 * TOPMETAL2_THICKNESS:.12g} / sheet2_at(celsius))}}
.func ratio1_at(celsius) {{sqrt({math.pi * BAND_CENTRE * MU0 * TOPMETAL1_THICKNESS:.12g} / sheet1_at(celsius))}}
.func factor2_at(celsius) {{ratio2_at(celsius) / (1 - exp(-ratio2_at(celsius)))}}
.func factor1_at(celsius) {{ratio1_at(celsius) / (1 - exp(-ratio1_at(celsius)))}}

* Capacitance to the shield, Sakurai and Tamaru's line over a plane, half on each port
.func line(width, thickness, height) {{{permittivity:.12g} * (1.15 * width / height + 2.80 * pwr(thickness / height, 0.222))}}
.param c_port = {{shield * (line(w, {TOPMETAL2_THICKNESS:.12g}, {TOPMETAL2_OVER_METAL1:.12g}) * topmetal2 + line(w, {TOPMETAL1_THICKNESS:.12g}, {TOPMETAL1_OVER_METAL1:.12g}) * bridges + line(feed_width, {TOPMETAL1_THICKNESS:.12g}, {TOPMETAL1_OVER_METAL1:.12g}) * feeds) / 2}}

* dc resistance, and the skin effect's excess across its inductor
.func dc2_at(celsius) {{sheet2_at(celsius) * topmetal2 / w}}
.func dc1_at(celsius) {{sheet1_at(celsius) * (bridges / w + feeds / feed_width)}}
.func dc_at(celsius) {{dc2_at(celsius) + dc1_at(celsius) + {TOPVIA2_OHMS:.12g} * inverse_cuts}}
.func excess_at(celsius) {{(dc2_at(celsius) * (factor2_at(celsius) - 1) + dc1_at(celsius) * (factor1_at(celsius) - 1)) * {(1 + SKIN_REACTANCE ** 2) / SKIN_REACTANCE ** 2:.12g}}}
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
