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

* MD1, KD1 = 20/12
* Two columns of four 10/3 devices with 5 um fingers. Wide fingers and the
* stacked 3 um length set the threshold that MD2 is compared with.
xmd1a1 d1 d1 md1a1 vss sg13_lv_nmos w=10u l=3u ng=2 $ MD1 unit, 5 um fingers
xmd1a2 md1a1 d1 md1a2 vss sg13_lv_nmos w=10u l=3u ng=2 $ MD1 unit
xmd1a3 md1a2 d1 md1a3 vss sg13_lv_nmos w=10u l=3u ng=2 $ MD1 unit
xmd1a4 md1a3 d1 vss vss sg13_lv_nmos w=10u l=3u ng=2 $ MD1 unit
xmd1b1 d1 d1 md1b1 vss sg13_lv_nmos w=10u l=3u ng=2 $ MD1 unit
xmd1b2 md1b1 d1 md1b2 vss sg13_lv_nmos w=10u l=3u ng=2 $ MD1 unit
xmd1b3 md1b2 d1 md1b3 vss sg13_lv_nmos w=10u l=3u ng=2 $ MD1 unit
xmd1b4 md1b3 d1 vss vss sg13_lv_nmos w=10u l=3u ng=2 $ MD1 unit

* MD2, KD2 = 24/18
* Four columns of three 6/6 devices with 0.5 um fingers, so the narrow-width
* threshold rise adds to the size difference. The drain node is the port
* icorr, where the corrector injects its current.
xmd2a1 icorr icorr md2a1 vss sg13_lv_nmos w=6u l=6u ng=12 $ MD2 unit, 0.5 um fingers
xmd2a2 md2a1 icorr md2a2 vss sg13_lv_nmos w=6u l=6u ng=12 $ MD2 unit
xmd2a3 md2a2 icorr vss vss sg13_lv_nmos w=6u l=6u ng=12 $ MD2 unit
xmd2b1 icorr icorr md2b1 vss sg13_lv_nmos w=6u l=6u ng=12 $ MD2 unit
xmd2b2 md2b1 icorr md2b2 vss sg13_lv_nmos w=6u l=6u ng=12 $ MD2 unit
xmd2b3 md2b2 icorr vss vss sg13_lv_nmos w=6u l=6u ng=12 $ MD2 unit
xmd2c1 icorr icorr md2c1 vss sg13_lv_nmos w=6u l=6u ng=12 $ MD2 unit
xmd2c2 md2c1 icorr md2c2 vss sg13_lv_nmos w=6u l=6u ng=12 $ MD2 unit
xmd2c3 md2c2 icorr vss vss sg13_lv_nmos w=6u l=6u ng=12 $ MD2 unit
xmd2d1 icorr icorr md2d1 vss sg13_lv_nmos w=6u l=6u ng=12 $ MD2 unit
xmd2d2 md2d1 icorr md2d2 vss sg13_lv_nmos w=6u l=6u ng=12 $ MD2 unit
xmd2d3 md2d2 icorr vss vss sg13_lv_nmos w=6u l=6u ng=12 $ MD2 unit

* Tail line
* The tail has its own weak-inversion line, fed by one column of MD1, so the
* pair keeps its headroom at 1.1 V. Its error is common to I1 and I2.
xtn1 tail d1 tn1 vss sg13_lv_nmos w=10u l=3u ng=2 $ copy of one MD1 column, 100 nA
xtn2 tn1 d1 tn2 vss sg13_lv_nmos w=10u l=3u ng=2 $ copy unit
xtn3 tn2 d1 tn3 vss sg13_lv_nmos w=10u l=3u ng=2 $ copy unit
xtn4 tn3 d1 vss vss sg13_lv_nmos w=10u l=3u ng=2 $ copy unit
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

* M3, K3 = 12/30
* Ten 12/3 devices in series with 2 um fingers.
xm3a vfn vfn m3a vss sg13_lv_nmos w=12u l=3u ng=6 $ M3 unit, 2 um fingers
xm3b m3a vfn m3b vss sg13_lv_nmos w=12u l=3u ng=6 $ M3 unit
xm3c m3b vfn m3c vss sg13_lv_nmos w=12u l=3u ng=6 $ M3 unit
xm3d m3c vfn m3d vss sg13_lv_nmos w=12u l=3u ng=6 $ M3 unit
xm3e m3d vfn m3e vss sg13_lv_nmos w=12u l=3u ng=6 $ M3 unit
xm3f m3e vfn m3f vss sg13_lv_nmos w=12u l=3u ng=6 $ M3 unit
xm3g m3f vfn m3g vss sg13_lv_nmos w=12u l=3u ng=6 $ M3 unit
xm3h m3g vfn m3h vss sg13_lv_nmos w=12u l=3u ng=6 $ M3 unit
xm3i m3h vfn m3i vss sg13_lv_nmos w=12u l=3u ng=6 $ M3 unit
xm3j m3i vfn vss vss sg13_lv_nmos w=12u l=3u ng=6 $ M3 unit

* M4, K4 = 10.8/18
* Nine 10.8/2 devices in series. Four have twenty 0.54 um fingers and five
* have eighteen 0.6 um fingers. The split trims the slope of vf by the
* narrow-width term without touching K4, which closes the product rule
* K3*K2*KD2 = K4*K1*KD1 exactly (0.4*1.875*4/3 = 0.6*1*5/3 = 1).
xm4a vfp vfp m4a vss sg13_lv_nmos w=10.8u l=2u ng=20 $ M4 unit, 0.54 um fingers
xm4b m4a vfp m4b vss sg13_lv_nmos w=10.8u l=2u ng=20 $ M4 unit, 0.54 um fingers
xm4c m4b vfp m4c vss sg13_lv_nmos w=10.8u l=2u ng=20 $ M4 unit, 0.54 um fingers
xm4d m4c vfp m4d vss sg13_lv_nmos w=10.8u l=2u ng=20 $ M4 unit, 0.54 um fingers
xm4e m4d vfp m4e vss sg13_lv_nmos w=10.8u l=2u ng=18 $ M4 unit, 0.6 um fingers
xm4f m4e vfp m4f vss sg13_lv_nmos w=10.8u l=2u ng=18 $ M4 unit, 0.6 um fingers
xm4g m4f vfp m4g vss sg13_lv_nmos w=10.8u l=2u ng=18 $ M4 unit, 0.6 um fingers
xm4h m4g vfp m4h vss sg13_lv_nmos w=10.8u l=2u ng=18 $ M4 unit, 0.6 um fingers
xm4i m4h vfp vss vss sg13_lv_nmos w=10.8u l=2u ng=18 $ M4 unit, 0.6 um fingers

* Estimated wiring
cw1 d1 vss 10f
cw2 icorr vss 10f
cw3 vs vss 8f
cw4 vfn vss 10f
cw5 vfp vss 10f
cw6 ib_fvs vss 15f
cw7 tail vss 5f

.ends
