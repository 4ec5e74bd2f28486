Gelvane loop at N = 12 with behavioural analog blocks and the loop logic through d_cosim
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/bench/cosim/gv_logic_cosim.sp
* the logic runs from gv_loop.vvp in the run folder: bench/cosim/build.sh FOLDER puts it there
.include $ROOT/bench/behav/ref_behav.sp
.include $ROOT/bench/behav/bbpd_behav.sp
.include $ROOT/bench/behav/dac_behav.sp
.include $ROOT/bench/behav/dco_behav.sp
.include $ROOT/bench/behav/div_behav.sp

* SETTINGS
* The oscillator meets 600 MHz at word_exact; the logic starts at the preset word, so the preset error is
* (word - word_exact) * 39 ppm. e_start = t(fb) - t(ref_clk) at the first reference edge: positive = fb late.
.param f0=600e6 word_exact=517.3 word=517 e_start=42e-12 k=6 first_edge=21.5n cycles=64
.param f_start={f0*(1+0.04*(word-word_exact)/1024)}
* ring to fb: 1 ps oscillator, 40 ps and 60 ps dividers, less the reference's 1 ps
.param path=100e-12
* The dividers start on the ring's first rise, so that rise comes 12 ring periods before the fb edge that
* meets the reference's first rise.
.param ring_first={first_edge+e_start-path-12/f_start}
.csparam half={vdd/2}
.csparam cycles={cycles}
.csparam t_stop={first_edge+(cycles+0.5)*20n}
.csparam first_edge={first_edge}

* SUPPLIES
Vvddd vddd_source 0 {vdd}
Rvddd vddd_source vddd 1 $ supply resistance
Vvss vss 0 0

* RESET
* released before the reference's first falling edge (11.5 ns: it starts high)
Vreset reset_source 0 PWL(0 0 0.5n 0 0.6n {vdd})
Rreset reset_source rst_n 100 $ source impedance

* LOOP
Xref vss ref_event ref_clk ref_behav first_edge={first_edge}
Xbbpd vss ref_event fb_event q bbpd_behav
Xlogic vddd vss rst_n ref_clk q d2 fb d0 d1 d2code d3 d4 d5 d6 prop_en win gv_logic_cosim
+ k={k} acc_preset={64*word+32} sdm_preset=0
Xdac vss d0 d1 d2code d3 d4 d5 d6 vc dac_behav tau=50n vc_preset={vdd*word/1024}
Xdco vss vc q prop_en win ring dco_behav f0={f0} vc_lock={vdd*word_exact/1024} fine=0.04 step=200e-6
+ phase={1.5-f_start*ring_first}
Xdiv vss ring d2_event fb_event d2 fb div_behav

.options method=trap
.control
tran 5p $&t_stop 0 5p
* PHASE ERROR AT EACH REFERENCE EDGE
let errors = vector(cycles)
let sign_errors = 0
let i = 1
while i <= cycles
  let t_from = first_edge + (i - 1.5)*20n
  let t_decided = first_edge + (i - 1)*20n + 2n
  * measured as a difference: a meas result keeps six digits, too few for a picosecond in absolute time
  meas tran difference trig v(ref_clk) val=$&half rise=$&i targ v(fb) val=$&half td=$&t_from rise=1
  meas tran q_after find v(q) at=$&t_decided
  let error = difference*1e12
  let errors[i-1] = error
  if (error > 5) & (q_after > half)
    let sign_errors = sign_errors + 1
  end
  if (error < -5) & (q_after < half)
    let sign_errors = sign_errors + 1
  end
  echo edge $&i error_ps $&error q $&q_after
  let i = i + 1
end
let last = errors[cycles-15,cycles-1]
let phase_ps = vecmax(last) - vecmin(last)
let mean_ps = mean(last)
let start_ps = errors[0]
let removed_ps = abs(start_ps - mean_ps)
echo start_ps = $&start_ps
echo phase_ps = $&phase_ps
echo mean_ps = $&mean_ps
echo removed_ps = $&removed_ps
echo sign_errors = $&sign_errors
.endc
.end
