* bias path: cgm_bias through bias_filter into the oscillator's bank and proportional unit
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/cgm_bias.sp
.include $ROOT/ana/bias_filter.sp
.include $ROOT/ana/dco_cell.sp
.include $ROOT/ana/dco_bank.sp
.include $ROOT/ana/dco_prop.sp
.include $ROOT/ana/dco_wires.sp
.include $ROOT/ana/dco.sp

* The real load on nbias_q is the dco itself at a band near 600 MHz for the corner, read from the supply:
* band 78 at 1.2 V (tt), 43 at 1.26 V (ff_cold), 197 at 1.14 V (ss_hot; also ff_hot_low, whose 600 MHz band is
* lower, so its gate load is somewhat larger than there).
.param band={vdd > 1.23 ? 43 : (vdd < 1.17 ? 197 : 78)}
.param vcf=0.6 bandstep=0
* fast before and after topen; hold released at trelease; the band steps by four at tstep
.param fast0=1 fast1=1 topen=100n trelease=1 tstep=1

* SUPPLIES
VSUPPLY supply 0 {vdd} ac 1
RSUPPLY supply vdda 1
VLOAD vload 0 {vdd}
VPD pd 0 0

* CONTROL LINES
* static levels through a kit resistor of a kit buffer's output resistance; fast and hold through kit buffers
Vfast fast_in 0 PWL(0 {fast0 * vdd} {topen} {fast0 * vdd} {topen + 100p} {fast1 * vdd})
XBfast fast fast_in supply 0 sg13g2_buf_1
Vhold hold_in 0 PWL(0 {vdd} {trelease} {vdd} {trelease + 100p} 0)
XBhold hold hold_in supply 0 sg13g2_buf_1
Vstep step_in 0 PWL(0 0 {tstep} 0 {tstep + 100p} {vdd})
XBstep step step_in supply 0 sg13g2_buf_1
Et0 t0_drive 0 supply 0 {floor(band / 16) > 0}
Et1 t1_drive 0 supply 0 {floor(band / 16) > 1}
Et2 t2_drive 0 supply 0 {floor(band / 16) > 2}
Et3 t3_drive 0 supply 0 {floor(band / 16) > 3}
Et4 t4_drive 0 supply 0 {floor(band / 16) > 4}
Et5 t5_drive 0 supply 0 {floor(band / 16) > 5}
Et6 t6_drive 0 supply 0 {floor(band / 16) > 6}
Et7 t7_drive 0 supply 0 {floor(band / 16) > 7}
Et8 t8_drive 0 supply 0 {floor(band / 16) > 8}
Et9 t9_drive 0 supply 0 {floor(band / 16) > 9}
Et10 t10_drive 0 supply 0 {floor(band / 16) > 10}
Et11 t11_drive 0 supply 0 {floor(band / 16) > 11}
Et12 t12_drive 0 supply 0 {floor(band / 16) > 12}
Et13 t13_drive 0 supply 0 {floor(band / 16) > 13}
Et14 t14_drive 0 supply 0 {floor(band / 16) > 14}
Eb0 b0_drive 0 supply 0 {floor(band) - 2 * floor(band / 2)}
Eb1 b1_drive 0 supply 0 {floor(band / 2) - 2 * floor(band / 4)}
Eb3 b3_drive 0 supply 0 {floor(band / 8) - 2 * floor(band / 16)}
XRt0 t0_drive t0 0 rppd w=1u l=7.5u b=0 $ about 2 kohm
XRt1 t1_drive t1 0 rppd w=1u l=7.5u b=0
XRt2 t2_drive t2 0 rppd w=1u l=7.5u b=0
XRt3 t3_drive t3 0 rppd w=1u l=7.5u b=0
XRt4 t4_drive t4 0 rppd w=1u l=7.5u b=0
XRt5 t5_drive t5 0 rppd w=1u l=7.5u b=0
XRt6 t6_drive t6 0 rppd w=1u l=7.5u b=0
XRt7 t7_drive t7 0 rppd w=1u l=7.5u b=0
XRt8 t8_drive t8 0 rppd w=1u l=7.5u b=0
XRt9 t9_drive t9 0 rppd w=1u l=7.5u b=0
XRt10 t10_drive t10 0 rppd w=1u l=7.5u b=0
XRt11 t11_drive t11 0 rppd w=1u l=7.5u b=0
XRt12 t12_drive t12 0 rppd w=1u l=7.5u b=0
XRt13 t13_drive t13 0 rppd w=1u l=7.5u b=0
XRt14 t14_drive t14 0 rppd w=1u l=7.5u b=0
XRb0 b0_drive b0 0 rppd w=1u l=7.5u b=0
XRb1 b1_drive b1 0 rppd w=1u l=7.5u b=0
XRb3 b3_drive b3 0 rppd w=1u l=7.5u b=0
* the band step: bit 2 rises at tstep (the bands above sit with bit 2 low: 78, 43, 197 + 4)
XRb2 step b2 0 rppd w=1u l=7.5u b=0
VVC vc_drive 0 {vcf}
XRvc vc_drive vc 0 rppd w=1u l=7.5u b=0
XCvc vc 0 cap_cmim w=40u l=40u $ the DAC's 2.5 pF filter
* proportional unit neutral
XRq q 0 0 rppd w=1u l=7.5u b=0
XRen en 0 0 rppd w=1u l=7.5u b=0
XRwin win 0 0 rppd w=1u l=7.5u b=0

* BIAS, PATH, OSCILLATOR
Xbias vdda 0 pd nbias pbias cgm_bias
Xpath vdda 0 pd pbias fast nbias_q bias_filter
Xdco vdda 0 nbias_q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc q en win hold
+ r0 r90 r180 r270 dco
* routes at the top level
Cnbias nbias 0 10f
Cnbias_q nbias_q 0 20f

* PHASE BUFFER INPUT STAND-INS
XLOAD0 sense0 r0 vload 0 sg13g2_inv_1
XLOAD90 sense90 r90 vload 0 sg13g2_inv_1
XLOAD180 sense180 r180 vload 0 sg13g2_inv_1
XLOAD270 sense270 r270 vload 0 sg13g2_inv_1

.options method=trap

.control
set noaskquit
let failed = 0

* NOISE, BYPASS CLOSED AND OPEN
op
let drive_closed = v(xpath.drive)
noise v(nbias_q) vsupply dec 10 1k 100meg
setplot noise1
let closed = onoise_spectrum
setplot const
alterparam fast0 = 0
alterparam fast1 = 0
reset
op
let offset_mv = 1e3 * (v(nbias_q) - v(nbias))
let sag_mv = 1e3 * (v(nbias_q) - v(xpath.drive))
print offset_mv sag_mv
noise v(nbias_q) vsupply dec 10 1k 100meg
setplot noise3
let open = onoise_spectrum
let noise_100k_nv = 1e9 * open[20]
let noise_1m_nv = 1e9 * open[30]
let noise_10k_nv = 1e9 * open[10]
let noise_10m_nv = 1e9 * open[40]
print noise_10k_nv noise_100k_nv noise_1m_nv noise_10m_nv
* the opening freezes the closed path's fast noise: what the closed path has beyond the open one
let excess = noise1.closed * noise1.closed - open * open
let excess = excess * (excess gt 0)
let frozen_uv = 1e6 * sqrt(integ(excess)[length(excess) - 1])
print frozen_uv
setplot const

* OPENING: ring held, fast falls at topen
alterparam fast0 = 1
alterparam fast1 = 0
reset
tran 1n 1.1u 0 1n
meas tran before find v(nbias_q) at=99n
meas tran after find v(nbias_q) at=300n
meas tran late find v(nbias_q) at=1.1u
let step_mv = 1e3 * (after - before)
* leakage drift after the opening, per reference cycle of 20 ns
let drift_uv_per_cycle = 1e6 * (late - after) / 800n * 20n
print step_mv drift_uv_per_cycle

* RELEASE AND BAND STEP: bypass closed, hold released at 20 ns, band up by four at 200 ns
alterparam fast0 = 1
alterparam fast1 = 1
alterparam trelease = 20n
alterparam tstep = 200n
reset
tran 40p 700n 0 40p
meas tran held find v(nbias_q) at=19n
meas tran kick_max max v(nbias_q) from=20n to=200n
meas tran kick_min min v(nbias_q) from=20n to=200n
let release_kick_mv = 1e3 * max(abs(kick_max - held), abs(kick_min - held))
meas tran before_step find v(nbias_q) at=199n
let high = before_step + 100u
let low = before_step - 100u
meas tran r_high when v(nbias_q)=$&high cross=last from=20n to=199n
meas tran r_low when v(nbias_q)=$&low cross=last from=20n to=199n
let release_settle_ns = 0
if r_high gt 20n
  let release_settle_ns = 1e9 * (r_high - 20n)
end
if r_low gt 20n
  if 1e9 * (r_low - 20n) gt release_settle_ns
    let release_settle_ns = 1e9 * (r_low - 20n)
  end
end
print release_kick_mv release_settle_ns
let last = length(time) - 1
let final = v(nbias_q)[last]
let high = final + 100u
let low = final - 100u
meas tran t_high when v(nbias_q)=$&high cross=last from=200n
meas tran t_low when v(nbias_q)=$&low cross=last from=200n
let band_settle_ns = 0
if t_high gt 200n
  let band_settle_ns = 1e9 * (t_high - 200n)
end
if t_low gt 200n
  if 1e9 * (t_low - 200n) gt band_settle_ns
    let band_settle_ns = 1e9 * (t_low - 200n)
  end
end
print band_settle_ns
.endc
.end
