* drift: floating voltage from 0 to 70 C, corrector on and off

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cir/tm_bias.sp
.include ../cir/tm_fvs.sp
.include ../cir/tm_curv.sp
.include ../cir/tm_mirror.sp
.include ../cir/tm_core.sp
.include load.inc
.param vdd=1.2
.option method=gear reltol=1e-4 rshunt=1e12

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* pins through the driver's resistance and the wire to the core, pd released at 5 us
vpd pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.1u 0)
rpd pd_drive pd 10k
cpd pd 0 50f
rpdb pd_drive pdb 10k
cpdb pdb 0 50f
ven en_drive 0 pwl(0 0 5u 0 5.1u {vdd})
ren en_drive en 10k
cen en 0 50f
renb en_drive enb 10k
cenb enb 0 50f

* Two cores, the corrector on in one and off in the other
* Under mismatch the two cores are different samples, so only the first is judged.
rcorr vdd corr_en 10k
ccorr corr_en 0 50f
rcorrb 0 corr_enb 10k
ccorrb corr_enb 0 50f
xdut vdd 0 pd corr_en en en en en vfp vfn iout0 iout1 iout2 iout3 tm_core
xoff vdd 0 pdb corr_enb enb enb enb enb vfpb vfnb ioutb0 ioutb1 ioutb2 ioutb3 tm_core

* next stages
xpair vddl 0 vfp vfn tm_load_pair
xload0 iout0 0 tm_load_diode
xload1 iout1 0 tm_load_diode
xload2 iout2 0 tm_load_diode
xload3 iout3 0 tm_load_diode
xpairb vddl 0 vfpb vfnb tm_load_pair
xloadb0 ioutb0 0 tm_load_diode
xloadb1 ioutb1 0 tm_load_diode
xloadb2 ioutb2 0 tm_load_diode
xloadb3 ioutb3 0 tm_load_diode

.control
set filetype=binary
let temperatures = vector(29) * 2.5
let vf_on = vector(29)
let vf_off = vector(29)

* Wake the core at every temperature
* A DC sweep would need the started state of three self-biased loops, and an
* operating point from scratch lands in their zero state. So each point is a
* transient from power-down, which also shows the start-up at that temperature.
let point = 0
while point < 29
  let celsius = temperatures[point]
  option temp=$&celsius
  tran 1u 70u
  let vf_node = v(vfp) - v(vfn)
  let vf_node_off = v(vfpb) - v(vfnb)
  meas tran vf avg vf_node from=60u to=70u
  meas tran vfb avg vf_node_off from=60u to=70u
  let vf_on[point] = vf
  let vf_off[point] = vfb
  let point = point + 1
end

* Write both curves against temperature
setplot new
let temp-sweep = temperatures
settype temperature temp-sweep
let vf = vf_on
setscale temp-sweep vf
write drift_on.raw vf
let vf = vf_off
setscale temp-sweep vf
write drift_off.raw vf
.endc

.end
