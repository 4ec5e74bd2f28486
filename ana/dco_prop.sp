.subckt dco_prop vdda vss nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 q en win tail_a tail_b

* SLICE BIAS
XMR mirror nbias vss vss sg13_lv_nmos w=0.2u l=5u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ 0.8 uA from the 41 uA bias diode
XMPD mirror mirror vdda vdda sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPM slicebias mirror vdda vdda sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD slicebias slicebias vss vss sg13_lv_nmos w=17u l=4u ng=4 as=4.505p ad=3.23p ps=27.62u pd=18.52u $ weak inversion, same length as the slices

* SLICES: the A and B halves always conduct; the steering below only moves their drains
XQBA sidea slicebias vss vss sg13_lv_nmos w=0.46u l=4u ng=1 as=0.1564p ad=0.1564p ps=1.6u pd=1.6u $ base slice, sets the step at band 0
XQBB sideb slicebias vss vss sg13_lv_nmos w=0.46u l=4u ng=1 as=0.1564p ad=0.1564p ps=1.6u pd=1.6u
XPS0 slice0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ carries nanoamperes only
XQ0A sidea slicebias slice0 vss sg13_lv_nmos w=0.36u l=4u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u $ slices grow with the segment: the ring's gain falls at the top bands; all slices and their dummies at 0.765 of the set before, whose step reached 453 ppm at bands 192 and 255 at ff_cold with the 7.5 um cell capacitor (0.85: 410 ppm at band 192)
XQ0B sideb slicebias slice0 vss sg13_lv_nmos w=0.36u l=4u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XPS1 slice1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ1A sidea slicebias slice1 vss sg13_lv_nmos w=0.37u l=4u ng=1 as=0.1258p ad=0.1258p ps=1.42u pd=1.42u
XQ1B sideb slicebias slice1 vss sg13_lv_nmos w=0.37u l=4u ng=1 as=0.1258p ad=0.1258p ps=1.42u pd=1.42u
XPS2 slice2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ2A sidea slicebias slice2 vss sg13_lv_nmos w=0.38u l=4u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
XQ2B sideb slicebias slice2 vss sg13_lv_nmos w=0.38u l=4u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
XPS3 slice3 t3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ3A sidea slicebias slice3 vss sg13_lv_nmos w=0.39u l=4u ng=1 as=0.1326p ad=0.1326p ps=1.46u pd=1.46u
XQ3B sideb slicebias slice3 vss sg13_lv_nmos w=0.39u l=4u ng=1 as=0.1326p ad=0.1326p ps=1.46u pd=1.46u
XPS4 slice4 t4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ4A sidea slicebias slice4 vss sg13_lv_nmos w=0.44u l=4u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
XQ4B sideb slicebias slice4 vss sg13_lv_nmos w=0.44u l=4u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
XPS5 slice5 t5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ5A sidea slicebias slice5 vss sg13_lv_nmos w=0.47u l=4u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
XQ5B sideb slicebias slice5 vss sg13_lv_nmos w=0.47u l=4u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
XPS6 slice6 t6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ6A sidea slicebias slice6 vss sg13_lv_nmos w=0.51u l=4u ng=1 as=0.1734p ad=0.1734p ps=1.7u pd=1.7u
XQ6B sideb slicebias slice6 vss sg13_lv_nmos w=0.51u l=4u ng=1 as=0.1734p ad=0.1734p ps=1.7u pd=1.7u
XPS7 slice7 t7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ7A sidea slicebias slice7 vss sg13_lv_nmos w=0.54u l=4u ng=1 as=0.1836p ad=0.1836p ps=1.76u pd=1.76u
XQ7B sideb slicebias slice7 vss sg13_lv_nmos w=0.54u l=4u ng=1 as=0.1836p ad=0.1836p ps=1.76u pd=1.76u
XPS8 slice8 t8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ8A sidea slicebias slice8 vss sg13_lv_nmos w=0.80u l=4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XQ8B sideb slicebias slice8 vss sg13_lv_nmos w=0.80u l=4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPS9 slice9 t9 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ9A sidea slicebias slice9 vss sg13_lv_nmos w=0.87u l=4u ng=1 as=0.2958p ad=0.2958p ps=2.42u pd=2.42u
XQ9B sideb slicebias slice9 vss sg13_lv_nmos w=0.87u l=4u ng=1 as=0.2958p ad=0.2958p ps=2.42u pd=2.42u
XPS10 slice10 t10 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ10A sidea slicebias slice10 vss sg13_lv_nmos w=0.95u l=4u ng=1 as=0.323p ad=0.323p ps=2.58u pd=2.58u
XQ10B sideb slicebias slice10 vss sg13_lv_nmos w=0.95u l=4u ng=1 as=0.323p ad=0.323p ps=2.58u pd=2.58u
XPS11 slice11 t11 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ11A sidea slicebias slice11 vss sg13_lv_nmos w=1.03u l=4u ng=1 as=0.3502p ad=0.3502p ps=2.74u pd=2.74u
XQ11B sideb slicebias slice11 vss sg13_lv_nmos w=1.03u l=4u ng=1 as=0.3502p ad=0.3502p ps=2.74u pd=2.74u
XPS12 slice12 t12 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ12A sidea slicebias slice12 vss sg13_lv_nmos w=1.26u l=4u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u
XQ12B sideb slicebias slice12 vss sg13_lv_nmos w=1.26u l=4u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u
XPS13 slice13 t13 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ13A sidea slicebias slice13 vss sg13_lv_nmos w=1.37u l=4u ng=1 as=0.4658p ad=0.4658p ps=3.42u pd=3.42u
XQ13B sideb slicebias slice13 vss sg13_lv_nmos w=1.37u l=4u ng=1 as=0.4658p ad=0.4658p ps=3.42u pd=3.42u
XPS14 slice14 t14 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ14A sidea slicebias slice14 vss sg13_lv_nmos w=1.47u l=4u ng=1 as=0.4998p ad=0.4998p ps=3.62u pd=3.62u
XQ14B sideb slicebias slice14 vss sg13_lv_nmos w=1.47u l=4u ng=1 as=0.4998p ad=0.4998p ps=3.62u pd=3.62u

* DUMMY HALVES: the same drains without current, on the tail whenever a real half is dumped
XDBA sidea0 vss vss vss sg13_lv_nmos w=0.46u l=4u ng=1 as=0.1564p ad=0.1564p ps=1.6u pd=1.6u $ drain junction and overlap of the base slice
XD0A sidea0 vss vss vss sg13_lv_nmos w=0.36u l=4u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XD1A sidea0 vss vss vss sg13_lv_nmos w=0.37u l=4u ng=1 as=0.1258p ad=0.1258p ps=1.42u pd=1.42u
XD2A sidea0 vss vss vss sg13_lv_nmos w=0.38u l=4u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
XD3A sidea0 vss vss vss sg13_lv_nmos w=0.39u l=4u ng=1 as=0.1326p ad=0.1326p ps=1.46u pd=1.46u
XD4A sidea0 vss vss vss sg13_lv_nmos w=0.44u l=4u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
XD5A sidea0 vss vss vss sg13_lv_nmos w=0.47u l=4u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
XD6A sidea0 vss vss vss sg13_lv_nmos w=0.51u l=4u ng=1 as=0.1734p ad=0.1734p ps=1.7u pd=1.7u
XD7A sidea0 vss vss vss sg13_lv_nmos w=0.54u l=4u ng=1 as=0.1836p ad=0.1836p ps=1.76u pd=1.76u
XD8A sidea0 vss vss vss sg13_lv_nmos w=0.80u l=4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XD9A sidea0 vss vss vss sg13_lv_nmos w=0.87u l=4u ng=1 as=0.2958p ad=0.2958p ps=2.42u pd=2.42u
XD10A sidea0 vss vss vss sg13_lv_nmos w=0.95u l=4u ng=1 as=0.323p ad=0.323p ps=2.58u pd=2.58u
XD11A sidea0 vss vss vss sg13_lv_nmos w=1.03u l=4u ng=1 as=0.3502p ad=0.3502p ps=2.74u pd=2.74u
XD12A sidea0 vss vss vss sg13_lv_nmos w=1.26u l=4u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u
XD13A sidea0 vss vss vss sg13_lv_nmos w=1.37u l=4u ng=1 as=0.4658p ad=0.4658p ps=3.42u pd=3.42u
XD14A sidea0 vss vss vss sg13_lv_nmos w=1.47u l=4u ng=1 as=0.4998p ad=0.4998p ps=3.62u pd=3.62u
XDBB sideb0 vss vss vss sg13_lv_nmos w=0.46u l=4u ng=1 as=0.1564p ad=0.1564p ps=1.6u pd=1.6u
XD0B sideb0 vss vss vss sg13_lv_nmos w=0.36u l=4u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XD1B sideb0 vss vss vss sg13_lv_nmos w=0.37u l=4u ng=1 as=0.1258p ad=0.1258p ps=1.42u pd=1.42u
XD2B sideb0 vss vss vss sg13_lv_nmos w=0.38u l=4u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
XD3B sideb0 vss vss vss sg13_lv_nmos w=0.39u l=4u ng=1 as=0.1326p ad=0.1326p ps=1.46u pd=1.46u
XD4B sideb0 vss vss vss sg13_lv_nmos w=0.44u l=4u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
XD5B sideb0 vss vss vss sg13_lv_nmos w=0.47u l=4u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
XD6B sideb0 vss vss vss sg13_lv_nmos w=0.51u l=4u ng=1 as=0.1734p ad=0.1734p ps=1.7u pd=1.7u
XD7B sideb0 vss vss vss sg13_lv_nmos w=0.54u l=4u ng=1 as=0.1836p ad=0.1836p ps=1.76u pd=1.76u
XD8B sideb0 vss vss vss sg13_lv_nmos w=0.80u l=4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XD9B sideb0 vss vss vss sg13_lv_nmos w=0.87u l=4u ng=1 as=0.2958p ad=0.2958p ps=2.42u pd=2.42u
XD10B sideb0 vss vss vss sg13_lv_nmos w=0.95u l=4u ng=1 as=0.323p ad=0.323p ps=2.58u pd=2.58u
XD11B sideb0 vss vss vss sg13_lv_nmos w=1.03u l=4u ng=1 as=0.3502p ad=0.3502p ps=2.74u pd=2.74u
XD12B sideb0 vss vss vss sg13_lv_nmos w=1.26u l=4u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u
XD13B sideb0 vss vss vss sg13_lv_nmos w=1.37u l=4u ng=1 as=0.4658p ad=0.4658p ps=3.42u pd=3.42u
XD14B sideb0 vss vss vss sg13_lv_nmos w=1.47u l=4u ng=1 as=0.4998p ad=0.4998p ps=3.62u pd=3.62u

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
XOT otail mirror vdda vdda sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 5 uA from the slice mirror's 0.8 uA: sources both dumped halves' slices (under 2 uA at band 255) with margin
XOP omirror tailmean otail otail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS input pair, 3 uA each, body on its source for headroom at band 0, ff_cold (tail 0.56 V at 1.26 V): park within -4 to +18 mV of the tails at bands 0 to 255, tt, ss_hot, ff_cold (make kick)
XON park park otail otail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMM omirror omirror vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load, long for a low offset; park reads up to 18 mV high at the 0.14 V tails of band 255
XMO park omirror vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCP park vss cap_cmim w=15u l=15u $ 0.34 pF: the amplifier's only pole, and the half's step of charge moves park by under 2 mV

.ends
