.subckt dco_prop vdda vss nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 q en win tail_a tail_b

* SLICE BIAS
XMR mirror nbias vss vss sg13_lv_nmos w=0.2u l=5u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ 1 uA from the 50 uA bias diode
XMPD mirror mirror vdda vdda sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPM slicebias mirror vdda vdda sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD slicebias slicebias vss vss sg13_lv_nmos w=17u l=4u ng=4 as=4.505p ad=3.23p ps=27.62u pd=18.52u $ weak inversion, same length as the slices

* SLICES: the A and B halves always conduct; the steering below only moves their drains
XQBA sidea slicebias vss vss sg13_lv_nmos w=0.60u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ base slice, sets the step at band 0
XQBB sideb slicebias vss vss sg13_lv_nmos w=0.60u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPS0 slice0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ carries nanoamperes only
XQ0A sidea slicebias slice0 vss sg13_lv_nmos w=0.47u l=4u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u $ slices grow with the segment: the ring's gain falls at the top bands
XQ0B sideb slicebias slice0 vss sg13_lv_nmos w=0.47u l=4u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
XPS1 slice1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ1A sidea slicebias slice1 vss sg13_lv_nmos w=0.48u l=4u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
XQ1B sideb slicebias slice1 vss sg13_lv_nmos w=0.48u l=4u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
XPS2 slice2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ2A sidea slicebias slice2 vss sg13_lv_nmos w=0.50u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ2B sideb slicebias slice2 vss sg13_lv_nmos w=0.50u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPS3 slice3 t3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ3A sidea slicebias slice3 vss sg13_lv_nmos w=0.51u l=4u ng=1 as=0.1734p ad=0.1734p ps=1.7u pd=1.7u
XQ3B sideb slicebias slice3 vss sg13_lv_nmos w=0.51u l=4u ng=1 as=0.1734p ad=0.1734p ps=1.7u pd=1.7u
XPS4 slice4 t4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ4A sidea slicebias slice4 vss sg13_lv_nmos w=0.58u l=4u ng=1 as=0.1972p ad=0.1972p ps=1.84u pd=1.84u
XQ4B sideb slicebias slice4 vss sg13_lv_nmos w=0.58u l=4u ng=1 as=0.1972p ad=0.1972p ps=1.84u pd=1.84u
XPS5 slice5 t5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ5A sidea slicebias slice5 vss sg13_lv_nmos w=0.62u l=4u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u
XQ5B sideb slicebias slice5 vss sg13_lv_nmos w=0.62u l=4u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u
XPS6 slice6 t6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ6A sidea slicebias slice6 vss sg13_lv_nmos w=0.67u l=4u ng=1 as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
XQ6B sideb slicebias slice6 vss sg13_lv_nmos w=0.67u l=4u ng=1 as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
XPS7 slice7 t7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ7A sidea slicebias slice7 vss sg13_lv_nmos w=0.71u l=4u ng=1 as=0.2414p ad=0.2414p ps=2.1u pd=2.1u
XQ7B sideb slicebias slice7 vss sg13_lv_nmos w=0.71u l=4u ng=1 as=0.2414p ad=0.2414p ps=2.1u pd=2.1u
XPS8 slice8 t8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ8A sidea slicebias slice8 vss sg13_lv_nmos w=1.04u l=4u ng=1 as=0.3536p ad=0.3536p ps=2.76u pd=2.76u
XQ8B sideb slicebias slice8 vss sg13_lv_nmos w=1.04u l=4u ng=1 as=0.3536p ad=0.3536p ps=2.76u pd=2.76u
XPS9 slice9 t9 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ9A sidea slicebias slice9 vss sg13_lv_nmos w=1.14u l=4u ng=1 as=0.3876p ad=0.3876p ps=2.96u pd=2.96u
XQ9B sideb slicebias slice9 vss sg13_lv_nmos w=1.14u l=4u ng=1 as=0.3876p ad=0.3876p ps=2.96u pd=2.96u
XPS10 slice10 t10 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ10A sidea slicebias slice10 vss sg13_lv_nmos w=1.24u l=4u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u
XQ10B sideb slicebias slice10 vss sg13_lv_nmos w=1.24u l=4u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u
XPS11 slice11 t11 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ11A sidea slicebias slice11 vss sg13_lv_nmos w=1.35u l=4u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XQ11B sideb slicebias slice11 vss sg13_lv_nmos w=1.35u l=4u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XPS12 slice12 t12 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ12A sidea slicebias slice12 vss sg13_lv_nmos w=1.65u l=4u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XQ12B sideb slicebias slice12 vss sg13_lv_nmos w=1.65u l=4u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XPS13 slice13 t13 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ13A sidea slicebias slice13 vss sg13_lv_nmos w=1.79u l=4u ng=1 as=0.6086p ad=0.6086p ps=4.26u pd=4.26u
XQ13B sideb slicebias slice13 vss sg13_lv_nmos w=1.79u l=4u ng=1 as=0.6086p ad=0.6086p ps=4.26u pd=4.26u
XPS14 slice14 t14 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ14A sidea slicebias slice14 vss sg13_lv_nmos w=1.92u l=4u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u
XQ14B sideb slicebias slice14 vss sg13_lv_nmos w=1.92u l=4u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u

* DUMMY HALVES: the same drains without current, on the tail whenever a real half is dumped
XDBA sidea0 vss vss vss sg13_lv_nmos w=0.60u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drain junction and overlap of the base slice
XD0A sidea0 vss vss vss sg13_lv_nmos w=0.47u l=4u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
XD1A sidea0 vss vss vss sg13_lv_nmos w=0.48u l=4u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
XD2A sidea0 vss vss vss sg13_lv_nmos w=0.50u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD3A sidea0 vss vss vss sg13_lv_nmos w=0.51u l=4u ng=1 as=0.1734p ad=0.1734p ps=1.7u pd=1.7u
XD4A sidea0 vss vss vss sg13_lv_nmos w=0.58u l=4u ng=1 as=0.1972p ad=0.1972p ps=1.84u pd=1.84u
XD5A sidea0 vss vss vss sg13_lv_nmos w=0.62u l=4u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u
XD6A sidea0 vss vss vss sg13_lv_nmos w=0.67u l=4u ng=1 as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
XD7A sidea0 vss vss vss sg13_lv_nmos w=0.71u l=4u ng=1 as=0.2414p ad=0.2414p ps=2.1u pd=2.1u
XD8A sidea0 vss vss vss sg13_lv_nmos w=1.04u l=4u ng=1 as=0.3536p ad=0.3536p ps=2.76u pd=2.76u
XD9A sidea0 vss vss vss sg13_lv_nmos w=1.14u l=4u ng=1 as=0.3876p ad=0.3876p ps=2.96u pd=2.96u
XD10A sidea0 vss vss vss sg13_lv_nmos w=1.24u l=4u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u
XD11A sidea0 vss vss vss sg13_lv_nmos w=1.35u l=4u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XD12A sidea0 vss vss vss sg13_lv_nmos w=1.65u l=4u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XD13A sidea0 vss vss vss sg13_lv_nmos w=1.79u l=4u ng=1 as=0.6086p ad=0.6086p ps=4.26u pd=4.26u
XD14A sidea0 vss vss vss sg13_lv_nmos w=1.92u l=4u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u
XDBB sideb0 vss vss vss sg13_lv_nmos w=0.60u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD0B sideb0 vss vss vss sg13_lv_nmos w=0.47u l=4u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
XD1B sideb0 vss vss vss sg13_lv_nmos w=0.48u l=4u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
XD2B sideb0 vss vss vss sg13_lv_nmos w=0.50u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD3B sideb0 vss vss vss sg13_lv_nmos w=0.51u l=4u ng=1 as=0.1734p ad=0.1734p ps=1.7u pd=1.7u
XD4B sideb0 vss vss vss sg13_lv_nmos w=0.58u l=4u ng=1 as=0.1972p ad=0.1972p ps=1.84u pd=1.84u
XD5B sideb0 vss vss vss sg13_lv_nmos w=0.62u l=4u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u
XD6B sideb0 vss vss vss sg13_lv_nmos w=0.67u l=4u ng=1 as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
XD7B sideb0 vss vss vss sg13_lv_nmos w=0.71u l=4u ng=1 as=0.2414p ad=0.2414p ps=2.1u pd=2.1u
XD8B sideb0 vss vss vss sg13_lv_nmos w=1.04u l=4u ng=1 as=0.3536p ad=0.3536p ps=2.76u pd=2.76u
XD9B sideb0 vss vss vss sg13_lv_nmos w=1.14u l=4u ng=1 as=0.3876p ad=0.3876p ps=2.96u pd=2.96u
XD10B sideb0 vss vss vss sg13_lv_nmos w=1.24u l=4u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u
XD11B sideb0 vss vss vss sg13_lv_nmos w=1.35u l=4u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XD12B sideb0 vss vss vss sg13_lv_nmos w=1.65u l=4u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XD13B sideb0 vss vss vss sg13_lv_nmos w=1.79u l=4u ng=1 as=0.6086p ad=0.6086p ps=4.26u pd=4.26u
XD14B sideb0 vss vss vss sg13_lv_nmos w=1.92u l=4u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u

* STEERING LOGIC
XGP1 idle en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP2 idle win vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN1 idle en stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN2 stack win vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP3 active idle vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN3 active idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP4 qbar q vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ q sees one inverter
XGN4 qbar q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP5 qin qbar vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN5 qin qbar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP6 ain active vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ A in unless active and q
XGP7 ain qin vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN6 ain active astack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN7 astack qin vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP8 aout ain vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN8 aout ain vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP9 bout active vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ B in only if active and not q
XGP10 bout qbar vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN9 bout active bstack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN10 bstack qbar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP11 bin bout vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN11 bin bout vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TAIL A: THE REAL OR THE DUMMY HALF, THE OTHER ONE ON THE DUMP
XTA tail_a ain sidea vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one switch each way, so the tail sees the same two drains in every state
XTA0 tail_a aout sidea0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XUA park aout sidea vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dump: the half keeps its current, so the bias sees a constant load
XUA0 park ain sidea0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TAIL B
XTB tail_b bin sideb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTB0 tail_b bout sideb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XUB park bout sideb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XUB0 park bin sideb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PARK: the dump node held at the tails' level, so a half moved onto a tail brings no charge with it
* A unity-gain amplifier drives park to the mean of the two tails, read through a resistor from each: the tails'
* ripple is at twice the ring frequency and in opposite phase, so it cancels at the middle. A follower from vdda
* (the set before) moves with vdda one to one where the tails move by about half, and missed them by 60 to 90 mV
* between ss_hot and ff_cold at band 0 (doc/failures.md).
XRTA tail_a tailmean vss rppd w=0.5u l=97.5u b=0 $ 50 kohm: under 1 uA of ripple between the tails, no dc load on them
XRTB tail_b tailmean vss rppd w=0.5u l=97.5u b=0
XCTM tailmean vss cap_cmim w=10u l=10u $ 0.15 pF with the 25 kohm of the pair: a 4 ns mean of what ripple is left
XOT otail mirror vdda vdda sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 6 uA from the slice mirror's 1 uA: sources both dumped halves' slices (under 2 uA at band 255) with margin
XOP omirror tailmean otail otail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS input pair, 3 uA each, body on its source for headroom at band 0, ff_cold (tail 0.56 V at 1.26 V): park within -4 to +18 mV of the tails at bands 0 to 255, tt, ss_hot, ff_cold (make kick)
XON park park otail otail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMM omirror omirror vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load, long for a low offset; park reads up to 18 mV high at the 0.14 V tails of band 255
XMO park omirror vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCP park vss cap_cmim w=15u l=15u $ 0.34 pF: the amplifier's only pole, and the half's step of charge moves park by under 2 mV

.ends
