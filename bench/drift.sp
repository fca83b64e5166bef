* drift: floating voltage from 0 to 70 C, corrector on and off

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include setup.inc

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* static pins through the driver's resistance and the wire to the core
vpd pd_drive 0 0
rpd pd_drive pd 10k
cpd pd 0 50f
ven en_drive 0 {vdd}
ren en_drive en 10k
cen en 0 50f

* Two cores, the corrector on in one and off in the other
* Under mismatch the two cores are different samples, so only the first is judged.
rcorr vdd corr_en 10k
ccorr corr_en 0 50f
rcorrb 0 corr_enb 10k
ccorrb corr_enb 0 50f
xdut vdd 0 pd corr_en en en en en vfp vfn iout0 iout1 iout2 iout3 tm_core
xoff vdd 0 pd corr_enb en en en en vfpb vfnb ioutb0 ioutb1 ioutb2 ioutb3 tm_core

* next stages
xpair vddl 0 vfp vfn tm_load_pair
vm0 iout0 load0 0
xload0 load0 0 tm_load_diode
xload1 iout1 0 tm_load_diode
xload2 iout2 0 tm_load_diode
xload3 iout3 0 tm_load_diode
xpairb vddl 0 vfpb vfnb tm_load_pair
vmb0 ioutb0 loadb0 0
xloadb0 loadb0 0 tm_load_diode
xloadb1 ioutb1 0 tm_load_diode
xloadb2 ioutb2 0 tm_load_diode
xloadb3 ioutb3 0 tm_load_diode

.include started.inc

* running-state guesses for the core with the corrector off
.nodeset v(xoff.xbias.vgp)={vdd-0.536} v(xoff.xbias.vgw)=0.158 v(xoff.xbias.vgn)=0.381
+ v(xoff.xbias.vgc)=0.473 v(xoff.xbias.tap)=0.051 v(xoff.xbias.run)={vdd}
+ v(xoff.ib_curv)={vdd} v(xoff.ib_fvs)={vdd-0.575} v(xoff.ib_mir)={vdd-0.535}
+ v(xoff.xfvs.tail)={vdd-0.28} v(xoff.xfvs.d1)=0.176 v(xoff.icorr)=0.182 v(xoff.xfvs.vs)=0.635

.control
set filetype=binary
save all @n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids]
dc temp 0 70 2.5

* Check that every loop runs at every point
let ptat_na = abs(@n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids]) * 1e9
let out_na = i(vm0) * 1e9
let outb_na = i(vmb0) * 1e9
let worst_ptat_na = vecmin(ptat_na)
let worst_out_na = vecmin(out_na)
let worst_outb_na = vecmin(outb_na)
echo "drift: lowest IPTAT loop current $&worst_ptat_na nA, lowest outputs $&worst_out_na and $&worst_outb_na nA"
if worst_ptat_na < 5 or worst_out_na < 50 or worst_outb_na < 50
  echo "Error: a self-biased loop is not running at some temperature"
end

* Write both curves
let vf = v(vfp) - v(vfn)
write drift_on.raw vf
let vf = v(vfpb) - v(vfnb)
write drift_off.raw vf
.endc

.end
