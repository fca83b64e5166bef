* mismatch: floating voltage of one sample at 25 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include setup.inc

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* static pins through the driver's resistance and the wire to the core
vpd pd_drive 0 0
rpd pd_drive pd 10k
cpd pd 0 50f
vcorr corr_drive 0 {vdd}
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
save all @n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids] @n.xdut.xcurv.xref_low.nsg13_lv_pmos[ids]
op

* Check that every loop runs
let ptat_na = abs(@n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids]) * 1e9
let out_na = i(vm0) * 1e9
echo "mismatch: IPTAT loop $&ptat_na nA, output $&out_na nA"
if ptat_na < 5 or out_na < 50
  echo "Error: a self-biased loop is not running"
end
let vfloat_mv = (v(vfp) - v(vfn)) * 1e3
echo "vfloat_mv = $&vfloat_mv"
echo "iout_na = $&out_na"

* IPTAT against IREF1 as the low comparator sees it (7 units against 4)
let iptat_ratio = 1.75 * @n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids] / @n.xdut.xcurv.xref_low.nsg13_lv_pmos[ids]
echo "iptat_ratio = $&iptat_ratio"
.endc

.end
