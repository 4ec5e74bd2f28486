dac_r2r bench: static transfer over all codes, full-scale step, power
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/dac_r2r.sp

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdda 1
vlogic logic 0 {vdd}
rlogic logic vddd 1

* CODE LINES THROUGH KIT BUFFERS
* vcode sets a static code for the sweep (bits decoded from it); vstep adds a 0 to vdd step with 200 ps
* edges for the settling run.
vcode code 0 0
vstep step 0 pulse(0 {vdd} 20n 200p 200p 1 2)
bin0 in0 0 v = min({vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2)) + v(step), {vdd})
bin1 in1 0 v = min({vdd} * (floor(v(code) / 2 + 0.25) - 2 * floor(floor(v(code) / 2 + 0.25) / 2)) + v(step), {vdd})
bin2 in2 0 v = min({vdd} * (floor(v(code) / 4 + 0.125) - 2 * floor(floor(v(code) / 4 + 0.125) / 2)) + v(step), {vdd})
bin3 in3 0 v = min({vdd} * (floor(v(code) / 8 + 0.0625) - 2 * floor(floor(v(code) / 8 + 0.0625) / 2)) + v(step), {vdd})
bin4 in4 0 v = min({vdd} * (floor(v(code) / 16 + 0.03) - 2 * floor(floor(v(code) / 16 + 0.03) / 2)) + v(step), {vdd})
bin5 in5 0 v = min({vdd} * (floor(v(code) / 32 + 0.015) - 2 * floor(floor(v(code) / 32 + 0.015) / 2)) + v(step), {vdd})
bin6 in6 0 v = min({vdd} * (floor(v(code) / 64 + 0.007) - 2 * floor(floor(v(code) / 64 + 0.007) / 2)) + v(step), {vdd})
rin0 in0 pin0 100
rin1 in1 pin1 100
rin2 in2 pin2 100
rin3 in3 pin3 100
rin4 in4 pin4 100
rin5 in5 pin5 100
rin6 in6 pin6 100
xbuf0 d0 pin0 vddd 0 sg13g2_buf_1
xbuf1 d1 pin1 vddd 0 sg13g2_buf_1
xbuf2 d2 pin2 vddd 0 sg13g2_buf_1
xbuf3 d3 pin3 vddd 0 sg13g2_buf_1
xbuf4 d4 pin4 vddd 0 sg13g2_buf_1
xbuf5 d5 pin5 vddd 0 sg13g2_buf_1
xbuf6 d6 pin6 vddd 0 sg13g2_buf_1

* BLOCK AND LOAD
xdac vdda 0 d0 d1 d2 d3 d4 d5 d6 vc dac_r2r
* M_C and M_S gates of the oscillator, about 50 fF
xload vc 0 cap_cmim w=5.77u l=5.77u

.control
set noaskquit
dc vcode 0 127 1
let vcc = v(vc)
let pdc = -i(vsupply) * v(supply)
let lsb = (vcc[127] - vcc[0]) / 127
let ideal_lsb = v(supply)[0] / 128
let step_lsb = (vcc[1,127] - vcc[0,126]) / lsb
let dnl = step_lsb - 1
let inl = (vcc - vcc[0]) / lsb - v(code)
let vc_code0_mv = 1000 * vcc[0]
let vc_code1_mv = 1000 * vcc[1]
let vc_code63_mv = 1000 * vcc[63]
let vc_code64_mv = 1000 * vcc[64]
let vc_code127_mv = 1000 * vcc[127]
let lsb_mv = 1000 * lsb
let gain_error_pct = 100 * (lsb / ideal_lsb - 1)
let dnl_worst_lsb = vecmax(abs(dnl))
let inl_worst_lsb = vecmax(abs(inl))
let step_min_lsb = vecmin(step_lsb)
let power_max_mw = 1000 * vecmax(pdc)
let power_mid_mw = 1000 * pdc[64]
print vc_code0_mv vc_code1_mv vc_code63_mv vc_code64_mv vc_code127_mv lsb_mv gain_error_pct
print dnl_worst_lsb inl_worst_lsb step_min_lsb power_max_mw power_mid_mw
set fullscale = "$&vc_code127_mv"

* full-scale step from code 0 at 20 ns
alter vcode dc = 0
tran 0.5n 620n 0 0.5n
* targets from the static code 127
let v63 = 0.632e-3 * $fullscale
let v99 = 0.99e-3 * $fullscale
meas tran t63 when v(vc)=v63 cross=1
meas tran t99 when v(vc)=v99 cross=1
let tau_ns = 1e9 * (t63 - 20.1e-9)
let settle_1pct_ns = 1e9 * (t99 - 20.1e-9)
print tau_ns settle_1pct_ns
.endc
.end
