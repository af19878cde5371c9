* powerdown.sp: mso3 running, then en low, the current that remains
* ---------------------------------------------------------------------------
* en is high from 0.1 us to 20.1 us; the current from vdd is averaged over
* the last 10 us, from 20 us after the fall. ibias keeps flowing into its
* pin throughout, as it would from a reference that is not switched. en falls
* over 200 ns: with a 1 ns or 10 ns fall ngspice's time step stalls in the
* edge on this schematic, and the current 20 us later does not depend on it.
* ---------------------------------------------------------------------------
.param ibias = 5u

vdd   vdd  0 {vdd}
vbias bias 0 {vdd}
ven   en   0 pwl(0 0 0.1u 0 0.101u {vdd} 20.1u {vdd} 20.3u 0)
iib   bias ibias {ibias}

xdut w1 w2 w3 ibias en vdd 0 mso3

cl1 w1 0 0.1p
cl2 w2 0 0.1p
cl3 w3 0 0.1p

.control
set num_threads=1

* the ibias pin with en low
op
let ibias_off_v = v(ibias)
print ibias_off_v

tran 5n 50.3u 0 5n
meas tran idd_on avg i(vdd) from=15u to=20u
meas tran idd_off avg i(vdd) from=40.3u to=50.3u
meas tran ibias_end find v(ibias) at=50.3u
let idd_na = -1e9 * idd_off
let idd_on_ua = -1e6 * idd_on
print idd_na
print idd_on_ua
.endc
.end
