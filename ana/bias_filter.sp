.subckt bias_filter vdda vss pd pbias fast nbias_q

* DRIVER
* A copy of cgm_bias's nbias diode at sixteen times its current, from its pbias: the resistor's top end sits on it
* always, so the level before and after the opening is the same node and no mismatch steps the tails.
XMPR drive pbias vdda vdda sg13_lv_pmos w=262.4u l=4u ng=16 as=54.776p ad=49.856p ps=301.88u pd=268.48u $ sixteen MPA fingers, 660 uA: at eight the line came up 0.38 us after enable at ss_hot
XMND drive drive vss vss sg13_lv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ sixteen MNA fingers, same current density

* START-UP
* The 80 pF would take 1.2 us from cgm_bias's 41 uA and 0.1 us from the driver. While nbias_q sits low the
* injector ties pbias to it: every PMOS on pbias then runs far above its current and charges the line; once
* nbias_q passes the sense device's threshold the injector is off and the driver finishes.
XMPW kick pd vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, under 1 uA, off in pd
XMNK kick nbias_q vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sense: threshold 0.37 to 0.39 V at tt, ss_hot, ff_cold, 0.50 V at ss_cold (line 0.59 V), 0.38 V at ff_wcs (line 0.50 V)
XMNJ pbias kick nbias_q vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ injector
XMNQ kick pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the injector off in pd
XMNF kick fastb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ and with the bypass open: there a line under the threshold would hold itself down through the injector, a second state that the operating point found at tt
XMNP drive pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tails off in pd; on drive, where its off-state leakage costs nothing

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
XSN drive fast nbias_q vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u $ the two halves cancel their channel charge at the opening: at one eighth of this (4 and 8 um) the step was +19 uV, at 8 and 6 um -24 uV (tt); wide for the start at ss_hot, where the line sits at 0.64 V on 1.14 V and the NMOS half barely conducts
XSP drive fastb nbias_q vdda sg13_lv_pmos w=59.2u l=0.13u ng=16 as=12.358p ad=11.248p ps=73.28u pd=65.28u
XIP fastb fast vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XIN fastb fast vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bias_filter
