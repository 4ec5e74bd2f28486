* phase detector into the proportional unit: sign and size of the frequency step at e = +30 and -30 ps
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/cgm_bias.sp
.include $ROOT/ana/bias_filter.sp
.include $ROOT/ana/bbpd.sp
.include $ROOT/ana/dco_cell.sp
.include $ROOT/ana/dco_bank.sp
.include $ROOT/ana/dco_prop.sp
.include $ROOT/ana/dco_wires.sp
.include $ROOT/ana/dco.sp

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

* BAND 64 AT DAC MID
* four segments on, the binary bits off; vc from a source through the DAC's 20 kohm output resistance
Von on_src 0 {vdd}
Rt0 on_src t0 2k
Rt1 on_src t1 2k
Rt2 on_src t2 2k
Rt3 on_src t3 2k
Voff off 0 0
Xvcap vc 0 cap_cmim w=50u l=50u
Rvc vc_src vc 20k
Vvc vc_src 0 {vdd/2}
Ren on_src en 2k
Rwin on_src win 2k

* CLOCK AND DATA WITH REAL EDGES
* The reference rises every 20 ns. fb rises 30 ps before the edge at 325 ns (fb early: oscillator fast),
* 30 ps after the edge at 345 ns (fb late: slow) and 30 ps before the edge at 365 ns again. The ring's release
* kicks the bias line, which recovers over about 150 ns (with the 41 uA bias, the edges at 125 to 165 ns read
* a step of 82 ppm where the kick bench reads 189: doc/failures.md); comparing the middle interval with the mean
* of its neighbours removes what is left of that drift.
Vclk clk_src 0 PULSE(0 {vdd} 4.96n 80p 80p 9.92n 20n)
Rclk clk_src clk 100
Vd d_src 0 PWL(0 0 324.89n 0 324.97n {vdd} 334n {vdd} 334.08n 0 344.99n 0 345.07n {vdd} 354n {vdd} 354.08n 0
+ 364.89n 0 364.97n {vdd} 374n {vdd} 374.08n 0)
Rd d_src d 100
Vdb db_src 0 PWL(0 {vdd} 324.89n {vdd} 324.97n 0 334n 0 334.08n {vdd} 344.99n {vdd} 345.07n 0 354n 0 354.08n {vdd}
+ 364.89n {vdd} 364.97n 0 374n 0 374.08n {vdd})
Rdb db_src db 100
Xbbpd vddd 0 clk d db q qb bbpd
Xqload1 qload1 qb vddd 0 sg13g2_inv_1
Xqload2 qload2 q vddd 0 sg13g2_inv_1

* OSCILLATOR, RELEASED AT 1 NS
Vhold hold_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Rhold hold_src hold 2k
Xdco vdda 0 nbias_q t0 t1 t2 t3 off off off off off off off off off off off off off off off vc q en win hold
+ r0 r90 r180 r270 dco
Xload0 sense0 r0 vddd 0 sg13g2_inv_1
Xload90 sense90 r90 vddd 0 sg13g2_inv_1
Xload180 sense180 r180 vddd 0 sg13g2_inv_1
Xload270 sense270 r270 vddd 0 sg13g2_inv_1

.options method=trap
.tran 10p 386n 0 10p
.ic v(vc)={vdd/2}

* DECISIONS, 2 NS AFTER EACH CLOCK EDGE
.meas tran q_early find v(q) at=327n
.meas tran q_late find v(q) at=347n
.meas tran q_early_again find v(q) at=367n

* FREQUENCY OVER 9 RING CYCLES FROM 1.5 NS AFTER EACH EDGE, ENDING BEFORE THE NEXT DECISION
.meas tran first_start when v(r0)=v(r180) rise=1 td=326.5n
.meas tran first_end when v(r0)=v(r180) rise=10 td=326.5n
.meas tran late_start when v(r0)=v(r180) rise=1 td=346.5n
.meas tran late_end when v(r0)=v(r180) rise=10 td=346.5n
.meas tran third_start when v(r0)=v(r180) rise=1 td=366.5n
.meas tran third_end when v(r0)=v(r180) rise=10 td=366.5n
.meas tran f_late_mhz param='9/(late_end-late_start)/1e6'
.meas tran f_early_mhz param='4.5/(first_end-first_start)/1e6+4.5/(third_end-third_start)/1e6'
.meas tran step_ppm param='(f_late_mhz-f_early_mhz)/f_early_mhz*1e6'
.end
