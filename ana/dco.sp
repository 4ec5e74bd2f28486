.subckt dco vdda vss nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc q en win hold r0 r90 r180 r270

* RING
XA vdda vss r270 r90 r0 r180 tail_a vc dco_cell
XB vdda vss r0 r180 r90 r270 tail_b vc dco_cell

* TAIL CURRENTS
XBANK vdda vss nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc tail_a tail_b dco_bank
XPROP vdda vss nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 q en win tail_a tail_b dco_prop

* HOLD
XHP holdbar hold vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHN holdbar hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH0 r0 hold vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ wins over the stage A pull-up, r0 low
XH180 r180 holdbar vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ r180 high, so both tails keep their running level
* cell B's outputs carry the same devices, held off, so that the four ring nodes see equal loads: with the hold
* devices on cell A alone the ring's own quarter phases erred by 0.79 deg and the phase buffer's I/Q error was
* 0.88 deg at tt with no mismatch (0.13 and 0.12 deg with them, hand run of the quad deck, schematic)
XD90 r90 vss vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ matches XH0 on r0
XD270 r270 vdda vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches XH180 on r180

* ESTIMATED WIRING
XWIRES vss r0 r90 r180 r270 tail_a tail_b dco_wires

.ends
