# Crossing runs

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, besides
tt, ss_hot and ff_cold: ss_cold (ss transistors, wcs passives, 1.14 V, −40 °C), ff_hot_low (ff, bcs, 1.14 V, 125 °C),
ss_bcs (ss transistors on bcs passives, 1.14 V, 125 °C) and ff_wcs (ff transistors on wcs passives, 1.26 V, −40 °C).
The corners are defined in `bench/hand/header.sh`; every run is `bench/hand/run.sh CORNER DECK DIR` on the
schematic (junction areas, estimated wire loads), ngspice 45. The oscillator rows are `bench/dco_tb.sp` with the
band and control voltage set as named. A failing row stays here and in `signoff/pending` until it is mended.

| block | bench | corner | figures | verdict | run |
|---|---|---|---|---|---|
| div456 | div_tb | ss_cold | count 8/10/12, skew_ps 2.89, fb_rise_ps 59.0, fb_fall_ps 45.3 | pass (skew <= 5, edges <= 80 ps) | `bench/hand/run.sh ss_cold bench/div_tb.sp DIR`, schematic |
| div456 | div_tb | ff_hot_low | count 8/10/12, skew_ps 3.33, fb_rise_ps 48.8, fb_fall_ps 43.3 | pass | `bench/hand/run.sh ff_hot_low bench/div_tb.sp DIR`, schematic |
| div456 | div_tb | ss_bcs | count 8/10/12, skew_ps 3.02, fb_rise_ps 66.5, fb_fall_ps 54.0 | pass | `bench/hand/run.sh ss_bcs bench/div_tb.sp DIR`, schematic |
| div456 | div_tb | ff_wcs | count 8/10/12, skew_ps 2.04, fb_rise_ps 37.0, fb_fall_ps 31.5 | pass | `bench/hand/run.sh ff_wcs bench/div_tb.sp DIR`, schematic |
| refrx | refrx_tb | ss_cold | duty 50.2/50.6 %, tr 66.1/66.1 ps, tf 52.7/52.8 ps, delay 322/831 ps (0.3/2 ns edges), pd 3.5 nA, pd clk 0.05 mV | pass (edges < 100 ps) | `bench/hand/run.sh ss_cold bench/refrx_tb.sp DIR`, schematic |
| refrx | refrx_tb | ff_hot_low | duty 50.2/50.3 %, tr 49.8/49.9 ps, tf 45.1/45.4 ps, delay 229/511 ps, pd 346 nA, pd clk 0.09 mV | pass (edges < 100 ps); pd current is leakage at 125 C | `bench/hand/run.sh ff_hot_low bench/refrx_tb.sp DIR`, schematic |
| refrx | refrx_tb | ss_bcs | duty 50.2/50.7 %, tr 70.7/70.9 ps, tf 59.0/59.2 ps, delay 313/697 ps, pd 32 nA, pd clk 0.04 mV | pass (edges < 100 ps) | `bench/hand/run.sh ss_bcs bench/refrx_tb.sp DIR`, schematic |
| refrx | refrx_tb | ff_wcs | duty 50.1/50.4 %, tr 39.6/39.7 ps, tf 33.9/33.9 ps, delay 205/522 ps, pd 10.5 nA, pd clk 0.11 mV | pass (edges < 100 ps) | `bench/hand/run.sh ff_wcs bench/refrx_tb.sp DIR`, schematic |
| cgm_bias | cgm_bias_tb | ss_cold | starts after ramp and pd release; i_nbias 39.3 uA, i_pbias 39.3 uA, 0.090 mW, pd 0.02 nA, ramp start 0.96 us, pd start 110 ns | pass | `bench/hand/run.sh ss_cold bench/cgm_bias_tb.sp DIR`, schematic |
| cgm_bias | cgm_bias_tb | ff_hot_low | starts both; 49.0 / 50.1 uA, 0.114 mW, pd 478 nA, pd start 88 ns | pass; pd current is leakage at 125 C | `bench/hand/run.sh ff_hot_low bench/cgm_bias_tb.sp DIR`, schematic |
| cgm_bias | cgm_bias_tb | ss_bcs | starts both; 39.6 / 40.8 uA, 0.092 mW, pd 64 nA, pd start 101 ns | pass | `bench/hand/run.sh ss_bcs bench/cgm_bias_tb.sp DIR`, schematic |
| cgm_bias | cgm_bias_tb | ff_wcs | starts both; 42.1 / 41.3 uA, 0.106 mW, pd 0.7 nA, pd start 79 ns | pass | `bench/hand/run.sh ff_wcs bench/cgm_bias_tb.sp DIR`, schematic |
| bbpd | bbpd_tb | ss_cold | offset_ps 0.025 fast / 0.025 slow, memory_ps 0.15, decide_ns 0.84, decisions_ok 1 | pass | `bench/hand/run.sh ss_cold bench/bbpd_tb.sp DIR`, schematic |
| bbpd | bbpd_tb | ff_hot_low | offset_ps 0.27 fast / 0.25 slow, memory_ps 0, decide_ns 0.48, decisions_ok 1 | pass | `bench/hand/run.sh ff_hot_low bench/bbpd_tb.sp DIR`, schematic |
| bbpd | bbpd_tb | ss_bcs | offset_ps 0.25 fast / 0.27 slow, memory_ps 0.16, decide_ns 0.78, decisions_ok 1 | pass | `bench/hand/run.sh ss_bcs bench/bbpd_tb.sp DIR`, schematic |
| bbpd | bbpd_tb | ff_wcs | offset_ps 0.20 fast / 0.225 slow, memory_ps 0.17, decide_ns 0.38, decisions_ok 1 | pass | `bench/hand/run.sh ff_wcs bench/bbpd_tb.sp DIR`, schematic |
| dco | dco_ends.sp (band 0, vc 0) | tt | f_mhz 294.6, swing 1044 mV differential peak to peak, sense inverter -0.001 to 1.191 V | starts, sense inverter switches | `bench/hand/run.sh tt bench/dco_ends.sp DIR`, schematic |
| dco | dco_ends.sp (band 255, vc vdd) | tt | f_mhz 1017.4, swing 1291 mV differential peak to peak, sense inverter -0.010 to 1.213 V | starts, sense inverter switches | `bench/hand/run.sh tt bench/dco_ends.sp DIR`, schematic |
| dco | dco_ends.sp (band 0, vc 0) | ss_hot | f_mhz 208.1, swing 898 mV differential peak to peak, sense inverter -0.000 to 1.124 V | starts, sense inverter switches | `bench/hand/run.sh ss_hot bench/dco_ends.sp DIR`, schematic |
| dco | dco_ends.sp (band 255, vc vdd) | ss_hot | f_mhz 680.2, swing 1175 mV differential peak to peak, sense inverter -0.001 to 1.150 V | starts, sense inverter switches | `bench/hand/run.sh ss_hot bench/dco_ends.sp DIR`, schematic |
| dco | dco_ends.sp (band 0, vc 0) | ff_cold | f_mhz 406.6, swing 1088 mV differential peak to peak, sense inverter -0.001 to 1.245 V | starts, sense inverter switches | `bench/hand/run.sh ff_cold bench/dco_ends.sp DIR`, schematic |
| dco | dco_ends.sp (band 255, vc vdd) | ff_cold | f_mhz 1360.6, swing 1289 mV differential peak to peak, sense inverter -0.019 to 1.270 V | starts, sense inverter switches | `bench/hand/run.sh ff_cold bench/dco_ends.sp DIR`, schematic |
| dco | dco_ends.sp (band 0, vc 0) | ss_cold | f_mhz 208.0, swing 1185 mV differential peak to peak, sense inverter -0.004 to 1.146 V | starts, sense inverter switches | `bench/hand/run.sh ss_cold bench/dco_ends.sp DIR`, schematic |
| dco | dco_ends.sp (band 255, vc vdd) | ss_cold | f_mhz 852.8, swing 1337 mV differential peak to peak, sense inverter -0.010 to 1.180 V | starts, sense inverter switches | `bench/hand/run.sh ss_cold bench/dco_ends.sp DIR`, schematic |
| dco | dco_ends.sp (band 0, vc 0) | ff_hot_low | f_mhz 332.7, swing 732 mV differential peak to peak, sense inverter 0.000 to 0.980 V | starts, sense inverter switches | `bench/hand/run.sh ff_hot_low bench/dco_ends.sp DIR`, schematic |
| dco | dco_ends.sp (band 255, vc vdd) | ff_hot_low | f_mhz 956.8, swing 1041 mV differential peak to peak, sense inverter 0.009 to 1.141 V | starts, sense inverter switches | `bench/hand/run.sh ff_hot_low bench/dco_ends.sp DIR`, schematic |
| dco | dco_ends.sp (band 0, vc 0) | ss_bcs | f_mhz 236.7, swing 894 mV differential peak to peak, sense inverter -0.000 to 1.124 V | starts, sense inverter switches | `bench/hand/run.sh ss_bcs bench/dco_ends.sp DIR`, schematic |
| dco | dco_ends.sp (band 255, vc vdd) | ss_bcs | f_mhz 748.0, swing 1188 mV differential peak to peak, sense inverter -0.001 to 1.151 V | starts, sense inverter switches | `bench/hand/run.sh ss_bcs bench/dco_ends.sp DIR`, schematic |
| dco | dco_ends.sp (band 0, vc 0) | ff_wcs | f_mhz 348.4, swing 1095 mV differential peak to peak, sense inverter -0.001 to 1.245 V | starts, sense inverter switches | `bench/hand/run.sh ff_wcs bench/dco_ends.sp DIR`, schematic |
| dco | dco_ends.sp (band 255, vc vdd) | ff_wcs | f_mhz 1147.2, swing 1240 mV differential peak to peak, sense inverter -0.016 to 1.267 V | starts, sense inverter switches | `bench/hand/run.sh ff_wcs bench/dco_ends.sp DIR`, schematic |
| qbuf | qbuf_tb | ss_cold | duty ph 42.3 %, pa 57.4 %, error 0.000 deg, rise 198 ps, shortest pulse 42.2 %, 0.60 mW | pulse meets 40 %; duty outside 50 ± 3 % | `bench/hand/run.sh ss_cold bench/qbuf_tb.sp DIR` |
| cmux | mux | ss_cold | shortest pulse 43.6 %, pause pulse 100.8 %, resume 37.5 ns, 37 uW | meets mux_pulse | `bench/hand/run.sh ss_cold bench/mux.sp DIR` |
| dac_r2r | dac_tb | ss_cold | LSB 8.91 mV, DNL 0.005, INL 0.024 LSB, smallest step 0.999 LSB, tau 62.9 ns, 33 uW max | meets (monotonic, DNL ≤ 0.5) | `bench/hand/run.sh ss_cold bench/dac_tb.sp DIR` |
| div2 | div_tb | ss_cold | counts 8/10/12, fb duty 40.0-50.0 %, edges ≤ 59 ps, fbb skew 2.9 ps | meets (÷8/10/12 at d2, skew ≤ 5 ps) | `bench/hand/run.sh ss_cold bench/div_tb.sp DIR` |
| qbuf | qbuf_tb | ff_hot_low | duty ph 43.8 %, pa 56.5 %, error 0.000 deg, rise 146 ps, shortest pulse 43.7 %, 0.85 mW | pulse meets 40 %; duty outside 50 ± 3 % | `bench/hand/run.sh ff_hot_low bench/qbuf_tb.sp DIR` |
| cmux | mux | ff_hot_low | shortest pulse 47.4 %, pause pulse 100.2 %, resume 37.4 ns, 41 uW | meets mux_pulse | `bench/hand/run.sh ff_hot_low bench/mux.sp DIR` |
| dac_r2r | dac_tb | ff_hot_low | LSB 8.91 mV, DNL 0.056, INL 0.094 LSB, smallest step 0.944 LSB, tau 43.6 ns, 40 uW max | meets (monotonic, DNL ≤ 0.5) | `bench/hand/run.sh ff_hot_low bench/dac_tb.sp DIR` |
| div2 | div_tb | ff_hot_low | counts 8/10/12, fb duty 40.0-50.0 %, edges ≤ 49 ps, fbb skew 3.3 ps | meets (÷8/10/12 at d2, skew ≤ 5 ps) | `bench/hand/run.sh ff_hot_low bench/div_tb.sp DIR` |
| qbuf | qbuf_tb | ss_bcs | duty ph 42.5 %, pa 57.5 %, error 0.001 deg, rise 222 ps, shortest pulse 42.4 %, 0.64 mW | pulse meets 40 %; duty outside 50 ± 3 % | `bench/hand/run.sh ss_bcs bench/qbuf_tb.sp DIR` |
| cmux | mux | ss_bcs | shortest pulse 43.9 %, pause pulse 100.7 %, resume 37.5 ns, 38 uW | meets mux_pulse | `bench/hand/run.sh ss_bcs bench/mux.sp DIR` |
| dac_r2r | dac_tb | ss_bcs | LSB 8.91 mV, DNL 0.159, INL 0.080 LSB, smallest step 0.841 LSB, tau 43.8 ns, 39 uW max | meets (monotonic, DNL ≤ 0.5) | `bench/hand/run.sh ss_bcs bench/dac_tb.sp DIR` |
| div2 | div_tb | ss_bcs | counts 8/10/12, fb duty 40.0-50.0 %, edges ≤ 67 ps, fbb skew 3.0 ps | meets (÷8/10/12 at d2, skew ≤ 5 ps) | `bench/hand/run.sh ss_bcs bench/div_tb.sp DIR` |
| qbuf | qbuf_tb | ff_wcs | duty ph 48.8 %, pa 51.3 %, error 0.000 deg, rise 111 ps, shortest pulse 48.8 %, 0.92 mW | meets | `bench/hand/run.sh ff_wcs bench/qbuf_tb.sp DIR` |
| qbuf with dco | quad.sp, no mismatch | ss_cold | band 118, 598.3 MHz, ph0 duty 50.8 %, I/Q error 0.13 deg | meets (duty 50 ± 3 %) | `bench/hand/run.sh ss_cold bench/quad.sp DIR`, schematic |
| qbuf with dco | quad.sp, no mismatch | ff_hot_low | band 84, 599.6 MHz, ph0 duty 52.1 %, I/Q error 0.08 deg | meets (duty 50 ± 3 %) | `bench/hand/run.sh ff_hot_low bench/quad.sp DIR`, schematic |
| qbuf with dco | quad.sp, no mismatch | ss_bcs | band 187, 599.0 MHz, ph0 duty 52.2 %, I/Q error 0.12 deg | meets (duty 50 ± 3 %) | `bench/hand/run.sh ss_bcs bench/quad.sp DIR`, schematic |
| qbuf with dco | quad.sp, no mismatch | ff_wcs | band 63, 599.7 MHz, ph0 duty 47.9 %, I/Q error 0.18 deg | meets (duty 50 ± 3 %) | `bench/hand/run.sh ff_wcs bench/quad.sp DIR`, schematic |
| cmux | mux | ff_wcs | shortest pulse 47.3 %, pause pulse 100.3 %, resume 37.3 ns, 48 uW | meets mux_pulse | `bench/hand/run.sh ff_wcs bench/mux.sp DIR` |
| dac_r2r | dac_tb | ff_wcs | LSB 9.84 mV, DNL 0.110, INL 0.074 LSB, smallest step 0.995 LSB, tau 62.6 ns, 41 uW max | meets (monotonic, DNL ≤ 0.5) | `bench/hand/run.sh ff_wcs bench/dac_tb.sp DIR` |
| div2 | div_tb | ff_wcs | counts 8/10/12, fb duty 40.0-50.0 %, edges ≤ 37 ps, fbb skew 2.0 ps | meets (÷8/10/12 at d2, skew ≤ 5 ps) | `bench/hand/run.sh ff_wcs bench/div_tb.sp DIR` |

The detector rows are the mutex (race) detector of the Q3 rework behind refrx's restoring output stage, measured by
the bench that clocks it through refrx from 0.3 ns and 2 ns edges; the bench uses no kit passive, so ss_bcs reads as
ss_hot and ff_wcs as ff_cold. The refrx rows are that receiver. The oscillator rows are the cell of the Q6 repair (40 kΩ R_s with a tail-gated
24 µm PMOS, a 1.25/1 µm latch to vss, the parked unit with its amplifier), with the trimmed binary bits, the
7.5 µm node capacitor and the project's cgm_bias (41 µA at tt) in `bench/dco_ends.sp`: band 0 at vc 0 and band 255
at vc vdd start at all seven corners and the phase buffer's sense inverter switches (at ff_hot_low band 0 only to
0.980 V of 1.14 V). The bench's kit inverter loads are lighter than the phase buffer's stage A, so its band 0 runs
faster than the band bench's (ff_cold 406.6 against 368.5 MHz). The qbuf rows are the
single-ended stage A before its rework and its sine stand-in; the reworked phase buffer was run at the crossings
through the quad deck (below).
