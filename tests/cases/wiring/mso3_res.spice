* mso3_res, a small test case in the extractor's format
.subckt mso3_res w1 w2 w3 v1 v2 v3 m1 m2 m3 vcm vss
X0 w1 net_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
X1 net_1 v1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Cw0 w1 vss 4.0e-15
Cw1 w2 vss 5.0e-15
Cw2 w3 vss 6.0e-15
Cw3 v1 vss 3.0e-14
Cw4 v2 vss 3.1e-14
Cw5 v3 vss 3.2e-14
Cw6 v1 w1 1.0e-15
Cw7 m1 vss 2.0e-14
Cw8 m2 vcm 2.5e-14
Cw9 m3 vss 3.0e-14
Cw10 net_1 w1 5.0e-16
.ends mso3_res
