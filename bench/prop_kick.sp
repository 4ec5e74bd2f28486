* proportional unit: the ring's phase around one q pulse (kick at each change of q, static step)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/cgm_bias.sp
.include $ROOT/ana/bias_filter.sp
.include $ROOT/ana/dco_cell.sp
.include $ROOT/ana/dco_bank.sp
.include $ROOT/ana/dco_prop.sp
.include $ROOT/ana/dco_wires.sp
.include $ROOT/ana/dco.sp

* BAND AND PULSE: band = 16 x seg + bin; qhi = 0 gives the reference run, with the same q buffer and load
.param seg=4 bin=5 qhi=1 vcmid=0.6

* SUPPLIES
Vvdda vdda_src 0 {vdd}
Rvdda vdda_src vdda 1
Vvddd vddd_src 0 {vdd}
Rvddd vddd_src vddd 1

* BIAS
Vpd pd_src 0 0
Rpd pd_src pd 2k
Xbias vdda 0 pd nbias pbias cgm_bias
Vfast fast_src 0 {vdd}
Rfast fast_src fast 2k $ bias path bypassed: fast mode, as through search and pull-in
Xpath vdda 0 pd pbias fast nbias_q bias_filter

* CODE LINES THROUGH 2 KOHM (A KIT BUFFER'S OUTPUT RESISTANCE); VC THROUGH THE DAC'S 20 KOHM
Vt0 t0_src 0 {seg>0 ? vdd : 0}
Rt0 t0_src t0 2k
Vt1 t1_src 0 {seg>1 ? vdd : 0}
Rt1 t1_src t1 2k
Vt2 t2_src 0 {seg>2 ? vdd : 0}
Rt2 t2_src t2 2k
Vt3 t3_src 0 {seg>3 ? vdd : 0}
Rt3 t3_src t3 2k
Vt4 t4_src 0 {seg>4 ? vdd : 0}
Rt4 t4_src t4 2k
Vt5 t5_src 0 {seg>5 ? vdd : 0}
Rt5 t5_src t5 2k
Vt6 t6_src 0 {seg>6 ? vdd : 0}
Rt6 t6_src t6 2k
Vt7 t7_src 0 {seg>7 ? vdd : 0}
Rt7 t7_src t7 2k
Vt8 t8_src 0 {seg>8 ? vdd : 0}
Rt8 t8_src t8 2k
Vt9 t9_src 0 {seg>9 ? vdd : 0}
Rt9 t9_src t9 2k
Vt10 t10_src 0 {seg>10 ? vdd : 0}
Rt10 t10_src t10 2k
Vt11 t11_src 0 {seg>11 ? vdd : 0}
Rt11 t11_src t11 2k
Vt12 t12_src 0 {seg>12 ? vdd : 0}
Rt12 t12_src t12 2k
Vt13 t13_src 0 {seg>13 ? vdd : 0}
Rt13 t13_src t13 2k
Vt14 t14_src 0 {seg>14 ? vdd : 0}
Rt14 t14_src t14 2k
Vb0 b0_src 0 {floor(bin/1)-2*floor(bin/2) > 0.5 ? vdd : 0}
Rb0 b0_src b0 2k
Vb1 b1_src 0 {floor(bin/2)-2*floor(bin/4) > 0.5 ? vdd : 0}
Rb1 b1_src b1 2k
Vb2 b2_src 0 {floor(bin/4)-2*floor(bin/8) > 0.5 ? vdd : 0}
Rb2 b2_src b2 2k
Vb3 b3_src 0 {floor(bin/8)-2*floor(bin/16) > 0.5 ? vdd : 0}
Rb3 b3_src b3 2k
Von on_src 0 {vdd}
Ren on_src en 2k
Rwin on_src win 2k
Xvcap vc 0 cap_cmim w=40.8u l=40.8u
Rvc vc_src vc 20k
Vvc vc_src 0 {vcmid}

* Q: ONE 40 NS PULSE FROM A KIT BUFFER, ON AT 120 NS, OFF AT 160 NS
Vq q_src 0 PWL(0 0 120n 0 120.1n {qhi*vdd} 160n {qhi*vdd} 160.1n 0)
Xqbuf q q_src vddd 0 sg13g2_buf_2
Cq q 0 8f

* OSCILLATOR, RELEASED AT 1 NS, WITH THE PHASE BUFFERS' SENSE INVERTERS AS LOAD
Vhold hold_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Rhold hold_src hold 2k
Xdco vdda 0 nbias_q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc q en win hold
+ r0 r90 r180 r270 dco
Xload0 sense0 r0 vddd 0 sg13g2_inv_1
Xload90 sense90 r90 vddd 0 sg13g2_inv_1
Xload180 sense180 r180 vddd 0 sg13g2_inv_1
Xload270 sense270 r270 vddd 0 sg13g2_inv_1

.options method=trap
.ic v(vc)={vcmid}
.tran 10p 220n 0 10p
.control
set numdgt=12
run
wrdata kick.data v(r0) v(r180) v(q) v(xdco.tail_a) v(xdco.xprop.park)
.endc
.end
