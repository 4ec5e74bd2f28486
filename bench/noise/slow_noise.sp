* slow sources' noise: the bias line at the oscillator's nbias port, vc, and each tail's short-circuit
* current, with the ring held at one point of its cycle and the tails at their running mean; each device's
* share is written, so that each source takes its own devices' noise alone
@CORNER@
@SETTINGS@
.include $ROOT/bench/noise/ring_setup.sp

VHOLD holds 0 0
RHOLD holds hold 2k

* RING NODES AND TAILS HELD
* a held tail's current read as a voltage through a noiseless transresistance of 1 ohm
Vh0 r0 0 @R0@
Vh90 r90 0 @R90@
Vh180 r180 0 @R180@
Vh270 r270 0 @R270@
Vha tail_a 0 @TAIL_A@
Vhb tail_b 0 @TAIL_B@
Hsa sa 0 Vha 1
Hsb sb 0 Vhb 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let plots = 0
foreach output sa sb nbias_dco vc
  noise v($output) vcore dec 4 100 1g 1
  setplot const
  let plots = plots + 2
  let spectrum = plots - 1
  setplot noise$&spectrum
  write @NAME@_{$output}.raw
  setplot const
end
echo slow_noise_done
.endc
.end
