# test case: a width the kit has no res_xhigh_po for
kit    = "sky130A"
phases = 3

[cap]
unit_um    = 12.0
units_low  = 16
units_high = 32

[res]
width_um  = 1.0
length_um = 3.35
r2_units  = 8
r1_units  = 12
dummies   = 2
