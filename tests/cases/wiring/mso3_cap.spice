* mso3_cap, a small test case in the extractor's format
.subckt mso3_cap z1 z2 z3 vss
X0 z1 vss sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X1 z2 vss sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X2 z3 vss sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Cw0 vss z1 4.0e-13
Cw1 vss z2 3.9e-13
Cw2 vss z3 4.1e-13
Cw3 z1 z2 2.2e-13
Cw4 z1 z3 2.4e-13
Cw5 z2 z3 2.0e-13
.ends mso3_cap
