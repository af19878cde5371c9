* powerdown.sp: mso3 running, then en low, the current that remains
* ---------------------------------------------------------------------------
* en is high from 0.1 us to 20.1 us; the current from vdd is averaged over
* the last 10 us, from 20 us after the fall. ibias keeps flowing into its
* pin throughout, as it would from a reference that is not switched. en falls
* over 1 us: with a fall of 1 ns, 10 ns or 200 ns ngspice's time step stalls
* or fails in the edge on this schematic at some corner, and the current 20 us
* later does not depend on it. The run starts from every node at 0 V, as
* osc.sp does.
* ---------------------------------------------------------------------------
.param ibias = 5u
.param step = 10n
.csparam tmax = {step}

* KLU's sparse solver, as osc.sp takes it
.options klu

vdd   vdd  0 {vdd}
vbias bias 0 {vdd}
ven   en   0 pwl(0 0 0.1u 0 0.101u {vdd} 20.1u {vdd} 21.1u 0)
iib   bias ibias {ibias}

xdut w1 w2 w3 ibias en vdd 0 mso3

cl1 w1 0 0.1p
cl2 w2 0 0.1p
cl3 w3 0 0.1p

.control
set num_threads=1

tran $&tmax 51.1u 0 $&tmax uic
meas tran idd_on avg i(vdd) from=15u to=20u
meas tran idd_off avg i(vdd) from=41.1u to=51.1u

* the ibias pin with en low
meas tran ibias_off_v find v(ibias) at=51u
let idd_na = -1e9 * idd_off
let idd_on_ua = -1e6 * idd_on
print idd_na
print idd_on_ua
.endc
.end
