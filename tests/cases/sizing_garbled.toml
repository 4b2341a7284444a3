# Sizing file cut off inside a table header
[ptat]
units = 4
nx_a = 1
nx_b = 8

[rptat
w_um = 1.0
