* startup: output current and IPTAT after fast and slow supply ramps

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include setup.inc

* Fast ramp
* The rail rises in 10 us with pd low and the pins tied to the rail, as at a
* power-on of the always-on domain.
vddf vddf 0 pwl(0 0 10u {vdd})
vddlf vddlf 0 {vdd}
rpdf 0 pdf 10k
cpdf pdf 0 50f
renf vddf enf 10k
cenf enf 0 50f
xfast vddf 0 pdf enf enf enf enf enf vfpf vfnf if0 if1 if2 if3 tm_core
xpairf vddlf 0 vfpf vfnf tm_load_pair
vmf if0 lf0 0
xloadf0 lf0 0 tm_load_diode
xloadf1 if1 0 tm_load_diode
xloadf2 if2 0 tm_load_diode
xloadf3 if3 0 tm_load_diode

* Slow ramp, 1 ms
vdds vdds 0 pwl(0 0 1m {vdd})
vddls vddls 0 {vdd}
rpds 0 pds 10k
cpds pds 0 50f
rens vdds ens 10k
cens ens 0 50f
xslow vdds 0 pds ens ens ens ens ens vfps vfns is0 is1 is2 is3 tm_core
xpairs vddls 0 vfps vfns tm_load_pair
vms is0 ls0 0
xloads0 ls0 0 tm_load_diode
xloads1 is1 0 tm_load_diode
xloads2 is2 0 tm_load_diode
xloads3 is3 0 tm_load_diode

.save i(vmf) i(vms)
.save @n.xfast.xcurv.xptat_diode.nsg13_lv_pmos[ids] @n.xfast.xcurv.xref_low.nsg13_lv_pmos[ids]
.save @n.xslow.xcurv.xptat_diode.nsg13_lv_pmos[ids] @n.xslow.xcurv.xref_low.nsg13_lv_pmos[ids]
.tran 1u 1.25m 0 2u

* fast ramp, 200 us after the rail is up
.meas tran ifast avg i(vmf) from=200u to=250u
.meas tran ptat_fast avg @n.xfast.xcurv.xptat_diode.nsg13_lv_pmos[ids] from=200u to=250u
.meas tran ref_fast avg @n.xfast.xcurv.xref_low.nsg13_lv_pmos[ids] from=200u to=250u

* slow ramp, 200 us after the rail is up
.meas tran islow avg i(vms) from=1.2m to=1.25m
.meas tran ptat_slow avg @n.xslow.xcurv.xptat_diode.nsg13_lv_pmos[ids] from=1.2m to=1.25m
.meas tran ref_slow avg @n.xslow.xcurv.xref_low.nsg13_lv_pmos[ids] from=1.2m to=1.25m

* one value of each figure for each ramp
* IPTAT is taken as the low comparator sees it, 7 units of the 4-unit diode.
.meas tran iout_error_pct param='100*abs(ifast/100n-1)'
.meas tran iptat_ratio param='1.75*ptat_fast/ref_fast'
.meas tran iout_error_pct param='100*abs(islow/100n-1)'
.meas tran iptat_ratio param='1.75*ptat_slow/ref_slow'

.end
