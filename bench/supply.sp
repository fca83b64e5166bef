* supply: floating voltage across the always-on rail

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include setup.inc

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* pins through the driver's resistance and the wire to the core
vpd pd_drive 0 0
rpd pd_drive pd 10k
cpd pd 0 50f
vcorr corr_drive 0 {vdd}
rcorr corr_drive corr_en 10k
ccorr corr_en 0 50f
ven en_drive 0 {vdd}
ren0 en_drive en0 10k
cen0 en0 0 50f
ren1 en_drive en1 10k
cen1 en1 0 50f
ren2 en_drive en2 10k
cen2 en2 0 50f
ren3 en_drive en3 10k
cen3 en3 0 50f

xdut vdd 0 pd corr_en en0 en1 en2 en3 vfp vfn iout0 iout1 iout2 iout3 tm_core

* next stages
xpair vddl 0 vfp vfn tm_load_pair
vm0 iout0 load0 0
xload0 load0 0 tm_load_diode
xload1 iout1 0 tm_load_diode
xload2 iout2 0 tm_load_diode
xload3 iout3 0 tm_load_diode

.include started.inc

.control
save all @n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids]
dc vdd 1.1 1.32 0.01

* Check the running state at every point of the sweep
let ptat_na = abs(@n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids]) * 1e9
let out_na = i(vm0) * 1e9
let vf_mv = (v(vfp) - v(vfn)) * 1e3
let lowest_ptat_na = vecmin(ptat_na)
let lowest_out_na = vecmin(out_na)
let highest_out_na = vecmax(out_na)
let lowest_vf_mv = vecmin(vf_mv)
let highest_vf_mv = vecmax(vf_mv)
echo "supply: IPTAT loop from $&lowest_ptat_na nA, output $&lowest_out_na to $&highest_out_na nA, vf $&lowest_vf_mv to $&highest_vf_mv mV"
if lowest_ptat_na < 5 or lowest_out_na < 50 or highest_out_na > 200 or lowest_vf_mv < 5 or highest_vf_mv > 30
  echo "Error: the core is not in its running state over the whole rail"
end

let vf = v(vfp) - v(vfn)
write supply.raw vf
meas dc vnominal find vf at=1.2
let vfloat_change_pct = 100 * (vecmax(vf_mv) - vecmin(vf_mv)) / (vnominal * 1e3)
echo "vfloat_change_pct = $&vfloat_change_pct"
.endc

.end
