* ring.sp: three transistor-level stages without the amplitude loop
* ---------------------------------------------------------------------------
* mso3_ota, mso3_buf and mso3_cap from their schematics. R1 and R2 are bench
* resistors, so that the ratio can be swept: a study bench, not a block.
* z1 starts kick above vcm, and the run ends at tstop, which .csparam hands to
* the control block.
* ---------------------------------------------------------------------------
.param ratio   = 1.0
.param r2      = 40k
.param kick    = 10m
.param iref    = 1u
.param vcmfrac = 0.5
.param tstop   = 40u
.csparam tstop = {tstop}

* KLU's sparse solver, the same figures a quarter faster
.options klu

vdd vdd 0 {vdd}
vcm cm  0 {vdd * vcmfrac}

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

.ic v(z1)={vdd * vcmfrac + kick} v(z2)={vdd * vcmfrac} v(z3)={vdd * vcmfrac}

.control
set num_threads=1
tran 5n $&tstop 0 5n
linearize v(w1)
set wr_singlescale
wrdata ring.out v(w1)
.endc
.end
