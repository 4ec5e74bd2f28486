* gelvane loop: the analog top level on transistors, the loop logic through d_cosim, N = 8, 10 or 12
* bench/loop.py sets the parameters below for each run. With t_reset past t_stop the logic stays in reset and
* holds the DAC at the preset code: that is an open run, on the same deck and the same time origin.
* By hand, the defaults below being the closed run of bench/loop.py at tt (plan.json, closed/loop.sp):
*   bench/cosim/build.sh FOLDER && bench/hand/run.sh tt bench/loop.sp FOLDER
*   python3 -m gelvane.measure FOLDER/loop.data --n 12 --vdd 1.2 --names ref_in,ref_clk,fb,q,pa0,vc,idda,iddd
*     --supply idda,iddd --from 157.684    (the alignment less 1 ns: t_reset + 34 ns)

* RUN PARAMETERS
.param n_div=12
.param band=77
.param held=72
.param acc_preset=36608
.param sdm_preset=0
.param k=6
.param integral_step=1
.param ref_delay=18.1653n
.param t_reset=123.684n
.param t_stop=968.684n
.param max_step=33p

* FIXED TIMES
.param release=2n $ ring and div2 leave hold
.param divider_release=12n $ about 3 d2 cycles later: div456 resets synchronously
.param bias_open=150n $ bias path opened before the loop closes, as in lock; see the sequencer lines
.param edge=100p

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* LEAF CELLS
.include $ROOT/ana/refrx.sp
.include $ROOT/ana/cgm_bias.sp
.include $ROOT/ana/bias_filter.sp
.include $ROOT/ana/dco_cell.sp
.include $ROOT/ana/dco_bank.sp
.include $ROOT/ana/dco_prop.sp
.include $ROOT/ana/dac_r2r.sp
.include $ROOT/ana/qbuf.sp
.include $ROOT/ana/div2.sp
.include $ROOT/ana/div456.sp
.include $ROOT/ana/bbpd.sp
.include $ROOT/ana/cmux.sp
.include $ROOT/ana/ref_watch.sp
* LEVELS ABOVE
.include $ROOT/ana/dco.sp
.include $ROOT/ana/dco_wires.sp
.include $ROOT/ana/gelvane_ana.sp
.include $ROOT/ana/gelvane_wires.sp
.include $ROOT/bench/cosim/gv_logic_cosim.sp

* SUPPLIES
Vvdda vdda_src 0 {vdd}
Rvdda vdda_src vdda 1
Vvddd vddd_src 0 {vdd}
Rvddd vddd_src vddd 1
Vvss vss 0 0

* REFERENCE
Vref ref_src 0 PULSE(0 {vdd} {ref_delay} 0.5n 0.5n 9.5n 20n)
Rref ref_src ref_in 50 $ source impedance
Cpin ref_in 0 1p $ pin and pad

* BAND CODE: thermometer segments of 16 units and four binary bits
.param segments={floor(band/16)}
.param units={band-16*floor(band/16)}
Vt0 t0_src 0 {segments > 0 ? vdd : 0}
Rt0 t0_src t0 2k $ kit buffer's output resistance, static line
Vt1 t1_src 0 {segments > 1 ? vdd : 0}
Rt1 t1_src t1 2k
Vt2 t2_src 0 {segments > 2 ? vdd : 0}
Rt2 t2_src t2 2k
Vt3 t3_src 0 {segments > 3 ? vdd : 0}
Rt3 t3_src t3 2k
Vt4 t4_src 0 {segments > 4 ? vdd : 0}
Rt4 t4_src t4 2k
Vt5 t5_src 0 {segments > 5 ? vdd : 0}
Rt5 t5_src t5 2k
Vt6 t6_src 0 {segments > 6 ? vdd : 0}
Rt6 t6_src t6 2k
Vt7 t7_src 0 {segments > 7 ? vdd : 0}
Rt7 t7_src t7 2k
Vt8 t8_src 0 {segments > 8 ? vdd : 0}
Rt8 t8_src t8 2k
Vt9 t9_src 0 {segments > 9 ? vdd : 0}
Rt9 t9_src t9 2k
Vt10 t10_src 0 {segments > 10 ? vdd : 0}
Rt10 t10_src t10 2k
Vt11 t11_src 0 {segments > 11 ? vdd : 0}
Rt11 t11_src t11 2k
Vt12 t12_src 0 {segments > 12 ? vdd : 0}
Rt12 t12_src t12 2k
Vt13 t13_src 0 {segments > 13 ? vdd : 0}
Rt13 t13_src t13 2k
Vt14 t14_src 0 {segments > 14 ? vdd : 0}
Rt14 t14_src t14 2k
Vb0 b0_src 0 {vdd*(floor(units/1)-2*floor(units/2))}
Rb0 b0_src b0 2k
Vb1 b1_src 0 {vdd*(floor(units/2)-2*floor(units/4))}
Rb1 b1_src b1 2k
Vb2 b2_src 0 {vdd*(floor(units/4)-2*floor(units/8))}
Rb2 b2_src b2 2k
Vb3 b3_src 0 {vdd*(floor(units/8)-2*floor(units/16))}
Rb3 b3_src b3 2k

* SEQUENCER LINES: divider select (00 N = 8, 01 N = 10, 10 N = 12), phases on, loop side of the mux
Vpd pd_src 0 0
Rpd pd_src pd 2k
Vsel0 sel0_src 0 {n_div == 10 ? vdd : 0}
Rsel0 sel0_src sel0 2k
Vsel1 sel1_src 0 {n_div == 12 ? vdd : 0}
Rsel1 sel1_src sel1 2k
Vqbuf_en qbuf_en_src 0 {vdd}
Rqbuf_en qbuf_en_src qbuf_en 2k
Vmux_sel mux_sel_src 0 {vdd}
Rmux_sel mux_sel_src mux_sel 2k
Va_dead a_dead_src 0 0
Ra_dead a_dead_src a_dead 2k
Vb_dead b_dead_src 0 0
Rb_dead b_dead_src b_dead 2k
Vhold hold_src 0 PWL(0 {vdd} {release} {vdd} {release+edge} 0)
Xhold_buf hold hold_src vddd vss sg13g2_buf_1
Vdiv_rst div_rst_src 0 PWL(0 {vdd} {divider_release} {vdd} {divider_release+edge} 0)
Xdiv_rst_buf div_rst div_rst_src vddd vss sg13g2_buf_1
* The bias path stays bypassed through the ring's release, whose kick on the gate line settles to within 0.1 mV
* in 72 ns at tt (bench/bias_filter_tb.sp), and opens before the alignment. The open runs measure the frequency
* after the opening, so the preset word carries what is left of the kick; the leakage sag across the path's
* resistor then builds with its 40 us time constant, about 20 ppm over the run at tt.
Vbias_fast bias_fast_src 0 PWL(0 {vdd} {bias_open} {vdd} {bias_open+edge} 0)
Xbias_fast_buf bias_fast bias_fast_src vddd vss sg13g2_buf_1

* LOOP LOGIC
Vrst_n rst_n_src 0 PWL(0 0 {t_reset} 0 {t_reset+edge} {vdd})
Xrst_n_buf rst_n rst_n_src vddd vss sg13g2_buf_1
Xlogic vddd vss rst_n ref_clk q d2 fb d0 d1 d2code d3 d4 d5 d6 prop_en win
+ preset0 preset1 preset2 preset3 preset4 preset5 preset6 gv_logic_cosim
+ k={k} integral_step={integral_step} acc_preset={acc_preset} sdm_preset={sdm_preset}

* DAC PRESET: the held code until the ring leaves hold, so that the operating point has it
Vpreset0 preset0 0 PWL(0 {vdd*(floor(held/1)-2*floor(held/2))} {release} {vdd*(floor(held/1)-2*floor(held/2))} {release+edge} 0)
Vpreset1 preset1 0 PWL(0 {vdd*(floor(held/2)-2*floor(held/4))} {release} {vdd*(floor(held/2)-2*floor(held/4))} {release+edge} 0)
Vpreset2 preset2 0 PWL(0 {vdd*(floor(held/4)-2*floor(held/8))} {release} {vdd*(floor(held/4)-2*floor(held/8))} {release+edge} 0)
Vpreset3 preset3 0 PWL(0 {vdd*(floor(held/8)-2*floor(held/16))} {release} {vdd*(floor(held/8)-2*floor(held/16))} {release+edge} 0)
Vpreset4 preset4 0 PWL(0 {vdd*(floor(held/16)-2*floor(held/32))} {release} {vdd*(floor(held/16)-2*floor(held/32))} {release+edge} 0)
Vpreset5 preset5 0 PWL(0 {vdd*(floor(held/32)-2*floor(held/64))} {release} {vdd*(floor(held/32)-2*floor(held/64))} {release+edge} 0)
Vpreset6 preset6 0 PWL(0 {vdd*(floor(held/64)-2*floor(held/128))} {release} {vdd*(floor(held/64)-2*floor(held/128))} {release+edge} 0)

* IP
Xip vdda vddd vss pd ref_in hold div_rst sel0 sel1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ b0 b1 b2 b3 d0 d1 d2code d3 d4 d5 d6 prop_en win qbuf_en mux_sel a_dead b_dead
+ bias_fast ref_clk q d2 fb ph0 ph90 ph180 ph270 clk_out vc gelvane_ana

* LOADS: the PHY's clock inputs
Cclk_out clk_out 0 100f
Cph0 ph0 0 100f
Cph90 ph90 0 100f
Cph180 ph180 0 100f
Cph270 ph270 0 100f

* KLU: the same equations as the default SPARSE, factored 9 times faster on this deck; load is then 90 % of the
* run (a CI open run at tt: 170 to 96 CPU s, frequency within 0.2 ppm, fb edge within 0.1 ps; doc/failures.md).
* Where KLU stops on a singular matrix in the operating point, gelvane/spice.py runs the deck again with SPARSE.
* noopalter: XSPICE's operating point takes the first analog solution with the logic's outputs and does not
* alternate. At ss, 1.14 V, -40 C each alternation failed its continuation from the transient fallback and ran
* gmin, source stepping and the 1 us fallback again, 7 times in 160 CPU s of a 20 ns open run; at tt the two ways
* differ by 0.2 mV at most, on the phase buffer's gates (doc/failures.md, loop bench).
.options method=trap klu noopalter
* The one-shot's timer empty, as OFF leaves it before the logic's start: the ring stays held until the deck
* releases hold, and the first reference edge restarts the timer.
.ic v(xip.xwatch.timer)=0
.tran {max_step} {t_stop} 0 {max_step}
.control
* The operating point often fails gmin and source stepping and converges through the transient fallback: 1 us in
* 1 ns steps brings the DAC's RC node (tau 51 ns) to its value; 100 ns left it 53 mV short.
optran 1 1 1 1n 1u 0
* only the vectors written below: the same data to the last digit, less than half the memory (an open run 185 to
* 81 MB; the closed run kept every one of its 2859 vectors at 40000 points)
save v(ref_in) v(ref_clk) v(fb) v(q) v(xip.pa0) v(vc) i(vvdda) i(vvddd)
* d_cosim would cut trtol to 1 for the whole circuit, twice the time points; the analog default stands
set xtrtol=7
* wrdata keeps 10 digits: times near 1 us to 0.1 fs
set numdgt=10
run
wrdata loop.data v(ref_in) v(ref_clk) v(fb) v(q) v(xip.pa0) v(vc) i(vvdda) i(vvddd)
.endc
.end
