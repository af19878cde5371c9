* clipped.sp: the loop-less ring started inside its clipped mode
* ---------------------------------------------------------------------------
* The ring study's stages at vcm of the size step, R1/R2 set to the smallest
* ratio that the control devices reach (signoff sim --at ratio=...), and z1
* started kick above vcm, as wide as osc.sp's widest start. The ring must
* decay to the regulated swing; draftsizer.clipped reads clipped.out.
* ---------------------------------------------------------------------------
.param ratio   = 0.76
.param r2      = 40k
.param kick    = 0.6
.param iref    = 1u
.param tstop   = 40u
.csparam tstop = {tstop}

.options klu

vdd vdd 0 {vdd}
vcm cm  0 {vdd * vcm_fraction}

xota1 w3 z1 z1 io1 vdd 0 mso3_ota
xota2 w1 z2 z2 io2 vdd 0 mso3_ota
xota3 w2 z3 z3 io3 vdd 0 mso3_ota
xbuf1 v1 z1 cm w1 ib1 vdd 0 mso3_buf
xbuf2 v2 z2 cm w2 ib2 vdd 0 mso3_buf
xbuf3 v3 z3 cm w3 ib3 vdd 0 mso3_buf
xcap  z1 z2 z3 0 mso3_cap

r21 w1 v1 {r2}
r22 w2 v2 {r2}
r23 w3 v3 {r2}
r11 v1 cm {ratio * r2}
r12 v2 cm {ratio * r2}
r13 v3 cm {ratio * r2}
cl1 w1 0 0.1p
cl2 w2 0 0.1p
cl3 w3 0 0.1p

io1 vdd io1 {iref}
io2 vdd io2 {iref}
io3 vdd io3 {iref}
ib1 vdd ib1 {iref}
ib2 vdd ib2 {iref}
ib3 vdd ib3 {iref}

.ic v(z1)={vdd * vcm_fraction + kick} v(z2)={vdd * vcm_fraction} v(z3)={vdd * vcm_fraction}

.control
set num_threads=1
tran 10n $&tstop 0 10n uic
set wr_vecnames
wrdata clipped.out v(w1) v(w2) v(w3)
.endc
.end
