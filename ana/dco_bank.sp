.subckt dco_bank vdda vss nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc tail_a tail_b

* BIAS LINE
XCBIAS nbias vss cap_cmim w=36u l=36u $ 2 pF, holds the gate line when the tails step at hold release

* BASE
XNBA tail_a nbias vss vss sg13_lv_nmos w=3.68u l=1.25u ng=4 as=0.975p ad=0.699p ps=7.64u pd=5.2u $ 8 units: the cell's low-band pull-down adds current, band 0 at vc 0 stays under 392 MHz at ff_cold
XNBB tail_b nbias vss vss sg13_lv_nmos w=3.68u l=1.25u ng=4 as=0.975p ad=0.699p ps=7.64u pd=5.2u
XCBA tail_a vc vss vss sg13_lv_nmos w=0.15u l=3.65u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ M_C slice in proportion to the base, short: little channel on the tail in triode
XCBB tail_b vc vss vss sg13_lv_nmos w=0.15u l=3.65u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPBA tail_a vc vdda vdda sg13_lv_pmos w=0.24u l=4u ng=1 as=0.0816p ad=0.0816p ps=1.16u pd=1.16u $ M_P: takes current from the cell below vc 0.75 V, the low codes' slope
XPBB tail_b vc vdda vdda sg13_lv_pmos w=0.24u l=4u ng=1 as=0.0816p ad=0.0816p ps=1.16u pd=1.16u

* THERMOMETER SEGMENTS
XS0 segment0 t0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ switch shared by both halves, 15 mV drop
XN0A tail_a nbias segment0 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u $ 8 units a half
XN0B tail_b nbias segment0 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC0A tail_a vc segment0 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ M_C slice, the current of 0.225/7 with under half its channel area
XC0B tail_b vc segment0 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP0A inject0a vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u $ M_P slice, fed through an NMOS switch so the tail keeps the same drain in both states
XW0A tail_a t0 inject0a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP0B inject0b vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW0B tail_b t0 inject0b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS1 segment1 t1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN1A tail_a nbias segment1 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN1B tail_b nbias segment1 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC1A tail_a vc segment1 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC1B tail_b vc segment1 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP1A inject1a vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW1A tail_a t1 inject1a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1B inject1b vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW1B tail_b t1 inject1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS2 segment2 t2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN2A tail_a nbias segment2 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN2B tail_b nbias segment2 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC2A tail_a vc segment2 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC2B tail_b vc segment2 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2A inject2a vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW2A tail_a t2 inject2a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2B inject2b vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW2B tail_b t2 inject2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS3 segment3 t3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN3A tail_a nbias segment3 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN3B tail_b nbias segment3 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC3A tail_a vc segment3 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC3B tail_b vc segment3 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP3A inject3a vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW3A tail_a t3 inject3a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP3B inject3b vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW3B tail_b t3 inject3b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS4 segment4 t4 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN4A tail_a nbias segment4 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN4B tail_b nbias segment4 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC4A tail_a vc segment4 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC4B tail_b vc segment4 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP4A inject4a vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW4A tail_a t4 inject4a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP4B inject4b vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW4B tail_b t4 inject4b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS5 segment5 t5 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN5A tail_a nbias segment5 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN5B tail_b nbias segment5 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC5A tail_a vc segment5 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC5B tail_b vc segment5 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP5A inject5a vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW5A tail_a t5 inject5a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP5B inject5b vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW5B tail_b t5 inject5b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS6 segment6 t6 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN6A tail_a nbias segment6 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN6B tail_b nbias segment6 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC6A tail_a vc segment6 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC6B tail_b vc segment6 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP6A inject6a vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW6A tail_a t6 inject6a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP6B inject6b vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW6B tail_b t6 inject6b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS7 segment7 t7 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN7A tail_a nbias segment7 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN7B tail_b nbias segment7 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC7A tail_a vc segment7 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC7B tail_b vc segment7 vss sg13_lv_nmos w=0.15u l=4.67u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP7A inject7a vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW7A tail_a t7 inject7a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP7B inject7b vc vdda vdda sg13_lv_pmos w=0.19u l=4u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XW7B tail_b t7 inject7b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS8 segment8 t8 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN8A tail_a nbias segment8 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN8B tail_b nbias segment8 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC8A tail_a vc segment8 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stronger from segment 8 up: the tail sits lower, the slice works in triode
XC8B tail_b vc segment8 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP8A inject8a vc vdda vdda sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half the slice from segment 8 up, where the ring's gain falls
XW8A tail_a t8 inject8a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP8B inject8b vc vdda vdda sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW8B tail_b t8 inject8b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS9 segment9 t9 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN9A tail_a nbias segment9 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN9B tail_b nbias segment9 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC9A tail_a vc segment9 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC9B tail_b vc segment9 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP9A inject9a vc vdda vdda sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW9A tail_a t9 inject9a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP9B inject9b vc vdda vdda sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW9B tail_b t9 inject9b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS10 segment10 t10 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN10A tail_a nbias segment10 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN10B tail_b nbias segment10 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC10A tail_a vc segment10 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC10B tail_b vc segment10 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP10A inject10a vc vdda vdda sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW10A tail_a t10 inject10a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP10B inject10b vc vdda vdda sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW10B tail_b t10 inject10b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS11 segment11 t11 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN11A tail_a nbias segment11 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN11B tail_b nbias segment11 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC11A tail_a vc segment11 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC11B tail_b vc segment11 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP11A inject11a vc vdda vdda sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW11A tail_a t11 inject11a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP11B inject11b vc vdda vdda sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW11B tail_b t11 inject11b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS12 segment12 t12 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN12A tail_a nbias segment12 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN12B tail_b nbias segment12 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC12A tail_a vc segment12 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC12B tail_b vc segment12 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP12A inject12a vc vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ a third from segment 12 up
XW12A tail_a t12 inject12a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP12B inject12b vc vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW12B tail_b t12 inject12b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS13 segment13 t13 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN13A tail_a nbias segment13 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN13B tail_b nbias segment13 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC13A tail_a vc segment13 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC13B tail_b vc segment13 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP13A inject13a vc vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW13A tail_a t13 inject13a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP13B inject13b vc vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW13B tail_b t13 inject13b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS14 segment14 t14 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN14A tail_a nbias segment14 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN14B tail_b nbias segment14 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC14A tail_a vc segment14 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC14B tail_b vc segment14 vss sg13_lv_nmos w=0.15u l=3.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP14A inject14a vc vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW14A tail_a t14 inject14a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP14B inject14b vc vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW14B tail_b t14 inject14b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BINARY BITS
XSB0 binary0 b0 vss vss sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XNB0A tail_a nbias binary0 vss sg13_lv_nmos w=0.235u l=1.25u ng=1 as=0.0799p ad=0.0799p ps=1.15u pd=1.15u $ half a unit a half; the four bits are trimmed to one step of 0.98 of a segment's sixteenth (0.225 um gave 6 % under its share, from the narrow channel), so a segment boundary steps by about a quarter of a bit at code 0 at ff_cold, where the segment's M_P slice takes its share
XNB0B tail_b nbias binary0 vss sg13_lv_nmos w=0.235u l=1.25u ng=1 as=0.0799p ad=0.0799p ps=1.15u pd=1.15u

XSB1 binary1 b1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XNB1A tail_a nbias binary1 vss sg13_lv_nmos w=0.465u l=1.25u ng=1 as=0.1581p ad=0.1581p ps=1.61u pd=1.61u $ one unit, trimmed as b0
XNB1B tail_b nbias binary1 vss sg13_lv_nmos w=0.465u l=1.25u ng=1 as=0.1581p ad=0.1581p ps=1.61u pd=1.61u

XSB2 binary2 b2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNB2A tail_a nbias binary2 vss sg13_lv_nmos w=0.91u l=1.25u ng=1 as=0.3094p ad=0.3094p ps=2.5u pd=2.5u $ two units, trimmed as b0
XNB2B tail_b nbias binary2 vss sg13_lv_nmos w=0.91u l=1.25u ng=1 as=0.3094p ad=0.3094p ps=2.5u pd=2.5u

XSB3 binary3 b3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNB3A tail_a nbias binary3 vss sg13_lv_nmos w=1.745u l=1.25u ng=1 as=0.5933p ad=0.5933p ps=4.17u pd=4.17u $ four units, trimmed as b0 (1.8 um with the short lower bits: 7 to 8 overlap 1.8 % at ss_hot; with bits at a full sixteenth code 0 at ff_cold fell at segment boundaries)
XNB3B tail_b nbias binary3 vss sg13_lv_nmos w=1.745u l=1.25u ng=1 as=0.5933p ad=0.5933p ps=4.17u pd=4.17u

.ends
