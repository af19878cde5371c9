* buf.sp: mso3_buf alone, gain, lag, bandwidth and distortion
* ---------------------------------------------------------------------------
* The output drives the stage load: R1 + R2 to vcm, the next OTA's gate
* (taken as 50 fF) and the 0.1 pF amux3 input. v and z are driven
* differentially about vcm. The regulated amplitude is 125 mV peak.
* vcm_fraction is the size step's, from cells/mso3_operating.spice, which
* signoff includes with the models.
* ---------------------------------------------------------------------------
.param iref  = 1u
.param rload = 100k
.param amp   = 125m
.param fsig  = 100k

vdd  vdd 0  {vdd}
vcm  cm  0  {vdd * vcm_fraction}
vdm  dm  0  dc 0 ac 1 sin(0 {amp} {fsig})
ev   v   cm dm 0 0.5
ez   z   cm dm 0 -0.5
iref vdd ibias {iref}
rl   w   cm {rload}
cl   w   0  150f

xbuf v z cm w ibias vdd 0 mso3_buf

* The output starts at vcm. Without it one extracted mismatch sample left plain
* Newton for gmin stepping, where a res_xhigh_po body overflowed.
.nodeset v(w)={vdd * vcm_fraction}

.control
set num_threads=1

* offset and supply, reference current excluded
op
let offset_mv = (v(w) - v(cm)) * 1000
let idd_ua = (-i(vdd) - 1e-6) * 1e6
print offset_mv idd_ua

* small-signal gain from +/- 1 mV
dc vdm -1m 1m 1m
let gain_ss = (v(w)[2] - v(w)[0]) / 2m
print gain_ss

* gain and lag at 1 MHz, and the -3 dB bandwidth
ac dec 50 1k 2g
meas ac gain_1mhz find vm(w) at=1meg
meas ac phase_1mhz find vp(w) at=1meg
let lag_1mhz_deg = -phase_1mhz * 180 / pi
print lag_1mhz_deg
let corner_gain = vm(w)[0] / sqrt(2)
meas ac f3db when vm(w)=corner_gain fall=1
let bw_mhz = f3db / 1e6
print bw_mhz

* gain at the regulated amplitude and THD, harmonics 2 to 9, over the 2nd period
tran 10n 20u 0 10n
linearize
let theta = 2 * pi * 100k * time
let out = v(w) - v(cm)
let a1 = 2 * mean(out[1000,1999] * sin(theta[1000,1999]))
let b1 = 2 * mean(out[1000,1999] * cos(theta[1000,1999]))
let fund = sqrt(a1 * a1 + b1 * b1)
let gain_amp = fund / 125m
let h2 = (2 * mean(out[1000,1999] * sin(2 * theta[1000,1999])))^2 + (2 * mean(out[1000,1999] * cos(2 * theta[1000,1999])))^2
let h3 = (2 * mean(out[1000,1999] * sin(3 * theta[1000,1999])))^2 + (2 * mean(out[1000,1999] * cos(3 * theta[1000,1999])))^2
let h4 = (2 * mean(out[1000,1999] * sin(4 * theta[1000,1999])))^2 + (2 * mean(out[1000,1999] * cos(4 * theta[1000,1999])))^2
let h5 = (2 * mean(out[1000,1999] * sin(5 * theta[1000,1999])))^2 + (2 * mean(out[1000,1999] * cos(5 * theta[1000,1999])))^2
let h6 = (2 * mean(out[1000,1999] * sin(6 * theta[1000,1999])))^2 + (2 * mean(out[1000,1999] * cos(6 * theta[1000,1999])))^2
let h7 = (2 * mean(out[1000,1999] * sin(7 * theta[1000,1999])))^2 + (2 * mean(out[1000,1999] * cos(7 * theta[1000,1999])))^2
let h8 = (2 * mean(out[1000,1999] * sin(8 * theta[1000,1999])))^2 + (2 * mean(out[1000,1999] * cos(8 * theta[1000,1999])))^2
let h9 = (2 * mean(out[1000,1999] * sin(9 * theta[1000,1999])))^2 + (2 * mean(out[1000,1999] * cos(9 * theta[1000,1999])))^2
let thd_pct = 100 * sqrt(h2 + h3 + h4 + h5 + h6 + h7 + h8 + h9) / fund
print gain_amp thd_pct
.endc
.end
