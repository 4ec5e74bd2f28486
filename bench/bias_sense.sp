* oscillator's frequency for a millivolt on its bias line: the dco's nbias port stepped -1 and +1 mV about the
* bias path's level, at a band near 600 MHz and vc 0.6 V
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/cgm_bias.sp
.include $ROOT/ana/bias_filter.sp
.include $ROOT/ana/dco_cell.sp
.include $ROOT/ana/dco_bank.sp
.include $ROOT/ana/dco_prop.sp
.include $ROOT/ana/dco_wires.sp
.include $ROOT/ana/dco.sp

* band 78 at 1.2 V (tt), 43 at 1.26 V (ff_cold), 197 at 1.14 V (ss_hot)
.param band={vdd > 1.23 ? 43 : (vdd < 1.17 ? 197 : 78)}
.param delta=0

* SUPPLIES
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdda 1
VLOAD vload 0 {vdd}
VPD pd 0 0
VFAST fast 0 {vdd}

* BIAS LEVEL
* the path in fast mode, unloaded, gives the level; the dco's port follows it through an ideal source plus delta
Xbias vdda 0 pd nbias pbias cgm_bias
Xpath vdda 0 pd pbias fast level bias_filter
Enbias nbias_q 0 VOL={v(level) + delta}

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
VVC vcdrive 0 0.6
RVC vcdrive vc 1k
CVC vc 0 2.5p
VQ qdrive 0 0
RQ qdrive q 1k
VEN endrive 0 0
REN endrive en 1k
VWIN windrive 0 0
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
alterparam delta = -1m
reset
tran 10p 60n 0 10p
let ring = v(r0) - v(r180)
meas tran first when ring=0 rise=1 td=20n
meas tran last when ring=0 rise=21 td=20n
alterparam delta = 1m
reset
tran 10p 60n 0 10p
let ring = v(r0) - v(r180)
meas tran first when ring=0 rise=1 td=20n
meas tran last when ring=0 rise=21 td=20n
let f_low = 20 / (tran1.last - tran1.first)
let f_high = 20 / (tran2.last - tran2.first)
let f_mhz = (f_low + f_high) / 2e6
let mhz_per_mv = (f_high - f_low) / 2e6
let ppm_per_mv = 1e6 * (f_high - f_low) / (f_high + f_low)
print f_mhz mhz_per_mv ppm_per_mv
.endc
.end
