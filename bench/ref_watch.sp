ref_watch: hold passed through while the reference runs, released after the last edge, held in pd
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/ref_watch.sp

* TIMING (ns)
* 0 to 120: no reference, pd and hold high (OFF at power-up, twice the width); 120: the reference starts;
* 160.5: pd falls after an edge, as the logic's flop; 300.5 and 400.5: hold falls and rises after an edge
* (ALIGN's release, a new ALIGN); 600: the reference stops high after a rising edge; 810: it returns with a
* falling edge; 1010: it stops low after a falling edge. hold stays high from 400.5 on, as in an ALIGN that
* lost its reference.
.param tref=20n trise=100p
.param tpd=160.5n thold_fall=300.5n thold_rise=400.5n
.param tstop_high=600.2n treturn=805n tstop_low=1010.2n tend=1150n

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vddd 1

* REFERENCE: a 50 MHz source gated to stop at either level, through the receiver's stand-in (a kit buffer)
Vrun refs 0 pulse(0 {vdd} 120n {trise} {trise} {tref/2-trise} {tref})
Bref refg 0 v = (time > {tstop_high} && time < {treturn}) ? {vdd} : (time > {tstop_low} ? 0 : v(refs))
Rref refg ref_in 100
Xrx ref_clk ref_in vddd 0 sg13g2_buf_2 $ the receiver's output stage
Cref_clk ref_clk 0 12f $ route to detector, mux and logic (gelvane_wires)

* LOGIC LINES through kit buffers
Vpd pds 0 pwl(0 {vdd} {tpd} {vdd} {tpd+trise} 0)
Xpd pd pds vddd 0 sg13g2_buf_1
Vhold holds 0 pwl(0 {vdd} {thold_fall} {vdd} {thold_fall+trise} 0 {thold_rise} 0 {thold_rise+trise} {vdd})
Xhold hold holds vddd 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xw vddd 0 ref_clk pd hold hold_ring ref_watch
Chold_ring hold_ring 0 15f $ ring and div2 hold gates, about 8 um, and the route

.options method=trap
.control
tran 10p 1150n 0 50p
let vdd_value = v(vsup)[0]
let half = vdd_value / 2

* RELEASES: from the last reference edge to the fall of hold_ring
meas tran last_high when v(ref_clk)=half rise=1 from=595n to=605n
meas tran fall_high when v(hold_ring)=half fall=1 from=605n to=805n
meas tran last_low when v(ref_clk)=half fall=1 from=1005n to=1015n
meas tran fall_low when v(hold_ring)=half fall=1 from=1015n to=1150n
let release_high_ns = (fall_high - last_high) * 1e9
let release_low_ns = (fall_low - last_low) * 1e9
let release_ns = release_high_ns
if release_low_ns lt release_ns
  let release_ns = release_low_ns
end
let release_max_ns = release_high_ns
if release_low_ns gt release_max_ns
  let release_max_ns = release_low_ns
end
echo "release_high_ns = $&release_high_ns"
echo "release_low_ns = $&release_low_ns"
echo "release_ns = $&release_ns"
echo "release_max_ns = $&release_max_ns"

* RETURN: the first returning edge restores hold
meas tran back_edge when v(ref_clk)=half fall=1 from=805n to=815n
meas tran back_hold when v(hold_ring)=half rise=1 from=805n to=900n
let return_ns = (back_hold - back_edge) * 1e9
echo "return_ns = $&return_ns"

* HOLD PASSED THROUGH
meas tran hold_down when v(hold)=half fall=1 from=295n to=310n
meas tran ring_down when v(hold_ring)=half fall=1 from=295n to=310n
meas tran hold_up when v(hold)=half rise=1 from=395n to=410n
meas tran ring_up when v(hold_ring)=half rise=1 from=395n to=410n
let pass_fall_ps = (ring_down - hold_down) * 1e12
let pass_rise_ps = (ring_up - hold_up) * 1e12
echo "pass_fall_ps = $&pass_fall_ps"
echo "pass_rise_ps = $&pass_rise_ps"

* NO RELEASE: in pd without a reference, and while the reference runs with hold high
meas tran low_pd min v(hold_ring) from=1n to=170n
meas tran low_run1 min v(hold_ring) from=170n to=300n
meas tran low_run2 min v(hold_ring) from=410n to=605n
meas tran low_run3 min v(hold_ring) from=815n to=1015n
let pd_releases = low_pd lt half
let running_releases = (low_run1 lt half) + (low_run2 lt half) + (low_run3 lt half)
echo "pd_releases = $&pd_releases"
echo "running_releases = $&running_releases"
* the timer's highest level while the reference runs, against its level at the releases (VT+)
meas tran peak1 max v(xw.timer) from=170n to=300n
meas tran peak2 max v(xw.timer) from=410n to=605n
meas tran peak3 max v(xw.timer) from=815n to=1015n
meas tran trip_high find v(xw.timer) at=$&fall_high
meas tran trip_low find v(xw.timer) at=$&fall_low
let peak = peak1
if peak2 gt peak
  let peak = peak2
end
if peak3 gt peak
  let peak = peak3
end
let trip = trip_high
if trip_low lt trip
  let trip = trip_low
end
let running_peak_pct = peak / trip * 100
echo "running_peak_pct = $&running_peak_pct"
let trip_mv = trip * 1e3
echo "trip_mv = $&trip_mv"

* SUPPLY while the reference runs
meas tran iavg avg i(Vsup) from=170n to=300n
let power_uw = -iavg * vdd_value * 1e6
echo "power_uw = $&power_uw"

* waveforms for the logic bench's widths (bench/logic.py)
wrdata ref_watch.data v(ref_clk) v(hold) v(hold_ring)
* this run's CPU seconds as a figure (cpu.sh reads them from /proc)
shell sh $ROOT/bench/cpu.sh
.endc
.end
