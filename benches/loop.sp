* loop.sp: mso3_core with its amplitude loop, started by en
* ---------------------------------------------------------------------------
* vcm and the bias currents come from the bench until mso3_bias exists. The
* bias currents hang on a supply of their own, so that i(vdd) is the block's
* current alone. en rises at 2 us and the run ends 51 us later, 21 us past the
* start-up limit; draftsizer.measure reads loop.out as it reads the osc bench.
* vcm_fraction is the size step's, from cells/mso3_operating.spice.
* ---------------------------------------------------------------------------
.param iref  = 1u
.param cload = 0.1p

vdd   vdd  0 {vdd}
vbias bias 0 {vdd}
vcm   cm   0 {vdd * vcm_fraction}
ven   en   0 pwl(0 0 2u 0 2.001u {vdd})

xcore w1 w2 w3 cm en io1 io2 io3 ib1 ib2 ib3 ia vdd 0 mso3_core


* amux3 input on each phase
cl1 w1 0 {cload}
cl2 w2 0 {cload}
cl3 w3 0 {cload}

* bias currents into the cells' diodes
io1 bias io1 {iref}
io2 bias io2 {iref}
io3 bias io3 {iref}
ib1 bias ib1 {iref}
ib2 bias ib2 {iref}
ib3 bias ib3 {iref}
ia  bias ia  {iref}

.control
set num_threads=1

* The run starts from every node at 0 V, as osc.sp does, rather than from an
* operating point: with mismatch the operating point overflowed a res_xhigh_po
* body in two of 20 samples, and in a third it settled with vc at vdd and the
* phases latched under vcm, a state that the supply's rise never passes through.
tran 5n 53u 0 5n uic

* largest swing of any phase after en, and the control voltage
meas tran w1_top max v(w1) from=2u to=53u
meas tran w1_bottom min v(w1) from=2u to=53u
meas tran w2_top max v(w2) from=2u to=53u
meas tran w2_bottom min v(w2) from=2u to=53u
meas tran w3_top max v(w3) from=2u to=53u
meas tran w3_bottom min v(w3) from=2u to=53u
let peak_mvpp = 1000 * max(max(w1_top - w1_bottom, w2_top - w2_bottom), w3_top - w3_bottom)
meas tran vc_end find v(xcore.vc) at=53u
meas tran vc_top max v(xcore.vc) from=2u to=53u
print peak_mvpp

set wr_vecnames
wrdata loop.out v(en) v(w1) v(w2) v(w3) i(vdd)
wrdata loop_gate.out v(xcore.xagc.vg) v(xcore.vc)
.endc
.end
