* COPY @K@
* 1.2 V square wave, 0.3 ns 10-90 % edges, 50 ohm, 1 pF at the pin
Vref@K@ src@K@ 0 PULSE(0 {vsupply} {tedge} 0.375n 0.375n 9.625n 20n)
Rref@K@ src@K@ pin@K@ 50
Cref@K@ pin@K@ 0 1p
Xrx@K@ vdda 0 pd pin@K@ clk@K@ refrx
* bbpd clock input, cmux input and logic, 10 fF of wire
Xbbpd@K@ nbbpd@K@ clk@K@ vddd 0 sg13g2_inv_2
Xcmux@K@ ncmux@K@ clk@K@ vddd 0 sg13g2_inv_2
Xlogic@K@ nlogic@K@ clk@K@ vddd 0 sg13g2_inv_2
Xwire@K@ clk@K@ 0 cap_cmim w=2.58u l=2.58u
Vkick@K@ kick@K@ 0 0
Ikick@K@ kick@K@ @NODE@ @WAVE@
