* drift: floating voltage from 0 to 70 C, corrector on, then off on the same die

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include setup.inc
.param corr_level={vdd}

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* static pins through the driver's resistance and the wire to the core
vpd pd_drive 0 0
rpd pd_drive pd 10k
cpd pd 0 50f
vcorr corr_drive 0 {corr_level}
rcorr corr_drive corr_en 10k
ccorr corr_en 0 50f
ven en_drive 0 {vdd}
ren en_drive en 10k
cen en 0 50f

xdut vdd 0 pd corr_en en en en en vfp vfn iout0 iout1 iout2 iout3 tm_core

* next stages
xpair vddl 0 vfp vfn tm_load_pair
vm0 iout0 load0 0
xload0 load0 0 tm_load_diode
xload1 iout1 0 tm_load_diode
xload2 iout2 0 tm_load_diode
xload3 iout3 0 tm_load_diode

.include started.inc

.control
set filetype=binary
save all @n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids]

* Sweep with the corrector on
dc temp 0 70 2.5
let ptat_na = abs(@n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids]) * 1e9
let out_na = i(vm0) * 1e9
let vf_mv = (v(vfp) - v(vfn)) * 1e3
let lowest_ptat_na = vecmin(ptat_na)
let lowest_out_na = vecmin(out_na)
let lowest_vf_mv = vecmin(vf_mv)
let highest_vf_mv = vecmax(vf_mv)
echo "drift: corrector on, IPTAT loop from $&lowest_ptat_na nA, output from $&lowest_out_na nA, vf $&lowest_vf_mv to $&highest_vf_mv mV"
if lowest_ptat_na < 5 or lowest_out_na < 50 or lowest_vf_mv < 5 or highest_vf_mv > 30
  echo "Error: the core is not in its running state at some temperature"
end
let vf = v(vfp) - v(vfn)
write drift_on.raw vf

* Sweep the same die with the corrector off
* alterparam and reset keep the mismatch sample, so the two curves differ by
* the corrector alone.
alterparam corr_level=0
reset
dc temp 0 70 2.5
let out_na = i(vm0) * 1e9
let vf_mv = (v(vfp) - v(vfn)) * 1e3
let lowest_out_na = vecmin(out_na)
let lowest_vf_mv = vecmin(vf_mv)
let highest_vf_mv = vecmax(vf_mv)
echo "drift: corrector off, output from $&lowest_out_na nA, vf $&lowest_vf_mv to $&highest_vf_mv mV"
if lowest_out_na < 50 or lowest_vf_mv < 5 or highest_vf_mv > 30
  echo "Error: the core is not in its running state at some temperature"
end
let vf = v(vfp) - v(vfn)
write drift_off.raw vf
.endc

.end
