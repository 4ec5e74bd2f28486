cgm_bias bench: start from a 1 us supply ramp, power-down, start from pd release, diode currents
.include $ROOT/ana/cgm_bias.sp

* SUPPLY
* 0 to vdd in 1 us from 100 ns, through 1 ohm
vsupply supply 0 pwl(0 0 100n 0 1.1u {vdd})
rsupply supply vdda 1

* POWER-DOWN LINE
* low through the ramp, high 4 to 6 us, released at 6 us; 200 ps edges through 100 ohm
vpd pdsrc 0 pwl(0 0 4u 0 4.0002u {vdd} 6u {vdd} 6.0002u 0)
rpd pdsrc pd 100

* BLOCK AND LOAD
xbias vdda 0 pd nbias pbias cgm_bias
* gates of the oscillator bank on nbias
xbank nbias 0 cap_cmim w=36.5u l=36.5u

* DIODE CURRENT REPLICAS
* A copy of each diode device at the same gate, drain and source voltages carries the diode's current;
* the controlled sources are bench instruments only.
enrep ndrv 0 nbias 0 1
vnrep ndrv ndrain 0
xnrep ndrain nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
eprs psrc 0 vdda 0 1
epdr pdrv 0 pbias 0 1
vprep pdrain pdrv 0
xprep pdrain pbias psrc psrc sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

.control
set noaskquit
tran 1n 8u 0 2n
let inb = i(vnrep)
let ipb = i(vprep)
let isup = -i(vsupply)
* averages, as trap rings by a few uA from step to step at the supply
meas tran i_nbias_a avg inb from=3.5u to=3.9u
meas tran i_pbias_a avg ipb from=3.5u to=3.9u
meas tran i_supply_a avg isup from=3.5u to=3.9u
meas tran i_pd_a avg isup from=5u to=5.9u
meas tran i_nbias_end avg inb from=7.5u to=8u
meas tran v_nbias find v(nbias) at=3.9u
meas tran v_pbias find v(pbias) at=3.9u
meas tran v_pd_nbias find v(nbias) at=5.9u
meas tran v_pd_pbias find v(pbias) at=5.9u
let i90 = 0.9 * i_nbias_a
meas tran t_ramp when inb=i90 rise=1
meas tran t_release when inb=i90 rise=1 td=6u
let i_nbias_ua = 1e6 * i_nbias_a
let i_pbias_ua = 1e6 * i_pbias_a
let i_nbias_end_ua = 1e6 * i_nbias_end
let power_mw = 1e3 * i_supply_a * v(supply)[length(isup) - 1]
let pd_current_na = 1e9 * i_pd_a
let pd_nbias_mv = 1e3 * v_pd_nbias
let pd_pbias_below_vdd_mv = 1e3 * (v(supply)[length(isup) - 1] - v_pd_pbias)
let nbias_v = v_nbias
let pbias_v = v_pbias
let ramp_start_us = 1e6 * (t_ramp - 100e-9)
let pd_start_ns = 1e9 * (t_release - 6.0001e-6)
* 1 when the diode current reached 20 uA, far above the nA of the zero state
let started_after_ramp = i_nbias_a gt 20e-6
let started_after_release = i_nbias_end gt 20e-6
print started_after_ramp started_after_release
print i_nbias_ua i_pbias_ua i_nbias_end_ua nbias_v pbias_v power_mw
print pd_current_na pd_nbias_mv pd_pbias_below_vdd_mv ramp_start_us pd_start_ns
.endc
.end
