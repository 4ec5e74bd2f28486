bbpd at a tie: the mutex forced to a near tie in the loop deck's solver and step, one decision a run
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/refrx.sp
.include $ROOT/ana/bbpd.sp

* In lock the two requests arrive near a tie whenever the phase error passes zero, a state that bbpd_tb does not
* reach; the loop deck stopped at one (doc/failures.md, design review T2). The bench bisects
* the fb edge onto the mutex's own tie, reading which NAND output went low, down to a few fs apart, with each
* integration below, and counts the runs whose transient stopped short. Circuit and loads as bbpd_tb; solver and
* maximum step as the loop deck (KLU, 33 ps, default tolerances).
* tie_ps: where the tie lies (fb pin crossing less clk pin crossing) against the 1 ps reference.
* ring_mv: trapezoidal ringing, the largest step-to-step alternation (second difference / 4, alternating in sign
* at consecutive points) on the mutex's request and stack nodes from 0.3 to 1.5 ns after the clk crossing, where
* the circuit itself settles without overshoot. Trap leaves the stiff modes of those nodes (the devices' gate
* resistance against their gate capacitance, about 1 ps) undamped at 25 to 33 ps steps; gear and xmu < 0.5
* damp them.

* TIMING
* One reference edge (pulse midpoint at t0); fb rises at the clk pin's crossing plus e (lag calibrated first)
* and falls 6 ns after the reference edge, past the end of the run.
.param per=20n t0=2n tedge=0.5n trd=80p tfall=6n lag=0 ec=0 ef=0

* SUPPLIES
Vrx vrx 0 {vdd}
Rrx vrx vdda 1
Vsup vsup 0 {vdd}
Rsup vsup vddd 1

* REFERENCE
* 1.2 V square wave through 50 ohm onto 1 pF at the pin, into the receiver (as the loop deck)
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
* fb and fbb through a kit inverter and a driver equal to the divider's output stage; the logic input and
* 6 fF of route on each
Vd ds 0 pwl(0 0 {t0+lag+ec+ef-trd/2} 0 {t0+lag+ec+ef+trd/2} {vdd} {t0+tfall} {vdd} {t0+tfall+trd} 0)
Xd_pre d_pre ds vddd 0 sg13g2_inv_1
XMd_n d d_pre 0 0 sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMd_p d d_pre vddd vddd sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
Xd_logic nd_logic d vddd 0 sg13g2_inv_1
Cd d 0 6f
Edb dbs 0 vsup ds 1
Xdb_pre db_pre dbs vddd 0 sg13g2_inv_1
XMdb_n db db_pre 0 0 sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMdb_p db db_pre vddd vddd sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
Xdb_dummy ndb_dummy db vddd 0 sg13g2_inv_1
Cdb db 0 6f

* DEVICE UNDER TEST
Xpd vddd 0 clk d db q qb bbpd

* LOADS: as bbpd_tb
Xq1 ql1 q vddd 0 sg13g2_inv_1
Xq2 ql2 q vddd 0 sg13g2_inv_1
Cq q 0 8f
Xb1 bl1 qb vddd 0 sg13g2_inv_1
Xb2 bl2 qb vddd 0 sg13g2_inv_1
Cqb qb 0 8f

.options klu
.control
set tstop = 5e-9
set bad = 0
* Four integrations: 0 the reference, trapezoidal at a 1 ps step, coarse halvings only; 1 trapezoidal at the loop
* deck's 33 ps (the loop deck's until design review T2); 2 gear; 3 trapezoidal damped with xmu 0.4 (the loop
* deck's now). Option names are shell variables of their own in ngspice, hence meth, damp and tmax.
foreach kind 0 1 2 3
  set integ = ref
  set meth = trap
  set damp = 0.5
  set tmax = 1p
  set halvings = 20
  if $kind gt 0
    set integ = trap
    set tmax = 33p
    set halvings = 46
  end
  if $kind eq 2
    set integ = gear
    set meth = gear
  end
  if $kind eq 3
    set integ = damped
    set damp = 0.4
  end
  * counters as shell variables, since each run opens a new plot
  set stops = 0
  set runs = 0
  set ring = 0

  * CALIBRATION: lag puts the fb pin crossing on the clk pin crossing at e = 0. reset reloads the deck's
  * options, so the method is set again after each.
  alterparam lag = 0
  alterparam ec = 0
  alterparam ef = 0
  reset
  option method=$meth xmu=$damp
  tran $tmax $tstop 0 $tmax
  let vth = v(vsup)[0] / 2
  set vthv = "$&vth"
  meas tran tc when v(clk)=vth rise=1
  meas tran td when v(d)=vth rise=1
  let lagv = tc - td
  set lagv = "$&lagv"
  alterparam lag = $lagv

  * BISECTION on the mutex's own decision: ga below gb at the read time (clk won) means fb was late. ngspice
  * passes a parameter with 6 digits, so e = ec + ef: 20 halvings of 80 ps in ec, then 26 of what is left in ef,
  * down to a few 1e-24 s, near the resolution of the time axis at 2 ns. Every run is checked for a stop.
  set lo = -40e-12
  set hi = 40e-12
  set flo = 0
  set fhi = 0
  set nstep = 0
  while $nstep lt $halvings
    if $nstep lt 20
      let mid = ($lo + $hi) / 2
      set midv = "$&mid"
      alterparam ec = $midv
    else
      let mid = ($flo + $fhi) / 2
      set midv = "$&mid"
      alterparam ef = $midv
    end
    reset
    option method=$meth xmu=$damp
    tran $tmax $tstop 0 $tmax
    let count = $runs + 1
    set runs = "$&count"
    let n = length(time)
    let tend = time[n - 1]
    if tend lt $tstop * 0.999
      let count = $stops + 1
      set stops = "$&count"
      echo "$integ: stop at e = $lo + $midv s, t = $&tend s"
    end
    * a failed measure keeps its old value: each is preset, and a run that leaves one unset is counted
    let tcx = -1
    let gax = -1
    let gbx = -1
    meas tran tcx when v(clk)=$vthv rise=1
    let tread = tcx + 1.5n
    meas tran gax find v(xpd.ga) at=$&tread
    meas tran gbx find v(xpd.gb) at=$&tread
    if tcx lt 0 or gax lt -0.5 or gbx lt -0.5
      let count = $bad + 1
      set bad = "$&count"
    end
    * ringing from 0.3 to 1.5 ns after the crossing
    let k1 = n - mean(time gt tcx + 0.3n) * n
    let k2 = n - mean(time gt tread) * n
    foreach node xpd.xa xpd.xb xpd.ck xpd.dk
      let x = v($node)
      let s = (x[$&k1 + 1, $&k2 + 1] - 2 * x[$&k1, $&k2] + x[$&k1 - 1, $&k2 - 1]) / 4
      let m = length(s)
      let pair = s[0, m - 2] * s[1, m - 1]
      let alt = (pair lt 0) * sqrt(abs(pair))
      let top = vecmax(alt)
      if top gt $ring
        set ring = "$&top"
      end
    end
    if $nstep lt 20
      if gax lt gbx
        set hi = $midv
      else
        set lo = $midv
      end
      if $nstep eq 19
        alterparam ec = $lo
        let span = $hi - $lo
        set fhi = "$&span"
      end
    else
      if gax lt gbx
        set fhi = $midv
      else
        set flo = $midv
      end
    end
    let count = $nstep + 1
    set nstep = "$&count"
  end
  let tie = $lo + $flo
  set tiev = "$&tie"
  if $kind eq 0
    set tieref = "$&tie"
  end
  let offset = ($tiev - $tieref) * 1e12
  let ring_mv = $ring * 1e3
  echo "tie_ps_$integ = $&offset"
  echo "tie_runs_$integ = $runs"
  echo "tie_stops_$integ = $stops"
  echo "ring_mv_$integ = $&ring_mv"
end
echo "failed_measures = $bad"
if $bad gt 0
  echo "error: $bad runs left a measure unset"
  quit 1
end
.endc
.end
