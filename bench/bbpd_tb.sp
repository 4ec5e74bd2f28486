bbpd through refrx: decisions at -+30, -+5, -+1 ps, decision time, threshold after each decision, power
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/refrx.sp
.include $ROOT/ana/bbpd.sp

* TIMING
* Reference source edges (pulse midpoints) at tk = t0 + k * 20 ns, 10-90 % edge 0.8 * tedge, run at 0.3 ns and 2 ns.
* fb rises at the clk pin's crossing plus ek: lag carries the receiver delay less the fb driver delay, measured
* by the first run of each edge. fb falls 6 ns after the reference edge.
* Each decision is the opposite of the one before it, the worst case for memory in the latch.
.param per=20n t0=2n tedge=0.375n trd=80p tfall=6n lag=0
.param e0=30p e1=-30p e2=30p e3=-5p e4=5p e5=-1p e6=1p

* SUPPLIES
Vrx vrx 0 {vdd}
Rrx vrx vdda 1
Vsup vsup 0 {vdd}
Rsup vsup vddd 1

* REFERENCE
* 1.2 V square wave through 50 ohm onto 1 pF at the pin, into the receiver
Vref refsrc 0 pulse(0 {vdd} {t0-tedge/2} {tedge} {tedge} {per/2-tedge} {per})
Rref refsrc ref_in 50
Cref ref_in 0 1p
Vpd pdsrc 0 0
Rpd pdsrc pd 100
Xrx vdda 0 pd ref_in clk refrx
* the other clk loads: mux and logic inputs, 12 fF of route
Xclk_mux nclk_mux clk vddd 0 sg13g2_inv_2
Xclk_logic nclk_logic clk vddd 0 sg13g2_inv_2
Cclk clk 0 12f

* FEEDBACK
* fb and fbb from a timing source through a kit inverter and a driver equal to the divider's output stage,
* so their edges follow the corner as the divider's do; the logic input and 6 fF of route on each
Vd ds 0 pwl(0 0
+ {t0+lag+e0-trd/2} 0 {t0+lag+e0+trd/2} {vdd} {t0+tfall} {vdd} {t0+tfall+trd} 0
+ {t0+lag+per+e1-trd/2} 0 {t0+lag+per+e1+trd/2} {vdd} {t0+per+tfall} {vdd} {t0+per+tfall+trd} 0
+ {t0+lag+2*per+e2-trd/2} 0 {t0+lag+2*per+e2+trd/2} {vdd} {t0+2*per+tfall} {vdd} {t0+2*per+tfall+trd} 0
+ {t0+lag+3*per+e3-trd/2} 0 {t0+lag+3*per+e3+trd/2} {vdd} {t0+3*per+tfall} {vdd} {t0+3*per+tfall+trd} 0
+ {t0+lag+4*per+e4-trd/2} 0 {t0+lag+4*per+e4+trd/2} {vdd} {t0+4*per+tfall} {vdd} {t0+4*per+tfall+trd} 0
+ {t0+lag+5*per+e5-trd/2} 0 {t0+lag+5*per+e5+trd/2} {vdd} {t0+5*per+tfall} {vdd} {t0+5*per+tfall+trd} 0
+ {t0+lag+6*per+e6-trd/2} 0 {t0+lag+6*per+e6+trd/2} {vdd} {t0+6*per+tfall} {vdd} {t0+6*per+tfall+trd} 0)
Xd_pre d_pre ds vddd 0 sg13g2_inv_1
XMd_n d d_pre 0 0 sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMd_p d d_pre vddd vddd sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
Xd_logic nd_logic d vddd 0 sg13g2_inv_1
Cd d 0 6f
* db: the complementary output, same edges
Edb dbs 0 vsup ds 1
Xdb_pre db_pre dbs vddd 0 sg13g2_inv_1
XMdb_n db db_pre 0 0 sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMdb_p db db_pre vddd vddd sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
Xdb_dummy ndb_dummy db vddd 0 sg13g2_inv_1
Cdb db 0 6f

* DEVICE UNDER TEST
Xpd vddd 0 clk d db q qb bbpd

* LOADS
* q: steering gates of the proportional unit and the logic input, 8 fF of route; qb: an equal dummy
Xq1 ql1 q vddd 0 sg13g2_inv_1
Xq2 ql2 q vddd 0 sg13g2_inv_1
Cq q 0 8f
Xb1 bl1 qb vddd 0 sg13g2_inv_1
Xb2 bl2 qb vddd 0 sg13g2_inv_1
Cqb qb 0 8f

.options method=trap reltol=1e-4
.control
set worst_offset = 0
set worst_memory = 0
set worst_decide = 0
set all_ok = 1
foreach edge 0.375e-9 2.5e-9
  if $edge < 1e-9
    set name = fast
  else
    set name = slow
  end
  alterparam tedge = $edge

  * CALIBRATION
  * d placed with lag = 0 at e1; lag moves it to the clk pin crossing plus e1
  alterparam lag = 0
  alterparam e0 = 30e-12
  alterparam e1 = -30e-12
  reset
  tran 1p 25n 0 5p
  let vth = v(vsup)[0] / 2
  set vthv = "$&vth"
  meas tran tc when v(clk)=vth rise=2
  meas tran td when v(d)=vth rise=2
  let lagv = tc - td - 30e-12
  set lagv = "$&lagv"
  alterparam lag = $lagv

  * DECISIONS
  * q is read 1 ns after each clk pin crossing and again just before the next edge: 1 above 90 % of the
  * supply, 0 below 10 %, 0.5 between (not decided)
  reset
  tran 1p 142n 0 5p
  let vth = v(vsup)[0] / 2
  let vhi = 0.9 * v(vsup)[0]
  let vlo = 0.1 * v(vsup)[0]
  let want = vector(7)
  let want[1] = 1
  let want[2] = 0
  let want[3] = 1
  let want[4] = 0
  let want[5] = 1
  let want[6] = 0
  let wrong = 0
  set gl = ( )
  let k = 1
  repeat 6
    let kk = k + 1
    meas tran tck when v(clk)=vth rise=$&kk
    let tread = tck + 1n
    let thold = tck + 19n
    meas tran qread find v(q) at=$&tread
    meas tran qhold find v(q) at=$&thold
    let g = 0.5
    if qread gt vhi
      let g = 1
    end
    if qread lt vlo
      let g = 0
    end
    set gl = ( $gl $&g )
    if g ne want[k]
      let wrong = wrong + 1
    end
    let gh = 0.5
    if qhold gt vhi
      let gh = 1
    end
    if qhold lt vlo
      let gh = 0
    end
    if gh ne want[k]
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  echo "q read 1 ns after the edge, e = -30 +30 -5 +5 -1 +1 ps ($name edge): $gl"
  echo "wrong_or_undecided_$name = $&wrong"
  if wrong gt 0
    set all_ok = 0
  end
  * the -+1 ps cases as seen at the pins
  meas tran tc5 when v(clk)=vth rise=6
  meas tran td5 when v(d)=vth rise=6
  meas tran tc6 when v(clk)=vth rise=7
  meas tran td6 when v(d)=vth rise=7
  let pin_m1ps = (td5 - tc5) * 1e12
  let pin_p1ps = (td6 - tc6) * 1e12
  echo "pin_m1ps_ps_$name = $&pin_m1ps"
  echo "pin_p1ps_ps_$name = $&pin_p1ps"
  * decision time of the -+1 ps cases: clk pin crossing to q at 90 % (rise) or 10 % (fall); 1 s if it never gets there
  let tq5 = 1
  let tq6 = 1
  meas tran tq5 when v(q)=vhi rise=1 from=$&tc5
  meas tran tq6 when v(q)=vlo fall=1 from=$&tc6
  let decide = (tq5 - tc5) * 1e9
  if (tq6 - tc6) * 1e9 gt decide
    let decide = (tq6 - tc6) * 1e9
  end
  echo "decide_ns_$name = $&decide"
  if decide gt $worst_decide
    set worst_decide = "$&decide"
  end
  * clk edges at the pin, and the supply current of the detector
  meas tran ckrise trig v(clk) val=vlo rise=3 targ v(clk) val=vhi rise=3
  let clk_edge = ckrise * 1e12
  echo "clk_rise_ps_$name = $&clk_edge"
  meas tran iavg avg i(Vsup) from=22n to=142n
  let power = -iavg * v(vsup)[0] * 1e6
  echo "power_uw_$name = $&power"

  * THRESHOLD
  * Bisection on the fb edge in cycle 1, once after a q = 1 and once after a q = 0 decision in cycle 0.
  * Shell variables carry the search across runs, since each run opens a new plot.
  set ths = ( )
  foreach prev -30e-12 30e-12
    set lo = -20e-12
    set hi = 20e-12
    alterparam e0 = $prev
    repeat 8
      let mid = ($lo + $hi) / 2
      set midv = "$&mid"
      alterparam e1 = $midv
      reset
      tran 1p 25n 0 5p
      meas tran tcx when v(clk)=$vthv rise=2
      let tread = tcx + 1.5n
      meas tran qx find v(q) at=$&tread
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
    tran 1p 25n 0 5p
    meas tran tcx when v(clk)=$vthv rise=2
    meas tran tdx when v(d)=$vthv rise=2
    let th = (tdx - tcx) * 1e12
    echo "threshold after $prev ($name edge): $&th ps"
    set ths = ( $ths $&th )
  end
  let offset = ($ths[1] + $ths[2]) / 2
  let memory = abs($ths[1] - $ths[2])
  echo "offset_ps_$name = $&offset"
  echo "memory_ps_$name = $&memory"
  if abs(offset) gt abs($worst_offset)
    set worst_offset = "$&offset"
  end
  if memory gt $worst_memory
    set worst_memory = "$&memory"
  end
  alterparam e0 = 30e-12
  alterparam e1 = -30e-12
end
* worst of the two reference edges
echo "offset_ps = $worst_offset"
echo "memory_ps = $worst_memory"
echo "decide_ns = $worst_decide"
echo "decisions_ok = $all_ok"
.endc
.end
