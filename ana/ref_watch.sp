.subckt ref_watch vddd vss ref_clk pd hold hold_ring
* hold_ring = hold while a reference edge came within the timer's width; a reference lost in ALIGN stops the
* logic with hold high, and the timer then lets the ring and div2 go so that d2 runs and the watchdog can flag LOR.

* EDGE PULSE: high for two delay cells after each reference edge, rising and falling
XIR refb ref_clk vddd vss sg13g2_inv_1 $ one small input on the reference line
XD0 late0 refb vddd vss sg13g2_dlygate4sd3_1 $ 0.33 ns at tt
XD1 late late0 vddd vss sg13g2_dlygate4sd3_1 $ pulse of about 0.7 ns: empties the timer from the rail
XX edge refb late vddd vss sg13g2_xor2_1

* TIMER
* charged through the resistor, emptied by each edge pulse, held empty in pd; the width is RC ln(vdd/(vdd - VT+))
XMPS top pd vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ no current in pd; 1 kohm against 60
XR top timer vss rppd w=0.5u l=116u b=0 $ 60 kohm: 40 ns with the trigger's VT+ near 0.6 vdd
XC timer vss cap_cmim w=20u l=20u $ 0.61 pF, one plate
XMNE timer edge vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ empties 0.61 pF from the rail within the 0.5 ns pulse of ff_cold
XMNP timer pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empty in pd
* The capacitor starts empty, as after the supply's ramp: a deck whose reference starts after its operating point
* holds the ring until its first edge (bench/loop.sp starts the reference at 18 ns and releases hold at 2 ns).
.ic v(timer)=0

* SCHMITT TRIGGER: alive falls once the timer passes VT+, rises again below VT-
* the ramp crosses VT+ at about 10 mV/ns; the hysteresis keeps that slow edge from chattering into hold_ring
XMP1 pmid timer vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 alive timer pmid vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 pmid alive vss vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets VT-
XMN1 nmid timer vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak: with MN3, VT+ near 0.6 vdd
XMN2 alive timer nmid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 nmid alive vddd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ lifts nmid while alive is high

* OUTPUT
XA hold_ring hold alive vddd vss sg13g2_and2_1 $ drives the ring's and div2's hold gates, as the logic's buffer did
.ends ref_watch
