.subckt dco_behav vss vc q en win ring f0=600e6 vc_lock=0.6 fine=0.04 step=200e-6 phase=0
* FREQUENCY
* f = f0 * (1 + fine * (vc - vc_lock) / vdd + step * s)
* s = en * win * (1/2 - q): +1/2 into the tails (q = 0), -1/2 to the dump side (q = 1), 0 outside the window
Bfrequency frequency vss V = {f0/1e9} * (1 + {fine} * (v(vc,vss) - {vc_lock}) / {vdd}
+ + {step} * min(max(v(en,vss)/{vdd},0),1) * min(max(v(win,vss)/{vdd},0),1) * (0.5 - min(max(v(q,vss)/{vdd},0),1)))

* PHASE
* d_osc integrates f and places each edge at the time its phase reaches it, free of the time step. It starts
* high and shows its first rise at phase 3/2.
* control in GHz; the 1 Hz at 0 V keeps d_osc's first call, made before the operating point, positive
Aphase frequency ring ring_model
.model ring_model d_osc(cntl_array=[0 1] freq_array=[1 1.000000001e9] duty_cycle=0.5
+ init_phase={360*(phase-floor(phase))} rise_delay=1e-12 fall_delay=1e-12)
.ends dco_behav
