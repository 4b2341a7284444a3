"""Hand equations of the LNA."""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# rppd in the kit's model at the typical corner: sheet resistance, width
# offset and contact resistance of each end
RPPD_SHEET_OHMS = 260.0
RPPD_WIDTH_OFFSET_UM = 0.006
RPPD_CONTACT_OHM_UM = 35.0


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def rppd_ohms(w_um, l_um):
    return RPPD_SHEET_OHMS * l_um / (w_um + RPPD_WIDTH_OFFSET_UM) + 2 * RPPD_CONTACT_OHM_UM / w_um


def ptat_current(sizing, temp_c=27.0):
    """Reference current VT ln(N) / Rptat of the delta-Vbe pair, in A."""
    ratio = sizing.ptat.nx_b / sizing.ptat.nx_a
    return thermal_voltage(temp_c) * math.log(ratio) / rppd_ohms(sizing.rptat.w_um, sizing.rptat.l_um)
