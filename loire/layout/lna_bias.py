# Bias cell layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from loire.layout.common import (WIDE_SPACE, Box, Drawing, Mos, hull, npn_rows, options,  # noqa: E402
                                 tie_rings, um)

CELL = "lna_bias"
output, s = options(CELL)
drawing = Drawing(CELL)
gap = WIDE_SPACE["Metal2"]

def diode(unit):
    """Tie a unit's collector to its base with Metal1 bars beside the emitter fingers."""
    low, high = sorted((unit.base.centre[1], unit.collector.centre[1]))
    fingers = hull(box for box in unit.device.shapes("Metal1") if low < box.centre[1] < high)
    left = max(unit.base.left, unit.collector.left)
    right = min(unit.base.right, unit.collector.right)
    bottom = min(unit.base.bottom, unit.collector.bottom)
    top = max(unit.base.top, unit.collector.top)
    drawing.rect("Metal1", Box(left, bottom, fingers.left - 0.25, top))
    drawing.rect("Metal1", Box(fingers.right + 0.25, bottom, right, top))


def ground_emitter(unit):
    """Run a unit's emitter strip out over its ring and down onto the grounded Metal1."""
    strip = drawing.rect("Metal2", Box(unit.ring.left, unit.emitter.bottom, unit.ring.right, unit.emitter.top))
    for left in (unit.ring.left, unit.ring.right - unit.thickness):
        drawing.cuts(Box(left, strip.bottom, left + unit.thickness, strip.top), "Metal1", "Metal2")


def collector_bar(units, left, right):
    """A Metal2 bar from x = left to right on the outer side of a row, over the collectors of units.

    The bar stops 0.3 um inside the ring, which keeps the ring's Metal2 free for ground."""
    for unit in units:
        drawing.cuts(unit.collector, "Metal1", "Metal2")
    first = units[0]
    if first.flipped:
        bar = Box(left, first.hole.bottom + 0.3, right, first.emitter.bottom - gap - 0.01)
    else:
        bar = Box(left, first.emitter.top + gap + 0.01, right, first.hole.top - 0.3)
    return drawing.rect("Metal2", bar)


def base_plate(rows):
    """A Metal2 plate between two rows over every base strip.

    The base strips reach 0.235 um from the emitter strips, under Mn.e's 0.24 um, so their via
    landings are cut back to the plate's edges."""
    units = [unit for row in rows for unit in row]
    plate = Box(min(unit.base.left for unit in units), rows[0][0].emitter.top + gap + 0.01,
                max(unit.base.right for unit in units), rows[1][0].emitter.bottom - gap - 0.01)
    for unit in units:
        base = unit.base
        drawing.cuts(Box(base.left, max(base.bottom, plate.bottom), base.right, min(base.top, plate.top)),
                     "Metal1", "Metal2")
    return drawing.rect("Metal2", plate)


def stand(device, x, top=None, bottom=None, fingers=None):
    """Move a Mos to x by the top or bottom of its Activ, or by the lower ends of its fingers."""
    if top is not None:
        dy = top - device.active.top
    elif bottom is not None:
        dy = bottom - device.active.bottom
    else:
        dy = fingers - min(box.bottom for box in device.fingers)
    device.shift(x - device.active.left, dy)


# Place QA and QB, ABBA over BAAB
count = s.ptat.units
pattern = ["A" if index % 4 in (0, 3) else "B" for index in range(count)]
opposite = ["B" if kind == "A" else "A" for kind in pattern]
numbers = {"A": iter(range(1, 2 * count + 1)), "B": iter(range(1, 2 * count + 1))}
sizes = {"A": s.ptat.nx_a, "B": s.ptat.nx_b}
lower = [("QS", s.startup.sense_nx)] + [(f"Q{kind}{next(numbers[kind])}", sizes[kind]) for kind in pattern]
upper = [(f"Q{kind}{next(numbers[kind])}", sizes[kind]) for kind in opposite]
ptat = npn_rows(drawing, [lower, upper], align="right")
ptat_units = [unit for row in ptat for unit in row]
sense = ptat[0][0]
pair_a = [unit for unit in ptat_units if unit.name.startswith("QA")]
pair_b = [unit for unit in ptat_units if unit.name.startswith("QB")]
ptat_box = hull(unit.ring for unit in ptat_units)
thickness = sense.thickness
print(f"{CELL}: QA/QB as {' '.join(pattern)} over {' '.join(opposite)} with QS at the left end, "
      f"{ptat_box.width:.2f} x {ptat_box.height:.2f} um")

# Wire QA as diodes
for unit in pair_a:
    diode(unit)

# Ground QA and QS emitters
for unit in pair_a + [sense]:
    ground_emitter(unit)

# Spread ptat_base between the rows
ptat_base = base_plate(ptat)

# Join QB emitters on Metal4
for unit in pair_b:
    drawing.rect("Metal2", unit.emitter)
    drawing.cuts(unit.emitter, "Metal2", "Metal3")
    drawing.cuts(unit.emitter, "Metal3", "Metal4")
for row in ptat:
    members = [unit for unit in row if unit in pair_b]
    for left, right in zip(members, members[1:]):
        if right.ring.left < left.ring.right:
            drawing.rect("Metal2", left.emitter.joined(right.emitter))
ptat_emitter = drawing.rect("Metal4", hull(unit.emitter for unit in pair_b))

# Make the remaining devices
# Line Qref's rows up on the left, where the logic's ground strip and Rptat meet its ring. A shorter
# row centred over the other left them on bare substrate, joined to GND only through the ptap.
columns = -(-s.qref.units // 2)
names = [f"QR{index + 1}" for index in range(s.qref.units)]
qref = npn_rows(drawing, [[(name, s.qref.nx) for name in names[:columns]],
                          [(name, s.qref.nx) for name in names[columns:]]], align="left")
qref_units = [unit for row in qref for unit in row]
segments = [drawing.device("rppd", rotation=90, w=um(s.rbal.w_um), l=um(s.rbal.l_um), b="0")
            for _ in range(s.rbal.segments)]
rptat = drawing.device("rppd", rotation=90, w=um(s.rptat.w_um), l=um(s.rptat.l_um), b="0")
powerdown = s.powerdown
nmos = {name: Mos(drawing, "nmos", w, l) for name, w, l in (
    ("MCL", powerdown.clamp_w_um, powerdown.l_um), ("MSW", s.startup.switch_w_um, s.startup.switch_l_um),
    ("MIN", powerdown.inverter_n_w_um, powerdown.l_um), ("MPD", powerdown.node_off_w_um, powerdown.l_um))}
pmos = {name: Mos(drawing, "pmos", w, l) for name, w, l in (
    ("MSU", s.startup.pullup_w_um, s.startup.pullup_l_um), ("MIP", powerdown.inverter_p_w_um, powerdown.l_um),
    ("MOFF", powerdown.gate_off_w_um, powerdown.l_um))}
logic = list(nmos.values()) + list(pmos.values())
mirror = {name: Mos(drawing, "pmos", s.mirror.w_um * scale, s.mirror.l_um, s.mirror.fingers * scale)
          for name, scale in (("MA", 1), ("MB", 1), ("MR", s.mirror.ratio))}

# Arrange the logic in columns
# MSU stands over MCL and MSW, MIP over MIN and MOFF over MPD, with gates facing a middle channel.
nmos_top, pmos_fingers = 2.2, 4.14
stand(nmos["MCL"], 0.5, top=nmos_top)
stand(nmos["MSW"], nmos["MCL"].active.right + 1.0, top=nmos_top)
stand(pmos["MSU"], 0.5, fingers=pmos_fingers)
x = max(pmos["MSU"].active.right, nmos["MSW"].active.right) + 1.0
stand(pmos["MIP"], x, fingers=pmos_fingers)
stand(nmos["MIN"], x, top=nmos_top)
x = max(pmos["MIP"].active.right, nmos["MIN"].active.right) + 1.2
stand(pmos["MOFF"], x, fingers=pmos_fingers)
stand(nmos["MPD"], x, top=nmos_top)
logic_width = max(device.active.right for device in logic) + 0.5

# Fix the startup and ptat_base tracks over QS
startup_x = sense.collector.right - 0.3
ptat_base_x = ptat_base.left + 0.45

# Size the cell
centre_left = startup_x + 0.75
centre_width = max(segments[0].bbox().width, rptat.bbox().width, logic_width)
qref_box = hull(unit.ring for unit in qref_units)
ma = mirror["MA"]
mirror_left = ptat_base_x - (ma.drains[0].centre[0] - ma.active.left)
right = max(ptat_box.right, centre_left + centre_width + 1.2 + qref_box.width,
            mirror_left + sum(device.active.width + 1.0 for device in mirror.values()) - 0.4)

# Stand Qref on the PTAT array's top ring
for unit in qref_units:
    unit.shift(right - qref_box.right, ptat_box.top - thickness - qref_box.bottom)
qref_box = hull(unit.ring for unit in qref_units)
centre_right = qref_box.left - 1.2
print(f"{CELL}: Qref as {len(qref[0])} + {len(qref[1])} units, {qref_box.width:.2f} x {qref_box.height:.2f} um")

# Ground Qref emitters
for unit in qref_units:
    ground_emitter(unit)

# Spread ref_base between the rows
ref_base = base_plate(qref)

# Collect VB at the left end
inner = qref_box.left + thickness
vb_bars = [collector_bar(row, inner, max(unit.collector.right for unit in row)) for row in qref]
vb_riser = drawing.rect("Metal3", Box(inner, vb_bars[0].bottom, min(unit.emitter.left for unit in qref_units) - 0.5,
                                      vb_bars[1].top))
for bar in vb_bars:
    drawing.cuts(Box(vb_riser.left, bar.bottom, vb_riser.right, bar.top), "Metal2", "Metal3")

# Collect mirror_gate at the right edge
riser_left = max(max(unit.emitter.right for unit in ptat_units) + 0.5, right - 2.0)
gate_bars = []
for row in ptat:
    members = [unit for unit in row if unit in pair_b]
    gate_bars.append(collector_bar(members, members[0].collector.left, right))
for bar in gate_bars:
    drawing.cuts(Box(riser_left, bar.bottom, right, bar.top), "Metal2", "Metal3")
gate_riser = drawing.rect("Metal3", Box(riser_left, gate_bars[0].bottom, right, gate_bars[1].top))

# Stack Rptat and the Rbal segments
bottom = ptat_box.top + 0.6
heads = []
for resistor in [rptat] + segments:
    outline = resistor.bbox()
    resistor.shift(centre_right - outline.right, bottom - outline.bottom)
    heads.append(sorted(resistor.shapes("Metal1"), key=lambda box: box.left))
    bottom += outline.height + 0.5
rptat_heads, heads = heads[0], heads[1:]
rbal_top = bottom - 0.5

# Join the Rbal segments in series
for index, (this, following) in enumerate(zip(heads, heads[1:])):
    side = index % 2
    drawing.rect("Metal1", this[side].joined(following[side]))

# Run VB into the lower collector bar
head = heads[0][1]
drawing.cuts(head, "Metal1", "Metal2")
level = vb_bars[0].centre[1]
drawing.rect("Metal2", Box(head.left, min(head.bottom, level - 0.3), head.right, max(head.top, level + 0.3)))
drawing.rect("Metal2", Box(head.left, level - 0.3, vb_bars[0].left + 0.5, level + 0.3))

# Run ref_base into the base plate
head = heads[-1][1 if s.rbal.segments % 2 == 0 else 0]
drawing.cuts(head, "Metal1", "Metal2")
level = ref_base.centre[1]
turn = max(box.right for box in heads[-1]) + 0.6
drawing.route("Metal2", [head.centre, (turn, head.centre[1]), (turn, level), (ref_base.left + 0.5, level)], 0.6)
print(f"{CELL}: Rptat under Rbal as {s.rbal.segments} segments of {s.rbal.l_um} um")

# Ground Rptat on the Qref ring
emitter_head, ground_head = rptat_heads
drawing.rect("Metal1", Box(ground_head.left, ground_head.bottom, qref_box.left + thickness, ground_head.top))

# Drop ptat_emitter to the plate
drawing.via(emitter_head, "Metal1", "Metal4")
drawing.rect("Metal4", Box(emitter_head.left, ptat_emitter.top - 1.0, emitter_head.right, emitter_head.top))
drawing.rect("Metal4", Box(min(emitter_head.left, ptat_emitter.left), ptat_emitter.top - 1.0,
                           max(emitter_head.right, ptat_emitter.left + 1.0), ptat_emitter.top))

# Move the logic over the Rbal stack
floor = rbal_top + 0.6
logic_left = centre_right - centre_width
for device in logic:
    device.shift(logic_left, floor)
nmos_top += floor

# Lay a ptap strip under the NMOS
ground_strip = drawing.rect("Metal1", Box(logic_left, floor, qref_box.left + thickness, floor + 0.6))
drawing.rect("Metal1", Box(qref_box.left, min(floor, qref_box.top - thickness), qref_box.left + thickness, floor + 0.6))
drawing.device("ptap1", logic_left, floor, w=um(centre_width), l=um(0.6))
for device in nmos.values():
    source = device.sources[0]
    drawing.rect("Metal1", Box(source.left, ground_strip.bottom, source.right, source.top))

# Gate BYP from a Metal2 bus
# The narrow gates take their pads 0.3 um towards the source, clear of the drain taps.
gates = {name: device.gate("top", -0.3) for name, device in nmos.items()}
gates.update({name: device.gate("bottom", -0.3) for name, device in pmos.items()})
byp_names = ("MCL", "MIN", "MPD", "MSU", "MIP")
byp_bus = drawing.rect("Metal2", Box(ptat_box.left, nmos_top + 0.95,
                                     max(gates[name].left for name in byp_names) + 0.3, nmos_top + 1.25))
for name in byp_names:
    pad = gates[name]
    landing = Box(pad.left, pad.bottom, pad.left + 0.3, pad.top)
    drawing.cuts(landing, "Metal1", "Metal2")
    drawing.rect("Metal2", landing.joined(Box(landing.left, byp_bus.bottom, landing.right, byp_bus.top)))

# Collect startup over the ptap strip
level = ground_strip.centre[1]
drawing.via(Box(startup_x - 0.15, sense.collector.bottom, startup_x + 0.15, sense.collector.top),
            "Metal1", "Metal3", True)
drawing.wire("Metal3", (startup_x, sense.collector.centre[1]), (startup_x, level))
drawing.stack(startup_x, level, "Metal2", "Metal3")
msu_drain = pmos["MSU"].drains[0]
drawing.wire("Metal2", (startup_x, level), (msu_drain.centre[0], level))
drain = nmos["MCL"].drains[0]
nmos["MCL"].tap(drain, drain.bottom, drain.top)
drawing.wire("Metal2", (drain.centre[0], level), drain.centre, 0.21)
pad = gates["MSW"]
landing = drawing.via(Box(pad.left, pad.bottom, pad.left + 0.3, pad.top), "Metal1", "Metal3", True)
drawing.wire("Metal3", (landing.centre[0], level), landing.centre)
drawing.stack(landing.centre[0], level, "Metal2", "Metal3")
pmos["MSU"].tap(msu_drain, msu_drain.bottom - 0.02, msu_drain.top + 0.5, "Metal3")
drawing.wire("Metal3", (msu_drain.centre[0], level), msu_drain.centre)
drawing.stack(msu_drain.centre[0], level, "Metal2", "Metal3")

# Join byp_n on Metal3
low, high = nmos["MIN"].drains[0], pmos["MIP"].drains[0]
nmos["MIN"].tap(low, low.bottom, low.top, "Metal3")
pmos["MIP"].tap(high, high.bottom, high.top, "Metal3")
drawing.wire("Metal3", low.centre, (low.centre[0], high.centre[1]), 0.21)
pad = gates["MOFF"]
drawing.via(pad, "Metal1", "Metal3", True)
drawing.wire("Metal3", (low.centre[0], pad.centre[1]), pad.centre)

# Place MA, MB and MR above the VDD rail
rail_bottom = max(max(device.active.top for device in pmos.values()) + 0.5, qref_box.top + 1.0)
x = mirror_left
for device in mirror.values():
    stand(device, x, bottom=rail_bottom + 1.6)
    x = device.active.right + 1.0
wells = hull(device.device.bbox("NWell") for device in mirror.values())
print(f"{CELL}: MA, MB, MR of {' + '.join(str(len(device.fingers)) for device in mirror.values())} "
      f"fingers in one n-well")

# Lay the VDD rail
rail = drawing.rect("Metal1", Box(min(ptat_box.left, wells.left), rail_bottom, right, rail_bottom + 1.0))
drawing.device("ntap1", rail.left + 0.5, rail.bottom, w=um(rail.width - 1.0), l=um(rail.height))

# Pull PMOS sources onto the rail
for device in mirror.values():
    for source in device.sources:
        drawing.rect("Metal1", Box(source.left, rail.top - 0.5, source.right, source.top))
for device in pmos.values():
    source = device.sources[0]
    drawing.rect("Metal1", Box(source.left, source.bottom, source.right, rail.bottom + 0.5))

# Join the mirror gates
pads = [device.gate("top") for device in mirror.values()]
gate_bus = drawing.rect("Metal1", Box(pads[0].left, pads[0].bottom, right, pads[0].top))

# Strap the mirror drains
drain_bars = {}
for name, device in mirror.items():
    low, high = device.active.bottom + 1.0, device.active.top - 1.0
    for drain in device.drains:
        device.tap(drain, low, high)
    drain_bars[name] = drawing.rect("Metal2", Box(device.drains[0].centre[0] - 0.105, low,
                                                  device.drains[-1].centre[0] + 0.105, high))

# Tie MB as a diode
bar = drain_bars["MB"]
drawing.cuts(Box(bar.left, gate_bus.bottom, bar.right, gate_bus.top), "Metal1", "Metal2")
drawing.rect("Metal2", Box(bar.left, bar.bottom, bar.right, gate_bus.top))

# Wrap the PMOS in one n-well
drawing.rect("NWell", Box(rail.left, rail.bottom - 0.31, right, gate_bus.top + 0.31))
logic_pmos = hull(device.active for device in pmos.values())
drawing.rect("NWell", Box(logic_pmos.left - 0.31, logic_pmos.bottom - 0.31, logic_pmos.right + 0.31, rail.bottom))

# Run ptat_base up to MA
bar = drain_bars["MA"]
drawing.stack(ptat_base_x, ptat_base.centre[1], "Metal2", "Metal3")
drawing.wire("Metal3", (ptat_base_x, ptat_base.centre[1]), (ptat_base_x, bar.centre[1]))
drawing.stack(ptat_base_x, bar.centre[1], "Metal2", "Metal3")

# Run mirror_gate up to the gate bus
drawing.rect("Metal3", Box(gate_riser.left, gate_riser.top - 0.5, gate_riser.right, gate_bus.top))
drawing.via(Box(gate_riser.left, gate_bus.bottom, gate_riser.right, gate_bus.top), "Metal1", "Metal3")
for device in (nmos["MSW"], pmos["MOFF"]):
    drain = device.drains[0]
    device.tap(drain, drain.bottom, drain.top, "Metal3")
    drawing.wire("Metal3", drain.centre, (drain.centre[0], gate_bus.centre[1]), 0.21)
    drawing.via(Box(drain.centre[0] - 0.15, gate_bus.bottom, drain.centre[0] + 0.15, gate_bus.top),
                "Metal1", "Metal3", True)

# Run VB up to MR
bar = drain_bars["MR"]
drawing.rect("Metal3", Box(vb_riser.left, vb_riser.top - 0.5, vb_riser.right, bar.top))
drawing.cuts(Box(vb_riser.left, bar.bottom, vb_riser.right, bar.top), "Metal2", "Metal3")

# Lay Cdec over the right end
cap = drawing.device("cmim", w=um(s.cdec.w_um), l=um(s.cdec.l_um))
outline = cap.bbox("Metal5")
cap.shift(right - outline.right, ptat_box.bottom - 0.2 - outline.bottom)
plate = cap.bbox("Metal5")
top_plate = cap.bbox("TopMetal1")
print(f"{CELL}: Cdec of {s.cdec.w_um} x {s.cdec.l_um} um over the right end")

# Ground the bottom plate through a ring under it
spots = [Box(ptat_box.left, ptat_box.bottom, ptat_box.right, ptat_box.bottom + thickness),
         Box(vb_riser.right + 0.5, qref_box.top - thickness, riser_left - 0.5, qref_box.top)]
for spot in spots:
    spot = Box(max(spot.left, plate.left) + 1.0, spot.bottom, min(spot.right, plate.right) - 1.0, spot.top)
    if spot.width >= 2.0:
        drawing.via(spot, "Metal1", "Metal5")
        break
else:
    raise RuntimeError(f"{CELL}: no grounded ring lies under Cdec")

# Bring the top plate out to a VB bus
# TopVia1 cannot land on the bottom plate, so the top plate reaches out to a Metal5 island beside it.
drain = nmos["MPD"].drains[0]
level = drain.centre[1]
island = Box(plate.left - 2.8, level - 1.0, plate.left - 0.8, level + 1.0)
drawing.rect("TopMetal1", Box(island.left, island.bottom, top_plate.left + 1.0, island.top))
drawing.cuts(island, "Metal5", "TopMetal1")
drawing.cuts(island, "Metal4", "Metal5")
vb_bus = drawing.rect("Metal4", Box(min(island.left, drain.left), level - 0.3,
                                    max(island.right, vb_riser.right), level + 0.3))
drawing.cuts(Box(vb_riser.left, vb_bus.bottom, vb_riser.right, vb_bus.top), "Metal3", "Metal4")
nmos["MPD"].tap(drain, drain.bottom, drain.top, "Metal4")

# Tie the substrate rings
tie_rings(drawing, ptat_units + qref_units)

# Join the ring grounds
drawing.rect("Metal1", Box(ptat_box.right - thickness, ptat_box.top - thickness, qref_box.left + thickness, ptat_box.top))

# Label the ports
drawing.label("VDD", "Metal1", Box(rail.left, rail.bottom, rail.left + 1.0, rail.top))
drawing.label("GND", "Metal1", Box(ptat_box.left, ptat_box.bottom, ptat_box.left + 1.0, ptat_box.bottom + thickness))
drawing.label("BYP", "Metal2", Box(byp_bus.left, byp_bus.bottom, byp_bus.left + 1.0, byp_bus.top))
drawing.label("VB", "Metal4", Box(vb_bus.left, vb_bus.bottom, vb_bus.left + 1.0, vb_bus.top))

drawing.write(output)
