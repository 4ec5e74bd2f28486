.subckt bbpd_behav vss clk_event d_event q
* DECISION
* The flip-flop samples the event images of ref_clk and fb. Their line drives have equal edges, so the
* images change exactly when the lines cross vdd/2 and no time-step rounding enters the decision.
* q = 1 when fb was already high at ref_clk's rising edge (the DCO is fast).
Asample d_event clk_event null null q_event null sampler
.model sampler d_dff(clk_delay=250e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12) $ StrongARM and latch decision time

* LINE DRIVE
Adrive [q_event] [drive] edge
.model edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12) $ latch output edge
Rq drive q 100 $ source impedance
.ends bbpd_behav
