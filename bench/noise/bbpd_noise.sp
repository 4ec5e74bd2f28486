* detector noise, bias points: the detector's nodes held at points of its decision, short-circuit noise current
* of each node
@CORNER@
@SETTINGS@
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY
Vsupply vddd 0 {vsupply} ac 1

* DETECTOR
Xpd vddd 0 clk d db q qb bbpd
Xq1 ql1 q vddd 0 sg13g2_inv_1
Xq2 ql2 q vddd 0 sg13g2_inv_1
Cq q 0 10f
Xb1 bl1 qb vddd 0 sg13g2_inv_1
Xb2 bl2 qb vddd 0 sg13g2_inv_1
Cqb qb 0 10f

* HELD NODES
* each held node's current read as a voltage through a noiseless transresistance of 1 ohm
@HELD@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@LISTS@
let k = 0
let plots = 0
while k < @POINTS@
@ALTERS@
  set kk = "$&k"
  foreach node @NODES@
    noise v(s_$node) vsupply dec 4 1k 1g
    setplot const
    let plots = plots + 2
    let spectrum = plots - 1
    setplot noise$&spectrum
    wrdata @NAME@_noise_{$node}_{$kk}.data onoise_spectrum
    setplot const
  end
  let k = k + 1
end
echo bbpd_noise_done
.endc
.end
