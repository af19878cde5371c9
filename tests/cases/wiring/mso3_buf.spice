* mso3_buf, a small test case in the extractor's format
.subckt mso3_buf v z vcm w ibias vdd vss
X0 xa v s1a vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
Cw0 v vss 3.0e-14
Cw1 z vss 2.0e-14
Cw2 z v 1.0e-14
Cw3 w vss 8.0e-14
Cw4 w xa 5.0e-15
Cw5 xa vdd 7.5e-14
Cw6 xb vss 6.6e-14
Cw7 cm vss 2.2e-14
Cw8 s1a vss 1.0e-13
Cw9 s1b vss 9.0e-14
Cw10 s2a vss 1.0e-13
Cw11 s2b vss 8.6e-14
.ends mso3_buf
