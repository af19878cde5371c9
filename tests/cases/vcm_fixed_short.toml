# ---------------------------------------------------------------------------
# vcm_fixed_short.toml: vcm held at 0.52 of vdd with a 330 mVpp start-up swing
# ---------------------------------------------------------------------------
kit    = "sky130A"
phases = 3

# MiM array, one common-centroid block for C1 to C3
[cap]
unit_um    = 12.0
units_low  = 16
units_high = 32

# res_xhigh_po array for R2, R1a and R1b of every stage
[res]
width_um  = 1.41
length_um = 3.35    # about 5 kOhm a unit
r2_units  = 8
r1_units  = 12
dummies   = 2       # at each end

# ring targets of the sizing
[target]
frequency_mhz  = 1.0
amplitude_mvpp = 250      # regulated phase amplitude
startup_mvpp   = 330      # largest start-up swing, the preset's and the loop's overshoot
vcm_low        = 0.52     # vcm over vdd: the size step keeps the lowest that gives
vcm_high       = 0.52     # every device its headroom

# degenerated OTA, sized by draftsizer size
[ota]
ref_ua = 1.0              # reference current into each OTA's bias diode
