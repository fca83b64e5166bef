* blocks and options shared by the core benches

.include ../cir/tm_bias.sp
.include ../cir/tm_fvs.sp
.include ../cir/tm_curv.sp
.include ../cir/tm_mirror.sp
.include ../cir/tm_core.sp
.include load.inc
.param vdd=1.2

* Tolerances for nA currents
* The same options are in signoff/core.toml. The default abstol of 1 pA is above
* the smallest currents of the core and left runs stopping on 'timestep too small'.
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16 trtol=1 rshunt=1e12
