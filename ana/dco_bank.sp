.subckt dco_bank vdda vss nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc tail_a tail_b

* BIAS LINE
XCBIAS nbias vss cap_cmim w=36u l=36u $ 2 pF, holds the gate line when the tails step at hold release

* FINE CONTROL CORE
* vc drives a current through R_F into the diode xfine, which a sink from nbias holds conducting at
* every code: the diode current is I_sink + (v_xfine - vc) / (R_F + R_dac), linear in vc from code 0 to
* 127 since R_F is far above the diode's 1/gm. The PMOS slices copy it into the tails, so the cell
* current rises linearly with the code; their drains sit 0.5 V and more below their gates' level, in
* saturation at every band, and their gates move a few tens of mV, so no gate-controlled channel
* charge lands on the tails. A fixed NMOS slice from nbias a segment takes the mean of that current
* back, so the tail current at codes 0 and 127 stays where the former M_C/M_P slices had it.
XRF xfine vc vss rppd w=0.5u l=291u b=0 $ R_F 150 kohm: ten times the diode's 1/gm at its least current, so the slope holds within a few % over the codes; with the DAC's 20 kohm it loads vc by under 12 %
XFD xfine xfine vdda vdda sg13_lv_pmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ diode: 9 uA at code 0 to 2.6 uA at code 127 (tt), the slices' length
XFS xfine nbias vss vss sg13_lv_nmos w=0.26u l=1.25u ng=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u $ 5 uA from nbias, the diode still conducts 2 uA at code 127

* BASE
XNBA tail_a nbias vss vss sg13_lv_nmos w=3.68u l=1.25u ng=4 as=0.975p ad=0.699p ps=7.64u pd=5.2u $ 8 units: the cell's low-band pull-down adds current, band 0 at vc 0 stays under 392 MHz at ff_cold
XNBB tail_b nbias vss vss sg13_lv_nmos w=3.68u l=1.25u ng=4 as=0.975p ad=0.699p ps=7.64u pd=5.2u
XCBA tail_a nbias vss vss sg13_lv_nmos w=0.59u l=1.25u ng=1 as=0.2006p ad=0.2006p ps=1.86u pd=1.86u $ fixed slice: with the fine slice keeps band 0 at codes 0 and 127 where the former M_P/M_C had it
XPBA tail_a xfine vdda vdda sg13_lv_pmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ fine slice: 1.6 segment slices, so band 0's fine range keeps above its band step
XCBB tail_b nbias vss vss sg13_lv_nmos w=0.59u l=1.25u ng=1 as=0.2006p ad=0.2006p ps=1.86u pd=1.86u
XPBB tail_b xfine vdda vdda sg13_lv_pmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

* THERMOMETER SEGMENTS
* XC: fixed slice from nbias; XP: fine slice, the core's diode copied, fed through an NMOS switch so the
* tail keeps the same drain in both states
XS0 segment0 t0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ switch shared by both halves, 15 mV drop
XN0A tail_a nbias segment0 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u $ 8 units a half
XN0B tail_b nbias segment0 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC0A tail_a nbias segment0 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ fixed slice, 8.5 uA, the fine slice's current at code 0 less 1.8 uA
XP0A inject0a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ fine slice: the diode times 1.17, 10 to 3 uA from code 0 to 127
XC0B tail_b nbias segment0 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP0B inject0b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW0A tail_a t0 inject0a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW0B tail_b t0 inject0b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS1 segment1 t1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN1A tail_a nbias segment1 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN1B tail_b nbias segment1 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC1A tail_a nbias segment1 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP1A inject1a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XC1B tail_b nbias segment1 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP1B inject1b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW1A tail_a t1 inject1a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW1B tail_b t1 inject1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS2 segment2 t2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN2A tail_a nbias segment2 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN2B tail_b nbias segment2 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC2A tail_a nbias segment2 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP2A inject2a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XC2B tail_b nbias segment2 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP2B inject2b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW2A tail_a t2 inject2a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW2B tail_b t2 inject2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS3 segment3 t3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN3A tail_a nbias segment3 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN3B tail_b nbias segment3 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC3A tail_a nbias segment3 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP3A inject3a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XC3B tail_b nbias segment3 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP3B inject3b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW3A tail_a t3 inject3a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW3B tail_b t3 inject3b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS4 segment4 t4 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN4A tail_a nbias segment4 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN4B tail_b nbias segment4 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC4A tail_a nbias segment4 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP4A inject4a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XC4B tail_b nbias segment4 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP4B inject4b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW4A tail_a t4 inject4a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW4B tail_b t4 inject4b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS5 segment5 t5 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN5A tail_a nbias segment5 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN5B tail_b nbias segment5 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC5A tail_a nbias segment5 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP5A inject5a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XC5B tail_b nbias segment5 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP5B inject5b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW5A tail_a t5 inject5a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW5B tail_b t5 inject5b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS6 segment6 t6 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN6A tail_a nbias segment6 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN6B tail_b nbias segment6 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC6A tail_a nbias segment6 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP6A inject6a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XC6B tail_b nbias segment6 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP6B inject6b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW6A tail_a t6 inject6a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW6B tail_b t6 inject6b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS7 segment7 t7 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN7A tail_a nbias segment7 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN7B tail_b nbias segment7 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC7A tail_a nbias segment7 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP7A inject7a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XC7B tail_b nbias segment7 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP7B inject7b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW7A tail_a t7 inject7a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW7B tail_b t7 inject7b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS8 segment8 t8 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN8A tail_a nbias segment8 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN8B tail_b nbias segment8 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC8A tail_a nbias segment8 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ same as below segment 8
XP8A inject8a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ same as below segment 8: a linear current needs no scaling with the band
XC8B tail_b nbias segment8 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP8B inject8b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW8A tail_a t8 inject8a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW8B tail_b t8 inject8b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS9 segment9 t9 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN9A tail_a nbias segment9 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN9B tail_b nbias segment9 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC9A tail_a nbias segment9 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP9A inject9a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XC9B tail_b nbias segment9 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP9B inject9b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW9A tail_a t9 inject9a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW9B tail_b t9 inject9b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS10 segment10 t10 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN10A tail_a nbias segment10 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN10B tail_b nbias segment10 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC10A tail_a nbias segment10 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP10A inject10a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XC10B tail_b nbias segment10 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP10B inject10b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW10A tail_a t10 inject10a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW10B tail_b t10 inject10b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS11 segment11 t11 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN11A tail_a nbias segment11 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN11B tail_b nbias segment11 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC11A tail_a nbias segment11 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP11A inject11a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XC11B tail_b nbias segment11 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP11B inject11b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW11A tail_a t11 inject11a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW11B tail_b t11 inject11b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS12 segment12 t12 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN12A tail_a nbias segment12 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN12B tail_b nbias segment12 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC12A tail_a nbias segment12 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ same as below segment 8
XP12A inject12a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ same as below segment 8: a linear current needs no scaling with the band
XC12B tail_b nbias segment12 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP12B inject12b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW12A tail_a t12 inject12a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW12B tail_b t12 inject12b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS13 segment13 t13 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN13A tail_a nbias segment13 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN13B tail_b nbias segment13 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC13A tail_a nbias segment13 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP13A inject13a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XC13B tail_b nbias segment13 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP13B inject13b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW13A tail_a t13 inject13a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW13B tail_b t13 inject13b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XS14 segment14 t14 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XN14A tail_a nbias segment14 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XN14B tail_b nbias segment14 vss sg13_lv_nmos w=3.6u l=1.25u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
XC14A tail_a nbias segment14 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP14A inject14a xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XC14B tail_b nbias segment14 vss sg13_lv_nmos w=0.42u l=1.25u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP14B inject14b xfine vdda vdda sg13_lv_pmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XW14A tail_a t14 inject14a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW14B tail_b t14 inject14b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BINARY BITS
XSB0 binary0 b0 vss vss sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XNB0A tail_a nbias binary0 vss sg13_lv_nmos w=0.225u l=1.25u ng=1 as=0.0765p ad=0.0765p ps=1.13u pd=1.13u $ half a unit a half, minimum width
XNB0B tail_b nbias binary0 vss sg13_lv_nmos w=0.225u l=1.25u ng=1 as=0.0765p ad=0.0765p ps=1.13u pd=1.13u

XSB1 binary1 b1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XNB1A tail_a nbias binary1 vss sg13_lv_nmos w=0.45u l=1.25u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XNB1B tail_b nbias binary1 vss sg13_lv_nmos w=0.45u l=1.25u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

XSB2 binary2 b2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNB2A tail_a nbias binary2 vss sg13_lv_nmos w=0.9u l=1.25u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XNB2B tail_b nbias binary2 vss sg13_lv_nmos w=0.9u l=1.25u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

XSB3 binary3 b3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNB3A tail_a nbias binary3 vss sg13_lv_nmos w=1.8u l=1.25u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XNB3B tail_b nbias binary3 vss sg13_lv_nmos w=1.8u l=1.25u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u

.ends
