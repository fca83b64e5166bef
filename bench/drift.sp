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
set filetype=binary
save all @n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids]
define stopped(ptat, out, vf) vecmin(abs(ptat)) < 5e-9 or vecmin(out) < 50e-9 or vecmin(vf) < 5e-3 or vecmax(vf) > 30e-3

* Sweep with the corrector on
dc temp 0 70 2.5

* Start a stopped core from a rail ramp
* An operating point can land in the zero state of a self-biased loop on some
* dies. Such a die is started as it is on the chip, and the end of that
* transient becomes the guesses of a new sweep. reset puts the DC sources back
* and drops the save list, so the list is given again. meas/drift.tcl judges
* the operating points in the log only from the line that announces them.
if stopped(@n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids], i(vm0), v(vfp) - v(vfn))
  echo "drift: the core is not in its running state after its operating point, starting it from a 10 us rail ramp"
  let rail = v(vdd)[0]
  let corr = v(corr_drive)[0]
  alter @vdd[pwl] = [ 0 0 10u $&rail ]
  alter @ven[pwl] = [ 0 0 10u $&rail ]
  alter @vcorr[pwl] = [ 0 0 10u $&corr ]
  tran 0.5u 150u 0 1u
  let last = length(time) - 1
  let ramp_ptat_na = abs(@n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids][last]) * 1e9
  let ramp_out_na = i(vm0)[last] * 1e9
  let ramp_vf_mv = (v(vfp)[last] - v(vfn)[last]) * 1e3
  echo "drift: after the ramp, IPTAT loop $&ramp_ptat_na nA, output $&ramp_out_na nA, vf $&ramp_vf_mv mV"
  if ramp_ptat_na < 5 or ramp_out_na < 50 or ramp_vf_mv < 5 or ramp_vf_mv > 30
    echo "Error: the core does not start from a rail ramp either"
  end
  let index = 0
  foreach node xdut.xbias.vgp xdut.xbias.vgw xdut.xbias.vgn xdut.xbias.vgc xdut.xbias.tap xdut.xbias.run xdut.xcurv.ptat_p xdut.xcurv.scm_gate xdut.xcurv.scm_tap xdut.xcurv.ptat_n xdut.xcurv.ptat_cas xdut.xcurv.start_gate xdut.ib_curv xdut.ib_fvs xdut.ib_mir xdut.xfvs.tail xdut.xfvs.d1 xdut.icorr xdut.xfvs.vs vfp vfn
    let index = index + 1
    let seed = v($node)[last]
    alterparam seed_$&index = $&seed
  end
  alterparam from_ramp = 1
  reset
  echo "drift: operating points from the guesses of the rail ramp"
  save all @n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids]
  dc temp 0 70 2.5
end

* Check the running state at every temperature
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
