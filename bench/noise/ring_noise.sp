* ring noise, bias points: the ring nodes held at points of the cycle, short-circuit noise current and
* capacitance of each node, with each device's share (a summary at every point), so that the bias line's,
* the tails' and the DAC's devices can be left out of the ring's own noise
@CORNER@
@SETTINGS@
.include $ROOT/bench/noise/ring_setup.sp

VHOLD holds 0 0
RHOLD holds hold 2k

* RING NODES HELD
* each held node's current read as a voltage through a noiseless transresistance of 1 ohm
Vh0 r0 0 0 ac 0
Vh90 r90 0 0 ac 0
Vh180 r180 0 0 ac 0
Vh270 r270 0 0 ac 0
Hs0 s0 0 Vh0 1
Hs90 s90 0 Vh90 1
Hs180 s180 0 Vh180 1
Hs270 s270 0 Vh270 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose list0 values @LIST0@
compose list90 values @LIST90@
compose list180 values @LIST180@
compose list270 values @LIST270@
let points = length(list0)
let k = 0
let plots = 0
while k < points
  alter vh0 dc = list0[k]
  alter vh90 dc = list90[k]
  alter vh180 dc = list180[k]
  alter vh270 dc = list270[k]
  set kk = "$&k"
  foreach node @NODES@
    noise v(s$node) vcore dec 1 10k 1g 1
    setplot const
    let plots = plots + 2
    let spectrum = plots - 1
    setplot noise$&spectrum
    write @NAME@_noise_{$node}_{$kk}.raw
    setplot const
  end
  alter vh0 ac = 1
  ac lin 1 @F0@ @F0@
  wrdata @NAME@_admittance_{$kk}.data i(vh0)
  alter vh0 ac = 0
  setplot const
  * ngspice keeps each noise run's device tables: without this a run held 0.9 GB more at every point (21 GB at
  * 24 points, where three corners at once ran the machine out of memory); plot numbers start again after it
  destroy all
  let plots = 0
  let k = k + 1
end
echo ring_noise_done
.endc
.end
