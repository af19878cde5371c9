* tuning.sp: mso3 from en at 2.5, 5 and 10 uA of ibias
* ---------------------------------------------------------------------------
* The osc bench's run at each bias in turn, from every node at 0 V as osc.sp
* starts; draftsizer.tuning reads the three waveforms and prints bias_span,
* counting a bias only where every binding row but frequency holds.
* ---------------------------------------------------------------------------
.param ibias = 5u
.param cload = 0.1p

vdd   vdd  0 {vdd}
vbias bias 0 {vdd}
ven   en   0 pwl(0 0 2u 0 2.001u {vdd})
iib   bias ibias {ibias}

xdut w1 w2 w3 ibias en vdd 0 mso3

* amux3 input on each phase
cl1 w1 0 {cload}
cl2 w2 0 {cload}
cl3 w3 0 {cload}

.control
set num_threads=1
set wr_vecnames

alterparam ibias = 2.5u
reset
tran 5n 53u 0 5n uic
wrdata osc_2p5.out v(en) v(w1) v(w2) v(w3) i(vdd)

alterparam ibias = 5u
reset
tran 5n 53u 0 5n uic
wrdata osc_5.out v(en) v(w1) v(w2) v(w3) i(vdd)

alterparam ibias = 10u
reset
tran 5n 53u 0 5n uic
wrdata osc_10.out v(en) v(w1) v(w2) v(w3) i(vdd)
.endc
.end
