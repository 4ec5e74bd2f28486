.subckt dco_prop vdda vss nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 q en win tail_a tail_b

* SLICE BIAS
XMR mirror nbias vss vss sg13_lv_nmos w=0.2u l=5u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ 1 uA from the 50 uA bias diode
XMPD mirror mirror vdda vdda sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPM slicebias mirror vdda vdda sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD slicebias slicebias vss vss sg13_lv_nmos w=17u l=4u ng=4 as=4.505p ad=3.23p ps=27.62u pd=18.52u $ weak inversion, same length as the slices

* SLICES
XQBA sidea slicebias vss vss sg13_lv_nmos w=0.58u l=4u ng=1 as=0.1972p ad=0.1972p ps=1.84u pd=1.84u $ base slice, base current plus half the binary range
XQBB sideb slicebias vss vss sg13_lv_nmos w=0.58u l=4u ng=1 as=0.1972p ad=0.1972p ps=1.84u pd=1.84u
XPS0 slice0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ carries nanoamperes only
XQ0A sidea slicebias slice0 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ about 1/2800 of a segment half
XQ0B sideb slicebias slice0 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS1 slice1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ1A sidea slicebias slice1 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ1B sideb slicebias slice1 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS2 slice2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ2A sidea slicebias slice2 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ2B sideb slicebias slice2 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS3 slice3 t3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ3A sidea slicebias slice3 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ3B sideb slicebias slice3 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS4 slice4 t4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ4A sidea slicebias slice4 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ4B sideb slicebias slice4 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS5 slice5 t5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ5A sidea slicebias slice5 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ5B sideb slicebias slice5 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS6 slice6 t6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ6A sidea slicebias slice6 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ6B sideb slicebias slice6 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS7 slice7 t7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ7A sidea slicebias slice7 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ7B sideb slicebias slice7 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS8 slice8 t8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ8A sidea slicebias slice8 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ8B sideb slicebias slice8 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS9 slice9 t9 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ9A sidea slicebias slice9 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ9B sideb slicebias slice9 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS10 slice10 t10 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ10A sidea slicebias slice10 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ10B sideb slicebias slice10 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS11 slice11 t11 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ11A sidea slicebias slice11 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ11B sideb slicebias slice11 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS12 slice12 t12 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ12A sidea slicebias slice12 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ12B sideb slicebias slice12 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS13 slice13 t13 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ13A sidea slicebias slice13 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ13B sideb slicebias slice13 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPS14 slice14 t14 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ14A sidea slicebias slice14 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XQ14B sideb slicebias slice14 vss sg13_lv_nmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* STEERING LOGIC
XGP1 idle en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP2 idle win vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN1 idle en stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN2 stack win vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP3 active idle vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN3 active idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP4 qbar q vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN4 qbar q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SIDE A: INTO TAIL_A UNLESS ACTIVE AND Q
XTA1 tail_a idle sidea vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTA2 tail_a qbar sidea vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SIDE B: INTO TAIL_B ONLY IF ACTIVE AND NOT Q
XTB1 tail_b active tailside vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTB2 tailside qbar sideb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends
