* mso3_ota, a small test case in the extractor's format
.subckt mso3_ota inp inn out ibias vdd vss
X0 d1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
Cw0 out inn 1.6e-15
Cw1 out vss 5.0e-15
Cw2 inn vss 7.0e-15
Cw3 d1 out 1.1e-14
Cw4 inp vss 1.0e-14
Cw5 inp inn 5.0e-15
Cw6 d1 vdd 2.0e-14
Cw7 s1 vss 1.8e-14
Cw8 s1 s2 1.3e-14
Cw9 s2 vss 8.0e-15
.ends mso3_ota
