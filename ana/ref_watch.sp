.subckt ref_watch vddd vss ref_clk pd hold hold_ring
* A reference lost in ALIGN stops the logic with hold high: the ring and div2 go once no reference edge came for
* the timer's width, so that d2 runs and the watchdog flags LOR.

* EDGE PULSE: high for two delay cells after each reference edge, rising and falling
XIR refb ref_clk vddd vss sg13g2_inv_1 $ one small input on the reference line
XD0 late0 refb vddd vss sg13g2_dlygate4sd3_1 $ 0.33 ns at tt
XD1 late late0 vddd vss sg13g2_dlygate4sd3_1 $ pulse of about 0.7 ns
XX edge refb late vddd vss sg13g2_xor2_1 $ refb against its delayed copy: both edges

* TIMER
* charged through the resistor, emptied by each edge pulse, held empty in pd; the width is RC ln(vdd/(vdd - VT+))
XMPS top pd vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ no current in pd; 1 kohm against 60
XR top timer vss rppd w=0.5u l=116u b=0 $ 60 kohm: 42 ns to VT+ at tt, 34 to 59 ns over the seven corners
XC timer vss cap_cmim w=20u l=20u $ 0.61 pF, one plate of 400 um2; larger only costs area and edge current
XMNE timer edge vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ empties the timer from the rail in one pulse: hold returns 0.6 to 1.2 ns after the first returning edge
XMNP timer pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empty in pd
* The capacitor is empty whenever pd has been high (OFF, after reset); a deck that starts with pd low gives it
* that level itself (bench/loop.sp).

* SCHMITT TRIGGER: alive falls once the timer passes VT+, rises again below VT-
* the ramp crosses VT+ at about 10 mV/ns; the hysteresis keeps that slow edge from chattering into hold_ring
XMP1 pmid timer vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS stack for the hole mobility
XMP2 alive timer pmid vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one gate input
XMP3 pmid alive vss vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets VT-
XMN1 nmid timer vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ against MN3: VT+ 0.67 vdd at tt, ss_hot and ff_cold
XMN2 alive timer nmid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, as MN1
XMN3 nmid alive vddd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ lifts nmid while alive is high

* OUTPUT
XA hold_ring hold alive vddd vss sg13g2_and2_1 $ drives the ring's and div2's hold gates, as the logic's buffer did
.ends ref_watch
