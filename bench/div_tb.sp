div2 and div456 from a ring-rate clock, each select in turn
.include $ROOT/ana/div2.sp
.include $ROOT/ana/div456.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fin=600e6
.param period={1/fin}

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vddd 1

* CLOCK, REAL EDGES THROUGH 100 OHM
Vclock source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rclock source clk 100
Xcmux_load cmux_in clk vddd 0 sg13g2_inv_1

* HOLD AND RESET FROM LOGIC THROUGH KIT BUFFERS
* hold drops between clock edges 1 and 2, rst after edge 21 (a falling d2 edge)
Vhold hold_logic 0 pwl(0 {vdd} {1.4*period} {vdd} {1.4*period+100p} 0)
Xhold hold hold_logic vddd 0 sg13g2_buf_1
Vrst rst_logic 0 pwl(0 {vdd} {21.4*period} {vdd} {21.4*period+100p} 0)
Xrst rst rst_logic vddd 0 sg13g2_buf_1

* SELECT, STATIC LINES THROUGH A BUFFER'S OUTPUT RESISTANCE
Vsel0 sel0_logic 0 dc 0
Vsel1 sel1_logic 0 dc 0
Rsel0 sel0_logic sel0 2k
Rsel1 sel1_logic sel1 2k

* DEVICES UNDER TEST
Xdiv2 vddd 0 clk hold d2 d2b div2
Xdiv456 vddd 0 d2 sel0 sel1 rst fb fbb div456

* LOADS: LOGIC ON d2 AND d2b, BBPD AND LOGIC ON fb, BBPD ON fbb
Xd2_logic d2_load d2 vddd 0 sg13g2_inv_1
Xd2b_logic d2b_load d2b vddd 0 sg13g2_inv_1
Xfb_bbpd1 fb_load1 fb vddd 0 sg13g2_inv_1
Xfb_bbpd2 fb_load2 fb vddd 0 sg13g2_inv_1
Xfb_logic fb_load3 fb vddd 0 sg13g2_inv_1
Xfbb_bbpd1 fbb_load1 fbb vddd 0 sg13g2_inv_1
Xfbb_bbpd2 fbb_load2 fbb vddd 0 sg13g2_inv_1

.control
set wr_singlescale
let codes = vector(3)
let vdd_value = @vsupply[dc]
let fin_value = 600e6
let t_in = 1/fin_value
let t_release = 21.4*t_in
let skew_ps = 0
foreach code 0 1 2
  if $code = 0
    alter vsel0 dc = 0
    alter vsel1 dc = 0
  end
  if $code = 1
    alter vsel0 dc = vdd_value
    alter vsel1 dc = 0
  end
  if $code = 2
    alter vsel0 dc = 0
    alter vsel1 dc = vdd_value
  end
  tran 10p 90n 0 10p
  let half = vdd_value/2
  let lo = 0.1*vdd_value
  let hi = 0.9*vdd_value
  meas tran t_up1 when v(fb)=half rise=1 from=t_release
  meas tran t_up2 when v(fb)=half rise=2 from=t_release
  meas tran t_up3 when v(fb)=half rise=3 from=t_release
  meas tran t_down2 when v(fb)=half fall=2 from=t_release
  let count = (t_up3 - t_up2)/t_in
  let first_edge_cycles = (t_up1 - t_release)/t_in
  let fb_duty_pct = 100*(t_down2 - t_up2)/(t_up3 - t_up2)
  meas tran fb_rise trig v(fb) val=lo rise=2 from=t_release targ v(fb) val=hi rise=2 from=t_release
  meas tran fb_fall trig v(fb) val=hi fall=2 from=t_release targ v(fb) val=lo fall=2 from=t_release
  meas tran fbb_rise trig v(fbb) val=lo rise=2 from=t_release targ v(fbb) val=hi rise=2 from=t_release
  meas tran fbb_fall trig v(fbb) val=hi fall=2 from=t_release targ v(fbb) val=lo fall=2 from=t_release
  meas tran fbb_cross when v(fbb)=half fall=2 from=t_release
  meas tran fbb_up when v(fbb)=half rise=2 from=t_release
  let fb_rise_ps = 1e12*fb_rise
  let fb_fall_ps = 1e12*fb_fall
  let fbb_rise_ps = 1e12*fbb_rise
  let fbb_fall_ps = 1e12*fbb_fall
  let fbb_skew_ps = 1e12*(fbb_cross - t_up2)
  let fbb_skew_fall_ps = 1e12*(fbb_up - t_down2)
  if abs(fbb_skew_ps) gt abs(skew_ps)
    let skew_ps = fbb_skew_ps
  end
  if abs(fbb_skew_fall_ps) gt abs(skew_ps)
    let skew_ps = fbb_skew_fall_ps
  end
  meas tran d2_first when v(d2)=half rise=1
  let d2_first_cycles = d2_first/t_in
  meas tran supply_current avg i(vsupply) from=t_release to=90n
  let div_power_mw = -1e3*supply_current*vdd_value
  let sel_code = $code
  echo "sel_code = $code"
  print count first_edge_cycles fb_duty_pct fb_rise_ps fb_fall_ps fbb_rise_ps fbb_fall_ps fbb_skew_ps fbb_skew_fall_ps d2_first_cycles div_power_mw
  set skew_keep = "$&skew_ps"
  destroy all
  let skew_ps = $skew_keep
end
* worst fbb crossing against fb, both edges, all three selects
print skew_ps
.endc
.end
