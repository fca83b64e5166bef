* tm_mirror gated output bank

.subckt tm_mirror vdd vss pd ib_mir en0 en1 en2 en3 iout0 iout1 iout2 iout3

* Take the bias current
* Each pMOS is two units in series. W/L is twice that of the first cut, which
* lowers the diode voltage and leaves room for the output cascode of tm_bias
* at 1.1 V and 0 C.
xd1 dm ib_mir vdd vdd sg13_lv_pmos w=1.5u l=7.5u $ diode, 22 um2 in two units for matched copies
xd2 ib_mir ib_mir dm vdd sg13_lv_pmos w=1.5u l=7.5u $ diode unit

* Copy it to the outputs
xs0a s0 ib_mir vdd vdd sg13_lv_pmos w=1.5u l=7.5u $ 1:1 copy of the diode
xs0b d0 ib_mir s0 vdd sg13_lv_pmos w=1.5u l=7.5u $ copy unit
xs1a s1 ib_mir vdd vdd sg13_lv_pmos w=1.5u l=7.5u $ 1:1 copy of the diode
xs1b d1 ib_mir s1 vdd sg13_lv_pmos w=1.5u l=7.5u $ copy unit
xs2a s2 ib_mir vdd vdd sg13_lv_pmos w=1.5u l=7.5u $ 1:1 copy of the diode
xs2b d2 ib_mir s2 vdd sg13_lv_pmos w=1.5u l=7.5u $ copy unit
xs3a s3 ib_mir vdd vdd sg13_lv_pmos w=1.5u l=7.5u $ 1:1 copy of the diode
xs3b d3 ib_mir s3 vdd sg13_lv_pmos w=1.5u l=7.5u $ copy unit

* Switch the outputs
* An enabled switch has its gate at vss and runs saturated, so it also works as
* a cascode that keeps the drain of the source near the diode voltage. A disabled
* output keeps its source on the mirror line. Its drain node then rises to vdd,
* so the source carries no current and the switch sees VGS = 0.
xw0 iout0 sw0 d0 vdd sg13_lv_pmos w=0.3u l=1u $ switch, long for below 0.1 nA off at ff and 70 C
xw1 iout1 sw1 d1 vdd sg13_lv_pmos w=0.3u l=1u $ switch
xw2 iout2 sw2 d2 vdd sg13_lv_pmos w=0.3u l=1u $ switch
xw3 iout3 sw3 d3 vdd sg13_lv_pmos w=0.3u l=1u $ switch

* Drive each switch with NAND(en, pdb)
xn0p sw0 en0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ NAND pull-up
xn0q sw0 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ NAND pull-up
xn0m sw0 en0 n0 vss sg13_lv_nmos w=0.15u l=0.13u $ NAND pull-down, short for low leakage
xn0n n0 pdb vss vss sg13_lv_nmos w=0.15u l=0.13u $ NAND pull-down
xn1p sw1 en1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ NAND pull-up
xn1q sw1 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ NAND pull-up
xn1m sw1 en1 n1 vss sg13_lv_nmos w=0.15u l=0.13u $ NAND pull-down
xn1n n1 pdb vss vss sg13_lv_nmos w=0.15u l=0.13u $ NAND pull-down
xn2p sw2 en2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ NAND pull-up
xn2q sw2 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ NAND pull-up
xn2m sw2 en2 n2 vss sg13_lv_nmos w=0.15u l=0.13u $ NAND pull-down
xn2n n2 pdb vss vss sg13_lv_nmos w=0.15u l=0.13u $ NAND pull-down
xn3p sw3 en3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ NAND pull-up
xn3q sw3 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ NAND pull-up
xn3m sw3 en3 n3 vss sg13_lv_nmos w=0.15u l=0.13u $ NAND pull-down
xn3n n3 pdb vss vss sg13_lv_nmos w=0.15u l=0.13u $ NAND pull-down

* Park the mirror line in power-down
xdp pdb pd vdd vdd sg13_lv_pmos w=0.15u l=1u $ pd inverter, long for low leakage in power-down
xdn pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ pd inverter, minimum size
xkp ib_mir pdb vdd vdd sg13_lv_pmos w=0.15u l=1u $ parks the mirror line at vdd, long for low leakage

* Estimated wiring
cw1 ib_mir vss 10f
cw2 sw0 vss 2f
cw3 sw1 vss 2f
cw4 sw2 vss 2f
cw5 sw3 vss 2f

.ends tm_mirror
