# test case: no MiM unit a stage
kit    = "sky130A"
phases = 3

[cap]
unit_um    = 12.0
units_low  = 0
units_high = 32

[res]
width_um  = 1.41
length_um = 3.35
r2_units  = 8
r1_units  = 12
dummies   = 2
