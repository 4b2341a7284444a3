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
                          [(name, s.q1.nx) for name in names[columns:]]])
units = [unit for row in rows for unit in row]
print(f"{CELL}: Q1 as {len(rows[0])} + {len(rows[1])} units of Nx = {s.q1.nx}, bases to the middle")

# Join emitters along each row
emitters = []
for row in rows:
    strip = drawing.rect("Metal2", hull(unit.emitter for unit in row))
    drawing.cuts(strip, "Metal2", "Metal3")
    drawing.cuts(strip, "Metal3", "Metal4")
    emitters.append(strip)

# Spread E over both rows
plate = drawing.rect("Metal4", emitters[0].joined(emitters[1]))
drawing.cuts(plate, "Metal4", "Metal5")

# Fill the middle with the base
base = Box(min(unit.base.left for unit in units), emitters[0].top + gap,
           max(unit.base.right for unit in units), emitters[1].bottom - gap)
for unit in units:
    drawing.cuts(unit.base, "Metal1", "Metal2")
drawing.rect("Metal2", base)
drawing.cuts(base, "Metal2", "Metal3")

# Run collector bars outside the rows
# The bars keep 0.3 um off the emitter strips, which trims the collector to emitter capacitance.
edge = max(unit.ring.right for unit in units)
riser_left = max(plate.right, base.right) + 2 * gap
collectors = []
for row in rows:
    strip = hull(unit.collector for unit in row)
    if row[0].flipped:
        bar = Box(strip.left, row[0].ring.bottom, edge, strip.centre[1] + 0.15)
    else:
        bar = Box(strip.left, strip.centre[1] - 0.15, edge, row[0].ring.top)
    for unit in row:
        drawing.cuts(unit.collector, "Metal1", "Metal2")
    drawing.rect("Metal2", bar)
    drawing.cuts(Box(riser_left, bar.bottom, edge, bar.top), "Metal2", "Metal3")
    collectors.append(bar)

# Join the collector bars
riser = drawing.rect("Metal3", Box(riser_left, collectors[0].bottom, edge, collectors[1].top))

# Tie the substrate rings
array = tie_rings(drawing, units)
print(f"{CELL}: Q1 array {array.width:.2f} x {array.height:.2f} um")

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
drawing.label("COL", "Metal3", riser)
drawing.label("E", "Metal5", plate)
drawing.label("GND", "Metal1", Box(array.left, array.bottom, array.centre[0], array.bottom + units[0].thickness))

drawing.write(output)
