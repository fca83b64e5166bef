* tm_bias self-cascode current reference

.subckt tm_bias vdd vss pd ib_fvs ib_curv ib_mir

* Copy the loop current
* Each pMOS is three long units in series, at the W/L of the first cut, so
* that the copy errors stay near 1% of the output.
xpd1 dd1 vgp vdd vdd sg13_lv_pmos w=1.5u l=10u $ loop diode, 45 um2 in three units for matched copies
xpd2 dd2 vgp dd1 vdd sg13_lv_pmos w=1.5u l=10u $ diode unit
xpd3 vgp vgp dd2 vdd sg13_lv_pmos w=1.5u l=10u $ diode unit
xpw1 wd1 vgp vdd vdd sg13_lv_pmos w=1.5u l=10u $ 1:1 copy into the weak-inversion diode
xpw2 wd2 vgp wd1 vdd sg13_lv_pmos w=1.5u l=10u $ copy unit
xpw3 vgw vgp wd2 vdd sg13_lv_pmos w=1.5u l=10u $ copy unit
xpn1 nd1 vgp vdd vdd sg13_lv_pmos w=1.5u l=10u $ 1:1 copy into the self-cascode
xpn2 nd2 vgp nd1 vdd sg13_lv_pmos w=1.5u l=10u $ copy unit
xpn3 vgn vgp nd2 vdd sg13_lv_pmos w=1.5u l=10u $ copy unit
xpc1 cd1 vgp vdd vdd sg13_lv_pmos w=1.5u l=10u $ 1:1 copy into the cascode bias
xpc2 cd2 vgp cd1 vdd sg13_lv_pmos w=1.5u l=10u $ copy unit
xpc3 vgc vgp cd2 vdd sg13_lv_pmos w=1.5u l=10u $ copy unit

* Set tap in weak inversion
* The pair sets the current through tap, so its offset is the largest term of
* the output spread. The units are large and square rather than long, because a
* lower threshold at long L lets the diode leave saturation near 70 C and bends
* the temperature law of the current.
xmw vgw vgw vss vss sg13_lv_nmos w=7u l=7u $ weak inversion at 100 nA, 49 um2 for offset
xmt1 cas vgw tap vss sg13_lv_nmos w=7u l=7u $ eight units against one set tap near 2.5 VT
xmt2 cas vgw tap vss sg13_lv_nmos w=7u l=7u $ pair unit
xmt3 cas vgw tap vss sg13_lv_nmos w=7u l=7u $ pair unit
xmt4 cas vgw tap vss sg13_lv_nmos w=7u l=7u $ pair unit
xmt5 cas vgw tap vss sg13_lv_nmos w=7u l=7u $ pair unit
xmt6 cas vgw tap vss sg13_lv_nmos w=7u l=7u $ pair unit
xmt7 cas vgw tap vss sg13_lv_nmos w=7u l=7u $ pair unit
xmt8 cas vgw tap vss sg13_lv_nmos w=7u l=7u $ pair unit

* Level the pair drains
* The cascode holds the drain of the eight units at rep, one replica diode above
* tap, so both halves of the pair see the same drain voltage. Without it the
* drain-induced shift of this kit in weak inversion adds about 15% to the rise of
* the current from 0 to 70 C.
xmc vgp vgc cs vss sg13_lv_nmos w=0.7u l=6u $ long against drain coupling, narrow to lift vgc for the output stacks
xmcr vgc vgc rep vss sg13_lv_nmos w=0.7u l=6u $ replica of the cascode
xmwr rep rep tap vss sg13_lv_nmos w=7u l=7u $ replica of the diode, lifted onto tap

* Set the current in the self-cascode
* Every unit has four fingers of 0.18 um. The narrow fingers keep the
* temperature law of the first cut's 0.3/3.6 um units at seven times their area
* a string, since wider and longer units flatten it.
xmn1 vgn vgn n1 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ upper half, moderate inversion sets 100 nA
xmn2 n1 vgn n2 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ upper half, second unit
xmn3 n2 vgn tap vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ upper half, third unit
xmr1 tap vgn r1 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ triode half, three strings for three branches
xmr2 r1 vgn r2 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ triode unit
xmr3 r2 vgn vss vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ triode unit
xmr4 tap vgn r3 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ triode unit
xmr5 r3 vgn r4 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ triode unit
xmr6 r4 vgn vss vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ triode unit
xmr7 tap vgn r5 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ triode unit
xmr8 r5 vgn r6 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ triode unit
xmr9 r6 vgn vss vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ triode unit

* Sink the outputs
* Each output is a replica of the self-cascode (one triode string under one upper
* string, six units in series), so it mirrors 1:1 at the density of the loop.
* A cascode on the vgc line holds the top of the stack near the level of vgn, so
* the output current does not follow the diode voltage of the fed block.
xcf ib_fvs vgc f0 vss sg13_lv_nmos w=4u l=4u $ output cascode, wider than xmcr for headroom under it
xof1 f0 vgn f1 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xof2 f1 vgn f2 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xof3 f2 vgn f3 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xof4 f3 vgn f4 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xof5 f4 vgn f5 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xof6 f5 vgn vss vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xcc ib_curv vgc c0 vss sg13_lv_nmos w=4u l=4u $ output cascode
xoc1 c0 vgn c1 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xoc2 c1 vgn c2 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xoc3 c2 vgn c3 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xoc4 c3 vgn c4 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xoc5 c4 vgn c5 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xoc6 c5 vgn vss vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xcm ib_mir vgc m0 vss sg13_lv_nmos w=4u l=4u $ output cascode
xom1 m0 vgn m1 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xom2 m1 vgn m2 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xom3 m2 vgn m3 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xom4 m3 vgn m4 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xom5 m4 vgn m5 vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit
xom6 m5 vgn vss vss sg13_lv_nmos w=0.72u l=8.8u ng=4 $ output unit

* Boost the fed lines after release
* Each output sinks extra current while boostb is low. The upper pMOS has its
* gate on vgp, so the boost is strong while the fed diode line is still near vdd
* and fades as that line comes down to the level of vgp. Once the boost has ended
* the lower pMOS has its gate at vdd and its source below vdd, so it is reverse
* biased and leaves no residual current.
xbf1 bf vgp ib_fvs vdd sg13_lv_pmos w=1u l=1u $ twenty times the loop diode W/L
xbf2 vss boostb bf vdd sg13_lv_pmos w=1u l=0.5u $ boost switch
xbc1 bc vgp ib_curv vdd sg13_lv_pmos w=1u l=1u $ twenty times the loop diode W/L
xbc2 vss boostb bc vdd sg13_lv_pmos w=1u l=0.5u $ boost switch
xbm1 bm vgp ib_mir vdd sg13_lv_pmos w=1u l=1u $ twenty times the loop diode W/L
xbm2 vss boostb bm vdd sg13_lv_pmos w=1u l=0.5u $ boost switch

* Time the start-up
* run is cleared in power-down and charged after release by a small copy of the
* loop current. kick ends at a low threshold of run, soon after the loop has
* started, and the boost ends at a high threshold. The timer capacitor has its
* gate on run and its channel on boostb. It holds run down against the coupling
* of the pMOS gates to vdd on a supply ramp, and it has no voltage across its
* oxide in power-down or once the boost has ended, so it draws no gate current.
* The pMOS gated by run sit at the top of the NOR stacks, so the release edge
* does not couple into run.
xpr1 run vgp t1 vdd sg13_lv_pmos w=0.15u l=10u $ copy of about 15 nA, two long units in series
xpr2 t1 vgp vdd vdd sg13_lv_pmos w=0.15u l=10u $ copy unit
xcr boostb run boostb vss sg13_lv_nmos w=1.5u l=1.5u $ timer capacitor, about 35 fF once inverted
xnr run pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ clears run, short for low leakage

* Decode kick at a low threshold
xka1 ka run vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ short to keep the load on run small
xka2 kick pd ka vdd sg13_lv_pmos w=0.15u l=4u $ weak pull-up sets a low threshold
xka3 kick pd vss vss sg13_lv_nmos w=0.6u l=0.5u $ strong pull-down, above minimum length for a lower threshold
xka4 kick run vss vss sg13_lv_nmos w=0.6u l=0.5u $ strong pull-down, above minimum length for a lower threshold

* Kick the loop
xsi1 vgp kick s1 vss sg13_lv_nmos w=0.15u l=10u $ injector, two long units limit it to about 1 uA
xsi2 s1 kick s2 vss sg13_lv_nmos w=0.15u l=10u $ injector unit
xsi3 s2 kick vss vss sg13_lv_nmos w=0.15u l=0.13u $ short foot for low leakage once off

* Decode boostb at a high threshold
xkb1 kb run vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ strong pull-up sets a high threshold
xkb2 nb pd kb vdd sg13_lv_pmos w=0.3u l=0.5u $ pull-up, longer for low leakage in power-down
xkb3 nb pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak pull-down, short for a high threshold
xkb4 nb run vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak pull-down, short for a high threshold
xip boostb nb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum inverter
xin boostb nb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter

* Park the gate lines in power-down
xdp pdb pd vdd vdd sg13_lv_pmos w=0.15u l=1u $ pd inverter, long for low leakage in power-down
xdn pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ pd inverter, minimum size
xkp vgp pdb vdd vdd sg13_lv_pmos w=0.15u l=1u $ parks the pMOS line at vdd, long for low leakage
xkw vgw pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ parks the pair gate line, short for low leakage
xkn vgn pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ parks the self-cascode line, short for low leakage
xkc vgc pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ parks the cascode line, short for low leakage

* Cut the pair branch in power-down
* The wide nMOS of the pair leak tens of nA each at ff and 70 C, even stacked.
* This short nMOS cuts the branch under the parked pMOS line and leaks well
* below 1 nA. Its drop at 100 nA is below 1 mV.
xsw cs pdb cas vss sg13_lv_nmos w=0.3u l=0.13u $ short for low leakage

* Estimated wiring
cw1 vgp vss 10f
cw2 vgn vss 10f
cw3 vgw vss 5f
cw4 vgc vss 5f
cw5 tap vss 3f
cw6 run vss 2f

.ends tm_bias
