# test case: a segment just under the kit's 0.5 um minimum length
kit    = "sky130A"
phases = 3

[cap]
unit_um    = 12.0
units_low  = 16
units_high = 32

[res]
width_um  = 1.41
length_um = 0.495
r2_units  = 8
r1_units  = 12
dummies   = 2
