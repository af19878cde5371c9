# test case: a MiM unit just under the kit's 1 um minimum
kit    = "sky130A"
phases = 3

[cap]
unit_um    = 0.995
units_low  = 16
units_high = 32

[res]
width_um  = 1.41
length_um = 3.35
r2_units  = 8
r1_units  = 12
dummies   = 2
