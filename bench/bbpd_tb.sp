bbpd: decisions at +-1, +-5, +-30 ps, decision time, threshold, memory, power
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/bbpd.sp

* TIMING
* Reference edges (50 % points) at tk = 2 ns + k * 20 ns; fb rises at tk + ek, falls 6 ns later.
* Each decision is the opposite of the one before it, the worst case for memory in the latch.
* lag: the clock pin carries more gate than d, so its edge arrives later behind the same 100 ohm.
.param per=20n t0=2n trc=100p trd=80p tfall=6n lag=0.1p
.param e0=30p e1=-30p e2=30p e3=-5p e4=5p e5=-1p e6=1p

* SUPPLY AND SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vddd 1
Vclk clks 0 pulse(0 {vdd} {t0-trc/2} {trc} {trc} {per/2-trc} {per})
Rclk clks clk 100
Vd ds 0 pwl(0 0
+ {t0+lag+e0-trd/2} 0 {t0+lag+e0+trd/2} {vdd} {t0+tfall} {vdd} {t0+tfall+trd} 0
+ {t0+lag+per+e1-trd/2} 0 {t0+lag+per+e1+trd/2} {vdd} {t0+per+tfall} {vdd} {t0+per+tfall+trd} 0
+ {t0+lag+2*per+e2-trd/2} 0 {t0+lag+2*per+e2+trd/2} {vdd} {t0+2*per+tfall} {vdd} {t0+2*per+tfall+trd} 0
+ {t0+lag+3*per+e3-trd/2} 0 {t0+lag+3*per+e3+trd/2} {vdd} {t0+3*per+tfall} {vdd} {t0+3*per+tfall+trd} 0
+ {t0+lag+4*per+e4-trd/2} 0 {t0+lag+4*per+e4+trd/2} {vdd} {t0+4*per+tfall} {vdd} {t0+4*per+tfall+trd} 0
+ {t0+lag+5*per+e5-trd/2} 0 {t0+lag+5*per+e5+trd/2} {vdd} {t0+5*per+tfall} {vdd} {t0+5*per+tfall+trd} 0
+ {t0+lag+6*per+e6-trd/2} 0 {t0+lag+6*per+e6+trd/2} {vdd} {t0+6*per+tfall} {vdd} {t0+6*per+tfall+trd} 0)
Rd ds d 100
* db: the divider's complementary output, same edges
Edb dbs 0 vsup ds 1
Rdb dbs db 100

* DEVICE UNDER TEST
Xpd vddd 0 clk d db q qb bbpd

* LOADS
* q: steering gates of the proportional unit and the logic input; qb: an equal dummy
Xq1 ql1 q vddd 0 sg13g2_inv_1
Xq2 ql2 q vddd 0 sg13g2_inv_1
Cq q 0 10f
Xb1 bl1 qb vddd 0 sg13g2_inv_1
Xb2 bl2 qb vddd 0 sg13g2_inv_1
Cqb qb 0 10f

.options method=trap reltol=1e-4
.control
* DECISIONS
tran 1p 125n 0 5p
let vth = v(vsup)[0] / 2
meas tran q1 find v(q) at=23.5n
meas tran q2 find v(q) at=43.5n
meas tran q3 find v(q) at=63.5n
meas tran q4 find v(q) at=83.5n
meas tran q5 find v(q) at=103.5n
meas tran q6 find v(q) at=123.5n
let q_at_m30ps = q1 gt vth
let q_at_p30ps = q2 gt vth
let q_at_m5ps = q3 gt vth
let q_at_p5ps = q4 gt vth
let q_at_m1ps = q5 gt vth
let q_at_p1ps = q6 gt vth
echo "q_at_m30ps = $&q_at_m30ps"
echo "q_at_p30ps = $&q_at_p30ps"
echo "q_at_m5ps = $&q_at_m5ps"
echo "q_at_p5ps = $&q_at_p5ps"
echo "q_at_m1ps = $&q_at_m1ps"
echo "q_at_p1ps = $&q_at_p1ps"
* decision time: reference edge at the pin to the q crossing that follows it
let decision_ps = 0
let k = 1
repeat 6
  let kk = k + 1
  let tfrom = 2n + k * 20n
  meas tran tck when v(clk)=vth rise=$&kk
  meas tran tqk when v(q)=vth cross=1 from=$&tfrom
  let dt = (tqk - tck) * 1e12
  if dt gt decision_ps
    let decision_ps = dt
  end
  let k = k + 1
end
echo "decision_ps = $&decision_ps"
* the +-1 ps cases as seen at the pins
meas tran tc5 when v(clk)=vth rise=6
meas tran td5 when v(d)=vth rise=6
meas tran tc6 when v(clk)=vth rise=7
meas tran td6 when v(d)=vth rise=7
let pin_m1ps_ps = (td5 - tc5) * 1e12
let pin_p1ps_ps = (td6 - tc6) * 1e12
echo "pin_m1ps_ps = $&pin_m1ps_ps"
echo "pin_p1ps_ps = $&pin_p1ps_ps"
* edges of q into its load, at the clear +-30 ps decisions
meas tran qrise trig v(q) val=0.12 rise=1 from=20n targ v(q) val=1.08 rise=1 from=20n
meas tran qfall trig v(q) val=1.08 fall=1 from=40n targ v(q) val=0.12 fall=1 from=40n
let q_edge_ps = qrise * 1e12
if qfall gt qrise
  let q_edge_ps = qfall * 1e12
end
echo "q_edge_ps = $&q_edge_ps"
meas tran iavg avg i(Vsup) from=22n to=122n
let power_uw = -iavg * v(vsup)[0] * 1e6
echo "power_uw = $&power_uw"

* THRESHOLD
* Bisection on the fb edge, once after a q = 1 and once after a q = 0 decision.
* Shell variables carry the search across runs, since each run opens a new plot.
set vthv = "$&vth"
set ths = ( )
foreach prev -30e-12 30e-12
  set lo = -20e-12
  set hi = 20e-12
  repeat 8
    let mid = ($lo + $hi) / 2
    set midv = "$&mid"
    alterparam e0 = $prev
    alterparam e1 = $midv
    reset
    tran 1p 24n 0 5p
    meas tran qx find v(q) at=23.5n
    if qx gt $vthv
      set lo = $midv
    else
      set hi = $midv
    end
  end
  let mid = ($lo + $hi) / 2
  set midv = "$&mid"
  alterparam e1 = $midv
  reset
  tran 1p 24n 0 5p
  meas tran tcx when v(clk)=$vthv rise=2
  meas tran tdx when v(d)=$vthv rise=2
  let th = (tdx - tcx) * 1e12
  echo "threshold after $prev: $&th ps"
  set ths = ( $ths $&th )
end
let offset_ps = ($ths[1] + $ths[2]) / 2
let memory_ps = abs($ths[1] - $ths[2])
echo "offset_ps = $&offset_ps"
echo "memory_ps = $&memory_ps"
.endc
.end
