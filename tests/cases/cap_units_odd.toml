# test case: an odd unit count, which has no point-symmetric placement
kit    = "sky130A"
phases = 3

[cap]
unit_um    = 12.0
units_low  = 23
units_high = 23

[res]
width_um  = 1.41
length_um = 3.35
r2_units  = 8
r1_units  = 12
dummies   = 2
