* core: whole core after wake-up, outputs swapped halfway

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include setup.inc

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* pins in the sequencer's order, through the driver's resistance
vpd pd_drive 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
rpd pd_drive pd 10k
cpd pd 0 50f
vcorr corr_drive 0 {vdd}
rcorr corr_drive corr_en 10k
ccorr corr_en 0 50f
ven01 en01_drive 0 pwl(0 0 10u 0 10.1u {vdd} 150u {vdd} 150.1u 0)
ven23 en23_drive 0 pwl(0 0 150u 0 150.1u {vdd})
ren0 en01_drive en0 10k
cen0 en0 0 50f
ren1 en01_drive en1 10k
cen1 en1 0 50f
ren2 en23_drive en2 10k
cen2 en2 0 50f
ren3 en23_drive en3 10k
cen3 en3 0 50f

xdut vdd 0 pd corr_en en0 en1 en2 en3 vfp vfn iout0 iout1 iout2 iout3 tm_core

* next stages
xpair vddl 0 vfp vfn tm_load_pair
vm0 iout0 load0 0
vm1 iout1 load1 0
vm2 iout2 load2 0
vm3 iout3 load3 0
xload0 load0 0 tm_load_diode
xload1 load1 0 tm_load_diode
xload2 load2 0 tm_load_diode
xload3 load3 0 tm_load_diode

.tran 0.2u 300u

* first half: outputs 0 and 1 on
.meas tran vfloat avg par('v(vfp)-v(vfn)') from=120u to=145u
.meas tran ion0 avg i(vm0) from=120u to=145u
.meas tran ion1 avg i(vm1) from=120u to=145u
.meas tran ioff2 avg i(vm2) from=120u to=145u
.meas tran ioff3 avg i(vm3) from=120u to=145u

* second half: outputs 2 and 3 on
.meas tran ion2 avg i(vm2) from=270u to=295u
.meas tran ion3 avg i(vm3) from=270u to=295u
.meas tran ioff0 avg i(vm0) from=270u to=295u
.meas tran ioff1 avg i(vm1) from=270u to=295u

.meas tran vfloat_mv param='vfloat*1e3'
.meas tran iout_error_pct param='100*max(max(abs(ion0/100n-1), abs(ion1/100n-1)), max(abs(ion2/100n-1), abs(ion3/100n-1)))'
.meas tran ioff_na param='1e9*max(max(abs(ioff0), abs(ioff1)), max(abs(ioff2), abs(ioff3)))'

.end
