* wake: pd release to settled floating voltage and bias currents

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include setup.inc

* Reference core
* Started by a supply ramp and left to settle for the whole run. Its end values
* are the finals of the woken core, so a core that wakes into a wrong state
* never reads as settled to itself.
vdda vdda 0 pwl(0 0 10u {vdd})
vddla vddla 0 {vdd}
rpda 0 pda 10k
cpda pda 0 50f
rcorra vdda corr_ena 10k
ccorra corr_ena 0 50f
rena vdda ena 10k
cena ena 0 50f
xref vdda 0 pda corr_ena ena ena ena ena vfpa vfna ia0 ia1 ia2 ia3 tm_core
xpaira vddla 0 vfpa vfna tm_load_pair
vma0 ia0 la0 0
vma1 ia1 la1 0
vma2 ia2 la2 0
vma3 ia3 la3 0
xloada0 la0 0 tm_load_diode
xloada1 la1 0 tm_load_diode
xloada2 la2 0 tm_load_diode
xloada3 la3 0 tm_load_diode

* Woken core
* Steady rail, pd released at 100 us with the enables, as the sequencer does.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vpd pd_drive 0 pwl(0 {vdd} 100u {vdd} 100.1u 0)
rpd pd_drive pd 10k
cpd pd 0 50f
vcorr corr_drive 0 {vdd}
rcorr corr_drive corr_en 10k
ccorr corr_en 0 50f
ven en_drive 0 pwl(0 0 100u 0 100.1u {vdd})
ren en_drive en 10k
cen en 0 50f
xdut vdd 0 pd corr_en en en en en vfp vfn iout0 iout1 iout2 iout3 tm_core
xpair vddl 0 vfp vfn tm_load_pair
vm0 iout0 load0 0
vm1 iout1 load1 0
vm2 iout2 load2 0
vm3 iout3 load3 0
xload0 load0 0 tm_load_diode
xload1 load1 0 tm_load_diode
xload2 load2 0 tm_load_diode
xload3 load3 0 tm_load_diode

.control
set filetype=binary
save all @n.xref.xcurv.xout_sw.nsg13_lv_pmos[ids] @n.xdut.xcurv.xout_sw.nsg13_lv_pmos[ids]
save @n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids] @n.xdut.xcurv.xref_low.nsg13_lv_pmos[ids]
tran 0.1u 300u 0 0.5u

* finals from the reference core
let vf = v(vfpa) - v(vfna)
let iout0 = i(vma0)
let iout1 = i(vma1)
let iout2 = i(vma2)
let iout3 = i(vma3)
let icorr = -@n.xref.xcurv.xout_sw.nsg13_lv_pmos[ids]
write ref.raw vf iout0 iout1 iout2 iout3 icorr

* the woken core
let vf = v(vfp) - v(vfn)
let iout0 = i(vm0)
let iout1 = i(vm1)
let iout2 = i(vm2)
let iout3 = i(vm3)
let icorr = -@n.xdut.xcurv.xout_sw.nsg13_lv_pmos[ids]
write wake.raw vf iout0 iout1 iout2 iout3 icorr

* IPTAT against IREF1 as the low comparator sees it (7 units against 4)
meas tran ptat avg @n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids] from=280u to=300u
meas tran ref avg @n.xdut.xcurv.xref_low.nsg13_lv_pmos[ids] from=280u to=300u
let iptat_ratio = 1.75 * ptat / ref
echo "iptat_ratio = $&iptat_ratio"
.endc

.end
