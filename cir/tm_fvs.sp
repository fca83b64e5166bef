* tm_fvs floating voltage source

.subckt tm_fvs vdd vss pd ib_fvs icorr vfp vfn

* Power-down
xinvp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ local inverter, long enough to keep leakage low
xinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.5u $ local inverter
xparkc ib_fvs pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parks the copy line at vdd
xparkt tail pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parks the tail line at vdd

* Copy line
* Each 100 nA copy is six 1.8/8 pMOS in series, so the copies run at about
* 0.15 V overdrive, match to 0.3% in current, and carry 86 um2 of gate each.
* Smaller copies were the largest flicker source of vf.
xcr1 cr1 ib_fvs vdd vdd sg13_lv_pmos w=1.8u l=8u $ diode string, 100 nA from ib_fvs
xcr2 cr2 ib_fvs cr1 vdd sg13_lv_pmos w=1.8u l=8u
xcr3 cr3 ib_fvs cr2 vdd sg13_lv_pmos w=1.8u l=8u
xcr4 cr4 ib_fvs cr3 vdd sg13_lv_pmos w=1.8u l=8u
xcr5 cr5 ib_fvs cr4 vdd sg13_lv_pmos w=1.8u l=8u
xcr6 ib_fvs ib_fvs cr5 vdd sg13_lv_pmos w=1.8u l=8u

* MD1 feed, two strings for 200 nA
xca1 ca1 ib_fvs vdd vdd sg13_lv_pmos w=1.8u l=8u $ copy string
xca2 ca2 ib_fvs ca1 vdd sg13_lv_pmos w=1.8u l=8u
xca3 ca3 ib_fvs ca2 vdd sg13_lv_pmos w=1.8u l=8u
xca4 ca4 ib_fvs ca3 vdd sg13_lv_pmos w=1.8u l=8u
xca5 ca5 ib_fvs ca4 vdd sg13_lv_pmos w=1.8u l=8u
xca6 d1 ib_fvs ca5 vdd sg13_lv_pmos w=1.8u l=8u
xcb1 cb1 ib_fvs vdd vdd sg13_lv_pmos w=1.8u l=8u
xcb2 cb2 ib_fvs cb1 vdd sg13_lv_pmos w=1.8u l=8u
xcb3 cb3 ib_fvs cb2 vdd sg13_lv_pmos w=1.8u l=8u
xcb4 cb4 ib_fvs cb3 vdd sg13_lv_pmos w=1.8u l=8u
xcb5 cb5 ib_fvs cb4 vdd sg13_lv_pmos w=1.8u l=8u
xcb6 d1 ib_fvs cb5 vdd sg13_lv_pmos w=1.8u l=8u

* MD2 feed, two strings for 200 nA
xcc1 cc1 ib_fvs vdd vdd sg13_lv_pmos w=1.8u l=8u $ copy string
xcc2 cc2 ib_fvs cc1 vdd sg13_lv_pmos w=1.8u l=8u
xcc3 cc3 ib_fvs cc2 vdd sg13_lv_pmos w=1.8u l=8u
xcc4 cc4 ib_fvs cc3 vdd sg13_lv_pmos w=1.8u l=8u
xcc5 cc5 ib_fvs cc4 vdd sg13_lv_pmos w=1.8u l=8u
xcc6 icorr ib_fvs cc5 vdd sg13_lv_pmos w=1.8u l=8u
xcd1 cd1 ib_fvs vdd vdd sg13_lv_pmos w=1.8u l=8u
xcd2 cd2 ib_fvs cd1 vdd sg13_lv_pmos w=1.8u l=8u
xcd3 cd3 ib_fvs cd2 vdd sg13_lv_pmos w=1.8u l=8u
xcd4 cd4 ib_fvs cd3 vdd sg13_lv_pmos w=1.8u l=8u
xcd5 cd5 ib_fvs cd4 vdd sg13_lv_pmos w=1.8u l=8u
xcd6 icorr ib_fvs cd5 vdd sg13_lv_pmos w=1.8u l=8u

* Diode array
* MD1, MD2 and the tail line share one 5/3 unit with a single 5 um finger,
* so MD1 and MD2 differ in size but not in aspect ratio (KD1 = KD2 = 5/18)
* and add no size-dependent threshold to vf. The low W/L keeps both diodes
* near 0.19 V at ff and 70 C, where a lower gate voltage lets the pair leave
* saturation and bends vf down at the hot end.
* MD1, two columns of twelve units, 360 um2
xmd1a_1 d1 d1 md1a_1 vss sg13_lv_nmos w=5u l=3u ng=1 $ MD1 column
xmd1a_2 md1a_1 d1 md1a_2 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1a_3 md1a_2 d1 md1a_3 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1a_4 md1a_3 d1 md1a_4 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1a_5 md1a_4 d1 md1a_5 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1a_6 md1a_5 d1 md1a_6 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1a_7 md1a_6 d1 md1a_7 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1a_8 md1a_7 d1 md1a_8 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1a_9 md1a_8 d1 md1a_9 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1a_10 md1a_9 d1 md1a_10 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1a_11 md1a_10 d1 md1a_11 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1a_12 md1a_11 d1 vss vss sg13_lv_nmos w=5u l=3u ng=1
xmd1b_1 d1 d1 md1b_1 vss sg13_lv_nmos w=5u l=3u ng=1 $ MD1 column
xmd1b_2 md1b_1 d1 md1b_2 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1b_3 md1b_2 d1 md1b_3 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1b_4 md1b_3 d1 md1b_4 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1b_5 md1b_4 d1 md1b_5 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1b_6 md1b_5 d1 md1b_6 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1b_7 md1b_6 d1 md1b_7 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1b_8 md1b_7 d1 md1b_8 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1b_9 md1b_8 d1 md1b_9 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1b_10 md1b_9 d1 md1b_10 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1b_11 md1b_10 d1 md1b_11 vss sg13_lv_nmos w=5u l=3u ng=1
xmd1b_12 md1b_11 d1 vss vss sg13_lv_nmos w=5u l=3u ng=1
* MD2, three columns of eighteen units, 810 um2
xmd2a_1 icorr icorr md2a_1 vss sg13_lv_nmos w=5u l=3u ng=1 $ MD2 column, drain is icorr where the corrector injects
xmd2a_2 md2a_1 icorr md2a_2 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_3 md2a_2 icorr md2a_3 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_4 md2a_3 icorr md2a_4 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_5 md2a_4 icorr md2a_5 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_6 md2a_5 icorr md2a_6 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_7 md2a_6 icorr md2a_7 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_8 md2a_7 icorr md2a_8 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_9 md2a_8 icorr md2a_9 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_10 md2a_9 icorr md2a_10 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_11 md2a_10 icorr md2a_11 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_12 md2a_11 icorr md2a_12 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_13 md2a_12 icorr md2a_13 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_14 md2a_13 icorr md2a_14 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_15 md2a_14 icorr md2a_15 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_16 md2a_15 icorr md2a_16 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_17 md2a_16 icorr md2a_17 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2a_18 md2a_17 icorr vss vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_1 icorr icorr md2b_1 vss sg13_lv_nmos w=5u l=3u ng=1 $ MD2 column
xmd2b_2 md2b_1 icorr md2b_2 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_3 md2b_2 icorr md2b_3 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_4 md2b_3 icorr md2b_4 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_5 md2b_4 icorr md2b_5 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_6 md2b_5 icorr md2b_6 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_7 md2b_6 icorr md2b_7 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_8 md2b_7 icorr md2b_8 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_9 md2b_8 icorr md2b_9 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_10 md2b_9 icorr md2b_10 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_11 md2b_10 icorr md2b_11 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_12 md2b_11 icorr md2b_12 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_13 md2b_12 icorr md2b_13 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_14 md2b_13 icorr md2b_14 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_15 md2b_14 icorr md2b_15 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_16 md2b_15 icorr md2b_16 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_17 md2b_16 icorr md2b_17 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2b_18 md2b_17 icorr vss vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_1 icorr icorr md2c_1 vss sg13_lv_nmos w=5u l=3u ng=1 $ MD2 column
xmd2c_2 md2c_1 icorr md2c_2 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_3 md2c_2 icorr md2c_3 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_4 md2c_3 icorr md2c_4 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_5 md2c_4 icorr md2c_5 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_6 md2c_5 icorr md2c_6 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_7 md2c_6 icorr md2c_7 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_8 md2c_7 icorr md2c_8 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_9 md2c_8 icorr md2c_9 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_10 md2c_9 icorr md2c_10 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_11 md2c_10 icorr md2c_11 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_12 md2c_11 icorr md2c_12 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_13 md2c_12 icorr md2c_13 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_14 md2c_13 icorr md2c_14 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_15 md2c_14 icorr md2c_15 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_16 md2c_15 icorr md2c_16 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_17 md2c_16 icorr md2c_17 vss sg13_lv_nmos w=5u l=3u ng=1
xmd2c_18 md2c_17 icorr vss vss sg13_lv_nmos w=5u l=3u ng=1

* Tail line
* One column of the diode unit copies MD1 at half its current density, 100 nA.
* The tail has its own weak-inversion line, so the pair keeps its headroom at
* 1.1 V. Its error is common to I1 and I2.
xtn_1 tail d1 tn_1 vss sg13_lv_nmos w=5u l=3u ng=1 $ half of an MD1 column
xtn_2 tn_1 d1 tn_2 vss sg13_lv_nmos w=5u l=3u ng=1
xtn_3 tn_2 d1 tn_3 vss sg13_lv_nmos w=5u l=3u ng=1
xtn_4 tn_3 d1 tn_4 vss sg13_lv_nmos w=5u l=3u ng=1
xtn_5 tn_4 d1 tn_5 vss sg13_lv_nmos w=5u l=3u ng=1
xtn_6 tn_5 d1 tn_6 vss sg13_lv_nmos w=5u l=3u ng=1
xtn_7 tn_6 d1 tn_7 vss sg13_lv_nmos w=5u l=3u ng=1
xtn_8 tn_7 d1 tn_8 vss sg13_lv_nmos w=5u l=3u ng=1
xtn_9 tn_8 d1 tn_9 vss sg13_lv_nmos w=5u l=3u ng=1
xtn_10 tn_9 d1 tn_10 vss sg13_lv_nmos w=5u l=3u ng=1
xtn_11 tn_10 d1 tn_11 vss sg13_lv_nmos w=5u l=3u ng=1
xtn_12 tn_11 d1 vss vss sg13_lv_nmos w=5u l=3u ng=1
xtd tail tail vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ weak-inversion diode
xt1 vs tail vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ tail unit, four for 400 nA
xt2 vs tail vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xt3 vs tail vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xt4 vs tail vdd vdd sg13_lv_pmos w=10u l=1u ng=2

* Pair M1-M2
* Both halves are built from one 6/8 unit, two in series a string and six
* strings a side (K1 = K2 = 2.25, 576 um2 each), so the pair adds no
* size-dependent threshold term. The pair sits in its own n-well on vs, so the
* rail does not move its thresholds through the body effect.
xm1a1 m1a d1 vs vs sg13_lv_pmos w=6u l=8u ng=6 $ M1 string, 1 um fingers
xm1a2 vfn d1 m1a vs sg13_lv_pmos w=6u l=8u ng=6
xm1b1 m1b d1 vs vs sg13_lv_pmos w=6u l=8u ng=6
xm1b2 vfn d1 m1b vs sg13_lv_pmos w=6u l=8u ng=6
xm1c1 m1c d1 vs vs sg13_lv_pmos w=6u l=8u ng=6
xm1c2 vfn d1 m1c vs sg13_lv_pmos w=6u l=8u ng=6
xm1d1 m1d d1 vs vs sg13_lv_pmos w=6u l=8u ng=6
xm1d2 vfn d1 m1d vs sg13_lv_pmos w=6u l=8u ng=6
xm1e1 m1e d1 vs vs sg13_lv_pmos w=6u l=8u ng=6
xm1e2 vfn d1 m1e vs sg13_lv_pmos w=6u l=8u ng=6
xm1f1 m1f d1 vs vs sg13_lv_pmos w=6u l=8u ng=6
xm1f2 vfn d1 m1f vs sg13_lv_pmos w=6u l=8u ng=6
xm2a1 m2a icorr vs vs sg13_lv_pmos w=6u l=8u ng=6 $ M2 string, 1 um fingers
xm2a2 vfp icorr m2a vs sg13_lv_pmos w=6u l=8u ng=6
xm2b1 m2b icorr vs vs sg13_lv_pmos w=6u l=8u ng=6
xm2b2 vfp icorr m2b vs sg13_lv_pmos w=6u l=8u ng=6
xm2c1 m2c icorr vs vs sg13_lv_pmos w=6u l=8u ng=6
xm2c2 vfp icorr m2c vs sg13_lv_pmos w=6u l=8u ng=6
xm2d1 m2d icorr vs vs sg13_lv_pmos w=6u l=8u ng=6
xm2d2 vfp icorr m2d vs sg13_lv_pmos w=6u l=8u ng=6
xm2e1 m2e icorr vs vs sg13_lv_pmos w=6u l=8u ng=6
xm2e2 vfp icorr m2e vs sg13_lv_pmos w=6u l=8u ng=6
xm2f1 m2f icorr vs vs sg13_lv_pmos w=6u l=8u ng=6
xm2f2 vfp icorr m2f vs sg13_lv_pmos w=6u l=8u ng=6

* M3 and M4
* Both are fourteen 8.4/4 units in series (K3 = K4 = 0.15, 470 um2), so the
* product rule K3*K2*KD2 = K4*K1*KD1 holds exactly and vf is the threshold
* difference of the two stacks. Fingers of 2.1 um in M4 against 4.2 um in M3
* set most of vf. Three 1.4 um units in M4 and seven 8.4 um units in M3 null
* the slope at all five corners, because the narrow-width term falls with
* temperature and the wide-finger term rises. The top unit of each stack
* keeps the common finger, since the top unit sets most of the slope.
xm3_1 vfn vfn m3_1 vss sg13_lv_nmos w=8.4u l=4u ng=2 $ M3 unit, 4.2 um fingers
xm3_2 m3_1 vfn m3_2 vss sg13_lv_nmos w=8.4u l=4u ng=1 $ M3 unit, 8.4 um fingers
xm3_3 m3_2 vfn m3_3 vss sg13_lv_nmos w=8.4u l=4u ng=2 $ M3 unit, 4.2 um fingers
xm3_4 m3_3 vfn m3_4 vss sg13_lv_nmos w=8.4u l=4u ng=1 $ M3 unit, 8.4 um fingers
xm3_5 m3_4 vfn m3_5 vss sg13_lv_nmos w=8.4u l=4u ng=2 $ M3 unit, 4.2 um fingers
xm3_6 m3_5 vfn m3_6 vss sg13_lv_nmos w=8.4u l=4u ng=1 $ M3 unit, 8.4 um fingers
xm3_7 m3_6 vfn m3_7 vss sg13_lv_nmos w=8.4u l=4u ng=2 $ M3 unit, 4.2 um fingers
xm3_8 m3_7 vfn m3_8 vss sg13_lv_nmos w=8.4u l=4u ng=1 $ M3 unit, 8.4 um fingers
xm3_9 m3_8 vfn m3_9 vss sg13_lv_nmos w=8.4u l=4u ng=2 $ M3 unit, 4.2 um fingers
xm3_10 m3_9 vfn m3_10 vss sg13_lv_nmos w=8.4u l=4u ng=1 $ M3 unit, 8.4 um fingers
xm3_11 m3_10 vfn m3_11 vss sg13_lv_nmos w=8.4u l=4u ng=2 $ M3 unit, 4.2 um fingers
xm3_12 m3_11 vfn m3_12 vss sg13_lv_nmos w=8.4u l=4u ng=1 $ M3 unit, 8.4 um fingers
xm3_13 m3_12 vfn m3_13 vss sg13_lv_nmos w=8.4u l=4u ng=2 $ M3 unit, 4.2 um fingers
xm3_14 m3_13 vfn vss vss sg13_lv_nmos w=8.4u l=4u ng=1 $ M3 unit, 8.4 um fingers
xm4_1 vfp vfp m4_1 vss sg13_lv_nmos w=8.4u l=4u ng=4 $ M4 unit, 2.1 um fingers
xm4_2 m4_1 vfp m4_2 vss sg13_lv_nmos w=8.4u l=4u ng=4 $ M4 unit, 2.1 um fingers
xm4_3 m4_2 vfp m4_3 vss sg13_lv_nmos w=8.4u l=4u ng=6 $ M4 unit, 1.4 um fingers
xm4_4 m4_3 vfp m4_4 vss sg13_lv_nmos w=8.4u l=4u ng=4 $ M4 unit, 2.1 um fingers
xm4_5 m4_4 vfp m4_5 vss sg13_lv_nmos w=8.4u l=4u ng=4 $ M4 unit, 2.1 um fingers
xm4_6 m4_5 vfp m4_6 vss sg13_lv_nmos w=8.4u l=4u ng=4 $ M4 unit, 2.1 um fingers
xm4_7 m4_6 vfp m4_7 vss sg13_lv_nmos w=8.4u l=4u ng=4 $ M4 unit, 2.1 um fingers
xm4_8 m4_7 vfp m4_8 vss sg13_lv_nmos w=8.4u l=4u ng=6 $ M4 unit, 1.4 um fingers
xm4_9 m4_8 vfp m4_9 vss sg13_lv_nmos w=8.4u l=4u ng=4 $ M4 unit, 2.1 um fingers
xm4_10 m4_9 vfp m4_10 vss sg13_lv_nmos w=8.4u l=4u ng=4 $ M4 unit, 2.1 um fingers
xm4_11 m4_10 vfp m4_11 vss sg13_lv_nmos w=8.4u l=4u ng=4 $ M4 unit, 2.1 um fingers
xm4_12 m4_11 vfp m4_12 vss sg13_lv_nmos w=8.4u l=4u ng=6 $ M4 unit, 1.4 um fingers
xm4_13 m4_12 vfp m4_13 vss sg13_lv_nmos w=8.4u l=4u ng=4 $ M4 unit, 2.1 um fingers
xm4_14 m4_13 vfp vss vss sg13_lv_nmos w=8.4u l=4u ng=4 $ M4 unit, 2.1 um fingers

* Dummies
* Every array is ringed by dummy units, a dummy row above and below and a
* dummy at each end of every row, tied off so that they carry no current.
* The dummies in the pair's well sit on vs, because a diffusion at vdd there
* would be forward-biased by vdd - vs.
xdp1 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6 $ pair dummy
xdp2 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp3 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp4 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp5 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp6 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp7 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp8 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp9 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp10 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp11 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp12 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp13 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp14 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp15 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp16 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp17 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp18 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp19 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp20 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp21 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp22 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp23 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp24 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp25 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp26 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp27 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp28 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp29 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp30 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp31 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdp32 vs vs vs vs sg13_lv_pmos w=6u l=8u ng=6
xdd1 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1 $ diode array dummy
xdd2 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd3 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd4 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd5 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd6 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd7 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd8 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd9 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd10 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd11 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd12 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd13 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd14 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd15 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd16 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd17 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd18 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd19 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd20 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd21 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd22 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd23 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd24 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd25 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd26 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd27 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd28 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd29 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd30 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd31 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd32 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd33 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd34 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd35 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd36 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd37 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd38 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd39 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd40 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd41 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd42 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd43 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd44 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd45 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd46 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd47 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd48 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd49 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd50 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd51 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd52 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd53 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd54 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd55 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd56 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd57 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd58 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd59 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd60 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd61 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd62 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd63 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd64 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd65 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd66 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd67 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd68 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd69 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd70 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd71 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd72 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd73 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd74 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd75 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd76 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd77 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd78 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd79 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd80 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd81 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd82 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd83 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd84 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd85 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd86 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd87 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd88 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd89 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd90 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd91 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd92 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd93 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd94 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd95 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd96 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd97 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdd98 vss vss vss vss sg13_lv_nmos w=5u l=3u ng=1
xdm1 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2 $ M3 and M4 dummy
xdm2 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm3 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm4 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm5 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm6 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm7 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm8 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm9 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm10 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm11 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm12 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm13 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm14 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm15 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm16 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm17 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm18 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm19 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm20 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm21 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm22 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm23 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm24 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm25 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm26 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm27 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm28 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm29 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm30 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm31 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm32 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm33 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm34 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm35 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm36 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm37 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm38 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm39 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm40 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm41 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm42 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm43 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm44 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm45 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm46 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm47 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdm48 vss vss vss vss sg13_lv_nmos w=8.4u l=4u ng=2
xdc1 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u $ copy dummy
xdc2 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc3 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc4 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc5 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc6 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc7 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc8 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc9 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc10 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc11 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc12 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc13 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc14 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc15 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc16 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc17 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc18 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc19 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc20 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc21 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc22 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc23 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc24 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc25 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc26 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc27 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc28 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc29 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc30 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc31 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc32 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc33 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc34 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc35 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc36 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc37 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdc38 vdd vdd vdd vdd sg13_lv_pmos w=1.8u l=8u
xdt1 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ tail dummy
xdt2 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt3 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt4 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt5 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt6 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt7 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt8 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt9 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt10 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt11 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt12 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt13 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt14 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt15 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdt16 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=2

.ends
