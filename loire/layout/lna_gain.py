# Gain cell layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from loire.layout.common import WIDE_SPACE, Box, Drawing, hull, npn_rows, options, tie_rings, um  # noqa: E402

CELL = "lna_gain"
output, s = options(CELL)
drawing = Drawing(CELL)
gap = WIDE_SPACE["Metal2"]

# Place Q1 in two rows
names = [f"Q1_{index + 1}" for index in range(s.q1.units)]
columns = -(-s.q1.units // 2)
rows = npn_rows(drawing, [[(name, s.q1.nx) for name in names[:columns]],
                          [(name, s.q1.nx) for name in names[columns:]]], align="right")
units = [unit for row in rows for unit in row]
print(f"{CELL}: Q1 as {len(rows[0])} + {len(rows[1])} units of Nx = {s.q1.nx}, bases to the middle")

# Tie the substrate rings
array = tie_rings(drawing, units)
print(f"{CELL}: Q1 array {array.width:.2f} x {array.height:.2f} um")

# Keep base and collector Metal2 away from the emitter
# Lateral Metal2 coupling dominates once nothing lies above the emitter, so base and collector reach
# their Via1 landings on Metal1 and meet Metal2 only this far from the emitter strip.
clearance = {"base": 1.3, "collector": 1.5}


def reach(unit, strip, upward, clear):
    """Extend a strip on Metal1 to 0.25 um inside the ring and land Via1 at least clear from the emitter."""
    if upward:
        metal = Box(strip.left, strip.bottom, strip.right, unit.hole.top - 0.25)
        landing = Box(strip.left, unit.emitter.top + clear, strip.right, metal.top)
    else:
        metal = Box(strip.left, unit.hole.bottom + 0.25, strip.right, strip.top)
        landing = Box(strip.left, metal.bottom, strip.right, unit.emitter.bottom - clear)
    drawing.rect("Metal1", metal)
    return drawing.cuts(landing, "Metal1", "Metal2")


# Fill the middle with the base
emitters = [hull(unit.emitter for unit in row) for row in rows]
clear = clearance["base"]
base = drawing.rect("Metal2", Box(min(unit.base.left for unit in units), emitters[0].top + clear,
                                  max(unit.base.right for unit in units), emitters[1].bottom - clear))
for unit in units:
    reach(unit, unit.base, unit.flipped, clear)

# Reserve the emitter junction beyond the base
junction = Box(base.right + gap, emitters[0].bottom, array.right + 1.0, emitters[1].top)

# Stack each row's emitters up to TopMetal2
# TopMetal1 and TopMetal2 take 2 um, which still clears the unit's base and collector strips.
# The row's cuts stop 1.1 um short of the junction, whose own cuts would otherwise crowd them.
tops = []
for strip in emitters:
    strip = Box(strip.left, strip.bottom, junction.right, strip.top)
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        drawing.rect(layer, strip)
    middle = strip.centre[1]
    top = Box(strip.left, middle - 1.0, junction.right, middle + 1.0)
    for layer in ("TopMetal1", "TopMetal2"):
        drawing.rect(layer, top)
    tops.append(top)

    # Skip the row's cuts when the junction covers its only unit
    cut = Box(strip.left, strip.bottom, junction.left - 1.1, strip.top)
    if cut.width >= 2.0:
        drawing.via(cut, "Metal2", "TopMetal1")
        drawing.cuts(Box(cut.left, top.bottom, cut.right, top.top), "TopMetal1", "TopMetal2")

# Join both rows at the junction
drawing.via(junction, "Metal2", "TopMetal1")
plate = drawing.cuts(Box(junction.left, tops[0].bottom, junction.right, tops[1].top), "TopMetal1", "TopMetal2")
print(f"{CELL}: E joined at the right end, {junction.width:.2f} um wide from Metal2 to TopMetal2")

# Run collector bars outside the rows
clear = clearance["collector"]
riser_left = junction.right + gap
riser_right = riser_left + 2.0
collectors = []
for row, strip in zip(rows, emitters):
    left = min(unit.collector.left for unit in row)
    if row[0].flipped:
        bar = Box(left, row[0].ring.bottom, riser_right, strip.bottom - clear)
    else:
        bar = Box(left, strip.top + clear, riser_right, row[0].ring.top)
    for unit in row:
        reach(unit, unit.collector, not unit.flipped, clear)
    collectors.append(drawing.rect("Metal2", bar))

# Join the collector bars around the junction
riser = drawing.rect("Metal2", Box(riser_left, collectors[0].bottom, riser_right, collectors[1].top))
print(f"{CELL}: base {clearance['base']} um and collector {clear} um clear of the emitter on Metal2")

# Stand Rb1 beside the array
resistor = drawing.device("rppd", w=um(s.rb1.w_um), l=um(s.rb1.l_um), b="0")
outline = resistor.bbox()
resistor.shift(array.left - 0.8 - outline.right, array.centre[1] - outline.centre[1])
heads = sorted(resistor.shapes("Metal1"), key=lambda box: box.bottom)
for head in heads:
    drawing.cuts(head, "Metal1", "Metal2")

# Bring the base out to Rb1
upper = heads[-1]
drawing.rect("Metal2", Box(upper.left, base.bottom, base.left, base.top))
drawing.rect("Metal2", Box(upper.left, base.bottom, upper.right, upper.top))
print(f"{CELL}: Rb1 of {s.rb1.w_um} x {s.rb1.l_um} um beside the array")

# Label the ports
drawing.label("VB", "Metal2", heads[0])
drawing.label("B", "Metal2", Box(upper.right + gap, base.bottom, array.left, base.top))
drawing.label("COL", "Metal2", riser)
drawing.label("E", "TopMetal2", plate)
drawing.label("GND", "Metal1", Box(array.left, array.bottom, array.centre[0], array.bottom + units[0].thickness))

drawing.write(output)
