"""Shield check of spiral cells."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import gds

# SG13G2 layers as layer and datatype
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABELS = ((8, 25), (8, 2))
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)

NEEDED = {"Activ": ACTIV, "Cont": CONT, "Metal1": METAL1, "pSD": PSD, "IND": IND, "TopMetal2": TOPMETAL2}

LEAST_COVERAGE = 90.0
GROUND = "GND"


class ShieldError(Exception):
    """A file that the check cannot read or judge, one reason a line."""


@dataclass
class Figure:
    spiral: int
    place: tuple
    name: str
    text: str
    passed: bool
    value: float = None

    def __str__(self):
        x, y = (round(value, 3) + 0.0 for value in self.place)
        return f"{'ok' if self.passed else 'MISS'} spiral {self.spiral} at ({x:.3f}, {y:.3f}) um: {self.text}"


def read(path):
    try:
        return gds.read_top(path, flatten=True)
    except gds.GdsError as error:
        raise ShieldError(str(error)) from None


def layer(layout, spec):
    return layout.find_layer(*spec)


def shapes(layout, top, spec):
    index = layer(layout, spec)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def ground_texts(layout, top):
    texts = db.Texts()
    for spec in METAL1_LABELS:
        index = layer(layout, spec)
        if index is not None:
            texts += db.Texts(top.begin_shapes_rec(index))
    return texts


def convex_hull(points):
    """Convex hull of integer points, counter-clockwise (Andrew's monotone chain)."""
    points = sorted(set(points))

    def chain(sequence):
        kept = []
        for point in sequence:
            while len(kept) >= 2:
                (ax, ay), (bx, by) = kept[-2], kept[-1]
                if (bx - ax) * (point[1] - ay) - (by - ay) * (point[0] - ax) > 0:
                    break
                kept.pop()
            kept.append(point)
        return kept[:-1]

    return chain(points) + chain(reversed(points))


def ring_hole(ring, marker):
    """The smallest hole of a ring polygon that holds the whole marker polygon, and that ring
    polygon, or two None."""
    holes = []
    for polygon in ring.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (db.Region(marker) - db.Region(hole)).is_empty():
                holes.append((hole, polygon))
    return min(holes, key=lambda item: item[0].area()) if holes else (None, None)


class Nets:
    """Nets of Activ, Cont and Metal1, with the ring as the only Activ."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        activ = self.l2n.make_polygon_layer(layer(layout, ACTIV), "activ")
        psd = self.l2n.make_polygon_layer(layer(layout, PSD), "psd")
        self.ring = activ & psd
        if layer(layout, NWELL) is not None:
            self.ring -= self.l2n.make_polygon_layer(layer(layout, NWELL), "nwell")
        self.l2n.register(self.ring, "ring")
        self.metal1 = self.l2n.make_polygon_layer(layer(layout, METAL1), "metal1")
        cont = self.l2n.make_polygon_layer(layer(layout, CONT), "cont").inside(self.ring).inside(self.metal1)
        self.l2n.register(cont, "cut")
        for conductor in (self.ring, cont, self.metal1):
            self.l2n.connect(conductor)
        self.l2n.connect(self.ring, cont)
        self.l2n.connect(cont, self.metal1)
        self.l2n.extract_netlist()

        # Gather each net's Metal1 and ring shapes once
        self.nets = []
        for net in self.l2n.netlist().top_circuit().each_net():
            metal = self.l2n.shapes_of_net(net, self.metal1, True)
            ring = self.l2n.shapes_of_net(net, self.ring, True)
            self.nets.append((net.cluster_id, metal, ring))

        self.ground = set()
        for text in ground_texts(layout, top).each():
            if text.string == GROUND:
                net = self.l2n.probe_net(self.metal1, text.position())
                if net is not None:
                    self.ground.add(net.cluster_id)

    def of_metal(self, region):
        return {cluster for cluster, metal, _ in self.nets if not region.overlapping(metal).is_empty()}

    def of_ring(self, region):
        return {cluster for cluster, _, ring in self.nets if not region.overlapping(ring).is_empty()}


def judge_nets(nets, pieces, ring):
    if not pieces:
        return False, "nets: no shield, so no Metal1 piece to judge"
    piece_nets = [nets.of_metal(db.Region(piece)) for piece in pieces]
    ring_nets = nets.of_ring(db.Region(ring)) if ring is not None else set()
    found = set().union(ring_nets, *piece_nets)
    grounded = [index for index, clusters in enumerate(piece_nets, 1) if clusters & nets.ground]
    apart = [index for index in range(1, len(pieces) + 1) if index not in grounded]
    text = (f"nets: {len(found)} net{'s' if len(found) != 1 else ''} on the ring and shield, "
            f"{len(found & nets.ground)} with a {GROUND} text; {GROUND} holds "
            f"{'the ring and ' if ring_nets & nets.ground else ''}{len(grounded)} of {len(pieces)} shield pieces")
    if apart:
        text += f"; pieces off {GROUND}: {', '.join(map(str, apart))}"
    if ring is None:
        text += "; ring not found"
    elif not ring_nets & nets.ground:
        text += f"; the ring is off {GROUND}"
    passed = ring is not None and not apart and len(found) == 1 and found <= nets.ground
    return passed, text


def check_spiral(index, marker, metal, metal1, ptap, nets, dbu):
    points = [(point.x, point.y) for polygon in metal.each() for point in polygon.each_point_hull()]
    hull = convex_hull(points)
    outline = db.Polygon([db.Point(x, y) for x, y in hull])
    centre = marker.bbox().center()
    place = (centre.x * dbu, centre.y * dbu)
    figures = []

    def add(name, passed, text, value=None):
        figures.append(Figure(index, place, name, text, passed, value))

    # Measure coverage of the hull
    # Without a closed ring the shield is taken inside IND, so that coverage and nets are still judged
    hole, ring = ring_hole(ptap, marker)
    inside = db.Region(hole if hole is not None else marker)
    shield = (metal1 & inside).merged()
    coverage = 100.0 * (shield & db.Region(outline)).area() / outline.area()
    passed = coverage >= LEAST_COVERAGE
    add("coverage", passed, f"coverage {coverage:.1f} % of the hull of TopMetal2, "
        f"{'at least' if passed else 'under'} {LEAST_COVERAGE:g} %", coverage)

    # Look for a loop round the centre
    if hole is None:
        add("loop", False, "loop: not judged, no ring hole round IND")
    elif any(polygon.inside(centre) for polygon in shield.each()):
        add("loop", False, "loop: a Metal1 plate covers the centre (the centre of IND's box)")
    else:
        space = (db.Region(hole) - shield).merged(True, 0)
        room = next(polygon for polygon in space.each() if polygon.inside(centre))
        if (db.Region(room) - db.Region(hole).sized(-1)).is_empty():
            add("loop", False, f"loop: Metal1 closes round the centre (the centre of IND's box), "
                f"enclosing {room.area() * dbu * dbu:.1f} um2")
        else:
            add("loop", True, "loop: none, the gap round the centre (the centre of IND's box) reaches the ring")

    # Report the ring round IND
    if hole is None:
        add("ring", False, "ring: no ptap ring (Activ and pSD outside NWell) closes round IND")
    else:
        width, height = hole.bbox().width() * dbu, hole.bbox().height() * dbu
        add("ring", True, f"ring: hole {width:.3f} x {height:.3f} um holds IND", width)

    # Follow the shield and ring to GND
    pieces = sorted(shield.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    passed, text = judge_nets(nets, pieces, ring)
    add("nets", passed, text, len(pieces))
    return figures


def check(path):
    """Figures of every spiral in the GDS; raises ShieldError when the file cannot be judged."""
    layout, top = read(path)
    reasons = [f"{path}: no {name} ({number}/{datatype}) shapes in {top.name}"
               for name, (number, datatype) in NEEDED.items() if shapes(layout, top, (number, datatype)).is_empty()]
    if ground_texts(layout, top).is_empty():
        reasons.append(f"{path}: no Metal1 text (8/25 or 8/2) in {top.name}")
    if reasons:
        raise ShieldError("\n".join(reasons))

    # Find the spirals, IND polygons that hold TopMetal2
    topmetal2 = shapes(layout, top, TOPMETAL2)
    spirals = []
    for marker in shapes(layout, top, IND).merged().each():
        metal = topmetal2 & db.Region(marker)
        if not metal.is_empty():
            spirals.append((marker, metal))
    if not spirals:
        raise ShieldError(f"{path}: no spiral (no IND polygon holds TopMetal2) in {top.name}")
    spirals.sort(key=lambda item: (item[0].bbox().center().x, item[0].bbox().center().y))

    # NWell may be absent, because a cell without ntaps draws none; nothing is then taken from the ring
    ptap = (shapes(layout, top, ACTIV) & shapes(layout, top, PSD)) - shapes(layout, top, NWELL)
    ptap = ptap.merged()
    metal1 = shapes(layout, top, METAL1)
    nets = Nets(layout, top)
    figures = []
    for index, (marker, metal) in enumerate(spirals, 1):
        figures += check_spiral(index, marker, metal, metal1, ptap, nets, layout.dbu)
    return figures


def summary(figures):
    misses = [figure for figure in figures if not figure.passed]
    spirals = len({figure.spiral for figure in figures})
    least = min((figure for figure in figures if figure.name == "coverage"), key=lambda figure: figure.value)
    verdict = "FAIL" if misses else "pass"
    return (f"shield: {verdict}, {spirals} spiral{'s' if spirals > 1 else ''}, {len(misses)} "
            f"miss{'es' if len(misses) != 1 else ''}; least coverage {least.value:.1f} % (spiral {least.spiral})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m loire.shield",
                                     description="Shield, ring and GND checks of every spiral in a GDS.")
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args(argv)
    try:
        figures = check(arguments.gds)
    except ShieldError as error:
        for line in str(error).splitlines():
            print(f"shield: {line}")
        return 2
    for figure in figures:
        print(figure)
    print(summary(figures))
    return 0 if all(figure.passed for figure in figures) else 1


if __name__ == "__main__":
    sys.exit(main())
