* tuning.sp: mso3 from en at 2.5 and 10 uA of ibias
* ---------------------------------------------------------------------------
* The osc bench's run at each bias in turn, from every node at 0 V as osc.sp
* starts, with its step limit. draftsizer.tuning reads both waveforms and
* osc.sp's run of the same corner at 5 uA, and prints bias_span, counting a
* bias only where every binding row but frequency holds.
* ---------------------------------------------------------------------------
.param ibias = 2.5u
.param cload = 0.1p
.param step = 10n
.csparam tmax = {step}

* KLU's sparse solver, about a quarter faster with the same figures
.options klu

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
tran $&tmax 53u 0 $&tmax uic
wrdata osc_2p5.out v(en) v(w1) v(w2) v(w3) i(vdd)

alterparam ibias = 10u
reset
tran $&tmax 53u 0 $&tmax uic
wrdata osc_10.out v(en) v(w1) v(w2) v(w3) i(vdd)
.endc
.end
