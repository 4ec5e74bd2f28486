* ring noise, transient: the free-running ring after hold release, with charge kicks into r0 and tail_a
@CORNER@
@SETTINGS@
.include $ROOT/bench/noise/ring_setup.sp

* HOLD RELEASED AT 2 NS
VHOLD holds 0 PULSE({vsupply} 0 2n 100p 100p 1 2)
RHOLD holds hold 2k

* KICKS
@KICKS@

.option method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata @NAME@.data v(r0) v(r90) v(r180) v(r270) i(vcore) i(vkick) i(vkicktail) v(tail_a) v(tail_b)
+ v(nbias_dco) v(vc)
echo ring_tran_done
.endc
.end
