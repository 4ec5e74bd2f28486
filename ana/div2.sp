.subckt div2 vddd vss clk hold d2 d2b

* TSPC TOGGLE FLOP, RISING EDGE
* first = not toggle while clk is low
XMP_first_data lift toggle vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series, sized for 1 GHz at ss_hot
XMP_first_clock first clk lift vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_first_data first toggle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* second precharged high while clk is low
XMP_second_clock second clk vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ precharge, also the side that hold overrides
XMN_second_data second first sink vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_second_clock sink clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* toggle = not second while clk is high
XMP_toggle_data toggle second vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the output inverter
XMN_toggle_clock toggle clk base vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_toggle_data base second vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Hold pulls second low: toggle = 1 whether clk stops high or low, and the
* first rising clk edge after release always drops toggle (d2 rises).
XMN_hold second hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ beats the 0.6 um precharge when clk stops low

* OUTPUTS
XMN_d2 d2 toggle vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ div456 clock, logic input and d2b
XMP_d2 d2 toggle vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN_d2b d2b d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one logic input
XMP_d2b d2b d2 vddd vddd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

.ends
