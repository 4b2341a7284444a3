"""Device rules of the SG13G2 kit."""

import math

# Drawing grid of the kit, in um
GRID_UM = 0.005


def on_grid(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


# rppd in the kit's model at the typical corner: sheet resistance, width
# offset and contact resistance of each end, and the step of the sheet
# resistance (rsh_rppd) to either res corner
RPPD_SHEET_OHMS = 260.0
RPPD_WIDTH_OFFSET_UM = 0.006
RPPD_CONTACT_OHM_UM = 35.0
RPPD_CORNER_STEP_OHMS = 26.0

# cap_cmim in the kit's model at the typical corner: area and perimeter capacitance
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18

# Limits of the kit's cap_cmim and rppd PCells (sg13g2_tech.json)
CMIM_MAX_PF = 8.0
CMIM_MIN_SIDE_UM = 1.14
RPPD_MIN_UM = 0.5

# npn13G2 takes Nx from 1 to 10
NPN_NX_RANGE = (1, 10)


def rppd_ohms(w_um, l_um):
    return RPPD_SHEET_OHMS * l_um / (w_um + RPPD_WIDTH_OFFSET_UM) + 2 * RPPD_CONTACT_OHM_UM / w_um


def cmim_farads(w_um, l_um):
    return CMIM_F_PER_UM2 * w_um * l_um + CMIM_F_PER_UM * 2 * (w_um + l_um)


def cmim_side_um(farads):
    """Side of the square cap_cmim of this capacitance, on the drawing grid."""
    perimeter = 4 * CMIM_F_PER_UM
    return on_grid((-perimeter + math.sqrt(perimeter ** 2 + 4 * CMIM_F_PER_UM2 * farads)) / (2 * CMIM_F_PER_UM2))


def rppd_length_um(ohms, w_um):
    """Length of the rppd of this resistance at width w_um, on the drawing grid."""
    return on_grid((ohms - 2 * RPPD_CONTACT_OHM_UM / w_um) * (w_um + RPPD_WIDTH_OFFSET_UM) / RPPD_SHEET_OHMS)


# Smallest inner diameter of the inductor PCell

# The kit's inductor PCell snaps w, s and d to its grid and widens a d below
# inductor_minD without a word. Transcribed from
# libs.tech/klayout/python/sg13g2_pycell_lib/ihp/utility_functions.py
# (inductor_minD) as inductors_code.py calls it for inductor2_code.py, with
# the PCell's rounding guard and the step it hands to the rule, in um.
PCELL_EPSILON = 0.001
PCELL_STEP_UM = 0.01


def pcell_grid_fix(value_um):
    return math.floor(value_um / GRID_UM + PCELL_EPSILON) * GRID_UM


def inductor_minimum_d_um(w_um, s_um, turns):
    """Smallest inner diameter the inductor PCell draws for w, s and its turns, in um."""
    w_um = pcell_grid_fix(w_um / 2) * 2
    s_um = pcell_grid_fix(s_um)
    root = 1 + math.sqrt(2)
    cross = pcell_grid_fix(w_um / math.sqrt(2) + s_um / 2) + pcell_grid_fix(s_um * 0.4143)
    if turns == 1:
        return pcell_grid_fix((s_um + 2 * w_um) * root / 2 + PCELL_STEP_UM * 2) * 2
    if turns == 2:
        return pcell_grid_fix((cross + 0.02 + w_um) * 2 * root + PCELL_STEP_UM)
    return pcell_grid_fix((cross * 2 + 2 * s_um + 4 * w_um) * root)


def inductor_snapped_d_um(d_um):
    """Inner diameter as the inductor PCell snaps it, in um."""
    return pcell_grid_fix(d_um / 2) * 2
