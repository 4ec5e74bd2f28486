* ring noise, transient: the free-running ring after hold release, with charge kicks into r0 and tail_a
@CORNER@
@SETTINGS@
.include $ROOT/bench/noise/ring_setup.sp

* HOLD: released at 2 ns from a fresh start, or released already where the run continues a saved state
@HOLD@

* KICKS
@KICKS@

.option method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* the state at the end, for a run that continues it
wrnodev @NAME@.ic
wrdata @NAME@.data v(r0) v(r90) v(r180) v(r270) i(vcore) i(vkick) i(vkicktail) v(tail_a) v(tail_b)
+ v(nbias_dco) v(vc)
echo ring_tran_done
.endc
.end
