* next-stage loads of the core

* load vfp and vfn with a subthreshold nMOS pair
.subckt tm_load_pair vddl vss vfp vfn
xpa da vfp vss vss sg13_lv_nmos w=4u l=2u ng=2 $ gate area of the translinear input pair
xpb db vfn vss vss sg13_lv_nmos w=4u l=2u ng=2
xla da da vddl vddl sg13_lv_pmos w=1u l=4u
xlb db db vddl vddl sg13_lv_pmos w=1u l=4u
.ends

* load one output with the diode of the next stage
.subckt tm_load_diode in vss
xd in in vss vss sg13_lv_nmos w=2u l=2u $ subthreshold bias diode
cw in vss 20f $ estimated routing to the next stage
.ends
