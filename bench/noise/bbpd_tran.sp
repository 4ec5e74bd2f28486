* detector noise, transient: copies of the detector at fb timings near its threshold, each with one kick
@CORNER@
@SETTINGS@
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY
* one for all copies, stiff, so that a copy's decision cannot move another's
Vsupply vddd 0 {vsupply}

* DETECTORS
@COPIES@

* KLU: the same equations as the default SPARSE, a faster factorisation (bench/loop.sp); .noise keeps SPARSE
.option method=trap reltol=1e-4 klu
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata @NAME@.data @VECTORS@
echo bbpd_tran_done
.endc
.end
