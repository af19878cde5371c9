# test case: a MiM count given, which the size step chooses
kit    = "sky130A"
phases = 3

[cap]
unit_um    = 12.0
units      = 24

[res]
width_um  = 1.41
length_um = 3.35
r2_units  = 8
r1_units  = 12
dummies   = 2
