# test case: an R1 of 2 units, too few for two strings
kit    = "sky130A"
phases = 3

[cap]
unit_um    = 12.0
units_low  = 16
units_high = 32

[res]
width_um  = 1.41
length_um = 3.35
r2_units  = 8
r1_units  = 2
dummies   = 2
