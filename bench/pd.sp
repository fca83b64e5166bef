* pd: supply current in power-down after a sample

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include setup.inc

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* one sample from 10 to 100 us, then enables dropped and pd asserted
vpd pd_drive 0 pwl(0 {vdd} 10u {vdd} 10.1u 0 101u 0 101.1u {vdd})
rpd pd_drive pd 10k
cpd pd 0 50f
vcorr corr_drive 0 {vdd}
rcorr corr_drive corr_en 10k
ccorr corr_en 0 50f
ven en_drive 0 pwl(0 0 10u 0 10.1u {vdd} 100u {vdd} 100.1u 0)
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
tran 0.2u 400u

* Check that the sample ran before power-down
let vf = v(vfp) - v(vfn)
meas tran vf_run avg vf from=80u to=100u
meas tran iout_run avg i(vm0) from=80u to=100u
let vf_mv = vf_run * 1e3
let iout_na = iout_run * 1e9
echo "pd: vf $&vf_mv mV, output $&iout_na nA before power-down"
if vf_mv < 5 or vf_mv > 30 or iout_na < 50 or iout_na > 200
  echo "Error: the core did not reach its running state during the sample"
end

meas tran idd avg i(vdd) from=350u to=400u
let idd_na = -idd * 1e9
echo "idd_na = $&idd_na"
.endc

.end
