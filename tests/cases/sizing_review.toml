# LNA sizing of the stability review
#
# The committed sizing before the stability study re-sized Q1 and the RF
# devices. It is unstable (mu of 0.48 at 1.56 GHz at typical), and the study
# and the tests start from it. Lengths and widths are in um.

# Delta-Vbe pair: qa units of nx_a against qb units of nx_b, so the area ratio
# is nx_b / nx_a and the reference current is VT ln(nx_b / nx_a) / Rptat.
[ptat]
units = 4
nx_a = 1
nx_b = 8

[rptat]
w_um = 1.0
l_um = 8.2

# PMOS mirror: one unit in each reference branch, ratio units into Qref
[mirror]
w_um = 10.0
l_um = 1.0
fingers = 2
ratio = 14

# Start-up: weak pull-up, sense npn on the pair's base node, and the switch
# into the mirror gate
[startup]
sense_nx = 1
pullup_w_um = 0.15
pullup_l_um = 8.0
switch_w_um = 1.0
switch_l_um = 1.0

# Bypass power-down: inverter, mirror-gate pull-up and mirror-node pull-down
[powerdown]
inverter_p_w_um = 1.0
inverter_n_w_um = 0.5
gate_off_w_um = 1.0
node_off_w_um = 1.0
clamp_w_um = 1.0
l_um = 0.13

# Diode-connected mirror transistor at the current density of Q1
[qref]
units = 8
nx = 1

# Base-balance resistor of Qref, drawn as equal segments in series
[rbal]
w_um = 1.0
l_um = 30.7
segments = 4

[cdec]
w_um = 36.0
l_um = 36.0

[q1]
units = 8
nx = 8

[rb1]
w_um = 1.0
l_um = 15.2

# RF devices of the block. Capacitors are square cap_cmim, and resistors rppd
# of width w_um.
[spiral]
w_um = 6.0
s_um = 3.0
d_um = 123.0
turns = 2

[capacitors]
cin_pf = 5.0
cbe_pf = 0.29
cfb_pf = 4.5
c1_pf = 0.77
c2_pf = 0.10
cstab_pf = 1.97

[resistors]
rfb_ohm = 2900
rstab_ohm = 1000
rg_ohm = 10000
w_um = 1.0

# Bypass switch Mbyp, from the base to the Rfb/Cfb junction
[bypass]
w_um = 100.0
l_um = 0.13
fingers = 10

# Off-chip Lb and Lc; the benches read them from here
[offchip]
lb_nh = 2.56
lc_nh = 3.94
