qbuf from a quadrature ring stand-in, phases loaded, en toggled across the period
.include $ROOT/ana/qbuf.sp
.include $ROOT/ana/div2.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* swing and common mode of the ring nodes at 600 MHz, tt (bench/quad.sp: 0.40 to 0.90 V)
.param freq=600e6 swing=0.5 common=0.65
.param period={1/freq}
* en steps every 4 3/16 periods: eight offsets inside the period for each direction
.param start=30n step={4.1875*period}

* SUPPLIES, qbuf apart from its loads
Vsupply supply 0 {vdd}
Rsupply supply vddq 1
Vloads loads 0 {vdd}
Rloads loads vddl 1

* RING STAND-IN: QUADRATURE SINES THROUGH 2 KOHM, 5 FF AT EACH NODE
Vring0 drive0 0 sin({common} {swing/2} {freq} 0 0 0)
Vring90 drive90 0 sin({common} {swing/2} {freq} 0 0 -90)
Vring180 drive180 0 sin({common} {swing/2} {freq} 0 0 180)
Vring270 drive270 0 sin({common} {swing/2} {freq} 0 0 90)
Rring0 drive0 r0 2k
Rring90 drive90 r90 2k
Rring180 drive180 r180 2k
Rring270 drive270 r270 2k
Cring0 r0 0 5f
Cring90 r90 0 5f
Cring180 r180 0 5f
Cring270 r270 0 5f

* EN FROM ANOTHER CLOCK DOMAIN THROUGH A KIT BUFFER
Ven en_logic 0 pwl(0 0 3n 0 3.1n {vdd}
+ {start} {vdd} {start+100p} 0 {start+step} 0 {start+step+100p} {vdd}
+ {start+2*step} {vdd} {start+2*step+100p} 0 {start+3*step} 0 {start+3*step+100p} {vdd}
+ {start+4*step} {vdd} {start+4*step+100p} 0 {start+5*step} 0 {start+5*step+100p} {vdd}
+ {start+6*step} {vdd} {start+6*step+100p} 0 {start+7*step} 0 {start+7*step+100p} {vdd}
+ {start+8*step} {vdd} {start+8*step+100p} 0 {start+9*step} 0 {start+9*step+100p} {vdd}
+ {start+10*step} {vdd} {start+10*step+100p} 0 {start+11*step} 0 {start+11*step+100p} {vdd}
+ {start+12*step} {vdd} {start+12*step+100p} 0 {start+13*step} 0 {start+13*step+100p} {vdd}
+ {start+14*step} {vdd} {start+14*step+100p} 0 {start+15*step} 0 {start+15*step+100p} {vdd})
Xen en en_logic vddl 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xqbuf vddq 0 r0 r90 r180 r270 en pa0 pa90 pa180 pa270 ph0 ph90 ph180 ph270 qbuf

* LOADS: div2 and a cmux input on pa0, the same dummies on the other three
Xdiv0 vddl 0 pa0 0 d2_0 d2b_0 div2
Xdiv90 vddl 0 pa90 0 d2_90 d2b_90 div2
Xdiv180 vddl 0 pa180 0 d2_180 d2b_180 div2
Xdiv270 vddl 0 pa270 0 d2_270 d2b_270 div2
Xmux0 mux0 pa0 vddl 0 sg13g2_inv_1
Xmux90 mux90 pa90 vddl 0 sg13g2_inv_1
Xmux180 mux180 pa180 vddl 0 sg13g2_inv_1
Xmux270 mux270 pa270 vddl 0 sg13g2_inv_1
Cph0 ph0 0 100f
Cph90 ph90 0 100f
Cph180 ph180 0 100f
Cph270 ph270 0 100f

.control
let vdd_value = @vsupply[dc]
let freq_value = 600e6
let t_period = 1/freq_value
let half = vdd_value/2
let t_start = 30n
tran 5p 150n 0 5p
* duty and edge positions averaged over 8 cycles with en held high
let t_from = 15n
let t_to = t_from + 8*t_period
foreach node ph0 ph90 ph180 ph270 pa0 pa90 pa180 pa270
  let k = 1
  let high_sum = 0
  let edge_sum = 0
  let edge_low = 1
  let edge_high = -1
  while k < 9
    meas tran up when v($node)=half rise=$&k from=t_from
    meas tran down when v($node)=half fall=1 from=up
    let high_sum = high_sum + down - up
    let edge = up - t_from - (k - 1)*t_period
    let edge_sum = edge_sum + edge
    if edge < edge_low
      let edge_low = edge
    end
    if edge > edge_high
      let edge_high = edge
    end
    let k = k + 1
  end
  let duty_pct_{$node} = 100*high_sum/(8*t_period)
  let edge_{$node} = edge_sum/8
  let spread_ps_{$node} = 1e12*(edge_high - edge_low)
end
print duty_pct_ph0 duty_pct_ph90 duty_pct_ph180 duty_pct_ph270 duty_pct_pa0 duty_pct_pa90 duty_pct_pa180 duty_pct_pa270
* skew of each phase from its ideal place after ph0, folded into one period
let lag = edge_ph90 - edge_ph0 - t_period/4
let skew_ps_90 = 1e12*(lag - t_period*floor(lag/t_period + 0.5))
let lag = edge_ph180 - edge_ph0 - t_period/2
let skew_ps_180 = 1e12*(lag - t_period*floor(lag/t_period + 0.5))
let lag = edge_ph270 - edge_ph0 - 3*t_period/4
let skew_ps_270 = 1e12*(lag - t_period*floor(lag/t_period + 0.5))
let skews = vector(3)
let skews[0] = abs(skew_ps_90)
let skews[1] = abs(skew_ps_180)
let skews[2] = abs(skew_ps_270)
let quad_error_deg = 360*1e-12*vecmax(skews)/t_period
print skew_ps_90 skew_ps_180 skew_ps_270 quad_error_deg
* cycle-to-cycle spread of the rising edges (a divider on pa0 must not show here)
print spread_ps_ph0 spread_ps_ph90 spread_ps_ph180 spread_ps_ph270 spread_ps_pa0
let low_level = 0.1*vdd_value
let high_level = 0.9*vdd_value
meas tran ph0_rise trig v(ph0) val=low_level rise=1 from=t_from targ v(ph0) val=high_level rise=1 from=t_from
let ph_rise_ps = 1e12*ph0_rise
print ph_rise_ps
meas tran supply_current avg i(vsupply) from=t_from to=t_to
let power_mw = -1e3*supply_current*vdd_value
print power_mw
meas tran r0_min min v(r0) from=t_from to=t_to
meas tran r0_max max v(r0) from=t_from to=t_to
* shortest pulse, high or low, on any ph while en toggles
let shortest = t_period
foreach node ph0 ph90 ph180 ph270
  let k = 1
  let previous = -1
  while k < 200
    let crossing = -1
    meas tran crossing when v($node)=half cross=$&k from=t_start
    if crossing < 0
      break
    end
    if previous > 0
      let width = crossing - previous
      if width < shortest
        let shortest = width
      end
    end
    let previous = crossing
    let k = k + 1
  end
  echo "crossings_$node = $&k"
end
let min_pulse_pct = 100*shortest/t_period
print min_pulse_pct
.endc
.end
