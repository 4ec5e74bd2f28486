quad: oscillator with its phase buffers near 600 MHz, quadrature error of the four loaded phases
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/cgm_bias.sp
.include $ROOT/ana/bias_filter.sp
.include $ROOT/ana/dac_r2r.sp
.include $ROOT/ana/dco_cell.sp
.include $ROOT/ana/dco_bank.sp
.include $ROOT/ana/dco_prop.sp
.include $ROOT/ana/dco_wires.sp
.include $ROOT/ana/dco.sp
.include $ROOT/ana/qbuf.sp
.include $ROOT/ana/div2.sp
.include $ROOT/ana/cmux.sp

* band: the first guess of the band search, the nominal code nearest 600 MHz at tt (598.9 MHz); the DAC sits at mid code
.param band=76 dac=64
.csparam band_start={band}

* SUPPLIES, oscillator and buffers apart, each through 1 ohm
Vsupa supa 0 {vdd}
Rsupa supa vdda 1
Vsupd supd 0 {vdd}
Rsupd supd vddd 1

* BIAS
Vpd pd 0 0
Xbias vdda 0 pd nbias pbias cgm_bias
Vfast fast_src 0 {vdd}
Rfast fast_src fast 2k $ bias path bypassed: fast mode, as through search and pull-in
Xpath vdda 0 pd pbias fast nbias_q bias_filter

* STATIC CODE LINES THROUGH A KIT BUFFER'S OUTPUT RESISTANCE
VT0 t0drive 0 {floor(band/16) > 0 ? vdd : 0}
RT0 t0drive t0 1k
VT1 t1drive 0 {floor(band/16) > 1 ? vdd : 0}
RT1 t1drive t1 1k
VT2 t2drive 0 {floor(band/16) > 2 ? vdd : 0}
RT2 t2drive t2 1k
VT3 t3drive 0 {floor(band/16) > 3 ? vdd : 0}
RT3 t3drive t3 1k
VT4 t4drive 0 {floor(band/16) > 4 ? vdd : 0}
RT4 t4drive t4 1k
VT5 t5drive 0 {floor(band/16) > 5 ? vdd : 0}
RT5 t5drive t5 1k
VT6 t6drive 0 {floor(band/16) > 6 ? vdd : 0}
RT6 t6drive t6 1k
VT7 t7drive 0 {floor(band/16) > 7 ? vdd : 0}
RT7 t7drive t7 1k
VT8 t8drive 0 {floor(band/16) > 8 ? vdd : 0}
RT8 t8drive t8 1k
VT9 t9drive 0 {floor(band/16) > 9 ? vdd : 0}
RT9 t9drive t9 1k
VT10 t10drive 0 {floor(band/16) > 10 ? vdd : 0}
RT10 t10drive t10 1k
VT11 t11drive 0 {floor(band/16) > 11 ? vdd : 0}
RT11 t11drive t11 1k
VT12 t12drive 0 {floor(band/16) > 12 ? vdd : 0}
RT12 t12drive t12 1k
VT13 t13drive 0 {floor(band/16) > 13 ? vdd : 0}
RT13 t13drive t13 1k
VT14 t14drive 0 {floor(band/16) > 14 ? vdd : 0}
RT14 t14drive t14 1k
VB0 b0drive 0 {(floor(band/1) - 2*floor(band/2)) * vdd}
RB0 b0drive b0 1k
VB1 b1drive 0 {(floor(band/2) - 2*floor(band/4)) * vdd}
RB1 b1drive b1 1k
VB2 b2drive 0 {(floor(band/4) - 2*floor(band/8)) * vdd}
RB2 b2drive b2 1k
VB3 b3drive 0 {(floor(band/8) - 2*floor(band/16)) * vdd}
RB3 b3drive b3 1k
VD0 d0drive 0 {(floor(dac/1) - 2*floor(dac/2)) * vdd}
RD0 d0drive d0 1k
VD1 d1drive 0 {(floor(dac/2) - 2*floor(dac/4)) * vdd}
RD1 d1drive d1 1k
VD2 d2drive 0 {(floor(dac/4) - 2*floor(dac/8)) * vdd}
RD2 d2drive d2code 1k
VD3 d3drive 0 {(floor(dac/8) - 2*floor(dac/16)) * vdd}
RD3 d3drive d3 1k
VD4 d4drive 0 {(floor(dac/16) - 2*floor(dac/32)) * vdd}
RD4 d4drive d4 1k
VD5 d5drive 0 {(floor(dac/32) - 2*floor(dac/64)) * vdd}
RD5 d5drive d5 1k
VD6 d6drive 0 {(floor(dac/64) - 2*floor(dac/128)) * vdd}
RD6 d6drive d6 1k
* proportional unit at neutral, phases enabled
VPROP propdrive 0 0
RPROP propdrive prop_en 1k
VQ qdrive 0 0
RQ qdrive q 1k
VWIN windrive 0 0
RWIN windrive win 1k
VQEN qendrive 0 {vdd}
RQEN qendrive qbuf_en 1k

* HOLD RELEASED AT 2 NS THROUGH A KIT BUFFER
VHOLD holdlogic 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
XHOLD hold holdlogic vddd 0 sg13g2_buf_1

* DEVICES UNDER TEST
Xdac vdda 0 d0 d1 d2code d3 d4 d5 d6 vc dac_r2r
Xdco vdda 0 nbias_q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc q prop_en win hold
+ r0 r90 r180 r270 dco
Xqbuf vddd 0 r0 r90 r180 r270 qbuf_en pa0 pa90 pa180 pa270 ph0 ph90 ph180 ph270 qbuf

* LOADS AS IN gelvane_ana: div2, the clock mux's loop input and their route on pa0, nothing on pa90, pa180 and
* pa270 outside the buffer; 100 fF on each phase and on the mux output. The mux's reference side is cleared
* through a_dead, so that its loop side is enabled within two cycles, as in lock.
Xdiv2 vddd 0 pa0 hold d2 d2b div2
Cd2 d2 0 6f $ route to div456 and the logic
Vmux_sel mux_sel_src 0 {vdd}
Rmux_sel mux_sel_src mux_sel 1k
Va_dead a_dead_src 0 {vdd}
Ra_dead a_dead_src a_dead 1k
Vb_dead b_dead_src 0 0
Rb_dead b_dead_src b_dead 1k
Vref ref_src 0 0
Rref ref_src ref_clk 1k
Xcmux vddd 0 ref_clk pa0 mux_sel a_dead b_dead clk_out cmux
Cclk_out clk_out 0 100f
Cpa0 pa0 0 8f $ route to the divider and the mux (gelvane_wires)
Cph0 ph0 0 100f
Cph90 ph90 0 100f
Cph180 ph180 0 100f
Cph270 ph270 0 100f

.options method=trap klu
.control
let half = @vsupd[dc] / 2
let target = 600e6
* BAND SEARCH from the nominal code. The measured band is the one nearest 600 MHz: the error moves by up to
* 0.13 degrees from one band to the next, so the band must not depend on where the search starts. A run is
* taken within half a band step of 600 MHz (the step between its last two measured bands, else 3.35 MHz, the
* mean step near band 76 at tt), or as the nearer of two measured neighbours. Five runs at most.
let code = band_start
let band_step = 3.35e6
let f_band = vector(256) * 0
let code_full = -1
let f_full = 0
let run = 1
let running = 1
let nearest = 0
while run < 6
  alterparam band = $&code
  reset
  * Gmin and source stepping fail in some mismatch draws, after 6 to 13 s: straight to a 1 us transient
  * operating point in 1 ns steps (300 ns leaves the ring 0.7 % fast). reset drops optran: it is set each run.
  optran 0 0 0 1n 1u 0
  delete all
  * probe: four periods of ph0 from 8 ns, which read about 0.1 % fast; a band more than 1.5 MHz beyond the
  * half step is left at 17.5 ns
  let probing = 0
  if nearest eq 0 and run < 5
    let probing = 1
    stop when time > 17.5n
  end
  tran 8p 33n 0 8p
  let moved = 0
  if probing eq 1
    let p_first = -1
    let p_last = -1
    meas tran p_first when v(ph0)=$&half rise=1 from=8n
    meas tran p_last when v(ph0)=$&half rise=5 from=8n
    if p_first > 0 and p_last > p_first
      let d_probe = target - 4 / (p_last - p_first)
      if abs(d_probe) > band_step / 2 + 1.5e6
        let moved = 1
        let p_mhz = 4 / (p_last - p_first) / 1e6
        echo "run $&run: band $&code probed at $&p_mhz MHz, left"
        let code = code + floor(d_probe / band_step + 0.5)
      end
    end
    if moved eq 0
      delete all
      resume
    end
  end
  if moved eq 0
    let band_code = code
    * frequency from ph0 over 8 periods after the ring has settled; a measure that fails leaves -1
    let f_first = -1
    let f_last = -1
    meas tran f_first when v(ph0)=$&half rise=1 from=14n
    meas tran f_last when v(ph0)=$&half rise=9 from=14n
    if f_first < 0 or f_last < 0
      echo "quad: ph0 does not run"
      let running = 0
      break
    end
    let freq = 8 / (f_last - f_first)
    let f_mhz = freq / 1e6
    echo "run $&run: band $&code at $&f_mhz MHz"
    if nearest eq 1
      break
    end
    let f_band[$&code] = freq
    let d = target - freq
    if code_full ge 0
      if code ne code_full
        if (freq - f_full) / (code - code_full) > 0
          let band_step = (freq - f_full) / (code - code_full)
        end
      end
    end
    let side = 1
    if d < 0
      let side = -1
    end
    let other = code + side
    let f_other = 0
    if other ge 0 and other le 255
      let f_other = f_band[$&other]
    end
    if f_other > 0
      if abs(target - f_other) < abs(d)
        let code = other
        let nearest = 1
      else
        break
      end
    else
      if abs(d) le band_step / 2
        break
      end
      let code_full = code
      let f_full = freq
      let code = code + floor(d / band_step + 0.5)
    end
  end
  if code > 255
    let code = 255
  end
  if code < 0
    let code = 0
  end
  let run = run + 1
end
print band_code f_mhz
if running eq 0
  echo "quad: the ring does not run"
  quit 1
end
* QUADRATURE: rising edges of the four phases at vdd/2, averaged over 8 periods of ph0 from 14 ns
let t_from = f_first
let t_period = 1 / freq
foreach node ph0 ph90 ph180 ph270
  let k = 1
  let edge_sum = 0
  while k < 9
    let up = -1
    meas tran up when v($node)=$&half rise=$&k from=$&t_from
    if up < 0
      let running = 0
    end
    let edge_sum = edge_sum + up - t_from - (k - 1) * t_period
    let k = k + 1
  end
  let edge_{$node} = edge_sum / 8
end
* each phase after the one before it, folded into one period: 90 degrees each
let steps = vector(4)
let lag = edge_ph90 - edge_ph0
let steps[0] = 360 * (lag / t_period - floor(lag / t_period))
let lag = edge_ph180 - edge_ph90
let steps[1] = 360 * (lag / t_period - floor(lag / t_period))
let lag = edge_ph270 - edge_ph180
let steps[2] = 360 * (lag / t_period - floor(lag / t_period))
let lag = edge_ph0 - edge_ph270
let steps[3] = 360 * (lag / t_period - floor(lag / t_period))
let step_deg_0_90 = steps[0]
let step_deg_90_180 = steps[1]
let step_deg_180_270 = steps[2]
let step_deg_270_0 = steps[3]
print step_deg_0_90 step_deg_90_180 step_deg_180_270 step_deg_270_0
meas tran duty_high when v(ph0)=$&half fall=1 from=$&t_from
let duty_pct = 100 * (duty_high - t_from) / t_period
print duty_pct
* no error is given unless every phase runs, the ring is within 2 % of 600 MHz and the steps add to one period
let errors = abs(steps - 90)
if running eq 0
  echo "quad: a phase does not run"
  quit 1
end
if abs(freq - target) > 0.02 * target
  echo "quad: the ring is not near 600 MHz"
  quit 1
end
if abs(mean(steps) - 90) > 1
  echo "quad: the phases are out of order"
  quit 1
end
let error_deg = vecmax(errors)
print error_deg
* this run's CPU seconds as a figure (cpu.sh reads them from /proc)
shell sh $ROOT/bench/cpu.sh
.endc
.end
