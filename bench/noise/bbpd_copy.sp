* COPY @K@
* clock and fb, fbb with the edges of bbpd_tb.sp, each through 100 ohm; fb crosses @E@ after clk
Vclk@K@ clks@K@ 0 PULSE(0 {vsupply} {tclk - 50p} 100p 100p 5n 20n)
Rclk@K@ clks@K@ clk@K@ 100
Vd@K@ ds@K@ 0 PULSE(0 {vsupply} {tclk + @E@ - 40p} 80p 80p 5n 20n)
Rd@K@ ds@K@ d@K@ 100
Vdb@K@ dbs@K@ 0 PULSE({vsupply} 0 {tclk + @E@ - 40p} 80p 80p 5n 20n)
Rdb@K@ dbs@K@ db@K@ 100
Xpd@K@ vddd 0 clk@K@ d@K@ db@K@ q@K@ qb@K@ bbpd
* steering gates of the proportional unit and the logic input on q, an equal dummy on qb
Xq1@K@ ql1@K@ q@K@ vddd 0 sg13g2_inv_1
Xq2@K@ ql2@K@ q@K@ vddd 0 sg13g2_inv_1
Cq@K@ q@K@ 0 10f
Xb1@K@ bl1@K@ qb@K@ vddd 0 sg13g2_inv_1
Xb2@K@ bl2@K@ qb@K@ vddd 0 sg13g2_inv_1
Cqb@K@ qb@K@ 0 10f
Vkick@K@ kick@K@ 0 0
Ikick@K@ kick@K@ @NODE@ @WAVE@
