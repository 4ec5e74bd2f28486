.subckt dac_r2r vdda vss d0 d1 d2 d3 d4 d5 d6 vc

* INPUT INVERTERS
XMNI0 inv0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one switch gate only
XMPI0 inv0 d0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one switch gate only
XMNI1 inv1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI1 inv1 d1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI2 inv2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI2 inv2 d2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI3 inv3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI3 inv3 d3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI4 inv4 d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI4 inv4 d4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI5 inv5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI5 inv5 d5 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI6 inv6 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI6 inv6 d6 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LEG SWITCHES
* Both halves of a switch show about 345 ohm at tt; the common part is taken off each leg's length, so only
* the difference of the two halves reaches the transfer.
XMNS0 leg0 inv0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 345 ohm, under 1 % of a 2R leg
XMPS0 leg0 inv0 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3x the nmos width, same resistance
XMNS1 leg1 inv1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS1 leg1 inv1 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNS2 leg2 inv2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS2 leg2 inv2 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNS3 leg3 inv3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS3 leg3 inv3 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNS4 leg4 inv4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS4 leg4 inv4 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNS5 leg5 inv5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS5 leg5 inv5 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNS6 leg6 inv6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS6 leg6 inv6 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* LOW BITS, BINARY INTO TAP3
* d0..d2 and the terminator load tap3 with 2R, as the three lowest R-2R sections would, with four resistors
* instead of seven; that keeps the block within 40 devices with non-inverting switches.
XRL0 leg0 tap3 vss rppd w=1u l=1244.0u b=0 $ 16R less the switch
XRL1 leg1 tap3 vss rppd w=1u l=621.2u b=0 $ 8R less the switch
XRL2 leg2 tap3 vss rppd w=1u l=309.77u b=0 $ 4R less the switch
XRT tap3 vss vss rppd w=1u l=1245.3u b=0 $ 16R terminator, no switch

* R-2R LADDER
XRL3 leg3 tap3 vss rppd w=1u l=154.07u b=0 $ 2R less the switch, 0.12 % sigma at 1u width
XRS3 tap3 tap4 vss rppd w=1u l=77.57u b=0 $ R = 20 kohm
XRL4 leg4 tap4 vss rppd w=1u l=154.07u b=0
XRS4 tap4 tap5 vss rppd w=1u l=77.57u b=0
XRL5 leg5 tap5 vss rppd w=1u l=154.07u b=0
XRS5 tap5 vc vss rppd w=1u l=77.57u b=0
XRL6 leg6 vc vss rppd w=1u l=154.07u b=0

* OUTPUT FILTER
* The ladder's own 20 kohm output resistance is the filter resistor: tau = 20 kohm x 5 pF = 100 ns.
XCF vc vss cap_cmim w=40.8u l=40.8u $ 2.5 pF, tau 51 ns with the ladder's R: settles the RC node within a few reference cycles
.ends dac_r2r
