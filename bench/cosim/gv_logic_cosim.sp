.subckt gv_logic_cosim vddd vss rst_n ref_clk q d2 fb dac0 dac1 dac2 dac3 dac4 dac5 dac6 prop_en win
+ preset0 preset1 preset2 preset3 preset4 preset5 preset6
+ k=6 integral_step=4 acc_preset=32768 sdm_preset=0

* SETTINGS AS DC LEVELS
* k, integral_step, acc_preset, sdm_preset: whole numbers; the logic loads the presets while its reset is low
* Bit i of a setting x is floor(x/2^i) - 2*floor(x/2^(i+1)); each level enters through its own bridge.
Vk0 k0 vss {vdd*(floor(k/1)-2*floor(k/2))}
Vk1 k1 vss {vdd*(floor(k/2)-2*floor(k/4))}
Vk2 k2 vss {vdd*(floor(k/4)-2*floor(k/8))}
Vk3 k3 vss {vdd*(floor(k/8)-2*floor(k/16))}
Vintegral_step0 integral_step0 vss {vdd*(floor(integral_step/1)-2*floor(integral_step/2))}
Vintegral_step1 integral_step1 vss {vdd*(floor(integral_step/2)-2*floor(integral_step/4))}
Vintegral_step2 integral_step2 vss {vdd*(floor(integral_step/4)-2*floor(integral_step/8))}
Vintegral_step3 integral_step3 vss {vdd*(floor(integral_step/8)-2*floor(integral_step/16))}
Vintegral_step4 integral_step4 vss {vdd*(floor(integral_step/16)-2*floor(integral_step/32))}
Vintegral_step5 integral_step5 vss {vdd*(floor(integral_step/32)-2*floor(integral_step/64))}
Vintegral_step6 integral_step6 vss {vdd*(floor(integral_step/64)-2*floor(integral_step/128))}
Vintegral_step7 integral_step7 vss {vdd*(floor(integral_step/128)-2*floor(integral_step/256))}
Vacc_preset0 acc_preset0 vss {vdd*(floor(acc_preset/1)-2*floor(acc_preset/2))}
Vacc_preset1 acc_preset1 vss {vdd*(floor(acc_preset/2)-2*floor(acc_preset/4))}
Vacc_preset2 acc_preset2 vss {vdd*(floor(acc_preset/4)-2*floor(acc_preset/8))}
Vacc_preset3 acc_preset3 vss {vdd*(floor(acc_preset/8)-2*floor(acc_preset/16))}
Vacc_preset4 acc_preset4 vss {vdd*(floor(acc_preset/16)-2*floor(acc_preset/32))}
Vacc_preset5 acc_preset5 vss {vdd*(floor(acc_preset/32)-2*floor(acc_preset/64))}
Vacc_preset6 acc_preset6 vss {vdd*(floor(acc_preset/64)-2*floor(acc_preset/128))}
Vacc_preset7 acc_preset7 vss {vdd*(floor(acc_preset/128)-2*floor(acc_preset/256))}
Vacc_preset8 acc_preset8 vss {vdd*(floor(acc_preset/256)-2*floor(acc_preset/512))}
Vacc_preset9 acc_preset9 vss {vdd*(floor(acc_preset/512)-2*floor(acc_preset/1024))}
Vacc_preset10 acc_preset10 vss {vdd*(floor(acc_preset/1024)-2*floor(acc_preset/2048))}
Vacc_preset11 acc_preset11 vss {vdd*(floor(acc_preset/2048)-2*floor(acc_preset/4096))}
Vacc_preset12 acc_preset12 vss {vdd*(floor(acc_preset/4096)-2*floor(acc_preset/8192))}
Vacc_preset13 acc_preset13 vss {vdd*(floor(acc_preset/8192)-2*floor(acc_preset/16384))}
Vacc_preset14 acc_preset14 vss {vdd*(floor(acc_preset/16384)-2*floor(acc_preset/32768))}
Vacc_preset15 acc_preset15 vss {vdd*(floor(acc_preset/32768)-2*floor(acc_preset/65536))}
Vsdm_preset0 sdm_preset0 vss {vdd*(floor(sdm_preset/1)-2*floor(sdm_preset/2))}
Vsdm_preset1 sdm_preset1 vss {vdd*(floor(sdm_preset/2)-2*floor(sdm_preset/4))}
Vsdm_preset2 sdm_preset2 vss {vdd*(floor(sdm_preset/4)-2*floor(sdm_preset/8))}

* INTO THE LOGIC
* Vector order is gv_loop's port order, each bus most significant bit first (the Icarus shim's order).
Athreshold [ rst_n ref_clk q d2 fb k3 k2 k1 k0 integral_step7 integral_step6 integral_step5 integral_step4
+ integral_step3 integral_step2 integral_step1 integral_step0 acc_preset15 acc_preset14 acc_preset13 acc_preset12 acc_preset11
+ acc_preset10 acc_preset9 acc_preset8 acc_preset7 acc_preset6 acc_preset5 acc_preset4 acc_preset3 acc_preset2
+ acc_preset1 acc_preset0 sdm_preset2 sdm_preset1 sdm_preset0 ]
+ [ rst_n_input_digital ref_clk_digital q_digital d2_digital fb_digital k3_digital k2_digital k1_digital k0_digital
+ integral_step7_digital integral_step6_digital integral_step5_digital integral_step4_digital integral_step3_digital
+ integral_step2_digital integral_step1_digital integral_step0_digital
+ acc_preset15_digital acc_preset14_digital acc_preset13_digital acc_preset12_digital acc_preset11_digital
+ acc_preset10_digital acc_preset9_digital acc_preset8_digital acc_preset7_digital acc_preset6_digital
+ acc_preset5_digital acc_preset4_digital acc_preset3_digital acc_preset2_digital acc_preset1_digital
+ acc_preset0_digital sdm_preset2_digital sdm_preset1_digital sdm_preset0_digital ] threshold
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* POWER-ON RESET
* Icarus sets every input to 0 before its processes wait, so a reset held low from time 0 makes no falling
* edge and the registers stay unknown. The logic's rst_n is forced high at 1 ps and low at 3 ps, then
* follows the port: a reset edge whatever the deck does, and the outputs valid 0.1 ns into the run.
Vraise raise vss PWL(0 0 1p {vdd} 2p {vdd} 2.5p 0)
Vlower lower_n vss PWL(0 {vdd} 3p {vdd} 3.5p 0 4p 0 4.5p {vdd})
Apower_on [raise lower_n] [raise_digital lower_n_digital] threshold
Araise [rst_n_input_digital raise_digital] rst_n_raised_digital reset_or
.model reset_or d_or(rise_delay=1e-12 fall_delay=1e-12)
Alower [rst_n_raised_digital lower_n_digital] rst_n_logic_digital reset_and
.model reset_and d_and(rise_delay=1e-12 fall_delay=1e-12)

* LOGIC
Alogic [ rst_n_logic_digital ref_clk_digital q_digital d2_digital fb_digital k3_digital k2_digital k1_digital k0_digital
+ integral_step7_digital integral_step6_digital integral_step5_digital integral_step4_digital integral_step3_digital
+ integral_step2_digital integral_step1_digital integral_step0_digital
+ acc_preset15_digital acc_preset14_digital acc_preset13_digital acc_preset12_digital acc_preset11_digital
+ acc_preset10_digital acc_preset9_digital acc_preset8_digital acc_preset7_digital acc_preset6_digital
+ acc_preset5_digital acc_preset4_digital acc_preset3_digital acc_preset2_digital acc_preset1_digital
+ acc_preset0_digital sdm_preset2_digital sdm_preset1_digital sdm_preset0_digital ]
+ [ dac6_digital dac5_digital dac4_digital dac3_digital dac2_digital dac1_digital dac0_digital prop_en_digital
+ win_digital ] gv_loop_vvp
* The compiled logic is gv_loop.vvp in the run folder (bench/cosim/build.sh FOLDER copies it there);
* ngspice lowers the case of sim_args, so the name stays lower case and relative.
.model gv_loop_vvp d_cosim(simulation="ivlng" sim_args=["gv_loop.vvp"] delay=100e-12) $ clock to output of a kit flip-flop

* OUT OF THE LOGIC
Acell [ dac0_digital dac1_digital dac2_digital dac3_digital dac4_digital dac5_digital dac6_digital prop_en_digital
+ win_digital ]
+ [ dac0_cell dac1_cell dac2_cell dac3_cell dac4_cell dac5_cell dac6_cell prop_en_cell win_cell ] cell_output
.model cell_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80e-12 t_fall=80e-12) $ a logic cell's edge
* toggling lines through kit gates at transistor level
* Each DAC line is ORed with a preset line of the deck. The operating point sees the logic's outputs at 0, so
* the preset lines carry the code that the logic holds in reset until the logic drives it itself; the deck
* then drops them. A kit OR gate drives like the buffer it stands for.
Xbuffer_dac0 dac0 dac0_cell preset0 vddd vss sg13g2_or2_1
Xbuffer_dac1 dac1 dac1_cell preset1 vddd vss sg13g2_or2_1
Xbuffer_dac2 dac2 dac2_cell preset2 vddd vss sg13g2_or2_1
Xbuffer_dac3 dac3 dac3_cell preset3 vddd vss sg13g2_or2_1
Xbuffer_dac4 dac4 dac4_cell preset4 vddd vss sg13g2_or2_1
Xbuffer_dac5 dac5 dac5_cell preset5 vddd vss sg13g2_or2_1
Xbuffer_dac6 dac6 dac6_cell preset6 vddd vss sg13g2_or2_1
Xbuffer_win win win_cell vddd vss sg13g2_buf_1
* static line through a kit buffer's output resistance
XRprop_en prop_en_cell prop_en vss rppd w=0.5u l=2.6u b=0 $ 1.46 kohm: sg13g2_buf_1 pulls down with 1.1, up with 2.0 kohm
.ends gv_logic_cosim
