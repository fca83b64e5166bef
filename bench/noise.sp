* noise: noise of the floating voltage at the running point

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include setup.inc

* supplies
* The AC value of the rail is only the input that .noise asks for. The output
* noise of vf does not depend on it.
vdd vdd 0 {vdd} ac 1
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

* Keep the sparse solver, because .noise does not run under KLU
.option sparse

.control
save all @n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids]
op

* Check that every loop runs
let ptat_na = abs(@n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids]) * 1e9
let out_na = i(vm0) * 1e9
let vf = v(vfp) - v(vfn)
let vf_mv = vf * 1e3
echo "noise: IPTAT loop $&ptat_na nA, output $&out_na nA, vf $&vf_mv mV"
if ptat_na < 5 or out_na < 50 or vf_mv < 5 or vf_mv > 30
  echo "Error: the core is not in its running state"
end
set vf_volts = "$&vf"

* Run the noise analysis with a summary of every device
noise v(vfp,vfn) vdd dec 20 0.1 1k 1

* Read the spot noise at 1 Hz and 1 kHz
* At 20 points a decade from 0.1 Hz, points 20 and 80 fall on 1 Hz and 1 kHz.
* ngspice's meas does not read noise plots.
setplot noise1
if abs(frequency[20] - 1) > 1e-6 or abs(frequency[80] - 1e3) > 1e-3
  echo "Error: the noise sweep has no point at 1 Hz or 1 kHz"
end
let vf_noise_1hz_nv = onoise_spectrum[20] * 1e9
let vf_noise_1khz_nv = onoise_spectrum[80] * 1e9
echo "vf_noise_1hz_nv = $&vf_noise_1hz_nv"
echo "vf_noise_1khz_nv = $&vf_noise_1khz_nv"

* Integrate from 0.1 Hz to 1 kHz
setplot noise2
let vf_noise_uv = onoise_total * 1e6
let vf_noise_pct = onoise_total / $vf_volts * 100
echo "vf_noise_uv = $&vf_noise_uv"
echo "vf_noise_pct = $&vf_noise_pct"

* Split the integrated noise by device group for the noise budget
* ngspice's control language cannot list the plot's vectors, so the split is
* read back from the raw file.
set filetype=binary
write noise_split.raw
shell tclsh $ROOT/meas/noise.tcl --raw noise_split.raw
.endc

.end
