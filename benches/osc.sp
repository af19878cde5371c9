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

* the start: the widest swing from en to the core's enable, which holds the
* phases' rise from vss, and in its last half microsecond, once settled; vcm's
* largest step in the microsecond after the core's enable, and vc's top
let enc_settled = enc_rise - 0.5u
let enc_after = enc_rise + 1u
meas tran pre_w1_top max v(w1) from=2u to=$&enc_rise
meas tran pre_w1_bottom min v(w1) from=2u to=$&enc_rise
meas tran pre_w2_top max v(w2) from=2u to=$&enc_rise
meas tran pre_w2_bottom min v(w2) from=2u to=$&enc_rise
meas tran pre_w3_top max v(w3) from=2u to=$&enc_rise
meas tran pre_w3_bottom min v(w3) from=2u to=$&enc_rise
let pre_mvpp = 1000 * max(max(pre_w1_top - pre_w1_bottom, pre_w2_top - pre_w2_bottom), pre_w3_top - pre_w3_bottom)
meas tran set_w1_top max v(w1) from=$&enc_settled to=$&enc_rise
meas tran set_w1_bottom min v(w1) from=$&enc_settled to=$&enc_rise
meas tran set_w2_top max v(w2) from=$&enc_settled to=$&enc_rise
meas tran set_w2_bottom min v(w2) from=$&enc_settled to=$&enc_rise
meas tran set_w3_top max v(w3) from=$&enc_settled to=$&enc_rise
meas tran set_w3_bottom min v(w3) from=$&enc_settled to=$&enc_rise
let settled_mvpp = 1000 * max(max(set_w1_top - set_w1_bottom, set_w2_top - set_w2_bottom), set_w3_top - set_w3_bottom)
meas tran vcm_at_enc find v(xdut.vcm) at=$&enc_rise
meas tran vcm_high max v(xdut.vcm) from=$&enc_rise to=$&enc_after
meas tran vcm_low min v(xdut.vcm) from=$&enc_rise to=$&enc_after
let vcm_step_mv = 1000 * max(vcm_high - vcm_at_enc, vcm_at_enc - vcm_low)
meas tran vc_top max v(xdut.xcore.vc) from=$&enc_rise to=53u
print pre_mvpp settled_mvpp vcm_step_mv

set wr_vecnames
wrdata osc.out v(en) v(w1) v(w2) v(w3) i(vdd)
.endc
.end
