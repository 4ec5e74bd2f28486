.subckt cgm_bias vdda vss pd nbias pbias

* CORE
* Beta multiplier: the nbias diode against a 4x wider device over rs; the pmos pair copies 1:1, so the
* current is set by rs and the 4:1 ratio only: gm of the nbias device is about 1 / rs at any corner.
XMNA nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nbias reference device, 41 uA at tt
XMNB pbias nbias degen vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 4x MNA, constant-gm ratio
XRS degen vss vss rppd w=1u l=16.5u b=0 $ 4.3 kohm: 41 uA at tt, 34 at ss_hot, 40 at ff_cold (cgm_bias_tb); the bank's band step against the base's fine range (not on nbias) sets the band overlap at ss_hot, and 3.4 kohm (50, 37, 55 uA) gave 26 % at bands 12 to 15 there
XMPA nbias pbias vdda vdda sg13_lv_pmos w=16.4u l=4u ng=1 as=5.576p ad=5.576p ps=33.48u pd=33.48u $ 2.5 % over MPB for its lower vsd; 4 um long for flicker: at 1 um the pair gave 47 % of the noise at a ring node at 10 kHz (ff_cold), now 19 %
XMPB pbias pbias vdda vdda sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ pbias reference device, 41 uA; the NMOS stay 1 um long, as at 2 um nbias fell 10 mV at ss_hot against the bank's 1.25 um units

* START-UP
* While nbias sits near vss, kick is pulled high and the injector draws current from pbias into nbias;
* once the core runs, the sense device holds kick low and the injector is off.
XMPW kick pd vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, under 1 uA, off in pd
XMNK kick nbias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sense, outpulls MPW 100x when running
XMNJ pbias kick nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ injector, wide enough for the 2 pF load

* POWER-DOWN
XMNQ kick pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the injector off in pd
XMNP nbias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nbias to vss in pd
XMPP pbias pdb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pbias to vdda in pd
XMNV pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pd inverter
XMPV pdb pd vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ pd inverter
.ends cgm_bias
