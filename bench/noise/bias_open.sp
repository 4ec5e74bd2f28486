* bias path at the bypass's opening: the filtered line with the bypass closed and open (operating points and
* .noise), its pole (nbias_q against the filter's driver, bypass open) and its step when fast falls, the ring held
@CORNER@
@SETTINGS@
.include $ROOT/bench/noise/ring_setup.sp

* RING HELD
* as in ALIGN's hand-over, which the bypass outlasts
VHOLD holds 0 {vsupply}
RHOLD holds hold 2k

.option method=trap reltol=@RELTOL@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CLOSED AND OPEN
* the opening freezes the closed line's noise beyond the open line's: both spectra written
op
let closed = v(nbias_q)
noise v(nbias_q) vcore dec 10 1k 100meg
setplot noise1
wrdata @NAME@_closed.data onoise_spectrum
setplot const
alter vfast dc = 0
op
let closed_v = op1.closed
let sag_mv = 1e3 * (v(nbias_q) - op1.closed)
let drive_offset_mv = 1e3 * (v(nbias_q) - v(xfilter.drive))
print closed_v sag_mv drive_offset_mv
noise v(nbias_q) vcore dec 10 1k 100meg
setplot noise3
wrdata @NAME@_open.data onoise_spectrum
setplot const

* POLE, BYPASS OPEN
* the supply ripple moves the driver, which the filter passes to the line
alter @vcore[acmag] = 0
alter @vaux[acmag] = 1
ac dec 20 10 10meg
let transfer = mag(v(nbias_q) / v(xfilter.drive))
let hz = real(frequency)
wrdata @NAME@_ac.data hz transfer
setplot const

* OPENING
* fast falls through the set-up's 2 kohm; the transient's operating point takes the dc level, the bypass closed
alter vfast dc = @FAST_HIGH@
alter @vfast[pwl] = @FAST_WAVE@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata @NAME@_tran.data v(nbias_q) v(fast)
echo bias_open_done
.endc
.end
