start: enable to full ring swing at band 0 (DAC 0) and band 255 (DAC 127), and start through a 1 us supply ramp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/cgm_bias.sp
.include $ROOT/ana/bias_filter.sp
.include $ROOT/ana/dac_r2r.sp
.include $ROOT/ana/dco_cell.sp
.include $ROOT/ana/dco_bank.sp
.include $ROOT/ana/dco_prop.sp
.include $ROOT/ana/qbuf.sp
.include $ROOT/ana/dco_wires.sp
.include $ROOT/ana/dco.sp

* CASES
* mode 0: supply up from the start; pd released at ten (origin of dco_us) with the ring held, hold released thold
* later, as the start state of the logic does once the bias has settled (checked below).
* mode 1: pd low, supply from 0 to vdd in 1 us from tramp, the bias starting as it rises; hold released thold after
* the ramp's end (origin of ramp_us: the ramp's start, supply at 0 V).
* A noiseless transient needs hold: a ring released before its tails carry current decays to its balanced point,
* which only noise would leave.
* band 0 at DAC 0 is the slowest and weakest ring, band 255 at DAC 127 the fastest.
.param mode=0 band=0 code=0
.param ten=20n thold=300n tramp=100n
.param trelease={mode == 0 ? ten + thold : tramp + 1u + thold}

* SUPPLY
* Both supplies come up together; every logic line follows the supply of its driver.
Vsupply supply 0 PWL(0 {mode == 0 ? vdd : 0} {tramp} {mode == 0 ? vdd : 0} {tramp + 1u} {vdd})
Rvdda supply vdda 1
Rvddd supply vddd 1

* POWER-DOWN AND HOLD LINES
* kit buffers drive them, with 100 ps input edges; pd low throughout the ramp case
Vpd pd_in 0 PWL(0 {mode == 0 ? vdd : 0} {ten} {mode == 0 ? vdd : 0} {ten + 100p} 0)
XBpd pd pd_in supply 0 sg13g2_buf_1
Vhold hold_in 0 PWL(0 {vdd} {trelease} {vdd} {trelease + 100p} 0)
XBhold hold hold_in supply 0 sg13g2_buf_1

* CODE LINES
* static logic levels that follow the supply, each through a kit resistor of a kit buffer's output resistance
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
XRt0 t0_drive t0 0 rppd w=1u l=7.5u b=0 $ about 2 kohm
XRt1 t1_drive t1 0 rppd w=1u l=7.5u b=0
XRt2 t2_drive t2 0 rppd w=1u l=7.5u b=0
XRt3 t3_drive t3 0 rppd w=1u l=7.5u b=0
XRt4 t4_drive t4 0 rppd w=1u l=7.5u b=0
XRt5 t5_drive t5 0 rppd w=1u l=7.5u b=0
XRt6 t6_drive t6 0 rppd w=1u l=7.5u b=0
XRt7 t7_drive t7 0 rppd w=1u l=7.5u b=0
XRt8 t8_drive t8 0 rppd w=1u l=7.5u b=0
XRt9 t9_drive t9 0 rppd w=1u l=7.5u b=0
XRt10 t10_drive t10 0 rppd w=1u l=7.5u b=0
XRt11 t11_drive t11 0 rppd w=1u l=7.5u b=0
XRt12 t12_drive t12 0 rppd w=1u l=7.5u b=0
XRt13 t13_drive t13 0 rppd w=1u l=7.5u b=0
XRt14 t14_drive t14 0 rppd w=1u l=7.5u b=0
XRb0 b0_drive b0 0 rppd w=1u l=7.5u b=0
XRb1 b1_drive b1 0 rppd w=1u l=7.5u b=0
XRb2 b2_drive b2 0 rppd w=1u l=7.5u b=0
XRb3 b3_drive b3 0 rppd w=1u l=7.5u b=0
Ed0 d0_drive 0 supply 0 {floor(code) - 2 * floor(code / 2)}
Ed1 d1_drive 0 supply 0 {floor(code / 2) - 2 * floor(code / 4)}
Ed2 d2_drive 0 supply 0 {floor(code / 4) - 2 * floor(code / 8)}
Ed3 d3_drive 0 supply 0 {floor(code / 8) - 2 * floor(code / 16)}
Ed4 d4_drive 0 supply 0 {floor(code / 16) - 2 * floor(code / 32)}
Ed5 d5_drive 0 supply 0 {floor(code / 32) - 2 * floor(code / 64)}
Ed6 d6_drive 0 supply 0 {floor(code / 64) - 2 * floor(code / 128)}
XRd0 d0_drive d0 0 rppd w=1u l=7.5u b=0
XRd1 d1_drive d1 0 rppd w=1u l=7.5u b=0
XRd2 d2_drive d2 0 rppd w=1u l=7.5u b=0
XRd3 d3_drive d3 0 rppd w=1u l=7.5u b=0
XRd4 d4_drive d4 0 rppd w=1u l=7.5u b=0
XRd5 d5_drive d5 0 rppd w=1u l=7.5u b=0
XRd6 d6_drive d6 0 rppd w=1u l=7.5u b=0
* proportional unit neutral, phases gated: low lines
XRq q 0 0 rppd w=1u l=7.5u b=0
XRen en 0 0 rppd w=1u l=7.5u b=0
XRwin win 0 0 rppd w=1u l=7.5u b=0
XRqbuf_en qbuf_en 0 0 rppd w=1u l=7.5u b=0

* BIAS, DAC, OSCILLATOR
Xbias vdda 0 pd nbias pbias cgm_bias
* bias path bypassed (fast mode), as from reset
Efast fast_drive 0 supply 0 1
XRfast fast_drive fast 0 rppd w=1u l=7.5u b=0
Xpath vdda 0 pd pbias fast nbias_q bias_filter
Xdac vdda 0 d0 d1 d2 d3 d4 d5 d6 vc dac_r2r
Xdco vdda 0 nbias_q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc q en win hold
+ r0 r90 r180 r270 dco
* routes at the top level
Cnbias_q nbias_q 0 10f
Cvc vc 0 10f

* PHASE BUFFERS, GATED
Xqbuf vddd 0 r0 r90 r180 r270 qbuf_en pa0 pa90 pa180 pa270 ph0 ph90 ph180 ph270 qbuf
Cpa0 pa0 0 8f
Cpa90 pa90 0 8f
Cpa180 pa180 0 8f
Cpa270 pa270 0 8f
Cph0 ph0 0 100f
Cph90 ph90 0 100f
Cph180 ph180 0 100f
Cph270 ph270 0 100f

.options method=trap

.control
set num_threads=1
set noaskquit
* With the bias off at the start every tail and the park amplifier float: at ff_cold the band 255 case failed gmin
* and source stepping and the default transient operating point. A 1 us transient operating point in 1 ns steps, as
* in the quad and loop decks.
optran 1 1 1 1n 1u 0
let failed = 0

* CASE 0: ENABLE AT BAND 0; CASE 1: ENABLE AT BAND 255; CASE 2: SUPPLY RAMP AT BAND 0
* time step: 30 or more a cycle at the case's band; each run ends 150 ns after hold's release
* origin and release repeat the parameters: ten, trelease
foreach case 0 1 2
  if $case = 0
    set tmax = 80p
    set tstop = 470n
    let origin = 20n
    let release = 320n
  end
  if $case = 1
    alterparam band = 255
    alterparam code = 127
    reset
    set tmax = 30p
    set tstop = 470n
    let origin = 20n
    let release = 320n
  end
  if $case = 2
    alterparam band = 0
    alterparam code = 0
    alterparam mode = 1
    reset
    set tmax = 80p
    set tstop = 1.55u
    let origin = 100n
    let release = 1.4u
  end
  tran $tmax $tstop 0 $tmax

  let last = length(time) - 1
  let vdd_end = v(supply)[last]
  let diff = v(r0) - v(r180)

  * SETTLED SWING: two windows of 50 ns at the end
  let tend = time[last]
  let late_from = tend - 100n
  let late_to = tend - 50n
  meas tran swing_late max diff from=$&late_from to=$&late_to
  meas tran swing_last max diff from=$&late_to to=$&tend
  meas tran pa_low min v(pa0) from=$&late_to to=$&tend
  meas tran pa_high max v(pa0) from=$&late_to to=$&tend
  let swing_mv = 2e3 * swing_last
  print swing_mv

  * BIAS: the gate line nbias_q within 2 % of its final level, which must come before hold's release
  let nbias_end = v(nbias_q)[last]
  let nbias_near = 0.98 * nbias_end
  meas tran t_bias when v(nbias_q)=$&nbias_near rise=last
  let bias_us = (t_bias - origin) * 1e6
  print bias_us

  * A case whose bias settles after hold's release, or whose ring does not reach a steady swing that switches
  * the phase buffer, leaves no start figure and fails the deck.
  let moving = abs(swing_last - swing_late) gt 0.05 * swing_last
  let small = (pa_low gt 0.1 * vdd_end) or (pa_high lt 0.9 * vdd_end)
  if t_bias gt release
    echo "error: case $case released hold before the bias had settled"
    let failed = failed + 1
  else
    if moving or small
      echo "error: case $case did not reach a steady swing that switches the phase buffer"
      let failed = failed + 1
    else
      * FULL SWING: from the end of the last window of 1.5 periods whose peak stays under 0.9 of the settled
      * one, the first rise through 0.9 of it
      meas tran period trig diff val=0 rise=2 from=$&late_to targ diff val=0 rise=3 from=$&late_to
      let full = 0.9 * swing_last
      let width = 1.5 * period
      let from = origin
      let short_end = origin
      while from + width lt tend
        let to = from + width
        meas tran peak max diff from=$&from to=$&to
        if peak lt full
          let short_end = to
        end
        let from = to
      end
      meas tran t_full when diff=$&full rise=1 from=$&short_end
      let start_us = (t_full - origin) * 1e6
      if $case = 2
        let ramp_us = start_us
        print ramp_us
      else
        let dco_us = start_us
        print dco_us
      end
    end
  end
end
if failed gt 0
  quit 1
end
* this run's CPU seconds as a figure (cpu.sh reads them from /proc)
shell sh $ROOT/bench/cpu.sh
.endc
.end
