refrx bench: 50 MHz reference with 0.3 ns and 2 ns edges, and a powered-down copy
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/refrx.sp

* SUPPLIES
* one per receiver so each power is its own; the loads have theirs
vsupfast supfast 0 {vdd}
rsupfast supfast vddfast 1
vsupslow supslow 0 {vdd}
rsupslow supslow vddslow 1
vsupoff supoff 0 {vdd}
rsupoff supoff vddoff 1
vload supload 0 {vdd}
rload supload vddd 1

* REFERENCE SOURCES
* 1.2 V square waves, 10-90 % edges of 0.3 ns and 2 ns (pulse edges are 0-100 %), 50 ohm, 1 pF at the pin
vreffast srcfast 0 pulse(0 {vdd} 2n 0.375n 0.375n {10n - 0.375n} 20n)
rreffast srcfast pinfast 50
creffast pinfast 0 1p
vrefslow srcslow 0 pulse(0 {vdd} 2n 2.5n 2.5n {10n - 2.5n} 20n)
rrefslow srcslow pinslow 50
crefslow pinslow 0 1p
vrefoff srcoff 0 pulse(0 {vdd} 2n 0.375n 0.375n {10n - 0.375n} 20n)
rrefoff srcoff pinoff 50
crefoff pinoff 0 1p

* POWER-DOWN LINES
vpdon pdon 0 0
rpdfast pdon pdfast 100
rpdslow pdon pdslow 100
vpdoff pdhigh 0 {vdd}
rpdoff pdhigh pdoff 100

* RECEIVERS
xfast vddfast 0 pdfast pinfast clkfast refrx
xslow vddslow 0 pdslow pinslow clkslow refrx
xoff vddoff 0 pdoff pinoff clkoff refrx

* LOADS
* bbpd clock input, cmux input and logic: three kit inv_2 inputs, plus 10 fF of wire as a kit cap
xbbpdfast nbbpdfast clkfast vddd 0 sg13g2_inv_2
xcmuxfast ncmuxfast clkfast vddd 0 sg13g2_inv_2
xlogicfast nlogicfast clkfast vddd 0 sg13g2_inv_2
xwirefast clkfast 0 cap_cmim w=2.58u l=2.58u
xbbpdslow nbbpdslow clkslow vddd 0 sg13g2_inv_2
xcmuxslow ncmuxslow clkslow vddd 0 sg13g2_inv_2
xlogicslow nlogicslow clkslow vddd 0 sg13g2_inv_2
xwireslow clkslow 0 cap_cmim w=2.58u l=2.58u
xbbpdoff nbbpdoff clkoff vddd 0 sg13g2_inv_2
xcmuxoff ncmuxoff clkoff vddd 0 sg13g2_inv_2
xlogicoff nlogicoff clkoff vddd 0 sg13g2_inv_2
xwireoff clkoff 0 cap_cmim w=2.58u l=2.58u

.control
set noaskquit
tran 5p 82n 0 5p
let vdd_v = v(supfast)[0]
let vlow = 0.1 * vdd_v
let vmid = 0.5 * vdd_v
let vhigh = 0.9 * vdd_v
let ifast = -i(vsupfast)
let islow = -i(vsupslow)
let ioff = -i(vsupoff)
* cycles 3 and 4, 42 to 82 ns
meas tran tr_fast trig v(clkfast) val=vlow rise=3 targ v(clkfast) val=vhigh rise=3
meas tran tf_fast trig v(clkfast) val=vhigh fall=3 targ v(clkfast) val=vlow fall=3
meas tran up_fast when v(clkfast)=vmid rise=3
meas tran down_fast when v(clkfast)=vmid fall=3
meas tran next_fast when v(clkfast)=vmid rise=4
meas tran in_up_fast when v(pinfast)=vmid rise=3
meas tran in_down_fast when v(pinfast)=vmid fall=3
meas tran i_fast avg ifast from=42n to=82n
meas tran tr_slow trig v(clkslow) val=vlow rise=3 targ v(clkslow) val=vhigh rise=3
meas tran tf_slow trig v(clkslow) val=vhigh fall=3 targ v(clkslow) val=vlow fall=3
meas tran up_slow when v(clkslow)=vmid rise=3
meas tran down_slow when v(clkslow)=vmid fall=3
meas tran next_slow when v(clkslow)=vmid rise=4
meas tran in_up_slow when v(pinslow)=vmid rise=3
meas tran in_down_slow when v(pinslow)=vmid fall=3
meas tran i_slow avg islow from=42n to=82n
meas tran i_off avg ioff from=42n to=82n
meas tran clk_off_max max v(clkoff) from=42n to=82n
let duty_pct_fast = 100 * (down_fast - up_fast) / (next_fast - up_fast)
let tr_ps_fast = 1e12 * tr_fast
let tf_ps_fast = 1e12 * tf_fast
let delay_ps_fast = 1e12 * (up_fast - in_up_fast)
let delay_fall_ps_fast = 1e12 * (down_fast - in_down_fast)
let power_mw_fast = 1e3 * i_fast * vdd_v
let duty_pct_slow = 100 * (down_slow - up_slow) / (next_slow - up_slow)
let tr_ps_slow = 1e12 * tr_slow
let tf_ps_slow = 1e12 * tf_slow
let delay_ps_slow = 1e12 * (up_slow - in_up_slow)
let delay_fall_ps_slow = 1e12 * (down_slow - in_down_slow)
let power_mw_slow = 1e3 * i_slow * vdd_v
let pd_current_na = 1e9 * i_off
let pd_clk_max_mv = 1e3 * clk_off_max
print duty_pct_fast tr_ps_fast tf_ps_fast delay_ps_fast delay_fall_ps_fast power_mw_fast
print duty_pct_slow tr_ps_slow tf_ps_slow delay_ps_slow delay_fall_ps_slow power_mw_slow
print pd_current_na pd_clk_max_mv
.endc
.end
