.subckt dco_cell vdda vss inp inn outp outn tail vc

* INVERTER PAIR
XMPN outn inp vdda vdda sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ carries the top band current with the tail above 0.15 V
XMPP outp inn vdda vdda sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMNN outn inp tail vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2 x Lmin for flicker
XMNP outp inn tail vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* INPUT TO OUTPUT RESISTORS
XRSP inp outp vss rppd w=0.5u l=5u b=0 $ 2.6 kohm, holds the ring out of common-mode latch-up
XRSN inn outn vss rppd w=0.5u l=5u b=0

* TAIL LATCH
XMLN outn outp tail vss sg13_lv_nmos w=28u l=0.26u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u $ negative conductance above the resistor load at band 0
XMLP outp outn tail vss sg13_lv_nmos w=28u l=0.26u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u

* FINE CONTROL
* vc stays on the port list; M_C and M_P sit beside the tails in dco_bank

* NODE CAPACITANCE
XCL outp outn cap_cmim w=8.5u l=8.5u $ sets the band range, less sensitive to wiring than device capacitance

.ends
