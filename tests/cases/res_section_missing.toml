# test case: a design file without its [res] section
kit    = "sky130A"
phases = 3

# MiM array, one common-centroid block for C1 to C3
[cap]
unit_um    = 12.0
units_low  = 16
units_high = 32

