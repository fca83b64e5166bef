* tm_curv curvature corrector

.subckt tm_curv vdd vss pd corr_en ib_curv icorr

* Enable logic
* run is high only with corr_en high and pd low; stop is its complement.
xinv_pd_p pd_n pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ above minimum length for low leakage
xinv_pd_n pd_n pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum length leaks least in this kit
xnand_en_p stop corr_en vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ NAND pull-up, low leakage
xnand_pd_p stop pd_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ NAND pull-up, low leakage
xnand_en_n stop corr_en stack vss sg13_lv_nmos w=0.15u l=0.13u $ NAND stack, minimum length
xnand_pd_n stack pd_n vss vss sg13_lv_nmos w=0.15u l=0.13u $ NAND stack, minimum length
xinv_run_p run stop vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ above minimum length for low leakage
xinv_run_n run stop vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum length leaks least

* Reference diode on ib_curv
* Every copy of this line uses the same 1u/4u unit, so the ratios hold over corners.
xref_diode ib_curv ib_curv vdd vdd sg13_lv_pmos w=20u l=4u ng=20 $ 20 units take the 100 nA of tm_bias
xref_low ref_cas ib_curv vdd vdd sg13_lv_pmos w=10u l=4u ng=10 $ IREF1, 10 units, about 50 nA
xref_high cmp_high ib_curv vdd vdd sg13_lv_pmos w=11u l=4u ng=11 $ IREF2, 11 units sets the 40 K between crossovers

* Turn IREF1 into a cascoded sink
xflip_cas ref_cas ref_cas ref_n vss sg13_lv_nmos w=4u l=1u ng=2 $ stacked diode biases the sink cascode
xflip_diode ref_n ref_n vss vss sg13_lv_nmos w=8u l=8u ng=4 $ four 2u/8u units, 64 um2 against the offset of the IREF1 copy
xsink_sw cmp_low run sink_top vss sg13_lv_nmos w=0.15u l=0.13u $ opens the sink in power-down, minimum length for low leakage
xsink_cas sink_top ref_cas sink_mid vss sg13_lv_nmos w=4u l=1u ng=2 $ same as xflip_cas, holds the sink drain at the diode voltage
xsink sink_mid ref_n vss vss sg13_lv_nmos w=8u l=8u ng=4 $ 1:1 copy of xflip_diode

* IPTAT loop
* pMOS self-cascode beta multiplier. The pair sets about 2.6 VT across the triode
* device, and the current goes as the pMOS mobility times VT^2.
* Every device on ptat_p is built of 1u/4u units. With 2u/8u units the pair's
* gate area held the line at 1% of its final current until 52 us after a pd
* release at ff_hot and 0 C; at 4 um it is there after 24 us.
xtriode1 scm_tap scm_gate tri1 vdd sg13_lv_pmos w=2.855u l=6.55u $ triode half, four series units for L inside the model's range
xtriode2 tri1 scm_gate tri2 vdd sg13_lv_pmos w=2.855u l=6.55u $ triode unit, W sets IPTAT and the low crossover
xtriode3 tri2 scm_gate tri3 vdd sg13_lv_pmos w=2.855u l=6.55u $ triode unit
xtriode4 tri3 scm_gate vdd vdd sg13_lv_pmos w=2.855u l=6.55u $ triode unit
xupper1 scm_gate scm_gate up1 vdd sg13_lv_pmos w=4.0u l=6.55u $ upper half, 1.4 times the triode W/L
xupper2 up1 scm_gate up2 vdd sg13_lv_pmos w=4.0u l=6.55u $ upper unit
xupper3 up2 scm_gate up3 vdd sg13_lv_pmos w=4.0u l=6.55u $ upper unit
xupper4 up3 scm_gate scm_tap vdd sg13_lv_pmos w=4.0u l=6.55u $ upper unit
xptat_diode ptat_p ptat_p vdd vdd sg13_lv_pmos w=4u l=4u ng=4 $ four 1u/4u units, same unit as the comparator source
xpair ptat_cas ptat_p scm_tap vdd sg13_lv_pmos w=48u l=4u ng=48 $ twelve times xptat_diode keeps the loop gain near 0.6
xmir_cas_diode ptat_cas ptat_cas ptat_n vss sg13_lv_nmos w=4u l=1u ng=2 $ stacked diode biases the mirror cascodes
xmir_diode ptat_n ptat_n vss vss sg13_lv_nmos w=4u l=8u ng=2 $ two 2u/8u units per branch, 32 um2 against the loop's offset
xsw_scm scm_gate run scm_sw vss sg13_lv_nmos w=0.15u l=0.13u $ opens the branch in power-down, minimum length
xcas_scm scm_sw ptat_cas scm_mid vss sg13_lv_nmos w=4u l=1u ng=2 $ holds the mirror drain at the diode voltage
xmir_scm scm_mid ptat_n vss vss sg13_lv_nmos w=4u l=8u ng=2 $ 1:1 copy of xmir_diode
xsw_ptat ptat_p run ptat_sw vss sg13_lv_nmos w=0.15u l=0.13u $ opens the branch in power-down, minimum length
xcas_ptat ptat_sw ptat_cas ptat_mid vss sg13_lv_nmos w=4u l=1u ng=2 $ holds the mirror drain at the diode voltage
xmir_ptat ptat_mid ptat_n vss vss sg13_lv_nmos w=4u l=8u ng=2 $ 1:1 copy of xmir_diode

* Low comparator: IREF1 - IPTAT below T1
* Both common-gate devices sit on ib_curv, so cmp_low stays near the diode
* voltage of the pMOS lines and xsrc_low works at the drain voltage of
* xptat_diode. Their gates stay off the IPTAT loop because their gate leakage
* would otherwise feed a comparator state back into the loop.
xsrc_low cmp_low ptat_p vdd vdd sg13_lv_pmos w=7u l=4u ng=7 $ IPTAT, 7 units against the 10 of IREF1
xgate_low out_low ib_curv cmp_low vss sg13_lv_nmos w=1u l=0.5u $ common gate passes only the deficit, small gate area for low leakage
xdiode_low out_low out_low vdd vdd sg13_lv_pmos w=23u l=0.5u ng=4 $ wide and short, bounds the cold gain

* High comparator: IPTAT - IREF2 above T2
xsw_high cmp_high run high_top vss sg13_lv_nmos w=0.15u l=0.13u $ opens the sink in power-down, minimum length
xcas_high high_top ptat_cas high_mid vss sg13_lv_nmos w=4u l=1u ng=2 $ holds the sink drain at the diode voltage
xsink_high high_mid ptat_n vss vss sg13_lv_nmos w=7.28u l=8u ng=4 $ IPTAT, 4 units narrowed to 1.82u, sets the high crossover
xgate_high out_high ib_curv cmp_high vss sg13_lv_nmos w=1u l=0.5u $ common gate passes only the deficit, small gate area
xdiode_high out_high out_high vdd vdd sg13_lv_pmos w=72u l=0.5u ng=8 $ wide and short, bounds the hot gain

* Bleed on the comparator diodes
* About 0.2 nA from the reference line ends each comparator diode current in
* microseconds instead of the 1/t tail of a bare diode. It adds a small dead zone
* that scales with IREF.
xbleed_low1 bleed_low1 ib_curv vdd vdd sg13_lv_pmos w=0.15u l=4u $ three narrow units in series for 0.2 nA
xbleed_low2 bleed_low2 ib_curv bleed_low1 vdd sg13_lv_pmos w=0.15u l=4u $ bleed unit
xbleed_low3 out_low ib_curv bleed_low2 vdd sg13_lv_pmos w=0.15u l=4u $ bleed unit
xbleed_high1 bleed_high1 ib_curv vdd vdd sg13_lv_pmos w=0.15u l=4u $ three narrow units in series for 0.2 nA
xbleed_high2 bleed_high2 ib_curv bleed_high1 vdd sg13_lv_pmos w=0.15u l=4u $ bleed unit
xbleed_high3 out_high ib_curv bleed_high2 vdd sg13_lv_pmos w=0.15u l=4u $ bleed unit

* Output mirror into icorr
* One 0.15u/10u device on each comparator diode sets each end's gain, and the
* gains are bounded instead of sized for the bow. IPTAT/IREF1 spreads by about
* 8% sigma between dies, which moves the crossovers by tens of kelvin, so a
* correction sized for the nominal die lands at the wrong temperature on many
* others. The wide diodes keep icorr to a few pA on the nominal die, about
* 1 uV of pull, and to about 0.2 nA with a comparator fully on. The curvature
* is left to the geometry of tm_fvs.
* Single devices keep the sub-nA output free of floating nodes inside a series
* string, which stopped the operating point from converging under some
* mismatch samples.
xout_low out_sum out_low vdd vdd sg13_lv_pmos w=0.15u l=10u $ low output
xout_high out_sum out_high vdd vdd sg13_lv_pmos w=0.15u l=10u $ high output
xout_sw icorr stop out_sum vdd sg13_lv_pmos w=0.15u l=4u $ opens icorr with corr_en low or pd high, long for low leakage

* Start-up of the IPTAT loop
* Armed by the reference: xarm pulls start_gate low once IREF flows, xkick then
* feeds the mirror diodes until xsense, a copy of IPTAT, lifts start_gate to vdd.
xkick ptat_cas start_gate vdd vdd sg13_lv_pmos w=0.15u l=8u $ long to limit the kick below 1 uA
xsense start_gate ptat_p vdd vdd sg13_lv_pmos w=4u l=4u ng=4 $ 4 units of IPTAT, ten times the arm current
xarm start_gate ref_n arm_foot vss sg13_lv_nmos w=0.25u l=4u $ about 3 nA copy of IREF1
xarm_sw arm_foot run vss vss sg13_lv_nmos w=0.15u l=0.13u $ opens the arm path in power-down

* Power-down parking
xpark_ref ib_curv run vdd vdd sg13_lv_pmos w=0.15u l=2u $ long for low leakage while running
xpark_ptat ptat_p run vdd vdd sg13_lv_pmos w=0.15u l=2u $ long for low leakage while running
xpark_scm scm_gate run vdd vdd sg13_lv_pmos w=0.15u l=2u $ long for low leakage while running
xpark_start start_gate run vdd vdd sg13_lv_pmos w=0.15u l=2u $ long for low leakage while running
xpark_low out_low run vdd vdd sg13_lv_pmos w=0.15u l=2u $ long for low leakage while running
xpark_high out_high run vdd vdd sg13_lv_pmos w=0.15u l=2u $ long for low leakage while running
xpark_ref_n ref_n stop vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum length leaks least into the diode line
xpark_ref_cas ref_cas stop vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum length leaks least
xpark_ptat_n ptat_n stop vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum length leaks least
xpark_ptat_cas ptat_cas stop vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum length leaks least

* Estimated wiring
cw1 ib_curv vss 10f
cw2 ptat_p vss 5f
cw3 ptat_n vss 5f
cw4 scm_gate vss 3f
cw5 ref_n vss 5f
cw6 out_low vss 3f
cw7 out_high vss 3f
cw8 out_sum vss 3f

.ends tm_curv
