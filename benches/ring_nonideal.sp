* ring_nonideal.sp: behavioural VD-DIBA ring with non-ideal terms
* ---------------------------------------------------------------------------
* Linear macromodel of three stages, referred to vcm (node 0). The study
* runner of draftsizer rewrites the .param values below, one line each.
* Ideal elements are the point of this deck: a study bench, not a block.
* ---------------------------------------------------------------------------
.param gm     = 27u
.param c      = 7p
.param r2     = 40k
.param ratio  = 1.0
.param gz     = 0
.param cz     = 0
.param gv     = 0
.param cv     = 0
.param betav  = 1
.param betaz  = 1
.param fbuf   = 1e12
.param kick   = 10m

* stage: OTA into z, one-pole buffer w = beta_v v - beta_z z, R2 and R1 at v
.subckt stage in w
Gota   0 z in z       {gm}
Cint   z 0            {c + cz}
Gz     z 0 z 0        {gz}
Gbv    0 p v 0        {betav}
Gbz    p 0 z 0        {betaz}
Rp     p 0            1
Cp     p 0            {1 / (6.283185307179586 * fbuf)}
Ew     w 0 p 0        1
R2     w v            {r2}
R1     v 0            {ratio * r2}
Gv     v 0 v 0        {gv}
Cv     v 0            {cv}
.ends

X1 w3 w1 stage
X2 w1 w2 stage
X3 w2 w3 stage
.ic v(x1.z)={kick} v(x2.z)=0 v(x3.z)=0

.options method=gear maxord=2 reltol=1e-6 abstol=1e-15 vntol=1e-12
.control
set num_threads=1
tran 1n 25u 0 1n uic
linearize v(w1)
set wr_singlescale
wrdata ring_nonideal.out v(w1)
.endc
.end
