* reference receiver noise, transient: copies of the receiver on one rising reference edge, each with one kick
@CORNER@
@SETTINGS@
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* one for all copies, stiff, so that a copy's edge cannot move another's
Vsupply vdda 0 {vsupply}
Vload vddd 0 {vsupply}
Vpd pd 0 0

* RECEIVERS
@COPIES@

.option method=trap reltol=1e-4
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata @NAME@.data @VECTORS@
echo refrx_tran_done
.endc
.end
