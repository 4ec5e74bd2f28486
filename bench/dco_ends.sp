* dco level at the band ends: band 0 at vc 0 and band 255 at vc vdd in one run; frequency, supply current, swing,
* the sense stand-in's levels and the tail level
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/dco_cell.sp
.include $ROOT/ana/dco_bank.sp
.include $ROOT/ana/dco_prop.sp
.include $ROOT/ana/dco_wires.sp
.include $ROOT/ana/dco.sp

.param band=0 vcf=0 q=0 en=1 win=1
.param tstep=20p tstop=40n

* SUPPLIES
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdda 1
VLOAD vload 0 {vdd}

* BIAS: the project's cgm_bias, whose current moves with the corner (41, 34 and 40 uA at tt, ss_hot and ff_cold)
.include $ROOT/ana/cgm_bias.sp
.include $ROOT/ana/bias_filter.sp
VPD pd 0 0
XBIAS vdda 0 pd nbias pbias cgm_bias
VFAST fastdrive 0 {vdd}
RFAST fastdrive fast 2k $ bias path bypassed: fast mode
XPATH vdda 0 pd pbias fast nbias_q bias_filter

* CODE LINES
VT0 t0drive 0 {floor(band/16) > 0 ? vdd : 0}
RT0 t0drive t0 1k
VT1 t1drive 0 {floor(band/16) > 1 ? vdd : 0}
RT1 t1drive t1 1k
VT2 t2drive 0 {floor(band/16) > 2 ? vdd : 0}
RT2 t2drive t2 1k
VT3 t3drive 0 {floor(band/16) > 3 ? vdd : 0}
RT3 t3drive t3 1k
VT4 t4drive 0 {floor(band/16) > 4 ? vdd : 0}
RT4 t4drive t4 1k
VT5 t5drive 0 {floor(band/16) > 5 ? vdd : 0}
RT5 t5drive t5 1k
VT6 t6drive 0 {floor(band/16) > 6 ? vdd : 0}
RT6 t6drive t6 1k
VT7 t7drive 0 {floor(band/16) > 7 ? vdd : 0}
RT7 t7drive t7 1k
VT8 t8drive 0 {floor(band/16) > 8 ? vdd : 0}
RT8 t8drive t8 1k
VT9 t9drive 0 {floor(band/16) > 9 ? vdd : 0}
RT9 t9drive t9 1k
VT10 t10drive 0 {floor(band/16) > 10 ? vdd : 0}
RT10 t10drive t10 1k
VT11 t11drive 0 {floor(band/16) > 11 ? vdd : 0}
RT11 t11drive t11 1k
VT12 t12drive 0 {floor(band/16) > 12 ? vdd : 0}
RT12 t12drive t12 1k
VT13 t13drive 0 {floor(band/16) > 13 ? vdd : 0}
RT13 t13drive t13 1k
VT14 t14drive 0 {floor(band/16) > 14 ? vdd : 0}
RT14 t14drive t14 1k
VB0 b0drive 0 {(floor(band/1) - 2*floor(band/2)) * vdd}
RB0 b0drive b0 1k
VB1 b1drive 0 {(floor(band/2) - 2*floor(band/4)) * vdd}
RB1 b1drive b1 1k
VB2 b2drive 0 {(floor(band/4) - 2*floor(band/8)) * vdd}
RB2 b2drive b2 1k
VB3 b3drive 0 {(floor(band/8) - 2*floor(band/16)) * vdd}
RB3 b3drive b3 1k
VVC vcdrive 0 {vcf*vdd}
RVC vcdrive vc 1k
CVC vc 0 2.5p
VQ qdrive 0 {q * vdd}
RQ qdrive q 1k
VEN endrive 0 {en * vdd}
REN endrive en 1k
VWIN windrive 0 {win * vdd}
RWIN windrive win 1k

* HOLD RELEASED AT 2 NS
VHOLD holddrive 0 PULSE({vdd} 0 2n 150p 150p 1 2)
RHOLD holddrive hold 100

XDCO vdda 0 nbias_q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc q en win hold r0 r90 r180 r270 dco

* PHASE BUFFER INPUT STAND-INS
XLOAD0 sense0 r0 vload 0 sg13g2_inv_1
XLOAD90 sense90 r90 vload 0 sg13g2_inv_1
XLOAD180 sense180 r180 vload 0 sg13g2_inv_1
XLOAD270 sense270 r270 vload 0 sg13g2_inv_1

.option method=trap

.control
set noaskquit
* the bias's start-up leaves the operating point to the transient fallback, as in the start bench
optran 1 1 1 1n 1u 0
foreach case 0 1
  if $case = 1
    alterparam band = 255
    alterparam vcf = 1
    reset
  end
  tran 20p 40n
  echo "CASE $case"
  let ring = v(r0) - v(r180)
  meas tran first when ring=0 rise=1 td=14n
  meas tran last when ring=0 rise=5 td=14n
  let f_mhz = 4 / (last - first) / 1e6
  print f_mhz
  let isupply = -i(VSUPPLY)
  meas tran idd avg isupply from=14n to=38n
  meas tran vmin_v min v(r0) from=14n to=38n
  meas tran vmax_v max v(r0) from=14n to=38n
  meas tran dmax max ring from=30n to=40n
  meas tran dmin min ring from=30n to=40n
  meas tran dmax_early max ring from=20n to=30n
  meas tran s_lo min v(sense0) from=30n to=40n
  meas tran s_hi max v(sense0) from=30n to=40n
  meas tran tail_avg avg v(xdco.tail_a) from=30n to=40n
  meas tran nbias_avg avg v(nbias_q) from=30n to=40n
  meas tran r180_avg avg v(r180) from=30n to=40n
  meas tran r90_avg avg v(r90) from=30n to=40n
  meas tran tailb_avg avg v(xdco.tail_b) from=30n to=40n
  let quarter = v(r90) - v(r270)
  meas tran lag when quarter=0 rise=1 td=$&first
  let quad_deg = (lag - first) * f_mhz * 1e6 * 360 - 90
  print quad_deg
end
.endc
.end
