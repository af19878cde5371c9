# test case: buffer strings just under the kit's shortest res_xhigh_po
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
r1_units  = 12
dummies   = 2

[buffer]
string_width_um  = 2.85
string_length_um = 0.495
