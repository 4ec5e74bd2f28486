.subckt bias_filter vdda vss pbias fast nbias_q

* DRIVER
* A copy of cgm_bias's nbias diode at eight times its current, from the same pbias: the copy charges the filter's
* 80 pF in about 0.2 us at start-up, where cgm_bias's own 41 uA would take 1.2 us, and the resistor's top end sits on
* it always, so the level before and after the opening is the same node and no mismatch steps the tails.
XMPR drive pbias vdda vdda sg13_lv_pmos w=131.2u l=4u ng=8 as=29.848p ad=24.928p ps=167.64u pd=134.24u $ eight MPA fingers, 330 uA
XMND drive drive vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ eight MNA fingers, same current density

* FILTER
* 500 kohm into 80 pF: the resistor's current noise and the driver's noise both near 0.4 nV/rtHz at 1 MHz at tt
XRF drive nbias_q vss rhigh w=0.5u l=170u b=0 $ 500 kohm
XCF0 nbias_q vss cap_cmim w=58u l=58u $ 5 pF each, 16 plates: 53800 um2
XCF1 nbias_q vss cap_cmim w=58u l=58u
XCF2 nbias_q vss cap_cmim w=58u l=58u
XCF3 nbias_q vss cap_cmim w=58u l=58u
XCF4 nbias_q vss cap_cmim w=58u l=58u
XCF5 nbias_q vss cap_cmim w=58u l=58u
XCF6 nbias_q vss cap_cmim w=58u l=58u
XCF7 nbias_q vss cap_cmim w=58u l=58u
XCF8 nbias_q vss cap_cmim w=58u l=58u
XCF9 nbias_q vss cap_cmim w=58u l=58u
XCF10 nbias_q vss cap_cmim w=58u l=58u
XCF11 nbias_q vss cap_cmim w=58u l=58u
XCF12 nbias_q vss cap_cmim w=58u l=58u
XCF13 nbias_q vss cap_cmim w=58u l=58u
XCF14 nbias_q vss cap_cmim w=58u l=58u
XCF15 nbias_q vss cap_cmim w=58u l=58u

* BYPASS
XSN drive fast nbias_q vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XSP drive fastb nbias_q vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XIP fastb fast vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIN fastb fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends bias_filter
