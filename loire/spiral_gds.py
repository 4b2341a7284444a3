"""Drawn spiral read back from a GDS."""

import argparse
import dataclasses
import math
import sys

import klayout.db as db

from . import gds

# Layers of the spiral cell, as layer and datatype
IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
TOPMETAL2 = (134, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
LAYER_NAMES = {TOPMETAL2: "TopMetal2", TOPMETAL1: "TopMetal1"}

# Spread of the pieces on the centre line, and of the two sides, that the reader accepts
SPREAD = 0.02

# Edges shorter than this are the corner cuts of the drawing and bound no trace section, in um
SHORTEST_EDGE = 0.5

# Overlap of two facing edges below which they bound no section, in um
SHORTEST_SECTION = 0.1

# GDSII stream files begin with a HEADER record: length 6, record type 0, data type 2
GDS_HEADER = gds.HEADER


class SpiralGdsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Segment:
    """A straight piece of the conductor's centre line, from LA towards LB, in um."""
    x0: float
    y0: float
    x1: float
    y1: float
    width: float
    layer: str

    @property
    def length(self):
        return math.hypot(self.x1 - self.x0, self.y1 - self.y0)

    @property
    def squares(self):
        return self.length / self.width


@dataclasses.dataclass(frozen=True)
class Connection:
    """A change of layer along the path: where it lies (um), the layers and the TopVia2 cuts of its pad."""
    x: float
    y: float
    before: str
    after: str
    cuts: int


@dataclasses.dataclass(frozen=True)
class DrawnSpiral:
    """One spiral as drawn: the centre-line figures, and the conductor path from LA to LB.

    turns, w, s and d (um) are read along the horizontal line through the centre of IND (s is
    None for one turn), and polygons is the count of merged TopMetal2 polygons inside IND, which the kit's LVS deck
    takes as nr_r.
    """
    centre: tuple
    turns: int
    w: float
    s: float
    d: float
    polygons: int
    segments: tuple
    connections: tuple

    @property
    def length(self):
        """Path length from LA to LB, in um."""
        return sum(segment.length for segment in self.segments)

    def squares(self, layer):
        """Length over width along the path on TopMetal2 or TopMetal1."""
        return sum(segment.squares for segment in self.segments if segment.layer == layer)

    @property
    def cuts(self):
        """TopVia2 cuts at each change of layer, from LA to LB."""
        return [connection.cuts for connection in self.connections]


# Reading


def read(path):
    """Every spiral in the GDS: each IND polygon of the flattened top cell that holds TopMetal2."""
    try:
        layout, top = gds.read_top(path)
    except gds.GdsError as error:
        raise SpiralGdsError(str(error)) from None

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    def texts(layer):
        index = layout.find_layer(*layer)
        return [] if index is None else list(db.Texts(top.begin_shapes_rec(index)).each())

    shapes = {layer: region(layer) for layer in (IND, IND_PIN, TOPMETAL2, TOPMETAL1, TOPVIA2)}
    labels = [(text.string, text.bbox().center()) for text in texts(IND_TEXT)]
    markers = [marker for marker in shapes[IND].merged().each()
               if not (shapes[TOPMETAL2] & db.Region(marker)).is_empty()]
    if not markers:
        raise SpiralGdsError(f"{path}: no spiral (no IND polygon holds TopMetal2)")
    spirals = []
    for marker in markers:
        try:
            spirals.append(_spiral(marker, shapes, labels, layout.dbu))
        except SpiralGdsError as error:
            centre = marker.bbox().center()
            raise SpiralGdsError(f"{path}: spiral at ({centre.x * layout.dbu:g}, {centre.y * layout.dbu:g}) um: "
                                 f"{error}") from None
    return sorted(spirals, key=lambda spiral: (spiral.centre[0], spiral.centre[1]))


def _spiral(marker, shapes, labels, dbu):
    inside = db.Region(marker)
    topmetal2 = (shapes[TOPMETAL2] & inside).merged()
    topmetal1 = (shapes[TOPMETAL1] & inside).merged()
    cuts = shapes[TOPVIA2] & inside
    box = marker.bbox()
    centre = box.center()

    # Read the figures along the centre line
    strip = db.Region(db.Box(box.left, centre.y, box.right, centre.y + 1))
    pieces = [(piece.bbox().left * dbu, piece.bbox().right * dbu) for piece in (topmetal2 & strip).merged().each()]
    turns, w, s, d = dimensions(pieces, centre.x * dbu)
    polygons = topmetal2.count()
    if polygons != turns:
        raise SpiralGdsError(f"{turns} turns on the centre line but {polygons} merged TopMetal2 polygons inside IND")

    # Walk the conductor path
    segments, connections = _path(marker, topmetal2, topmetal1, cuts, shapes[IND_PIN], labels, dbu)
    return DrawnSpiral((centre.x * dbu, centre.y * dbu), turns, w, s, d, polygons, tuple(segments),
                       tuple(connections))


def dimensions(pieces, centre):
    """Turns, w, s and d (um) from the TopMetal2 pieces (left, right in um) on the horizontal line
    through the centre at x = centre."""
    sides = {"left": [], "right": []}
    for left, right in pieces:
        if right <= centre:
            sides["left"].append((centre - right, centre - left))
        elif left >= centre:
            sides["right"].append((left - centre, right - centre))
        else:
            raise SpiralGdsError(f"TopMetal2 from x = {left:g} to {right:g} um covers the centre")
    figures = {}
    for side, spans in sides.items():
        spans.sort()
        if not spans:
            raise SpiralGdsError(f"no TopMetal2 on the {side} of the centre")
        widths = [far - near for near, far in spans]
        gaps = [spans[index + 1][0] - spans[index][1] for index in range(len(spans) - 1)]
        figures[side] = (len(spans), widths, gaps, spans[0][0])
    (turns, widths, gaps, radius), (other_turns, other_widths, other_gaps, other_radius) = figures.values()
    if turns != other_turns:
        raise SpiralGdsError(f"{turns} turns on the left of the centre and {other_turns} on the right")
    _alike("trace widths", widths + other_widths)
    _alike("spaces", gaps + other_gaps)
    for name, one, other in (("w", _mean(widths), _mean(other_widths)), ("s", _mean(gaps), _mean(other_gaps)),
                             ("d / 2", radius, other_radius)):
        if one is not None and abs(one - other) > SPREAD * max(one, other):
            raise SpiralGdsError(f"{name} is {one:g} um on the left and {other:g} um on the right")
    return turns, _mean(widths + other_widths), _mean(gaps + other_gaps), radius + other_radius


def _mean(values):
    return sum(values) / len(values) if values else None


def _alike(name, values):
    if not values:
        return
    mean = _mean(values)
    if max(abs(value - mean) for value in values) > SPREAD * mean:
        listed = ", ".join(f"{value:g}" for value in values)
        raise SpiralGdsError(f"{name} on the centre line differ by more than {SPREAD:.0%}: {listed} um")


# Trace sections
#
# A section is a straight run of trace: a pair of antiparallel edges of one polygon with the metal
# between them, over the stretch where they face each other. The band between the edges must lie
# in the polygon, and the polygon must be no narrower along the section than across it, so that
# the end of a feed facing the turn it joins, or a bend, is not taken for a wide trace. Drawings
# whose traces are straight runs between parallel edges read this way, as the octagonal cells of
# one to three turns do; a curved trace has no such pairs and stops the walk.


@dataclasses.dataclass
class _Section:
    start: tuple
    end: tuple
    width: float
    layer: str
    piece: int

    @property
    def direction(self):
        length = math.dist(self.start, self.end)
        return ((self.end[0] - self.start[0]) / length, (self.end[1] - self.start[1]) / length)


def _edges(polygon, dbu):
    """Edges as (start, unit direction, length, inward normal) in um; KLayout keeps the polygon's
    inside on the right of every edge."""
    edges = []
    for edge in polygon.each_edge():
        start = (edge.p1.x * dbu, edge.p1.y * dbu)
        length = math.hypot(edge.dx(), edge.dy()) * dbu
        if length < SHORTEST_EDGE:
            continue
        unit = (edge.dx() * dbu / length, edge.dy() * dbu / length)
        edges.append((start, unit, length, (unit[1], -unit[0])))
    return edges


def _sections(polygon, layer, piece, dbu):
    edges = _edges(polygon, dbu)
    shape = db.Region(polygon)
    sections = []
    for index, (start, unit, length, normal) in enumerate(edges):
        for other_start, other_unit, other_length, _ in edges[index + 1:]:
            if unit[0] * other_unit[0] + unit[1] * other_unit[1] > -1 + 1e-6:
                continue
            offset = (other_start[0] - start[0], other_start[1] - start[1])
            width = offset[0] * normal[0] + offset[1] * normal[1]
            if width <= SHORTEST_EDGE:
                continue
            along = offset[0] * unit[0] + offset[1] * unit[1]
            low, high = max(0.0, along - other_length), min(length, along)
            if high - low < SHORTEST_SECTION:
                continue
            near = [(start[0] + t * unit[0], start[1] + t * unit[1]) for t in (low, high)]
            far = [(x + width * normal[0], y + width * normal[1]) for x, y in near]
            band = db.DPolygon([db.DPoint(*point) for point in (near[0], near[1], far[1], far[0])])
            band = db.Region(band.to_itype(dbu))
            perimeter = 2 * (high - low + width) / dbu
            if (band - shape).area() > perimeter:
                continue
            middle = [(x + width / 2 * normal[0], y + width / 2 * normal[1]) for x, y in near]
            centre = ((middle[0][0] + middle[1][0]) / 2, (middle[0][1] + middle[1][1]) / 2)
            if _chord(shape, centre, unit, dbu) < width * (1 - 1e-3):
                continue
            sections.append(_Section(middle[0], middle[1], width, layer, piece))
    return sections


def _chord(shape, point, unit, dbu):
    """Length of the polygon's chord through point along unit, in um."""
    reach = 1e6
    line = db.Edge(db.Point(round(point[0] / dbu - reach * unit[0]), round(point[1] / dbu - reach * unit[1])),
                   db.Point(round(point[0] / dbu + reach * unit[0]), round(point[1] / dbu + reach * unit[1])))
    here = db.Point(round(point[0] / dbu), round(point[1] / dbu))
    best = 0.0
    for edge in (db.Edges([line]) & shape).merged().each():
        if edge.distance_abs(here) <= 2 and _between(edge, here):
            best = max(best, math.hypot(edge.dx(), edge.dy()) * dbu)
    return best


def _between(edge, point):
    dx, dy = edge.dx(), edge.dy()
    t = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / max(1, dx * dx + dy * dy)
    return -1e-6 <= t <= 1 + 1e-6


# Path
#
# The walk starts on the section under LA's pin and goes on at each end to the section whose
# centre line meets it nearest: the corner of the two centre lines for a bend, the abutment for
# two collinear sections. A step stays in its polygon, or changes layer at a point inside a
# TopMetal1 pad that holds TopVia2 cuts. The path leaves each corner along the longer part of the
# next section, so a feed's stub beyond the corner is not in it. The walk ends on the section
# under LB's pin and must pass through every polygon inside IND.
#
# TopMetal1 under TopMetal2 with TopVia2 cuts (a pad) is in parallel with the turn above it: the
# path runs on TopMetal2 there and the pad is left out of the squares, which overstates the dc
# resistance by the pad's share. TopMetal1 under TopMetal2 without cuts (a bridge under a
# crossing, a feed under the outer turns) is a path of its own. A feed is counted on its own layer
# up to the corner on the turn's centre line, half a trace width into its pad.


def _path(marker, topmetal2, topmetal1, cuts, pins, labels, dbu):
    overlap = (topmetal1 & topmetal2).merged()
    pads = list(overlap.interacting(cuts).each())
    stray = cuts - overlap.interacting(cuts)
    if not stray.is_empty():
        raise SpiralGdsError(f"{stray.count()} TopVia2 cuts lie outside TopMetal1 and TopMetal2")
    pad_cuts = [cuts.interacting(db.Region(pad)).count() for pad in pads]
    bridges = (topmetal1 - db.Region(pads)).merged() if pads else topmetal1

    pieces = [("TopMetal2", polygon) for polygon in topmetal2.each()]
    pieces += [("TopMetal1", polygon) for polygon in bridges.each()]
    sections = []
    for number, (layer, polygon) in enumerate(pieces):
        sections += _sections(polygon, layer, number, dbu)
    grown = [db.Region(polygon).sized(2) for _, polygon in pieces]
    grown_pads = [db.Region(pad).sized(2) for pad in pads]
    pads_touching = [{number for number, region in enumerate(grown) if not (region & pad).is_empty()}
                     for pad in grown_pads]

    def contains(region, point):
        probe = db.Region(db.Box(db.Point(math.floor(point[0] / dbu), math.floor(point[1] / dbu)),
                                 db.Point(math.ceil(point[0] / dbu) + 1, math.ceil(point[1] / dbu) + 1)))
        return not (probe & region).is_empty()

    ends = {}
    for name in ("LA", "LB"):
        centres = [point for text, point in labels if text == name]
        found = [pin for pin in pins.interacting(db.Region(marker)).each()
                 if any(pin.inside(point) or pin.bbox().contains(point) for point in centres)]
        if len(found) != 1:
            raise SpiralGdsError(f"{len(found)} IND.pin shapes labelled {name} on IND, one expected")
        centre = found[0].bbox().center()
        ends[name] = (centre.x * dbu, centre.y * dbu)
    if not sections:
        raise SpiralGdsError("no trace sections in TopMetal2 or TopMetal1")

    def under(point):
        section = min(sections, key=lambda section: _distance(point, section.start, section.end) - section.width / 2)
        if _distance(point, section.start, section.end) > section.width / 2 + 2 * dbu:
            raise SpiralGdsError(f"no trace under the pin at ({point[0]:g}, {point[1]:g}) um")
        return section

    first, last = under(ends["LA"]), under(ends["LB"])
    here = _project(ends["LA"], first)
    current = first
    toward = max((first.start, first.end), key=lambda point: math.dist(point, here))
    used = {id(first)}
    vertices, walked, connections = [here], [first], []
    while current is not last:
        step = _next(current, here, toward, sections, used, pads_touching, grown, grown_pads, contains)
        if step is None:
            raise SpiralGdsError(f"the path from LA stops at ({toward[0]:g}, {toward[1]:g}) um on {current.layer}")
        section, corner, far, pad = step
        if pad is not None:
            connections.append(Connection(corner[0], corner[1], current.layer, section.layer, pad_cuts[pad]))
        used.add(id(section))
        vertices.append(corner)
        walked.append(section)
        current, here, toward = section, corner, far
    vertices.append(_project(ends["LB"], last))

    missed = set(range(len(pieces))) - {section.piece for section in walked}
    if missed:
        names = ", ".join(sorted({pieces[number][0] for number in missed}))
        raise SpiralGdsError(f"the path from LA to LB misses {len(missed)} polygons on {names}")
    segments = [Segment(round(start[0], 4), round(start[1], 4), round(end[0], 4), round(end[1], 4),
                        round(section.width, 4), section.layer)
                for start, end, section in zip(vertices, vertices[1:], walked) if math.dist(start, end) > dbu / 2]
    return segments, connections


def _next(current, here, toward, sections, used, pads_touching, grown, grown_pads, contains):
    """The section after current, which runs from here to toward: (section, corner, far end, pad)."""
    heading = _unit(here, toward)
    best = None
    for section in sections:
        if id(section) in used:
            continue
        # A feed meets its turn at the corner of the two centre lines, half a width beyond both
        # sections' ends, so the score reaches the width itself; the grid adds a few nm
        tolerance = max(current.width, section.width) + 0.002
        direction = section.direction
        cross = heading[0] * direction[1] - heading[1] * direction[0]
        if abs(cross) < 1e-6:
            # Collinear: the two sections abut
            if _distance(section.start, toward, (toward[0] + heading[0], toward[1] + heading[1]), line=True) > 0.002:
                continue
            near = min((section.start, section.end), key=lambda point: math.dist(point, toward))
            corner = ((near[0] + toward[0]) / 2, (near[1] + toward[1]) / 2)
            score = math.dist(near, toward)
        else:
            corner = _intersection(here, heading, section.start, direction, cross)
            score = math.dist(corner, toward) + _distance(corner, section.start, section.end)
            if math.dist(corner, toward) > tolerance or _distance(corner, section.start, section.end) > tolerance:
                continue
        if score > tolerance:
            continue
        if (corner[0] - here[0]) * heading[0] + (corner[1] - here[1]) * heading[1] < -1e-6:
            continue
        far = max((section.start, section.end), key=lambda point: math.dist(point, corner))
        if math.dist(far, corner) < 1e-3:
            continue
        if current.layer == section.layer:
            if section.piece != current.piece or not contains(grown[current.piece], corner):
                continue
            pad = None
        else:
            pad = next((number for number, touching in enumerate(pads_touching)
                        if {current.piece, section.piece} <= touching and contains(grown_pads[number], corner)), None)
            if pad is None:
                continue
        if best is None or score < best[0]:
            best = (score, section, corner, far, pad)
    return None if best is None else best[1:]


def _unit(start, end):
    length = math.dist(start, end)
    return ((end[0] - start[0]) / length, (end[1] - start[1]) / length)


def _intersection(point, heading, other, direction, cross):
    offset = (other[0] - point[0], other[1] - point[1])
    t = (offset[0] * direction[1] - offset[1] * direction[0]) / cross
    return (point[0] + t * heading[0], point[1] + t * heading[1])


def _distance(point, start, end, line=False):
    """Distance from point to the segment (or, with line, the line) through start and end."""
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    t = ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length
    if not line:
        t = min(1.0, max(0.0, t))
    return math.dist(point, (start[0] + t * dx, start[1] + t * dy))


def _project(point, section):
    unit = section.direction
    t = (point[0] - section.start[0]) * unit[0] + (point[1] - section.start[1]) * unit[1]
    return (section.start[0] + t * unit[0], section.start[1] + t * unit[1])


# Command line


def describe(spiral):
    space = "none" if spiral.s is None else f"{spiral.s:.4f} um"
    lines = [f"spiral at ({spiral.centre[0]:g}, {spiral.centre[1]:g}) um: {spiral.turns} turns, w {spiral.w:.4f} um, "
             f"s {space}, d {spiral.d:.4f} um, {spiral.polygons} TopMetal2 polygons inside IND",
             f"  path {spiral.length:.3f} um in {len(spiral.segments)} segments: "
             f"TopMetal2 {spiral.squares('TopMetal2'):.3f} squares, TopMetal1 {spiral.squares('TopMetal1'):.3f} squares",
             f"  TopVia2 cuts at each change of layer from LA to LB: {', '.join(map(str, spiral.cuts)) or 'none'}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m loire.spiral_gds",
                                     description="Read every spiral of a GDS: w, s, d, turns and the conductor path.")
    parser.add_argument("path", help="GDS file")
    parser.add_argument("--segments", action="store_true", help="print the centre-line segments too")
    arguments = parser.parse_args(argv)
    try:
        spirals = read(arguments.path)
    except SpiralGdsError as error:
        print(f"loire.spiral_gds: {error}", file=sys.stderr)
        return 1
    for spiral in spirals:
        print(describe(spiral))
        if arguments.segments:
            for segment in spiral.segments:
                print(f"    {segment.layer} ({segment.x0:g}, {segment.y0:g}) to ({segment.x1:g}, {segment.y1:g}), "
                      f"{segment.width:g} um wide, {segment.length:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
