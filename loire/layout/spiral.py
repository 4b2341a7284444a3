# Degeneration spiral cell

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import pya  # noqa: E402

from loire.layout.common import DBU, Box, Drawing, options, um  # noqa: E402
from loire.spiral import DRAWING_GRID, TOPVIA2_ENCLOSURE, Plan, Spiral, grid, grid_up, intercept  # noqa: E402

CELL = "inductor2_le"

# ptap ring outside IND: the space to IND's PWell:block (PWB.f asks 0.24 um) and its width
RING_GAP = 0.5
RING_WIDTH = 2.0

# The feeds run this far beyond the ring, where the cell's pins LA and LB sit
FEED_TAIL = 1.0

# Metal1 shield: four combs, one under each side of the octagon, with fingers normal to the turns
# that stop CLEARANCE short of the diagonals on either side, so that the combs never touch and no
# loop closes round the centre. Each comb's spine runs outside the outer turn, and one strap ties
# it to the ring. The fingers' slots keep M1.e (0.22 um beside a line over 0.3 um wide).
SHIELD_MARGIN = 2.0
SPINE_WIDTH = 2.0
FINGER_WIDTH = 4.7
FINGER_SLOT = 0.3
CLEARANCE = 0.3
STRAP_WIDTH = 2.0

# Length of the cut that replaces a 45-degree corner, which the width checks would flag
CHOP = 0.2

BIG = 1e4

# Draw the spiral about the origin in the topology that the kit's KLayout LVS deck reads as an
# inductor, every crossing on a TopMetal1 bridge. loire.spiral.Plan places the pieces, so that the
# model counts the same bridges, feeds and cuts.
output, sizing = options(CELL)
coil = sizing.spiral
plan = Plan.of(Spiral(coil.w_um * 1e-6, coil.s_um * 1e-6, coil.d_um * 1e-6, coil.turns))
w, turns = plan.w, plan.turns
drawing = Drawing(CELL)
print(f"{CELL}: w {w} um, s {plan.s} um, d {plan.d} um, {turns} turns; outer apothem {plan.outer:.3f} um")


def dbu(value):
    return int(round(value / DBU))


def point(x, y):
    return pya.Point(dbu(x), dbu(y))


def polygon(points):
    return pya.Region(pya.Polygon([point(x, y) for x, y in points]))


def box(left, bottom, right, top):
    return pya.Region(pya.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))


def octagon(apothem):
    """Octagon with straight sides at this apothem and diagonals at the apothem snapped to the grid."""
    a, c = grid(apothem), intercept(apothem)
    return polygon([(c - a, a), (a, c - a), (a, a - c), (c - a, -a), (a - c, -a), (-a, a - c), (-a, c - a),
                    (a - c, a)])


def band(turn):
    return octagon(plan.inner(turn) + w) - octagon(plan.inner(turn))


def label(net, layer, outline):
    """A port: the pin shape and its text, and the text again on the layer's text purpose, which
    the kit's KLayout LVS deck reads."""
    drawing.label(net, layer, outline)
    text = pya.DText(net, pya.DTrans(*outline.centre))
    text.size = 0.2
    drawing.top.shapes(drawing.layer(f"{layer}.text")).insert(text)


def insert(layer, region):
    drawing.top.shapes(drawing.layer(layer)).insert(region)


QUADRANTS = {"top right": pya.Trans.R0, "top left": pya.Trans.M90, "bottom right": pya.Trans.M0,
             "bottom left": pya.Trans.R180}


def chopped(region):
    """The region with every 45-degree corner cut back by CHOP along its straight edge."""
    result = pya.Region()
    for piece in region.merged().each():
        points = list(piece.each_point_hull())
        area = sum(a.x * b.y - b.x * a.y for a, b in zip(points, points[1:] + points[:1]))
        turn = 1 if area > 0 else -1
        kept = []
        for index, here in enumerate(points):
            before, after = points[index - 1], points[(index + 1) % len(points)]
            incoming, outgoing = here - before, after - here
            cross = incoming.x * outgoing.y - incoming.y * outgoing.x
            back = pya.Vector(-incoming.x, -incoming.y)
            dot = back.x * outgoing.x + back.y * outgoing.y
            cosine = dot / (back.length() * outgoing.length())
            if cross * turn > 0 and cosine > 0.7:
                # A convex 45-degree corner: step CHOP along the straight edge and the diagonal
                step = dbu(CHOP)
                legs = []
                for vector in (back, outgoing):
                    straight = vector.x == 0 or vector.y == 0
                    unit_x = (vector.x > 0) - (vector.x < 0)
                    unit_y = (vector.y > 0) - (vector.y < 0)
                    legs.append((straight, pya.Vector(unit_x * step, unit_y * step)))
                first = here + legs[0][1]
                second = here + legs[1][1]
                kept += [first, second]
            else:
                kept.append(here)
        result.insert(pya.Polygon(kept))
    return result.merged()


# Turns, with the gaps that the crossings and feeds open
crossings = plan.crossings()
tm2 = pya.Region()
for turn in range(turns):
    ring = band(turn)
    top = turn % 2 == 1 or turn + 1 < turns
    bottom = turn == 0 or (turn % 2 == 1 and turn + 1 < turns) or (turn % 2 == 0 and turn >= 2)
    if top:
        ring -= box(-plan.gap, 0, plan.gap, BIG)
    if bottom:
        half = plan.feed_gap if turn == 0 else plan.gap
        ring -= box(-half, -BIG, half, 0)
    tm2 += ring


def crossing(turn):
    """TopMetal2 from the inner turn's left end to the outer turn's right end, at the top, and its
    TopMetal1 mirror, each keeping the trace width on the diagonal."""
    low, high = plan.inner(turn), plan.inner(turn + 1)
    middle = low + w / 2 + plan.pitch / 2
    lower = grid(middle - w / math.sqrt(2))
    upper = grid(lower + w * math.sqrt(2))
    gap = plan.gap
    points = [(-gap, low), (low - lower, low), (high - lower, high), (gap, high), (gap, high + w),
              (high + w - upper, high + w), (low + w - upper, low + w), (-gap, low + w)]
    metal2 = polygon(points)
    metal1 = polygon([(-x, y) for x, y in points])
    return metal2, metal1


def pad(apothem, start, end, quadrant):
    """TopMetal1 under the turn from x = start along the top and down the diagonal, with its
    TopVia2 cuts, turned into the quadrant. A pad that ends on the diagonal ends normal to it, so
    that it keeps the trace width there."""
    cuts = plan.pad_vias(apothem, start, end)
    if not cuts:
        raise RuntimeError(f"{CELL}: no TopVia2 fits on the pad at apothem {apothem} um from x = {start} um")
    left, low, right, high = cuts[-1]
    turn = octagon(apothem + w) - octagon(apothem)
    flat_row = abs(low - cuts[0][1]) < 1e-6
    if end is not None or flat_row:
        stop = end if end is not None else grid_up(right + TOPVIA2_ENCLOSURE)
        shape = turn & box(start, 0, stop, BIG)
    else:
        # The end x - y = reach clears the last cut's far corner, on twice the grid like the diagonals
        reach = intercept((right - low + TOPVIA2_ENCLOSURE * math.sqrt(2)) / math.sqrt(2) + DRAWING_GRID)
        shape = turn & box(start, 0, BIG, BIG) & polygon([(reach, 0), (reach + BIG, BIG), (0, BIG), (0, 0)])
    vias = pya.Region()
    for cut in cuts:
        vias.insert(pya.Box(*(dbu(value) for value in cut)))
    transform = QUADRANTS[quadrant]
    return chopped(shape).transformed(transform), vias.transformed(transform), len(cuts)


# Crossings and their bridges' pads
tm1, topvia2 = pya.Region(), pya.Region()
for turn, at_top in crossings:
    metal2, metal1 = crossing(turn)
    end = plan.pad_end(turn, at_top)
    inner_pad, inner_vias, inner_count = pad(plan.inner(turn), plan.gap, end, "top right")
    outer_pad, outer_vias, outer_count = pad(plan.inner(turn + 1), plan.gap, end, "top left")
    metal1 = metal1 + inner_pad + outer_pad
    vias = inner_vias + outer_vias
    if not at_top:
        metal2, metal1, vias = (region.transformed(pya.Trans.M0) for region in (metal2, metal1, vias))
    tm2 += metal2
    tm1 += metal1
    topvia2 += vias
    print(f"{CELL}: turns {turn} and {turn + 1} cross at the {'top' if at_top else 'bottom'}, "
          f"{inner_count} and {outer_count} TopVia2 at the bridge's ends")

# Feeds from the inner turn's ends down through the keep-out and the ring
ring_inner = plan.keepout + RING_GAP
ring_outer = ring_inner + RING_WIDTH
tail = -(ring_outer + FEED_TAIL)
feed_layer = "TopMetal2" if turns == 1 else "TopMetal1"
feeds = {}
for name, sign in (("LA", -1), ("LB", 1)):
    near, far = plan.feed_gap, plan.feed_gap + plan.feed_width
    left, right = sorted((sign * near, sign * far))
    strip = box(left, tail, right, -plan.inner(0))
    feeds[name] = Box(left, tail, right, -plan.inner(0))
    if turns == 1:
        tm2 += strip
        continue
    quadrant = "bottom left" if sign < 0 else "bottom right"
    shape, vias, count = pad(plan.inner(0), plan.feed_gap, None, quadrant)
    tm1 += strip + shape
    topvia2 += vias
    print(f"{CELL}: feed {name} {plan.feed_width} um wide on {feed_layer}, {count} TopVia2 at the inner turn")

insert("TopMetal2", tm2.merged())
insert("TopMetal1", tm1.merged())
insert("TopVia2", topvia2)

# Recognition layers of section 6.12: IND round the spiral, its pins on the feeds at IND's edge,
# their texts, the device text, and PWell:block for the substrate terminal
marker = octagon(plan.keepout)
insert("IND", marker)
insert("PWell.block", marker)
edge = -grid(plan.keepout)
for name, feed in feeds.items():
    pin = Box(feed.left, edge - 1.0, feed.right, edge + 1.0)
    drawing.rect("IND.pin", pin)
    text = pya.DText(name, pya.DTrans(*pin.centre))
    text.size = w / 2
    drawing.top.shapes(drawing.layer("IND.text")).insert(text)
device = pya.DText("inductor2", pya.DTrans(0, 0))
device.size = w
drawing.top.shapes(drawing.layer("TEXT")).insert(device)

# The cell's ports LA and LB at the feeds' ends beyond the ring
for name, feed in feeds.items():
    label(name, feed_layer, Box(feed.left, tail, feed.right, tail + 1.0))


# Shield: four combs turned about the centre
def comb():
    reach = grid(plan.outer + SHIELD_MARGIN)
    spine = reach + SPINE_WIDTH
    sector = polygon([(CLEARANCE, 0), (spine, spine - CLEARANCE), (spine, CLEARANCE - spine)])
    pitch = FINGER_WIDTH + FINGER_SLOT
    fingers = pya.Region()
    count = int(math.ceil((spine + FINGER_WIDTH / 2) / pitch))
    for index in range(-count, count + 1):
        low = grid(index * pitch - FINGER_WIDTH / 2)
        fingers.insert(pya.Box(0, dbu(low), dbu(reach), dbu(low + FINGER_WIDTH)))
    fingers.insert(pya.Box(dbu(reach), dbu(-spine), dbu(spine), dbu(spine)))
    shape = chopped(fingers & sector)
    strap = box(spine - 0.5, -reach / 2 - STRAP_WIDTH / 2, ring_inner + RING_WIDTH / 2, -reach / 2 + STRAP_WIDTH / 2)
    return shape + strap


shield = pya.Region()
piece = comb()
for rotation in (pya.Trans.R0, pya.Trans.R90, pya.Trans.R180, pya.Trans.R270):
    shield += piece.transformed(rotation)
shield = shield.merged()
print(f"{CELL}: Metal1 shield of four combs, fingers {FINGER_WIDTH} um with {FINGER_SLOT} um slots")

# ptap ring outside IND, drawn as kit ptap1 pieces with Metal1 over them
square = box(-ring_outer, -ring_outer, ring_outer, ring_outer) - box(-ring_inner, -ring_inner, ring_inner, ring_inner)
for trapezoid in square.decompose_trapezoids_to_region().each():
    outline = Box.of(trapezoid.bbox().to_dtype(DBU))
    drawing.device("ptap1", outline.left, outline.bottom, w=um(outline.width), l=um(outline.height))
insert("Metal1", (shield + square).merged())
label("GND", "Metal1", Box(-ring_outer, -ring_outer, -ring_inner, -ring_inner + 2.0))
print(f"{CELL}: ptap ring {RING_WIDTH} um wide, {RING_GAP} um outside IND")

drawing.write(output)
