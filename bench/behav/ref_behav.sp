.subckt ref_behav vss ref_event ref_clk frequency=50e6 first_edge=21.5n
* REFERENCE CLOCK
* d_osc starts high and shows its first rise at phase 3/2, so the start phase 3/2 - f * first_edge puts it at
* first_edge (between 1/2 and 3/2 periods).
* control in GHz; the 1 Hz at 0 V keeps d_osc's first call, made before the operating point, positive
Vrate rate vss {frequency/1e9}
Aclock rate ref_event clock
.model clock d_osc(cntl_array=[0 1] freq_array=[1 1.000000001e9] duty_cycle=0.5
+ init_phase={360*(1.5-frequency*first_edge)} rise_delay=1e-12 fall_delay=1e-12)

* PIN DRIVE
Adrive [ref_event] [drive] edge
.model edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100e-12 t_fall=100e-12) $ as fb's, so both cross vdd/2 equally late
Rsource drive ref_clk 100 $ source impedance
.ends ref_behav
