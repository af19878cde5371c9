* osc.sp: mso3 from en, the ring's figures of the specification
* ---------------------------------------------------------------------------
* ibias hangs on a supply of its own, so that i(vdd) excludes the reference
* current. en rises at 2 us and the run ends 51 us later, 21 us past the
* start-up limit; draftsizer.measure reads osc.out. The step limit is a
* parameter so that signoff sim --at step=2.5n can run the convergence check.
* ---------------------------------------------------------------------------
.param ibias = 5u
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

* The run starts from every node at 0 V rather than from an operating point:
* with en low the core is unpowered, and the operating point's gmin stepping
* overflowed a res_xhigh_po body in some mismatch samples, which voids the run.
tran $&tmax 53u 0 $&tmax uic

* the ibias pin with en low, once the power-down state has settled
meas tran ibias_off_v find v(ibias) at=1.9u

* largest swing of any phase once the core's enable releases the ring; before
* it the phases rise from vss with the supply
meas tran enc_rise when v(xdut.enc)={vdd / 2} rise=1
meas tran w1_top max v(w1) from=$&enc_rise to=53u
meas tran w1_bottom min v(w1) from=$&enc_rise to=53u
meas tran w2_top max v(w2) from=$&enc_rise to=53u
meas tran w2_bottom min v(w2) from=$&enc_rise to=53u
meas tran w3_top max v(w3) from=$&enc_rise to=53u
meas tran w3_bottom min v(w3) from=$&enc_rise to=53u
let peak_mvpp = 1000 * max(max(w1_top - w1_bottom, w2_top - w2_bottom), w3_top - w3_bottom)
meas tran vcm_end find v(xdut.vcm) at=53u
print peak_mvpp

set wr_vecnames
wrdata osc.out v(en) v(w1) v(w2) v(w3) i(vdd)
.endc
.end
