.subckt gelvane_ana vdda vddd vss pd ref_in hold div_rst sel0 sel1
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ d0 d1 d2code d3 d4 d5 d6 prop_en win qbuf_en mux_sel a_dead b_dead
+ bias_fast ref_clk q d2 fb ph0 ph90 ph180 ph270 clk_out vc

* BIAS AND REFERENCE
Xbias vdda vss pd nbias pbias cgm_bias
Xpath vdda vss pd pbias bias_fast nbias_q bias_filter
Xrefrx vdda vss pd ref_in ref_clk refrx

* RING RELEASE: the logic's hold, let go when no reference edge came for about 40 ns
Xwatch vddd vss ref_clk pd hold hold_ring ref_watch

* OSCILLATOR
Xdac vdda vss d0 d1 d2code d3 d4 d5 d6 vc dac_r2r
Xdco vdda vss nbias_q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc q prop_en win hold_ring
+ r0 r90 r180 r270 dco

* PHASES AND FEEDBACK
Xqbuf vddd vss r0 r90 r180 r270 qbuf_en pa0 pa90 pa180 pa270 ph0 ph90 ph180 ph270 qbuf
Xdiv2 vddd vss pa0 hold_ring d2 d2b div2
Xdiv456 vddd vss d2 sel0 sel1 div_rst fb fbb div456
Xbbpd vddd vss ref_clk fb fbb q qb bbpd
Xcmux vddd vss ref_clk pa0 mux_sel a_dead b_dead clk_out cmux

Xwires vss ref_clk fb fbb q qb pa0 d2 d2b vc nbias pbias nbias_q hold_ring gelvane_wires
.ends gelvane_ana
