* temper-millivolt bias core

.subckt tm_core vdd vss pd corr_en en0 en1 en2 en3 vfp vfn iout0 iout1 iout2 iout3
xbias vdd vss pd ib_fvs ib_curv ib_mir tm_bias
xfvs vdd vss pd ib_fvs icorr vfp vfn tm_fvs
xcurv vdd vss pd corr_en ib_curv icorr tm_curv
xmirror vdd vss pd ib_mir en0 en1 en2 en3 iout0 iout1 iout2 iout3 tm_mirror
.ends
