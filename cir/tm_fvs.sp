* tm_fvs floating voltage source

.subckt tm_fvs vdd vss pd ib_fvs icorr vfp vfn

* Power-down
xinvp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ local inverter, long enough to keep leakage low
xinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.5u $ local inverter
xparkc ib_fvs pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parks the copy line at vdd
xparkt tail pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parks the tail line at vdd

* Copy line
* Every unit is four 1.25/8 pMOS in series, so the copies run at about 0.15 V
* overdrive and two units match to 0.45% in current (0.15 mV of vf).
xcr1 cr1 ib_fvs vdd vdd sg13_lv_pmos w=1.25u l=8u $ diode unit, 100 nA from ib_fvs
xcr2 cr2 ib_fvs cr1 vdd sg13_lv_pmos w=1.25u l=8u $ diode unit
xcr3 cr3 ib_fvs cr2 vdd sg13_lv_pmos w=1.25u l=8u $ diode unit
xcr4 ib_fvs ib_fvs cr3 vdd sg13_lv_pmos w=1.25u l=8u $ diode unit

* MD1 feed, two units for 200 nA
xca1 ca1 ib_fvs vdd vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xca2 ca2 ib_fvs ca1 vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xca3 ca3 ib_fvs ca2 vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xca4 d1 ib_fvs ca3 vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xcb1 cb1 ib_fvs vdd vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xcb2 cb2 ib_fvs cb1 vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xcb3 cb3 ib_fvs cb2 vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xcb4 d1 ib_fvs cb3 vdd sg13_lv_pmos w=1.25u l=8u $ copy unit

* MD2 feed, two units for 200 nA
xcc1 cc1 ib_fvs vdd vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xcc2 cc2 ib_fvs cc1 vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xcc3 cc3 ib_fvs cc2 vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xcc4 icorr ib_fvs cc3 vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xcd1 cd1 ib_fvs vdd vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xcd2 cd2 ib_fvs cd1 vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xcd3 cd3 ib_fvs cd2 vdd sg13_lv_pmos w=1.25u l=8u $ copy unit
xcd4 icorr ib_fvs cd3 vdd sg13_lv_pmos w=1.25u l=8u $ copy unit

* MD1, KD1 = 40/12.8
* One column of eight 40/1.6 devices with 5 um fingers. The short units lift
* the threshold of MD1 against MD2, and the 512 um2 keep its offset small.
xmd1a mda1 d1 vss vss sg13_lv_nmos w=40u l=1.6u ng=8 $ MD1 unit, 5 um fingers
xmd1b mda2 d1 mda1 vss sg13_lv_nmos w=40u l=1.6u ng=8 $ MD1 unit
xmd1c mda3 d1 mda2 vss sg13_lv_nmos w=40u l=1.6u ng=8 $ MD1 unit
xmd1d mda4 d1 mda3 vss sg13_lv_nmos w=40u l=1.6u ng=8 $ MD1 unit
xmd1e mda5 d1 mda4 vss sg13_lv_nmos w=40u l=1.6u ng=8 $ MD1 unit
xmd1f mda6 d1 mda5 vss sg13_lv_nmos w=40u l=1.6u ng=8 $ MD1 unit
xmd1g mda7 d1 mda6 vss sg13_lv_nmos w=40u l=1.6u ng=8 $ MD1 unit
xmd1h d1 d1 mda7 vss sg13_lv_nmos w=40u l=1.6u ng=8 $ MD1 unit

* MD2, KD2 = 48/19.2
* Two columns of six 24/3.2 devices, one with 0.6 um and one with 0.75 um
* fingers. The narrow-width rise of the threshold sets most of vf and its
* bow at ff, and the mix of the two widths sets the spread of the slope
* between ss and tt. The drain is the port icorr, where the corrector
* injects its current.
xmd2a1 mdb1 icorr vss vss sg13_lv_nmos w=24u l=3.2u ng=40 $ MD2 unit, 0.6 um fingers
xmd2a2 mdb2 icorr mdb1 vss sg13_lv_nmos w=24u l=3.2u ng=40 $ MD2 unit, 0.6 um fingers
xmd2a3 mdb3 icorr mdb2 vss sg13_lv_nmos w=24u l=3.2u ng=40 $ MD2 unit, 0.6 um fingers
xmd2a4 mdb4 icorr mdb3 vss sg13_lv_nmos w=24u l=3.2u ng=40 $ MD2 unit, 0.6 um fingers
xmd2a5 mdb5 icorr mdb4 vss sg13_lv_nmos w=24u l=3.2u ng=40 $ MD2 unit, 0.6 um fingers
xmd2a6 icorr icorr mdb5 vss sg13_lv_nmos w=24u l=3.2u ng=40 $ MD2 unit, 0.6 um fingers
xmd2b1 mdc1 icorr vss vss sg13_lv_nmos w=24u l=3.2u ng=32 $ MD2 unit, 0.75 um fingers
xmd2b2 mdc2 icorr mdc1 vss sg13_lv_nmos w=24u l=3.2u ng=32 $ MD2 unit, 0.75 um fingers
xmd2b3 mdc3 icorr mdc2 vss sg13_lv_nmos w=24u l=3.2u ng=32 $ MD2 unit, 0.75 um fingers
xmd2b4 mdc4 icorr mdc3 vss sg13_lv_nmos w=24u l=3.2u ng=32 $ MD2 unit, 0.75 um fingers
xmd2b5 mdc5 icorr mdc4 vss sg13_lv_nmos w=24u l=3.2u ng=32 $ MD2 unit, 0.75 um fingers
xmd2b6 icorr icorr mdc5 vss sg13_lv_nmos w=24u l=3.2u ng=32 $ MD2 unit, 0.75 um fingers

* Tail line
* The tail has its own weak-inversion line, fed by a half copy of MD1, so the
* pair keeps its headroom at 1.1 V. Its error is common to I1 and I2.
xtn1 tn1 d1 vss vss sg13_lv_nmos w=20u l=1.6u ng=4 $ half of an MD1 unit, 100 nA
xtn2 tn2 d1 tn1 vss sg13_lv_nmos w=20u l=1.6u ng=4 $ copy unit
xtn3 tn3 d1 tn2 vss sg13_lv_nmos w=20u l=1.6u ng=4 $ copy unit
xtn4 tn4 d1 tn3 vss sg13_lv_nmos w=20u l=1.6u ng=4 $ copy unit
xtn5 tn5 d1 tn4 vss sg13_lv_nmos w=20u l=1.6u ng=4 $ copy unit
xtn6 tn6 d1 tn5 vss sg13_lv_nmos w=20u l=1.6u ng=4 $ copy unit
xtn7 tn7 d1 tn6 vss sg13_lv_nmos w=20u l=1.6u ng=4 $ copy unit
xtn8 tail d1 tn7 vss sg13_lv_nmos w=20u l=1.6u ng=4 $ copy unit
xtd tail tail vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ weak-inversion diode
xt1 vs tail vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ tail unit, four for 400 nA
xt2 vs tail vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ tail unit
xt3 vs tail vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ tail unit
xt4 vs tail vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ tail unit

* M1, K1 = 16/16
* Two columns of four 8/4 devices with 1 um fingers.
xm1a1 m1a1 d1 vs vdd sg13_lv_pmos w=8u l=4u ng=8 $ M1 unit, 1 um fingers
xm1a2 m1a2 d1 m1a1 vdd sg13_lv_pmos w=8u l=4u ng=8 $ M1 unit
xm1a3 m1a3 d1 m1a2 vdd sg13_lv_pmos w=8u l=4u ng=8 $ M1 unit
xm1a4 vfn d1 m1a3 vdd sg13_lv_pmos w=8u l=4u ng=8 $ M1 unit
xm1b1 m1b1 d1 vs vdd sg13_lv_pmos w=8u l=4u ng=8 $ M1 unit
xm1b2 m1b2 d1 m1b1 vdd sg13_lv_pmos w=8u l=4u ng=8 $ M1 unit
xm1b3 m1b3 d1 m1b2 vdd sg13_lv_pmos w=8u l=4u ng=8 $ M1 unit
xm1b4 vfn d1 m1b3 vdd sg13_lv_pmos w=8u l=4u ng=8 $ M1 unit

* M2, K2 = 15/8
* Ten 1.5/8 devices side by side.
xm2a vfp icorr vs vdd sg13_lv_pmos w=1.5u l=8u $ M2 unit, 1.5 um single finger
xm2b vfp icorr vs vdd sg13_lv_pmos w=1.5u l=8u $ M2 unit
xm2c vfp icorr vs vdd sg13_lv_pmos w=1.5u l=8u $ M2 unit
xm2d vfp icorr vs vdd sg13_lv_pmos w=1.5u l=8u $ M2 unit
xm2e vfp icorr vs vdd sg13_lv_pmos w=1.5u l=8u $ M2 unit
xm2f vfp icorr vs vdd sg13_lv_pmos w=1.5u l=8u $ M2 unit
xm2g vfp icorr vs vdd sg13_lv_pmos w=1.5u l=8u $ M2 unit
xm2h vfp icorr vs vdd sg13_lv_pmos w=1.5u l=8u $ M2 unit
xm2i vfp icorr vs vdd sg13_lv_pmos w=1.5u l=8u $ M2 unit
xm2j vfp icorr vs vdd sg13_lv_pmos w=1.5u l=8u $ M2 unit

* M3, K3 = 12/36
* Ten 12/3.6 devices in series, five with 1.5 um and five with 1.2 um fingers.
xm3a vfn vfn m3a vss sg13_lv_nmos w=12u l=3.6u ng=8 $ M3 unit, 1.5 um fingers
xm3b m3a vfn m3b vss sg13_lv_nmos w=12u l=3.6u ng=8 $ M3 unit, 1.5 um fingers
xm3c m3b vfn m3c vss sg13_lv_nmos w=12u l=3.6u ng=8 $ M3 unit, 1.5 um fingers
xm3d m3c vfn m3d vss sg13_lv_nmos w=12u l=3.6u ng=8 $ M3 unit, 1.5 um fingers
xm3e m3d vfn m3e vss sg13_lv_nmos w=12u l=3.6u ng=8 $ M3 unit, 1.5 um fingers
xm3f m3e vfn m3f vss sg13_lv_nmos w=12u l=3.6u ng=10 $ M3 unit, 1.2 um fingers
xm3g m3f vfn m3g vss sg13_lv_nmos w=12u l=3.6u ng=10 $ M3 unit, 1.2 um fingers
xm3h m3g vfn m3h vss sg13_lv_nmos w=12u l=3.6u ng=10 $ M3 unit, 1.2 um fingers
xm3i m3h vfn m3i vss sg13_lv_nmos w=12u l=3.6u ng=10 $ M3 unit, 1.2 um fingers
xm3j m3i vfn vss vss sg13_lv_nmos w=12u l=3.6u ng=10 $ M3 unit, 1.2 um fingers

* M4, K4 = 10.8/21.6
* Nine 10.8/2.4 devices in series with 0.6 um fingers. The 1.2 times longer
* units of M3 and M4 lift both diodes clear of their weak-inversion knee at
* ff and 70 C, which otherwise bends vf down at the hot end. The sizes close
* the product rule K3*K2*KD2 = K4*K1*KD1 exactly (1/3*1.875*2.5 = 0.5*1*3.125).
xm4a vfp vfp m4a vss sg13_lv_nmos w=10.8u l=2.4u ng=18 $ M4 unit, 0.6 um fingers
xm4b m4a vfp m4b vss sg13_lv_nmos w=10.8u l=2.4u ng=18 $ M4 unit
xm4c m4b vfp m4c vss sg13_lv_nmos w=10.8u l=2.4u ng=18 $ M4 unit
xm4d m4c vfp m4d vss sg13_lv_nmos w=10.8u l=2.4u ng=18 $ M4 unit
xm4e m4d vfp m4e vss sg13_lv_nmos w=10.8u l=2.4u ng=18 $ M4 unit
xm4f m4e vfp m4f vss sg13_lv_nmos w=10.8u l=2.4u ng=18 $ M4 unit
xm4g m4f vfp m4g vss sg13_lv_nmos w=10.8u l=2.4u ng=18 $ M4 unit
xm4h m4g vfp m4h vss sg13_lv_nmos w=10.8u l=2.4u ng=18 $ M4 unit
xm4i m4h vfp vss vss sg13_lv_nmos w=10.8u l=2.4u ng=18 $ M4 unit

.ends
