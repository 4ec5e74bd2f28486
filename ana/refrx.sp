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
* ref_clk = ref_in and not pd
XMPD mid pd vdda vdda sg13_lv_pmos w=18u l=0.13u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ on in use, two in series pull up 40 fF
XMPO ref_clk sharp mid vdda sg13_lv_pmos w=18u l=0.13u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ rise under 100 ps into 40 fF at ss_hot
XMNO ref_clk sharp vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ fall under 100 ps into 40 fF at ss_hot
XMNP ref_clk pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the output low in pd
.ends refrx
