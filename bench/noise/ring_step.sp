* ring, static steps: the free-running ring with nbias, each tail and vc stepped in turn, small and ideal,
* for each slow source's frequency per unit
@CORNER@
@SETTINGS@
.include $ROOT/bench/noise/ring_setup.sp

* HOLD: released at 2 ns from a fresh start, or released already where the run continues a saved state
@HOLD@

.option method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata @NAME@.data v(r0) v(r180) v(nbias_dco) v(vc)
echo ring_step_done
.endc
.end
