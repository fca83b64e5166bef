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

* Guesses from a rail ramp
* These replace the guesses of started.inc once a rail ramp has started the
* core. Each seed_N is the end value of the Nth node of the list in the
* control section.
.param from_ramp=0
+ seed_1=0 seed_2=0 seed_3=0 seed_4=0 seed_5=0 seed_6=0 seed_7=0 seed_8=0 seed_9=0 seed_10=0 seed_11=0
+ seed_12=0 seed_13=0 seed_14=0 seed_15=0 seed_16=0 seed_17=0 seed_18=0 seed_19=0 seed_20=0 seed_21=0
.if (from_ramp == 1)
.nodeset v(xdut.xbias.vgp)={seed_1} v(xdut.xbias.vgw)={seed_2} v(xdut.xbias.vgn)={seed_3}
+ v(xdut.xbias.vgc)={seed_4} v(xdut.xbias.tap)={seed_5} v(xdut.xbias.run)={seed_6}
+ v(xdut.xcurv.ptat_p)={seed_7} v(xdut.xcurv.scm_gate)={seed_8} v(xdut.xcurv.scm_tap)={seed_9}
+ v(xdut.xcurv.ptat_n)={seed_10} v(xdut.xcurv.ptat_cas)={seed_11} v(xdut.xcurv.start_gate)={seed_12}
+ v(xdut.ib_curv)={seed_13} v(xdut.ib_fvs)={seed_14} v(xdut.ib_mir)={seed_15}
+ v(xdut.xfvs.tail)={seed_16} v(xdut.xfvs.d1)={seed_17} v(xdut.icorr)={seed_18} v(xdut.xfvs.vs)={seed_19}
+ v(vfp)={seed_20} v(vfn)={seed_21}
.endif

.control
save all @n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids] @n.xdut.xcurv.xref_low.nsg13_lv_pmos[ids]
op

* Start a stopped core from a rail ramp
* An operating point can land in the zero state of a self-biased loop on some
* dies. Such a die is started as it is on the chip, and the end of that
* transient becomes the guesses of a new operating point. reset puts the DC
* sources back and drops the save list, so the list is given again.
let ptat_na = abs(@n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids]) * 1e9
let out_na = i(vm0) * 1e9
let vf_mv = (v(vfp) - v(vfn)) * 1e3
if ptat_na < 5 or out_na < 50 or vf_mv < 5 or vf_mv > 30
  echo "mismatch: the core is not in its running state after its operating point, starting it from a 10 us rail ramp"
  let rail = v(vdd)
  let corr = v(corr_drive)
  alter @vdd[pwl] = [ 0 0 10u $&rail ]
  alter @ven[pwl] = [ 0 0 10u $&rail ]
  alter @vcorr[pwl] = [ 0 0 10u $&corr ]
  tran 0.5u 150u 0 1u
  let last = length(time) - 1
  let index = 0
  foreach node xdut.xbias.vgp xdut.xbias.vgw xdut.xbias.vgn xdut.xbias.vgc xdut.xbias.tap xdut.xbias.run xdut.xcurv.ptat_p xdut.xcurv.scm_gate xdut.xcurv.scm_tap xdut.xcurv.ptat_n xdut.xcurv.ptat_cas xdut.xcurv.start_gate xdut.ib_curv xdut.ib_fvs xdut.ib_mir xdut.xfvs.tail xdut.xfvs.d1 xdut.icorr xdut.xfvs.vs vfp vfn
    let index = index + 1
    let seed = v($node)[last]
    alterparam seed_$&index = $&seed
  end
  alterparam from_ramp = 1
  reset
  echo "mismatch: operating point from the guesses of the rail ramp"
  save all @n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids] @n.xdut.xcurv.xref_low.nsg13_lv_pmos[ids]
  op
end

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
