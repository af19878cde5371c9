# test case: a truncated design file
kit    = "sky130A"
phasunits = = 3
