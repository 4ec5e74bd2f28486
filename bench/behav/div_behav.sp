.subckt div_behav vss ring d2_event fb_event d2 fb
* DIVIDERS
* Both count rising edges from the first ring edge of the run: fb rises on ring edges 0, 12, 24 ...
Ahalf ring d2_event half
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=40e-12 fall_delay=40e-12) $ TSPC clock to output
Asixth d2_event fb_event sixth
.model sixth d_fdiv(div_factor=6 high_cycles=3 i_count=0 rise_delay=60e-12 fall_delay=60e-12) $ static counter clock to output

* LINE DRIVES
Adrive [d2_event fb_event] [d2_drive fb_drive] edge
.model edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100e-12 t_fall=100e-12) $ as the reference's
Rd2 d2_drive d2 100 $ source impedance
Rfb fb_drive fb 100 $ source impedance
.ends div_behav
