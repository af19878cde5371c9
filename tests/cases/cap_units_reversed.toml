# test case: the MiM count range upside down
kit    = "sky130A"
phases = 3

[cap]
unit_um    = 12.0
units_low  = 24
units_high = 22

[res]
width_um  = 1.41
length_um = 3.35
r2_units  = 8
r1_units  = 12
dummies   = 2
