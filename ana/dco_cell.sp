.subckt dco_cell vdda vss inp inn outp outn tail vc

* INVERTER PAIR
XMPN outn inp vdda vdda sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ carries the top band current with the tail above 0.15 V
XMPP outp inn vdda vdda sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMNN outn inp tail vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2 x Lmin for flicker; 10 um ran band 255 7 % faster at ss_hot but held bands 128 to 255 in the common-mode latch at ff_cold
XMNP outp inn tail vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* INPUT TO OUTPUT RESISTORS
* R_s scales with the band current: a fixed rppd for the low bands, a PMOS with its gate on the tail for the high
* bands. The tail sits near 0.5 V at band 0 and near 0.15 V at band 255. In a common-mode latch (one stage's outputs
* both high, the other's both low) the high stage carries its tail current through its own tail latch, so its tail
* stays near 0.5 V: the latch breaks only if the four R_s, all between the two stages' outputs, carry more than the
* low stage's tail current at vsg near 0.5 V. A wider tail latch raises that tail and makes the latch easier.
XRSP inp outp vss rppd w=0.5u l=78u b=0 $ 40 kohm: little loss at band 0, where the tail current is 80 uA
XRSN inn outn vss rppd w=0.5u l=78u b=0
XQSP inp tail outp vdda sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 16 um left band 64 at ff_cold and bands 128 to 255 at ff_wcs in the common-mode latch (vc 0.6 V), 12 um band 255 at ff_cold; without it band 0 does not start at ss_hot
XQSN inn tail outn vdda sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* LOW-BAND PULL-DOWN
* The tail limits the fall of an output to the tail level, about 0.55 V at band 0 at the fast corners, where the
* phase buffer's sense inverter does not switch. A small latch to vss takes the low side below the tail; it is off
* in the stage whose outputs are both low, so it does not hold a common-mode latch.
XKP outp outn vss vss sg13_lv_nmos w=1.25u l=1u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ the most that keeps band 0 at vc 0 under 392 MHz at ff_cold (1.5 um: 418 MHz)
XKN outn outp vss vss sg13_lv_nmos w=1.25u l=1u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* TAIL LATCH
XMLN outn outp tail vss sg13_lv_nmos w=16u l=0.26u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ negative conductance above the 40 kohm load at band 0; 20 um slowed band 255 by 2 to 5 % and, with a 16 um R_s PMOS, left band 64 in the common-mode latch at ff_wcs; 28 um latched the ring at ff_wcs
XMLP outp outn tail vss sg13_lv_nmos w=16u l=0.26u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* FINE CONTROL
* vc stays on the port list; M_C and M_P sit beside the tails in dco_bank

* NODE CAPACITANCE
XCL outp outn cap_cmim w=7.5u l=7.5u $ sets the band range, less sensitive to wiring than device capacitance; 7.5 um puts band 255 at ss_hot near 640 MHz with the 41 uA bias (8.5 um: 587 MHz)

.ends
