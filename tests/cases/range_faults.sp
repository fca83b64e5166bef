* devices with known size faults
.subckt range_faults a b
xgood a b 0 0 sg13_lv_nmos w=10u l=10u
xlong a b 0 0 sg13_lv_pmos w=1.4u l=13.1u $ too long
xwide a b 0 0 sg13_lv_nmos w=24u l=2u ng=2 $ 12 um fingers
xsplit a b 0 0 sg13_lv_nmos w=24u l=2u
+ ng=3
xshort a b 0 0 sg13_lv_nmos w=1u l=100n
xnarrow a b 0 0 sg13_lv_pmos w=0.6u l=1u ng=6
.ends
