* reference receiver noise, bias points: the receiver's nodes held at points of its rising edge, short-circuit
* noise current of each node
@CORNER@
@SETTINGS@
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vsupply vdda 0 {vsupply} ac 1
Vload vddd 0 {vsupply}
Vpd pd 0 0

* RECEIVER
Vref src 0 0
Rref src pin 50
Cref pin 0 1p
Xrx vdda 0 pd pin clk refrx
Xbbpd nbbpd clk vddd 0 sg13g2_inv_2
Xcmux ncmux clk vddd 0 sg13g2_inv_2
Xlogic nlogic clk vddd 0 sg13g2_inv_2
Xwire clk 0 cap_cmim w=2.58u l=2.58u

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
echo refrx_noise_done
.endc
.end
