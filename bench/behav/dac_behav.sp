.subckt dac_behav vss d0 d1 d2 d3 d4 d5 d6 vc tau=50n vc_preset=0.6
* CODE VOLTAGE
* v_code = vdd * code / 128, each bit read as its line's share of vdd
Bcode code vss V = {vdd/128} * (min(max(v(d0,vss)/{vdd},0),1) + 2*min(max(v(d1,vss)/{vdd},0),1)
+ + 4*min(max(v(d2,vss)/{vdd},0),1) + 8*min(max(v(d3,vss)/{vdd},0),1) + 16*min(max(v(d4,vss)/{vdd},0),1)
+ + 32*min(max(v(d5,vss)/{vdd},0),1) + 64*min(max(v(d6,vss)/{vdd},0),1))

* FILTER POLE
* vc = (1/tau) * integral of (v_code - vc), starting from vc_preset
Bdifference difference vss V = v(code,vss) - v(vc,vss)
Apole difference vc pole
.model pole int(in_offset=0 gain={1/tau} out_lower_limit=-1 out_upper_limit=3 limit_range=1e-6 out_ic={vc_preset})
.ends dac_behav
