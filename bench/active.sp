* active: supply current with four outputs on

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include setup.inc

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* pd released at 10 us with the enables, as the sequencer does
vpd pd_drive 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
rpd pd_drive pd 10k
cpd pd 0 50f
vcorr corr_drive 0 {vdd}
rcorr corr_drive corr_en 10k
ccorr corr_en 0 50f
ven en_drive 0 pwl(0 0 10u 0 10.1u {vdd})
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

.control
tran 0.2u 200u

* Check the running state in the window of the current
let vf = v(vfp) - v(vfn)
meas tran vf_run avg vf from=170u to=200u
meas tran iout_run avg i(vm0) from=170u to=200u
let vf_mv = vf_run * 1e3
let iout_na = iout_run * 1e9
echo "active: vf $&vf_mv mV, output $&iout_na nA"
if vf_mv < 5 or vf_mv > 30 or iout_na < 50 or iout_na > 200
  echo "Error: the core is not in its running state"
end

meas tran idd avg i(vdd) from=170u to=200u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
