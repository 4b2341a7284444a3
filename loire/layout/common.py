# Layout helpers for SG13G2

import math
import os
import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
LIBRARY = "SG13_dev"
DBU = 0.001

# KLayout's Python does not see the repository unless told
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from loire.devices import GRID_UM  # noqa: E402
from loire.sizing import load  # noqa: E402

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Cut rules: cut layer, size, space, space in arrays above 3 by 3, and the enclosure by the lower
# and by the upper layer as (side, end). The end value holds on two opposite sides.
CUTS = {
    ("GatPoly", "Metal1"): ("Cont", 0.16, 0.18, 0.20, (0.07, 0.07), (0.0, 0.05)),
    ("Activ", "Metal1"): ("Cont", 0.16, 0.18, 0.20, (0.07, 0.07), (0.0, 0.05)),
    ("Metal1", "Metal2"): ("Via1", 0.19, 0.22, 0.29, (0.01, 0.05), (0.005, 0.05)),
    ("Metal2", "Metal3"): ("Via2", 0.19, 0.22, 0.29, (0.005, 0.05), (0.005, 0.05)),
    ("Metal3", "Metal4"): ("Via3", 0.19, 0.22, 0.29, (0.005, 0.05), (0.005, 0.05)),
    ("Metal4", "Metal5"): ("Via4", 0.19, 0.22, 0.29, (0.005, 0.05), (0.005, 0.05)),
    ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.42, (0.10, 0.10), (0.42, 0.42)),
    ("TopMetal1", "TopMetal2"): ("TopVia2", 0.90, 1.06, 1.06, (0.50, 0.50), (0.50, 0.50)),
}

# Space beside a line wider than 0.3 um (Metal1) or 0.39 um (above), M1.e and Mn.e
WIDE_SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24}

MINIMUM_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144}


def kit_layers():
    """Layer and datatype by name, such as 'Metal1.pin', from the kit's layer properties."""
    text = (KIT / "tech/sg13g2.lyp").read_text()
    return {name: (int(layer), int(datatype))
            for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s*</name>\s*<source>\s*(\d+)/(\d+)", text)}


LAYERS = kit_layers()


def um(value):
    """A length as the PCells take it, such as '9.4u'."""
    return f"{round(value, 4):g}u"


def snap(value):
    return round(value / GRID_UM) * GRID_UM


class Box:
    """A rectangle in um."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @classmethod
    def of(cls, box):
        return cls(box.left, box.bottom, box.right, box.top)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def centre(self):
        return (self.left + self.right) / 2, (self.bottom + self.top) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def joined(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def dbox(self):
        return pya.DBox(snap(self.left), snap(self.bottom), snap(self.right), snap(self.top))

    def __repr__(self):
        return f"Box({self.left:.3f}, {self.bottom:.3f}, {self.right:.3f}, {self.top:.3f})"


def hull(boxes):
    boxes = list(boxes)
    outline = boxes[0]
    for box in boxes[1:]:
        outline = outline.joined(box)
    return outline


class Drawing:
    """A top cell on SG13G2 with the kit's PCells and the routing steps."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        if pya.Library.library_by_name(LIBRARY) is None:
            raise RuntimeError(f"PCell library {LIBRARY} is not loaded: run klayout with KLAYOUT_PATH={KIT}")

    def layer(self, name):
        if "." not in name:
            name += ".drawing"
        return self.layout.layer(*LAYERS[name])

    def device(self, pcell, x=0.0, y=0.0, rotation=0, mirror=False, **parameters):
        """Place a kit PCell with its origin at (x, y); mirror flips it about the x axis first."""
        cell = self.layout.create_cell(pcell, LIBRARY, parameters)
        if cell is None:
            raise RuntimeError(f"{LIBRARY} has no PCell {pcell}")
        transform = pya.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        return Device(self, self.top.insert(pya.DCellInstArray(cell.cell_index(), transform)))

    def polygons(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer)))
        return list(region.merged().each())

    def rect(self, layer, box):
        self.top.shapes(self.layer(layer)).insert(box.dbox())
        return box

    def wire(self, layer, start, end, width=0.3):
        """A straight wire whose square ends cover the points start and end."""
        (x0, y0), (x1, y1) = start, end
        if abs(x0 - x1) > 1e-6 and abs(y0 - y1) > 1e-6:
            raise ValueError(f"{self.name}: {layer} wire from {start} to {end} is not straight")
        half = width / 2
        return self.rect(layer, Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))

    def route(self, layer, points, width=0.3):
        for start, end in zip(points, points[1:]):
            self.wire(layer, start, end, width)

    def cuts(self, box, lower, upper, fill=False):
        """Fill box with a centred cut array between two adjacent layers and draw box on both metals.

        With fill, a pad below the minimum area grows along its longer side; leave it off where
        the box lands on a larger shape, or the growth may open a notch."""
        cut, size, space, wide_space, below, above = CUTS[lower, upper]
        side, end = max(below[0], above[0]), max(below[1], above[1])

        # Try the end enclosure along x and along y
        arrays = [self._array(box, margin_x, margin_y, size, space, wide_space)
                  for margin_x, margin_y in ((end, side), (side, end))]
        columns, rows, pitch = max(arrays, key=lambda array: array[0] * array[1])
        if columns < 1 or rows < 1:
            raise ValueError(f"{self.name}: {box} holds no {cut}")

        # Centre the array
        width, height = (columns - 1) * pitch[0] + size, (rows - 1) * pitch[1] + size
        left, bottom = snap(box.centre[0] - width / 2), snap(box.centre[1] - height / 2)
        shapes = self.top.shapes(self.layer(cut))
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch[0], bottom + row * pitch[1]
                shapes.insert(Box(x, y, x + size, y + size).dbox())

        for layer in (lower, upper):
            if layer in METALS:
                self.rect(layer, self._filled(box, layer) if fill else box)
        return box

    @staticmethod
    def _filled(box, layer):
        area = MINIMUM_AREA.get(layer, 0.0) + 0.005
        if box.width * box.height >= area:
            return box
        if box.height >= box.width:
            return box.grown(0, (area / box.width - box.height) / 2 + GRID_UM)
        return box.grown((area / box.height - box.width) / 2 + GRID_UM, 0)

    @staticmethod
    def _array(box, margin_x, margin_y, size, space, wide_space):
        def count(length, gap):
            return max(0, int(math.floor((length + gap + 1e-6) / (size + gap))))

        columns, rows = count(box.width - 2 * margin_x, space), count(box.height - 2 * margin_y, space)
        if min(columns, rows) <= 3 or wide_space == space:
            return columns, rows, (size + space, size + space)

        # Widen the pitch one way only, the way that loses fewer cuts
        by_column = count(box.width - 2 * margin_x, wide_space), rows, (size + wide_space, size + space)
        by_row = columns, count(box.height - 2 * margin_y, wide_space), (size + space, size + wide_space)
        return max((by_column, by_row), key=lambda array: array[0] * array[1])

    def via(self, box, lower, upper, fill=False):
        """Stack cut arrays in box from layer lower up to layer upper."""
        start = METALS.index(lower) if lower in METALS else -1
        levels = ([] if lower in METALS else [lower]) + METALS[max(start, 0):METALS.index(upper) + 1]
        for below, above in zip(levels, levels[1:]):
            self.cuts(box, below, above, fill)
        return box

    def stack(self, x, y, lower, upper, size=0.4):
        """A square via stack centred at (x, y)."""
        return self.via(Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2), lower, upper, True)

    def label(self, net, layer, box):
        """Mark a port in the top cell: a pin shape on the metal and its text."""
        self.rect(f"{layer}.pin", box)
        text = pya.DText(net, pya.DTrans(snap(box.centre[0]), snap(box.centre[1])))
        text.size = 0.2
        self.top.shapes(self.layer(f"{layer}.pin")).insert(text)

    def write(self, path):
        path = Path(path)
        if not path.is_absolute():
            path = ROOT / path
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        box = Box.of(self.top.dbbox())
        print(f"{self.name}: {box.width:.2f} x {box.height:.2f} um = {box.width * box.height:.0f} um2, wrote {path}")
        return path


class Device:
    """A placed PCell and its drawn shapes in top cell coordinates."""

    def __init__(self, drawing, instance):
        self.drawing = drawing
        self.instance = instance

    def local(self, layer):
        return [Box.of(polygon.bbox().to_dtype(DBU)) for polygon in self.drawing.polygons(self.instance.cell, layer)]

    def placed(self, box):
        return Box.of(box.dbox().transformed(self.instance.dcplx_trans))

    def shapes(self, layer):
        return [self.placed(box) for box in self.local(layer)]

    def bbox(self, layer=None):
        if layer is None:
            return Box.of(self.instance.dbbox())
        return hull(self.shapes(layer))

    def shift(self, dx, dy):
        self.instance.transform(pya.DTrans(snap(dx), snap(dy)))


class Npn:
    """An npn13G2 unit: base and collector strips on Metal1, emitter strip on Metal2, substrate ring."""

    def __init__(self, drawing, name, nx, flipped):
        self.name, self.flipped = name, flipped
        self.device = drawing.device("npn13G2", mirror=flipped, Nx=nx)
        strips = sorted(self.device.local("Metal1"), key=lambda box: box.centre[1])
        self.base = self.device.placed(strips[0])
        self.collector = self.device.placed(strips[-1])
        self.emitter = self.device.shapes("Metal2")[0]

        # Read the ring off the largest Activ polygon
        ring = max(drawing.polygons(self.device.instance.cell, "Activ"), key=lambda polygon: polygon.area())
        outer = Box.of(ring.bbox().to_dtype(DBU))
        hole = Box.of(pya.Polygon(list(ring.each_point_hole(0))).bbox().to_dtype(DBU))
        self.ring = self.device.placed(outer)
        self.thickness = hole.left - outer.left

    @property
    def hole(self):
        return self.ring.grown(-self.thickness)

    def shift(self, dx, dy):
        dx, dy = snap(dx), snap(dy)
        self.device.shift(dx, dy)
        for name in ("base", "collector", "emitter", "ring"):
            setattr(self, name, getattr(self, name).moved(dx, dy))


class Mos:
    """A MOS PCell: source and drain strips on Metal1 from left to right, and its gate fingers."""

    def __init__(self, drawing, pcell, w, l, ng=1):
        self.drawing = drawing
        self.device = drawing.device(pcell, w=um(w), l=um(l), ng=str(ng))
        self.active = self.device.bbox("Activ")
        self.fingers = sorted(self.device.shapes("GatPoly"), key=lambda box: box.left)
        self.strips = sorted(self.device.shapes("Metal1"), key=lambda box: box.left)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def shift(self, dx, dy):
        dx, dy = snap(dx), snap(dy)
        self.device.shift(dx, dy)
        self.active = self.active.moved(dx, dy)
        self.fingers = [box.moved(dx, dy) for box in self.fingers]
        self.strips = [box.moved(dx, dy) for box in self.strips]

    def gate(self, side="top", offset=0.0):
        """Join the fingers with a contacted poly bar on one side and return its Metal1 pad.

        The kit's MOS PCells leave the gate uncontacted. The pad clears the source and drain strips
        by 0.22 um; a gate under 0.3 um gets a 0.3 um pad, moved by offset along x."""
        left = min(box.left for box in self.fingers)
        right = max(box.right for box in self.fingers)
        pad_left, pad_right = left, right
        if right - left < 0.3:
            middle = (left + right) / 2 + offset
            pad_left, pad_right = middle - 0.15, middle + 0.15
        if side == "top":
            edge = max(box.top for box in self.fingers)
            bar = Box(min(left, pad_left), edge, max(right, pad_right), edge + 0.34)
            pad = Box(pad_left, edge + 0.04, pad_right, edge + 0.34)
        else:
            edge = min(box.bottom for box in self.fingers)
            bar = Box(min(left, pad_left), edge - 0.34, max(right, pad_right), edge)
            pad = Box(pad_left, edge - 0.34, pad_right, edge - 0.04)
        self.drawing.rect("GatPoly", bar)
        self.drawing.cuts(pad, "GatPoly", "Metal1")
        return pad

    def tap(self, strip, bottom, top, upper="Metal2"):
        """A via stack on a source or drain strip up to layer upper, from bottom to top."""
        middle = strip.centre[0]
        return self.drawing.via(Box(middle - 0.105, bottom, middle + 0.105, top), "Metal1", upper, True)


def npn_rows(drawing, rows, x=0.0, y=0.0, align="centre"):
    """Place rows of npn13G2 units, each given as (name, Nx), so that neighbours share their ring.

    Even rows are flipped, so rows 0 and 1 turn their bases to each other. Shorter rows are
    centred on the longest or aligned to its left or right end. Returns the units row by row."""
    placed = [[Npn(drawing, name, nx, index % 2 == 0) for name, nx in row] for index, row in enumerate(rows)]
    widths = [sum(unit.ring.width - unit.thickness for unit in row) + row[0].thickness for row in placed]
    bottom = y
    for row, width in zip(placed, widths):
        left = x + snap((max(widths) - width) * {"left": 0.0, "centre": 0.5, "right": 1.0}[align])
        for unit in row:
            unit.shift(left - unit.ring.left, bottom - unit.ring.bottom)
            left += unit.ring.width - unit.thickness
        bottom += row[0].ring.height - row[0].thickness
    return placed


def tie_rings(drawing, units):
    """Cover the merged rings of npn units with ptap1 pieces and Metal1, and return the ring region.

    The npn13G2 PCell draws its substrate ring without contacts."""
    outer, holes = pya.Region(), pya.Region()
    for unit in units:
        outer.insert(unit.ring.dbox().to_itype(DBU))
        holes.insert(unit.hole.dbox().to_itype(DBU))
    region = (outer - holes).merged()
    for piece in region.decompose_trapezoids_to_region().each():
        box = Box.of(piece.bbox().to_dtype(DBU))
        drawing.device("ptap1", box.left, box.bottom, w=um(box.width), l=um(box.height))
    drawing.top.shapes(drawing.layer("Metal1")).insert(region)
    return Box.of(region.bbox().to_dtype(DBU))


def options(cell):
    """The output GDS and the sizing, from the script's -rd out= and -rd sizing= values."""
    import __main__
    output = Path(getattr(__main__, "out", f"build/gds/{cell}.gds"))
    sizing = Path(getattr(__main__, "sizing", "designs/lna/sizing.toml"))
    sizing = sizing if sizing.is_absolute() else ROOT / sizing
    print(f"{cell}: sizes from {sizing}")
    return output, load(sizing)
