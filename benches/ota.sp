* ota.sp: mso3_ota alone, transconductance and output resistance
* ---------------------------------------------------------------------------
* The output is held at vcm by vout, whose current is the OTA's. The inputs
* are driven differentially about vcm. Large-signal Gm is the fundamental of
* the output current over a 10 kHz sine, per volt of its peak, and cout_ff
* is the capacitance that the output adds to z.
* vcm_fraction is the size step's, from cells/mso3_operating.spice, which
* signoff includes with the models.
* ---------------------------------------------------------------------------
.param iref = 1u
.param amp  = 90m

vdd  vdd 0  {vdd}
vcm  cm  0  {vdd * vcm_fraction}
vdm  dm  0  dc 0 sin(0 {amp} 10k)
einp inp cm dm 0 0.5
einn inn cm dm 0 -0.5
vout out cm dc 0 ac 1
iref vdd ibias {iref}

xota inp inn out ibias vdd 0 mso3_ota

.control
set num_threads=1

* supply, reference current excluded
op
let idd_ua = (-i(vdd) - 1e-6) * 1e6
print idd_ua

* small-signal Gm from +/- 1 mV
dc vdm -1m 1m 1m
let gm_us = (i(vout)[2] - i(vout)[0]) / 2m * 1e6
print gm_us

* output resistance from +/- 10 mV at the output
dc vout -10m 10m 10m
let rout_mohm = -20m / (i(vout)[2] - i(vout)[0]) / 1e6
print rout_mohm

* output capacitance at 1 MHz, inputs at vcm
ac lin 1 1meg 1meg
let cout_ff = -imag(i(vout)) / (2 * pi * 1e6) * 1e15
print cout_ff

* large-signal Gm at 90 mV and 130 mV peak, over the second period
tran 0.1u 200u 0 0.1u
linearize
let carrier = sin(2 * pi * 10k * time)
let product = i(vout) * carrier
let gmls90_us = 2 * mean(product[1000,1999]) / 90m * 1e6
print gmls90_us
alterparam amp = 130m
reset
tran 0.1u 200u 0 0.1u
linearize
let carrier = sin(2 * pi * 10k * time)
let product = i(vout) * carrier
let gmls130_us = 2 * mean(product[1000,1999]) / 130m * 1e6
print gmls130_us
.endc
.end
