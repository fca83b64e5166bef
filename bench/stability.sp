* Loop gain of the self-biased loops
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cir/tm_bias.sp
.include ../cir/tm_curv.sp
.param vdd=1.2
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16 trtol=1 rshunt=1e12

vdd vdd 0 {vdd}
vpd pd 0 0

* Method
* The loops are closed inside the leaf blocks, so this deck cannot place a
* series break in them. Each loop is measured instead at a high-impedance gate
* line that every path of the loop passes through, with Blackman's impedance
* formula. The block is placed twice at the same operating point. An AC current
* is injected into the gate line of both copies. In the second copy the lines
* driven from that gate line are held at AC ground by 1 F capacitors, which
* removes the loop and leaves the local load of the line in place. The return
* ratio is rr = zdead/zcl - 1, and a series break with a 1e9 H inductor at the
* same line gives the same value at low frequency.

* ---- tm_bias loop ---------------------------------------------------------
* Measured at the pMOS gate line vgp. The outputs feed pMOS diodes to vdd, as
* in the blocks that they bias.
xbcl vdd 0 pd fvs_cl curv_cl mir_cl tm_bias
xlfvs_cl fvs_cl fvs_cl vdd vdd sg13_lv_pmos w=1u l=4u
xlcurv_cl curv_cl curv_cl vdd vdd sg13_lv_pmos w=1u l=4u
xlmir_cl mir_cl mir_cl vdd vdd sg13_lv_pmos w=1u l=4u
ibcl 0 xbcl.vgp dc 0 ac 1
.nodeset v(xbcl.vgp)={vdd-0.5} v(xbcl.vgw)=0.18 v(xbcl.vgn)=0.4
+ v(xbcl.vgc)=0.45 v(xbcl.tap)=0.05 v(xbcl.run)={vdd}

xbdead vdd 0 pd fvs_dead curv_dead mir_dead tm_bias
xlfvs_dead fvs_dead fvs_dead vdd vdd sg13_lv_pmos w=1u l=4u
xlcurv_dead curv_dead curv_dead vdd vdd sg13_lv_pmos w=1u l=4u
xlmir_dead mir_dead mir_dead vdd vdd sg13_lv_pmos w=1u l=4u
ibdead 0 xbdead.vgp dc 0 ac 1
cbdead_vgw xbdead.vgw 0 1
cbdead_vgn xbdead.vgn 0 1
cbdead_vgc xbdead.vgc 0 1
.nodeset v(xbdead.vgp)={vdd-0.5} v(xbdead.vgw)=0.18 v(xbdead.vgn)=0.4
+ v(xbdead.vgc)=0.45 v(xbdead.tap)=0.05 v(xbdead.run)={vdd}

* ---- tm_curv IPTAT loop ---------------------------------------------------
* Measured at the nMOS gate line ptat_n of the IPTAT loop, which every path of
* the loop passes through (through the pair on ptat_p and through the triode
* device on scm_gate). Each copy of tm_curv gets its own tm_bias for ib_curv,
* and icorr feeds an nMOS diode as in tm_fvs. In the dead copy the two lines
* that ptat_n drives, ptat_p and scm_gate, are held at AC ground.
xbptat_cl vdd 0 pd fvs_pcl curv_pcl mir_pcl tm_bias
xlfvs_pcl fvs_pcl fvs_pcl vdd vdd sg13_lv_pmos w=1u l=4u
xlmir_pcl mir_pcl mir_pcl vdd vdd sg13_lv_pmos w=1u l=4u
xcptat_cl vdd 0 pd en_ptat curv_pcl icorr_pcl tm_curv
xmd2_pcl icorr_pcl icorr_pcl 0 0 sg13_lv_nmos w=10u l=5u
icptat_cl 0 xcptat_cl.ptat_n dc 0 ac 1
.nodeset v(xbptat_cl.vgp)={vdd-0.5} v(xbptat_cl.vgw)=0.18 v(xbptat_cl.vgn)=0.4
+ v(xbptat_cl.vgc)=0.45 v(xbptat_cl.tap)=0.05 v(xbptat_cl.run)={vdd}
.nodeset v(xcptat_cl.ptat_p)={vdd-0.32} v(xcptat_cl.scm_gate)={vdd-0.43}
+ v(xcptat_cl.scm_tap)={vdd-0.05} v(xcptat_cl.ptat_n)=0.18 v(xcptat_cl.ptat_cas)=0.36
+ v(xcptat_cl.start_gate)={vdd}
xbptat_dead vdd 0 pd fvs_pdead curv_pdead mir_pdead tm_bias
xlfvs_pdead fvs_pdead fvs_pdead vdd vdd sg13_lv_pmos w=1u l=4u
xlmir_pdead mir_pdead mir_pdead vdd vdd sg13_lv_pmos w=1u l=4u
xcptat_dead vdd 0 pd en_ptat curv_pdead icorr_pdead tm_curv
xmd2_pdead icorr_pdead icorr_pdead 0 0 sg13_lv_nmos w=10u l=5u
icptat_dead 0 xcptat_dead.ptat_n dc 0 ac 1
cptat_dead_p xcptat_dead.ptat_p 0 1
cptat_dead_scm xcptat_dead.scm_gate 0 1
.nodeset v(xbptat_dead.vgp)={vdd-0.5} v(xbptat_dead.vgw)=0.18 v(xbptat_dead.vgn)=0.4
+ v(xbptat_dead.vgc)=0.45 v(xbptat_dead.tap)=0.05 v(xbptat_dead.run)={vdd}
.nodeset v(xcptat_dead.ptat_p)={vdd-0.32} v(xcptat_dead.scm_gate)={vdd-0.43}
+ v(xcptat_dead.scm_tap)={vdd-0.05} v(xcptat_dead.ptat_n)=0.18 v(xcptat_dead.ptat_cas)=0.36
+ v(xcptat_dead.start_gate)={vdd}
ven_ptat en_ptat 0 {vdd}

.control
set noaskquit
echo "stability: operating point and AC sweep"
ac dec 20 1 1g
let failures = 0
let peak = -1

* ---- tm_bias loop ---------------------------------------------------------
* Check that both copies sit in the running state, not in the zero state
let bias_cl_na = @n.xlmir_cl.nsg13_lv_pmos[ids]*1e9
let bias_dead_na = @n.xlmir_dead.nsg13_lv_pmos[ids]*1e9
echo "stability: tm_bias output current $&bias_cl_na nA and $&bias_dead_na nA"
let peak_bias = -1
if bias_cl_na < 30 or bias_cl_na > 300 or bias_dead_na < 30 or bias_dead_na > 300
  echo "error: tm_bias is not at its operating point"
else
  let rr_bias = mag(v(xbdead.vgp)/v(xbcl.vgp) - 1)
  let peak_bias = vecmax(rr_bias)
end
if peak_bias <= 0
  echo "error: no loop gain for tm_bias"
  let failures = failures + 1
else
  let peak_bias_db = 20*log10(peak_bias)
  let low_bias_db = 20*log10(rr_bias[0])
  echo "stability: tm_bias peak $&peak_bias_db dB, $&low_bias_db dB at 1 Hz"
  if peak_bias > peak
    let peak = peak_bias
  end
end

* ---- tm_curv IPTAT loop ---------------------------------------------------
let ptat_cl_na = @n.xcptat_cl.xptat_diode.nsg13_lv_pmos[ids]*1e9
let ptat_dead_na = @n.xcptat_dead.xptat_diode.nsg13_lv_pmos[ids]*1e9
echo "stability: IPTAT loop diode current $&ptat_cl_na nA and $&ptat_dead_na nA"
let peak_ptat = -1
if abs(ptat_cl_na) < 3 or abs(ptat_cl_na) > 100 or abs(ptat_dead_na) < 3 or abs(ptat_dead_na) > 100
  echo "error: the IPTAT loop of tm_curv is not at its operating point"
else
  let rr_ptat = mag(v(xcptat_dead.ptat_n)/v(xcptat_cl.ptat_n) - 1)
  let peak_ptat = vecmax(rr_ptat)
end
if peak_ptat <= 0
  echo "error: no loop gain for the IPTAT loop"
  let failures = failures + 1
else
  let peak_ptat_db = 20*log10(peak_ptat)
  echo "stability: IPTAT loop peak $&peak_ptat_db dB"
  if peak_ptat > peak
    let peak = peak_ptat
  end
end

* ---- report ---------------------------------------------------------------
* Each loop section raises peak to the maximum of its own |rr|.
if failures > 0 or peak <= 0
  echo "stability: $&failures loop measurement(s) failed"
  quit 1
end
let peak_db = 20*log10(peak)
echo "loop_gain_peak_db = $&peak_db"
quit 0
.endc

.end
