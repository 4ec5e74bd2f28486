* ring, static steps: the free-running ring with nbias, each tail and vc stepped in turn, small and ideal,
* for each slow source's frequency per unit
@CORNER@
@SETTINGS@
.include $ROOT/bench/noise/ring_setup.sp

* HOLD RELEASED AT 2 NS
VHOLD holds 0 PULSE({vsupply} 0 2n 100p 100p 1 2)
RHOLD holds hold 2k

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
