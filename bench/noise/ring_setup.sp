* ring noise set-up: the oscillator at one band and DAC code with its bias, DAC and phase buffer
* Included by ring_tran.sp, ring_step.sp, ring_noise.sp and slow_noise.sp after the parameters vsupply, band and code.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/dco.sp
.include $ROOT/ana/dco_wires.sp
* dco_tails: ana/dco.sp with its two tails as ports, so that a bench can step, kick and hold them
@DCO_TAILS@

* SUPPLIES
* core apart from bias, DAC and buffer, so that its power is the oscillator's alone
Vcore core_src 0 {vsupply} ac 1
Rcore core_src vdda 1
Vaux aux_src 0 {vsupply}
Raux aux_src vaux 1
Vbuf buf_src 0 {vsupply}
Rbuf buf_src vddd 1

* BIAS SOURCE NETWORK
* the network between the bias generator and the oscillator's nbias port, whose own noise the bias line's
* .noise takes in: bias_filtered.sp (cgm_bias, then the filter; the oscillator on nbias_q)
Vpd pd_src 0 0
Rpd pd_src pd 2k
.include $ROOT/bench/noise/bias_filtered.sp

* DAC
Xdac vaux 0 d0 d1 d2 d3 d4 d5 d6 vc_dac dac_r2r
Cvcwire vc_dac 0 10f $ DAC to both cells

* STEPPED INPUTS
* zero but in ring_step.sp, which moves each in turn by a small amount; voltage sources add no noise
Vstep_nbias nbias_dco nbias_q @NBIAS_STEP@
Vstep_vc vc vc_dac @VC_STEP@
Istep_a tail_a 0 @TAIL_A_STEP@
Istep_b tail_b 0 @TAIL_B_STEP@

* CODE LINES
* static logic levels through a kit buffer's output resistance
VT0 t0s 0 {floor(band/16) > 0 ? vsupply : 0}
RT0 t0s t0 2k
VT1 t1s 0 {floor(band/16) > 1 ? vsupply : 0}
RT1 t1s t1 2k
VT2 t2s 0 {floor(band/16) > 2 ? vsupply : 0}
RT2 t2s t2 2k
VT3 t3s 0 {floor(band/16) > 3 ? vsupply : 0}
RT3 t3s t3 2k
VT4 t4s 0 {floor(band/16) > 4 ? vsupply : 0}
RT4 t4s t4 2k
VT5 t5s 0 {floor(band/16) > 5 ? vsupply : 0}
RT5 t5s t5 2k
VT6 t6s 0 {floor(band/16) > 6 ? vsupply : 0}
RT6 t6s t6 2k
VT7 t7s 0 {floor(band/16) > 7 ? vsupply : 0}
RT7 t7s t7 2k
VT8 t8s 0 {floor(band/16) > 8 ? vsupply : 0}
RT8 t8s t8 2k
VT9 t9s 0 {floor(band/16) > 9 ? vsupply : 0}
RT9 t9s t9 2k
VT10 t10s 0 {floor(band/16) > 10 ? vsupply : 0}
RT10 t10s t10 2k
VT11 t11s 0 {floor(band/16) > 11 ? vsupply : 0}
RT11 t11s t11 2k
VT12 t12s 0 {floor(band/16) > 12 ? vsupply : 0}
RT12 t12s t12 2k
VT13 t13s 0 {floor(band/16) > 13 ? vsupply : 0}
RT13 t13s t13 2k
VT14 t14s 0 {floor(band/16) > 14 ? vsupply : 0}
RT14 t14s t14 2k
VB0 b0s 0 {(floor(band/1) - 2*floor(band/2)) * vsupply}
RB0 b0s b0 2k
VB1 b1s 0 {(floor(band/2) - 2*floor(band/4)) * vsupply}
RB1 b1s b1 2k
VB2 b2s 0 {(floor(band/4) - 2*floor(band/8)) * vsupply}
RB2 b2s b2 2k
VB3 b3s 0 {(floor(band/8) - 2*floor(band/16)) * vsupply}
RB3 b3s b3 2k
VD0 d0s 0 {(floor(code/1) - 2*floor(code/2)) * vsupply}
RD0 d0s d0 2k
VD1 d1s 0 {(floor(code/2) - 2*floor(code/4)) * vsupply}
RD1 d1s d1 2k
VD2 d2s 0 {(floor(code/4) - 2*floor(code/8)) * vsupply}
RD2 d2s d2 2k
VD3 d3s 0 {(floor(code/8) - 2*floor(code/16)) * vsupply}
RD3 d3s d3 2k
VD4 d4s 0 {(floor(code/16) - 2*floor(code/32)) * vsupply}
RD4 d4s d4 2k
VD5 d5s 0 {(floor(code/32) - 2*floor(code/64)) * vsupply}
RD5 d5s d5 2k
VD6 d6s 0 {(floor(code/64) - 2*floor(code/128)) * vsupply}
RD6 d6s d6 2k

* PROPORTIONAL UNIT NEUTRAL
VQ qs 0 0
RQ qs q 2k
VEN ens 0 0
REN ens en 2k
VWIN wins 0 0
RWIN wins win 2k

* OSCILLATOR
Xdco vdda 0 nbias_dco t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc q en win hold r0 r90 r180 r270
+ tail_a tail_b dco_tails

* PHASE BUFFER AND ITS LOADS
VQBEN qbens 0 {vsupply}
RQBEN qbens qben 2k
Xqbuf vddd 0 r0 r90 r180 r270 qben pa0 pa90 pa180 pa270 ph0 ph90 ph180 ph270 qbuf
Vdivhold divholds 0 0
Rdivhold divholds divhold 2k
Xdiv vddd 0 pa0 divhold d2 d2b div2
Cpa0 pa0 0 8f $ wire to divider and mux
Xmux0 mux0 pa0 vddd 0 sg13g2_inv_1 $ cmux input
Xpa90 pa90load pa90 vddd 0 sg13g2_inv_1 $ dummies as on pa0
Xpa180 pa180load pa180 vddd 0 sg13g2_inv_1
Xpa270 pa270load pa270 vddd 0 sg13g2_inv_1
Cph0 ph0 0 100f
Cph90 ph90 0 100f
Cph180 ph180 0 100f
Cph270 ph270 0 100f
