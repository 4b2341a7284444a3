"""Area model of the LNA block."""

import math
from pathlib import Path

from . import schematic, spiral
from .sizing import Sizing, SizingError, load

# Kit rules, in um: SG13G2 Layout Rules by rule name
CONT = 0.16              # Cnt.a, contact size
CONT_IN_ACTIV = 0.07     # Cnt.c, Activ enclosure of Cont
CONT_TO_GATE = 0.11      # Cnt.f, Cont on Activ to GatPoly
GATE_TO_ACTIV = 0.07     # Gat.d, GatPoly space to Activ
GATE_END = 0.18          # Gat.c, GatPoly end cap over Activ
ACTIV_SPACE = 0.21       # Act.b, Activ space
SALBLOCK_OVER = 0.2      # Sal.c, SalBlock extension over GatPoly
SALBLOCK_TO_CONT = 0.2   # Sal.e and Rppd.c, SalBlock space to Cont
SALBLOCK_SPACE = 0.42    # Sal.b, SalBlock space
CONT_IN_POLY = 0.07      # Cnt.d, GatPoly enclosure of Cont
PSD_OVER_RPPD = 0.18     # Rppd.b, pSD enclosure of the rppd GatPoly
MIM_IN_METAL5 = 0.6      # MIM.c, section 6.11, Metal5 enclosure of MIM
WIDE_METAL5_SPACE = 0.6  # M5.f, section 5.17, beside Metal5 wider than 10 um
METAL5_SPACE = 0.24      # M5.e, section 5.17, beside Metal5 wider than 0.39 um
WIDE_METAL5 = 10.0
TOPMETAL2_WIDTH = 2.0    # TM2.a, section 5.25

# rppd outline: SalBlock beside the body, and per end the poly to the contact and pSD beyond it
RPPD_SIDE = SALBLOCK_OVER
RPPD_HEAD = SALBLOCK_TO_CONT + CONT + CONT_IN_POLY + PSD_OVER_RPPD

# Narrowest Activ that holds a contact in the MOS PCell
MOS_CONTACT_ACTIV = 2 * CONT_IN_ACTIV + CONT

# npn13G2 PCell: its substrate ring is Activ from -3.15 to 3.15 about the first emitter and one
# stepX of 1.85 wider per further emitter. Ring height, base and collector strips measured once
# on the drawn PCell with the kit's defaults.
NPN_RING = 6.3
NPN_STEP = 1.85
NPN_RING_HEIGHT = 6.71
NPN_RING_THICKNESS = 0.5
NPN_PSD = 0.2            # pSD beyond the ring, which sets the instance outline
NPN_BASE_LEFT = 2.175    # ring's left edge to the base strip's
NPN_COLLECTOR_RIGHT = 4.075

# Inductor PCell: its IND, PWell:block and no-fill octagon reaches this far beyond the outer turn
# on every side. Fill, wells and other devices stay out of it, so the ground ring goes outside it.
SPIRAL_KEEPOUT = 30.0

# Ground ring round the spiral's keep-out, which also ties the shield under the spiral. Draw it
# at TopMetal2's minimum width, since the ring runs up the whole stack.
SPIRAL_RING = TOPMETAL2_WIDTH

# Top-level wiring between the parts, as a share of their summed area. The top cell is not drawn
# yet, so this is an allowance, not a measurement.
ROUTING_SHARE = 0.15

# Gain cell placement (lna_gain generator)
GAIN_METAL2_GAP = 0.24   # WIDE_SPACE of Metal2, before the emitter junction and the riser
GAIN_JUNCTION = 1.0      # emitter junction beyond the array
GAIN_RISER = 2.0         # collector riser width
GAIN_RB1_GAP = 0.8       # Rb1 to the array's left edge

# Bias cell placement (lna_bias generator)
LOGIC_MARGIN = 0.5       # logic columns' first and last margin
LOGIC_GAP = 1.0          # between the first columns
LOGIC_LAST_GAP = 1.2     # before the MOFF/MPD column
PMOS_FINGERS = 4.14      # logic PMOS finger ends above the logic floor
STARTUP_TRACK = 0.3      # startup track inside QS's collector strip
CENTRE_GAP = 0.75        # startup track to the resistor and logic column
PTAT_BASE_TRACK = 0.45   # ptat_base track inside the leftmost base strip
QREF_GAP = 1.2           # centre column to Qref
MIRROR_GAP = 1.0         # between MA, MB and MR
MIRROR_TAIL = 0.4        # taken off the mirror row's reach at its right end
NWELL_OVER = 0.31        # n-well beyond PMOS Activ and the gate bus
STACK_GAP_BELOW = 0.6    # PTAT array to Rptat, and Rbal to the logic floor
STACK_GAP = 0.5          # between Rptat and the Rbal segments
RAIL_ABOVE_LOGIC = 0.5
RAIL_ABOVE_QREF = 1.0
MIRROR_ABOVE_RAIL = 1.6  # rail bottom to the mirror's Activ
GATE_BAR = 0.34          # contacted poly bar on the mirror gates
CDEC_BELOW = 0.2         # Cdec's Metal5 below the PTAT array
CDEC_ISLAND = 2.8        # Metal5 island for Cdec's top plate, left of the plate


def _sizing(sizing):
    if isinstance(sizing, Sizing):
        return sizing
    if isinstance(sizing, (str, Path)):
        return load(sizing)
    raise SizingError(f"{sizing!r} is neither a sizing nor a sizing file")


# Device outlines


def npn_pitch(nx):
    """Step from one npn13G2 unit to the next in a row, where neighbours share their ring."""
    return NPN_RING + NPN_STEP * (nx - 1) - NPN_RING_THICKNESS


def npn_row(nxs):
    """Ring width of a row of npn13G2 units of these Nx."""
    return sum(npn_pitch(nx) for nx in nxs) + NPN_RING_THICKNESS


def two_rows(units, nx, name):
    """Ring width and height of units npn13G2 split into two rows, the first one longer."""
    if units < 2:
        raise SizingError(f"{name}.units = {units} cannot fill the two rows the layout draws")
    return npn_row([nx] * -(-units // 2)), 2 * NPN_RING_HEIGHT - NPN_RING_THICKNESS


def mos_activ(l_um, fingers, finger_w_um):
    """Activ width of a kit MOS of fingers gates of length l_um."""
    gap = CONT_TO_GATE

    # Keep a narrow finger's gate further from the contacts, as the PCell does below one contact's Activ
    if finger_w_um < MOS_CONTACT_ACTIV:
        gap = CONT_IN_ACTIV + GATE_TO_ACTIV
    return fingers * l_um + (fingers - 1) * (CONT + 2 * gap) + 2 * (CONT_IN_ACTIV + CONT + gap)


def rppd_outline(w_um, l_um):
    """Width and length of an rppd PCell with its contact heads."""
    return w_um + 2 * RPPD_SIDE, l_um + 2 * RPPD_HEAD


def cmim_plate(side_um):
    """Metal5 side of a square cmim PCell."""
    return side_um + 2 * MIM_IN_METAL5


# Drawn cells


def gain_box(sizing):
    """Width and height of lna_gain's bounding box."""
    s = _sizing(sizing)
    array_w, array_h = two_rows(s.q1.units, s.q1.nx, "q1")
    rb1_w, rb1_l = rppd_outline(s.rb1.w_um, s.rb1.l_um)

    # Add Rb1 on the left, the junction and riser on the right
    width = rb1_w + GAIN_RB1_GAP + array_w + GAIN_JUNCTION + GAIN_METAL2_GAP + GAIN_RISER
    height = max(array_h + 2 * NPN_PSD, rb1_l)
    return width, height


def _logic_width(s):
    """Width of the start-up and power-down columns, MSU over MCL and MSW, MIP over MIN, MOFF over MPD."""
    powerdown, startup = s.powerdown, s.startup

    def activ(w_um, l_um):
        return mos_activ(l_um, 1, w_um)

    mcl = LOGIC_MARGIN + activ(powerdown.clamp_w_um, powerdown.l_um)
    msw = mcl + LOGIC_GAP + activ(startup.switch_w_um, startup.switch_l_um)
    msu = LOGIC_MARGIN + activ(startup.pullup_w_um, startup.pullup_l_um)
    x = max(msu, msw) + LOGIC_GAP
    middle = x + max(activ(powerdown.inverter_p_w_um, powerdown.l_um), activ(powerdown.inverter_n_w_um, powerdown.l_um))
    x = middle + LOGIC_LAST_GAP
    last = x + max(activ(powerdown.gate_off_w_um, powerdown.l_um), activ(powerdown.node_off_w_um, powerdown.l_um))
    return max(mcl, msw, msu, middle, last) + LOGIC_MARGIN


def bias_box(sizing):
    """Width and height of lna_bias's bounding box."""
    s = _sizing(sizing)
    ptat, mirror = s.ptat, s.mirror
    if ptat.units < 2:
        raise SizingError(f"ptat.units = {ptat.units} leaves a PTAT row without QB, which the layout cannot draw")

    # Lay out the PTAT rows, ABBA over BAAB with QS leading the lower row
    pattern = ["A" if index % 4 in (0, 3) else "B" for index in range(ptat.units)]
    sizes = {"A": ptat.nx_a, "B": ptat.nx_b}
    lower = npn_row([s.startup.sense_nx] + [sizes[kind] for kind in pattern])
    upper = npn_row([sizes["B" if kind == "A" else "A"] for kind in pattern])
    ptat_w = max(lower, upper)
    ptat_h = 2 * NPN_RING_HEIGHT - NPN_RING_THICKNESS
    qref_w, qref_h = two_rows(s.qref.units, s.qref.nx, "qref")

    # Find the tracks over QS and the leftmost base
    startup_x = ptat_w - lower + NPN_COLLECTOR_RIGHT + NPN_STEP * (s.startup.sense_nx - 1) - STARTUP_TRACK
    ptat_base_x = NPN_BASE_LEFT + PTAT_BASE_TRACK

    # Size the centre column of Rptat, Rbal and the logic
    rbal_w, rbal_l = rppd_outline(s.rbal.w_um, s.rbal.l_um)
    rptat_w, rptat_l = rppd_outline(s.rptat.w_um, s.rptat.l_um)
    centre_w = max(rbal_l, rptat_l, _logic_width(s))

    # Line MA, MB and MR up from the ptat_base track
    finger_w = mirror.w_um / mirror.fingers
    widths = [mos_activ(mirror.l_um, mirror.fingers * scale, finger_w) for scale in (1, 1, mirror.ratio)]
    ma_drain = CONT_IN_ACTIV + CONT / 2 + mirror.l_um + CONT + 2 * CONT_TO_GATE
    mirror_left = ptat_base_x - ma_drain
    mirror_reach = mirror_left + sum(width + MIRROR_GAP for width in widths) - MIRROR_TAIL

    # Take the right edge from the longest of the three bands
    right = max(ptat_w, startup_x + CENTRE_GAP + centre_w + QREF_GAP + qref_w, mirror_reach)
    plate = cmim_plate(s.cdec.w_um)
    left = min(-NPN_PSD, mirror_left - NWELL_OVER, right - plate - CDEC_ISLAND)
    width = right + NPN_PSD - left

    # Stack the resistors and the logic over the PTAT array
    floor = ptat_h + STACK_GAP_BELOW + rptat_w + s.rbal.segments * (rbal_w + STACK_GAP) + STACK_GAP_BELOW
    pmos_widths = (s.startup.pullup_w_um, s.powerdown.inverter_p_w_um, s.powerdown.gate_off_w_um)
    logic_top = floor + PMOS_FINGERS + GATE_END + max(max(pmos_widths), MOS_CONTACT_ACTIV)
    qref_top = ptat_h - NPN_RING_THICKNESS + qref_h

    # Put the mirror above the rail, its gate bus and n-well on top
    rail = max(logic_top + RAIL_ABOVE_LOGIC, qref_top + RAIL_ABOVE_QREF)
    well_top = rail + MIRROR_ABOVE_RAIL + finger_w + GATE_END + GATE_BAR + NWELL_OVER
    cdec_top = plate - CDEC_BELOW
    top = max(well_top, cdec_top, qref_top + NPN_PSD)
    height = top + CDEC_BELOW
    return width, height


def cell_um2(sizing):
    """Bounding-box areas of the drawn cells lna_bias and lna_gain, in um2."""
    s = _sizing(sizing)
    return {name: math.prod(box(s)) for name, box in (("lna_bias", bias_box), ("lna_gain", gain_box))}


# Parts of the top cell


def spiral_um2(s):
    """Square over the spiral's keep-out and its ground ring."""
    turns = s.spiral
    coil = spiral.Spiral(turns.w_um * 1e-6, turns.s_um * 1e-6, turns.d_um * 1e-6, turns.turns)
    return (coil.d_out * 1e6 + 2 * SPIRAL_KEEPOUT + 2 * SPIRAL_RING) ** 2


def cmim_um2(side_um):
    """A square cap_cmim's Metal5 plate and the space to its neighbour."""
    plate = cmim_plate(side_um)
    space = WIDE_METAL5_SPACE if plate > WIDE_METAL5 else METAL5_SPACE
    return (plate + space) ** 2


def rppd_um2(w_um, l_um):
    """An rppd with its heads and the SalBlock space to its neighbour."""
    width, length = rppd_outline(w_um, l_um)
    return (width + SALBLOCK_SPACE) * (length + SALBLOCK_SPACE)


def mos_um2(w_um, l_um, fingers):
    """A kit MOS's Activ and gate end caps, and the Activ space to its neighbour."""
    finger_w = w_um / fingers
    return (mos_activ(l_um, fingers, finger_w) + ACTIV_SPACE) * (finger_w + 2 * GATE_END + ACTIV_SPACE)


def parts_um2(sizing):
    """Area of every part of the block in um2, with the top cell's routing allowance."""
    s = _sizing(sizing)
    drawn = schematic.geometry(s)
    parts = dict(cell_um2(s))
    parts["spiral"] = spiral_um2(s)

    # Add the capacitors and resistors of the top cell
    for name in s.capacitors:
        parts[name[:-3]] = cmim_um2(drawn[name[:-3]])
    for name in ("rfb", "rstab", "rg"):
        parts[name] = rppd_um2(s.resistors.w_um, drawn[name])
    parts["mbyp"] = mos_um2(s.bypass.w_um, s.bypass.l_um, s.bypass.fingers)

    parts["routing"] = ROUTING_SHARE * sum(parts.values())
    return parts


def block_um2(sizing):
    """Area of the whole block in um2, the figure the optimiser minimises."""
    return sum(parts_um2(sizing).values())
