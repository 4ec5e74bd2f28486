* gelvane loop search: oscillator, DAC and bias with the phase buffer and div2 as their load, no logic
* By hand: bench/hand/run.sh tt bench/loop_search.sp FOLDER. bench/loop.py runs it to choose the band and the
* DAC code near 600 MHz before the runs of bench/loop.sp, which costs twice as much a time point.

* RUN PARAMETERS
.param band=64
.param code=64
.param t_stop=40n
.param max_step=33p

* FIXED TIMES
.param release=2n $ as in bench/loop.sp
.param edge=100p

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* LEAF CELLS
.include $ROOT/ana/cgm_bias.sp
.include $ROOT/ana/bias_filter.sp
.include $ROOT/ana/dco_cell.sp
.include $ROOT/ana/dco_bank.sp
.include $ROOT/ana/dco_prop.sp
.include $ROOT/ana/dac_r2r.sp
.include $ROOT/ana/qbuf.sp
.include $ROOT/ana/div2.sp
* LEVELS ABOVE
.include $ROOT/ana/dco.sp
.include $ROOT/ana/dco_wires.sp

* SUPPLIES
Vvdda vdda_src 0 {vdd}
Rvdda vdda_src vdda 1
Vvddd vddd_src 0 {vdd}
Rvddd vddd_src vddd 1
Vvss vss 0 0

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

* DAC CODE through kit buffers
Vd0 d0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
Xd0_buf d0 d0_src vddd vss sg13g2_buf_1
Vd1 d1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Xd1_buf d1 d1_src vddd vss sg13g2_buf_1
Vd2 d2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Xd2_buf d2 d2_src vddd vss sg13g2_buf_1
Vd3 d3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
Xd3_buf d3 d3_src vddd vss sg13g2_buf_1
Vd4 d4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
Xd4_buf d4 d4_src vddd vss sg13g2_buf_1
Vd5 d5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
Xd5_buf d5 d5_src vddd vss sg13g2_buf_1
Vd6 d6_src 0 {vdd*(floor(code/64)-2*floor(code/128))}
Xd6_buf d6 d6_src vddd vss sg13g2_buf_1

* STATIC LINES: phases on, proportional unit off
Vpd pd_src 0 0
Rpd pd_src pd 2k
Vqbuf_en qbuf_en_src 0 {vdd}
Rqbuf_en qbuf_en_src qbuf_en 2k
Vprop_en prop_en_src 0 0
Rprop_en prop_en_src prop_en 2k
Vwin win_src 0 0
Rwin win_src win 2k
Vq q_src 0 0
Rq q_src q 2k
Vhold hold_src 0 PWL(0 {vdd} {release} {vdd} {release+edge} 0)
Xhold_buf hold hold_src vddd vss sg13g2_buf_1

* BLOCKS
Xbias vdda vss pd nbias pbias cgm_bias
Vfast fast_src 0 {vdd}
Rfast fast_src fast 2k $ bias path bypassed: fast mode, as through search and pull-in
Xpath vdda vss pd pbias fast nbias_q bias_filter
Xdac vdda vss d0 d1 d2 d3 d4 d5 d6 vc dac_r2r
Xdco vdda vss nbias_q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc q prop_en win hold
+ r0 r90 r180 r270 dco
Xqbuf vddd vss r0 r90 r180 r270 qbuf_en pa0 pa90 pa180 pa270 ph0 ph90 ph180 ph270 qbuf
Xdiv2 vddd vss pa0 hold d2 d2b div2

* LOADS: top-level wires (gelvane_wires) and the stages left out
Cpa0 pa0 0 8f $ wire to divider and mux
Cmux pa0 0 3f $ cmux input gate, in place of the mux
Cd2 d2 0 12f $ wire and div456 clock gates
Cvc vc 0 10f $ wire to both delay cells
Cnbias_q nbias_q 0 10f $ wire to bank and proportional unit
Cph0 ph0 0 100f $ the PHY's clock inputs
Cph90 ph90 0 100f
Cph180 ph180 0 100f
Cph270 ph270 0 100f

* KLU as in bench/loop.sp (a CI search run at tt: 18.4 to 13.9 CPU s)
.options method=trap klu
.tran {max_step} {t_stop} 0 {max_step}
.control
optran 1 1 1 1n 1u 0
run
wrdata loop_search.data v(pa0) v(vc)
.endc
.end
