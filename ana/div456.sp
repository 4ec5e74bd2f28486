.subckt div456 vddd vss d2 sel0 sel1 rst fb fbb

* CLOCK INVERSE
XMN_low low d2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast, keeps the clock overlap short
XMP_low low d2 vddd vddd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* FLOP 0, RISING EDGE OF d2
XMN_enter0 next low enter0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ overrides the weak keeper
XMP_enter0 next d2 enter0 vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_mid0 mid0 enter0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_mid0 mid0 enter0 vddd vddd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMN_enter0_keep enter0 mid0 vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, static when d2 stops
XMP_enter0_keep enter0 mid0 vddd vddd sg13_lv_pmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN_keep0 mid0 d2 keep0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_keep0 mid0 low keep0 vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_state0 state0 keep0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_state0 state0 keep0 vddd vddd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMN_keep0_keep keep0 state0 vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP_keep0_keep keep0 state0 vddd vddd sg13_lv_pmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* FLOP 1, RISING EDGE OF d2
XMN_enter1 state0 low enter1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_enter1 state0 d2 enter1 vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_mid1 mid1 enter1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ drives the output side of flop 1
XMP_mid1 mid1 enter1 vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN_enter1_keep enter1 mid1 vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP_enter1_keep enter1 mid1 vddd vddd sg13_lv_pmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN_keep1 mid1 d2 keep1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP_keep1 mid1 low keep1 vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN_state1 state1 keep1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ drives the next-state gates and flop 2
XMP_state1 state1 keep1 vddd vddd sg13_lv_pmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMN_keep1_keep keep1 state1 vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP_keep1_keep keep1 state1 vddd vddd sg13_lv_pmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* FLOP 2, RISING EDGE OF d2
XMN_enter2 state1 low enter2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_enter2 state1 d2 enter2 vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_mid2 mid2 enter2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_mid2 mid2 enter2 vddd vddd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMN_enter2_keep enter2 mid2 vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP_enter2_keep enter2 mid2 vddd vddd sg13_lv_pmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN_keep2 mid2 d2 keep2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_keep2 mid2 low keep2 vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_state2 state2 keep2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_state2 state2 keep2 vddd vddd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMN_keep2_keep keep2 state2 vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP_keep2_keep keep2 state2 vddd vddd sg13_lv_pmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* NEXT STATE
* next = not (rst + state1 (under6 + keep0) + state2 (sel0 + sel1))
* sel 00: next = not state1 (divide by 4), 01: not (state1 + state2) (by 5),
* 10: not state2 (by 6); state1 and keep0 break the 010/101 loop of a bare Johnson ring.
* rst clears state0 on each edge, the register is all zero after three edges.
XMN_under6 under6 sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static select
XMP_under6 under6 sel1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_next_rst next rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_next_state1 next state1 short vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_next_under6 short under6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_next_keep0 short keep0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_next_state2 next state2 long vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_next_sel0 long sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_next_sel1 long sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_next_rst rail rst vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ up to five in series, must beat a keeper through the pass gate
XMP_next_state1 middle state1 rail vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_next_under6 bypass under6 rail vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_next_keep0 middle keep0 bypass vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_next_state2 next state2 middle vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_next_sel0 select sel0 middle vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_next_sel1 next sel1 select vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUTS, 80 PS EDGES INTO THE BBPD AND LOGIC INPUTS
* fb and fbb come from two equal slaves on the rising edge of d2, each sampling one of two equal master
* copies, so both leave through the same stages: pass gate, inverter, driver.
XMN_split_a split_a mid1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ master copies, settle while d2 is low
XMP_split_a split_a mid1 vddd vddd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMN_split_b split_b split_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to XMN_split_a
XMP_split_b split_b split_a vddd vddd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMN_split_dummy split_dummy split_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gives split_b the load of split_a
XMP_split_dummy split_dummy split_b vddd vddd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* Each slave has its own driver on a quiet input, so the charge one pass gate draws does not reach the other.
XMN_copyb copyb split_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ not mid1, into the fb slave
XMP_copyb copyb split_b vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 2x for the pass gate's slow rise
XMN_copy copy split_a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ mid1, into the fbb slave, equal to XMN_copyb
XMP_copy copy split_a vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* Local slave clocks of equal delay: an inverter for the pmos gates, an always-on pass gate for the nmos gates,
* so both devices of each slave pass gate open together and its rising and falling edges match.
XMN_slave_ckb slave_ckb d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two pass-gate pmos gates
XMP_slave_ckb slave_ckb d2 vddd vddd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMN_slave_ck d2 vddd slave_ck vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ always on, delay of the inverter beside it
XMP_slave_ck d2 vss slave_ck vddd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMN_pass_fb copyb slave_ck hold_fb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ slave pass gate, as flop 1's
XMP_pass_fb copyb slave_ckb hold_fb vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMN_pass_fbb copy slave_ck hold_fbb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ equal to XMN_pass_fb
XMP_pass_fbb copy slave_ckb hold_fbb vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMN_pre_fb pre_fb hold_fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out of two to the driver
XMP_pre_fb pre_fb hold_fb vddd vddd sg13_lv_pmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
XMN_pre_fbb pre_fbb hold_fbb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to XMN_pre_fb
XMP_pre_fbb pre_fbb hold_fbb vddd vddd sg13_lv_pmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
XMN_hold_fb_keep hold_fb hold_fbb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ cross-coupled keeper: static when d2 stops, and the falling node pulls its pair up
XMP_hold_fb_keep hold_fb hold_fbb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN_hold_fbb_keep hold_fbb hold_fb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to XMN_hold_fb_keep
XMP_hold_fbb_keep hold_fbb hold_fb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN_fb fb pre_fb vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ three inv_1 inputs and 6 fF at ss_hot
XMP_fb fb pre_fb vddd vddd sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMN_fbb fbb pre_fbb vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ equal to XMN_fb
XMP_fbb fbb pre_fbb vddd vddd sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMN_fbb_dummy fbb_dummy fbb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ the logic's inv_1 input on fb, copied on fbb
XMP_fbb_dummy fbb_dummy fbb vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u

.ends
