.subckt refrx vdda vss pd ref_in ref_clk

* SCHMITT INPUT
* The pd device opens the pull-up side, so with pd high the stage can only discharge sharp and the
* toggling reference draws no current behind it.
XMPG top pd vdda vdda sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ pd gate, 2x the stack so it adds little
XMP1 upper ref_in top vdda sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 2x the nmos for the mobility
XMP2 sharp ref_in upper vdda sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMP3 upper sharp vss vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ feedback, sets the falling threshold
XMN2 sharp ref_in lower vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN1 lower ref_in vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ drives the output gate while the input is only at its threshold
XMN3 lower sharp vdda vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ feedback, sets the rising threshold

* OUTPUT NOR
* nor = ref_in and not pd, into the pre-inverter alone
XMPD mid pd vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ on in use; two in series at 4x the nmos (2x for the stack, 2x for the mobility) so nor rises about as fast as it falls into the pre-inverter's 6 fF
XMPO nor sharp mid vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ small, so that sharp carries a light load and switches fast
XMNO nor sharp vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ a quarter of the series pull-up
XMNP nor pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds nor low in pd; ref_clk follows two inversions later

* RESTORING OUTPUT
* The slope of nor still follows the input edge (0.3 ns against 2 ns at the pin: 58 against 76 ps at ref_clk, and
* the detector's clock side fires about 60 % up that edge). Two inverters after it set the last edge by their own
* devices and load, so its shape no longer depends on the source edge; the delay they add is common to every edge.
XMAN norb nor vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fan-out of under two into the output inverter, so norb is fast against ref_clk
XMAP norb nor vdda vdda sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ 1.75x the nmos, as the divider's pre-driver
XMBN ref_clk norb vss vss sg13_lv_nmos w=3.8u l=0.13u ng=2 as=1.292p ad=0.722p ps=8.96u pd=4.56u $ 1.7x the divider's fb driver: sets the clk edge against which the detector's fb side is trimmed; 25 % weaker moves the threshold +3.1 ps at ss_cold, +1.0 ps at ff_cold (a screen of bbpd_tb's circuit); fall under 100 ps at ss_hot
XMBP ref_clk norb vdda vdda sg13_lv_pmos w=6.2u l=0.13u ng=2 as=2.108p ad=1.178p ps=13.76u pd=7.16u $ 1.63x the nmos, as the divider's driver; rise under 100 ps at ss_hot
.ends refrx
