start: enable to full ring swing at the 600 MHz band and at band 0, and start through a 1 us supply ramp
.include $ROOT/ana/cgm_bias.sp
.include $ROOT/ana/dac_r2r.sp
.include $ROOT/ana/dco_cell.sp
.include $ROOT/ana/dco_bank.sp
.include $ROOT/ana/dco_prop.sp
.include $ROOT/ana/qbuf.sp
.include $ROOT/ana/dco_wires.sp
.include $ROOT/ana/dco.sp

* CASES
* mode 0: supply up from the start, pd released at ten; mode 1: pd low, supply from 0 to vdd in 1 us from tramp.
* band 64 at DAC mid runs near 600 MHz at tt; band 0 at DAC 0 is the weakest start.
.param mode=0 band=64 code=64
.param ten=20n tramp=100n tstop=700n tmax=30p

* SUPPLY
* Both supplies come up together; every logic line follows the supply it is driven from.
Vsupply supply 0 PWL(0 {mode == 0 ? vdd : 0} {tramp} {mode == 0 ? vdd : 0} {tramp + 1u} {vdd})
Rvdda supply vdda 1
Rvddd supply vddd 1

* POWER-DOWN LINE
* enable cases: released at ten with a 100 ps edge; ramp case: low throughout
Vpd pd_drive 0 PWL(0 {mode == 0 ? vdd : 0} {ten} {mode == 0 ? vdd : 0} {ten + 100p} 0)
Rpd pd_drive pd 2k

* CODE LINES
* static logic levels through a kit buffer's output resistance
Et0 t0_drive 0 supply 0 {floor(band / 16) > 0}
Et1 t1_drive 0 supply 0 {floor(band / 16) > 1}
Et2 t2_drive 0 supply 0 {floor(band / 16) > 2}
Et3 t3_drive 0 supply 0 {floor(band / 16) > 3}
Et4 t4_drive 0 supply 0 {floor(band / 16) > 4}
Et5 t5_drive 0 supply 0 {floor(band / 16) > 5}
Et6 t6_drive 0 supply 0 {floor(band / 16) > 6}
Et7 t7_drive 0 supply 0 {floor(band / 16) > 7}
Et8 t8_drive 0 supply 0 {floor(band / 16) > 8}
Et9 t9_drive 0 supply 0 {floor(band / 16) > 9}
Et10 t10_drive 0 supply 0 {floor(band / 16) > 10}
Et11 t11_drive 0 supply 0 {floor(band / 16) > 11}
Et12 t12_drive 0 supply 0 {floor(band / 16) > 12}
Et13 t13_drive 0 supply 0 {floor(band / 16) > 13}
Et14 t14_drive 0 supply 0 {floor(band / 16) > 14}
Eb0 b0_drive 0 supply 0 {floor(band) - 2 * floor(band / 2)}
Eb1 b1_drive 0 supply 0 {floor(band / 2) - 2 * floor(band / 4)}
Eb2 b2_drive 0 supply 0 {floor(band / 4) - 2 * floor(band / 8)}
Eb3 b3_drive 0 supply 0 {floor(band / 8) - 2 * floor(band / 16)}
Rt0 t0_drive t0 2k
Rt1 t1_drive t1 2k
Rt2 t2_drive t2 2k
Rt3 t3_drive t3 2k
Rt4 t4_drive t4 2k
Rt5 t5_drive t5 2k
Rt6 t6_drive t6 2k
Rt7 t7_drive t7 2k
Rt8 t8_drive t8 2k
Rt9 t9_drive t9 2k
Rt10 t10_drive t10 2k
Rt11 t11_drive t11 2k
Rt12 t12_drive t12 2k
Rt13 t13_drive t13 2k
Rt14 t14_drive t14 2k
Rb0 b0_drive b0 2k
Rb1 b1_drive b1 2k
Rb2 b2_drive b2 2k
Rb3 b3_drive b3 2k
Ed0 d0_drive 0 supply 0 {floor(code) - 2 * floor(code / 2)}
Ed1 d1_drive 0 supply 0 {floor(code / 2) - 2 * floor(code / 4)}
Ed2 d2_drive 0 supply 0 {floor(code / 4) - 2 * floor(code / 8)}
Ed3 d3_drive 0 supply 0 {floor(code / 8) - 2 * floor(code / 16)}
Ed4 d4_drive 0 supply 0 {floor(code / 16) - 2 * floor(code / 32)}
Ed5 d5_drive 0 supply 0 {floor(code / 32) - 2 * floor(code / 64)}
Ed6 d6_drive 0 supply 0 {floor(code / 64) - 2 * floor(code / 128)}
Rd0 d0_drive d0 2k
Rd1 d1_drive d1 2k
Rd2 d2_drive d2 2k
Rd3 d3_drive d3 2k
Rd4 d4_drive d4 2k
Rd5 d5_drive d5 2k
Rd6 d6_drive d6 2k
* proportional unit neutral, ring free, phases gated
Rq q 0 2k
Ren en 0 2k
Rwin win 0 2k
Rhold hold 0 2k
Rqbuf_en qbuf_en 0 2k

* BIAS, DAC, OSCILLATOR
Xbias vdda 0 pd nbias pbias cgm_bias
Xdac vdda 0 d0 d1 d2 d3 d4 d5 d6 vc dac_r2r
Xdco vdda 0 nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc q en win hold
+ r0 r90 r180 r270 dco
* routes at the top level
Cnbias nbias 0 10f
Cvc vc 0 10f

* PHASE BUFFERS, GATED
Xqbuf vddd 0 r0 r90 r180 r270 qbuf_en pa0 pa90 pa180 pa270 ph0 ph90 ph180 ph270 qbuf
Cpa0 pa0 0 8f
Cph0 ph0 0 100f
Cph90 ph90 0 100f
Cph180 ph180 0 100f
Cph270 ph270 0 100f

.options method=trap

.control
set noaskquit

* ENABLE AT BAND 64 AND AT BAND 0, THEN THE RAMP AT BAND 0
foreach case 0 1 2
  if $case = 0
    set tmax = 30p
    set tstop = 700n
  end
  if $case = 1
    alterparam band = 0
    alterparam code = 0
    reset
    set tmax = 60p
    set tstop = 700n
  end
  if $case = 2
    alterparam mode = 1
    reset
    set tmax = 60p
    set tstop = 1.8u
  end
  tran $tmax $tstop 0 $tmax

  let last = length(time) - 1
  let vdd_end = v(supply)[last]
  let diff = v(r0) - v(r180)
  if $case = 2
    let origin = 100n
  else
    let origin = 20n
  end

  * settled swing: two windows of 50 ns at the end
  let tend = time[last]
  let late_from = tend - 100n
  let late_to = tend - 50n
  meas tran swing_late max diff from=$&late_from to=$&late_to
  meas tran swing_last max diff from=$&late_to to=$&tend
  meas tran pa_low min v(pa0) from=$&late_to to=$&tend
  meas tran pa_high max v(pa0) from=$&late_to to=$&tend

  * A ring that has not settled, or whose swing does not switch the phase buffer, leaves no figure.
  let moving = abs(swing_last - swing_late) gt 0.05 * swing_last
  let small = (pa_low gt 0.1 * vdd_end) or (pa_high lt 0.9 * vdd_end)
  if moving or small
    echo "error: case $case did not reach a steady swing that switches the phase buffer"
    quit 1
  end
  let full = 0.9 * swing_last
  meas tran t_full when diff=$&full rise=1 from=$&origin
  let start_us = (t_full - origin) * 1e6
  if $case = 2
    let ramp_us = start_us
    print ramp_us
  else
    let dco_us = start_us
    print dco_us
  end
  print swing_last
end
.endc
.end
