Design review
=============

The plan was reviewed twice before design work, by readers who had only the specification and the plan. They
worked concrete cases through it by hand (headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run) and reported only faults that they could show. The first review
(findings 1 to 14) was fixed in revision 2 of the plan. The second (cases S1 to S5) came after the first blocks
were built. Each row names the test or run that covers it, or says pending with the bench that will.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - After the band search the residual is up to 1.2 % with any phase; a bang-bang loop captures only about
       0.9 % in the wide gear, so no start locked within 40 µs.
     - fatal
     - FREQ (a counter loop on the word) and ALIGN (hold ring and dividers, release on a reference edge) between
       SEARCH and WIDE.
     - Logic bench cases ``cold_start_n8``, ``cold_start_n10``, ``cold_start_n12`` (the RTL around the model's
       plant) and model ``lock_us`` over 100 seeded starts for each N. The loop bench starts its ring by ALIGN's
       hold and release.
   * - 2
     - The wide gear's integral step against the proportional step, with the DAC lag, grows a limit cycle of
       ±2200 ppm.
     - fatal
     - Wide gear as a digital proportional term plus a small integral step, sized with the DAC pole counted;
       gear change on sign-change density.
     - Logic bench case ``wide_in_lock`` (integral swing under 100 ppm); see also Q9.
   * - 3
     - The sequencer had no timeout, so a failed acquisition gave neither lock nor CAL_FAIL.
     - serious
     - Timeouts on every state, one retry from SEARCH, then CAL_FAIL.
     - Logic bench case ``unreachable_target`` (CAL_FAIL after one retry); ``tb_gv_logic`` "stuck detector".
   * - 4
     - Lock held while a drifting word rails and the loop slips a cycle every 250 cycles.
     - serious
     - Lock and drop rules on decision balance, word margin and the d2 count.
     - Logic bench cases ``band_shift_after_lock`` and ``reference_40mhz`` (lock drops within two windows).
   * - 5
     - Bandwidth scales with the square of the proportional gain, so one fixed gain cannot hold 0.5 to 2 MHz
       over corners and N.
     - fatal
     - The proportional unit acts only in a window of k d2 cycles after each fb rise (gv_window); k per N from a
       register. The unit keeps its 0.02 % step.
     - gv_window in the RTL testbench (widths for k = 0 to 9); model ``bw_mhz`` at each corner and N; the band
       bench's prop_ppm_min/max (see Q5).
   * - 6
     - q = 1 (oscillator fast) was wired to the unit's up input, so the phase ran away 2 ps a cycle.
     - fatal (as drawn)
     - Polarity stated at every port; q = 1 steers the unit to its off side.
     - ``tests/test_prop_sign.py`` runs ``bench/prop_sign.sp``: bbpd into dco_prop at e = −30, +30, −30 ps.
       Loop bench row lock_sign.
   * - 7
     - q registered on the same edge that starts the next decision, so latency depended on the size of the
       error and a mid-size one went metastable.
     - serious
     - The logic captures q on the falling edge of ref_clk, half a cycle after the decision.
     - gv_loop clocks the filter on ref_clk falling; the loop bench samples q at ref_clk falling for
       sign_errors. Pending: the flow's input delay on q at both corners.
   * - 8
     - At ss_hot the search refuses a corner that the word can still reach.
     - serious
     - An unbracketed end band still goes through FREQ; CAL_FAIL only if the word saturates there.
     - Logic bench cases ``end_band_reachable`` (0.5 % inside band 255 locks) and ``unreachable_target``
       (0.5 % outside gives CAL_FAIL).
   * - 9
     - Stopping the ring before the mux has left it freezes clk_out; an asynchronous clear cuts a pulse in
       flight.
     - serious
     - cmux clears a side asynchronously only through that side's dead input; the disable sequence moves the mux
       to bypass first.
     - ``bench/mux.sp`` (row mux_pulse) with 8 select phases and a dead-side case; logic bench case
       ``disable_sequence``.
   * - 10
     - A 30 ps start leaves no margin on lock_start; a 50 ps start fails at −60 ppm preset error.
     - serious
     - Start error 40 to 45 ps, preset word from a three-word open run in the same command, RC node and SDM
       state preset, at least 60 cycles.
     - ``bench/loop.py``; the six review runs (preset errors 0 and ±40 ppm, both signs of start error) ran once
       outside CI, results in ``doc/loop_review.csv``. All kept the cycle count; the start lands 14 ps nearer
       than set and the detector sits about 25 ps late against fb, so lock_start and lock_sign stay pending.
   * - 11
     - CPU: the band bench as 512 runs and the agreement run together pass 65 minutes of CI.
     - serious
     - Loop deck under 500 devices; benches with CPU budgets; codes stepped in continuous runs.
     - The loop bench prints devices and cpu_s, recorded in the README: 727 devices, over the budget of 500.
       Pending: band bench.
   * - 12
     - A single-ended first buffer stage of minimum size gives about 2° worst of 16 samples from that stage alone.
     - serious
     - Stage A senses each ring stage differentially.
     - qbuf is differential (``bench/qbuf_tb.sp``). Pending: quad bench, 16 samples.
   * - 13
     - start_up measured from a 1 µs supply ramp cannot be under 1 µs.
     - minor
     - Origin at enable with the supply up; the ramp case must only start.
     - ``bench/start.sp`` prints dco_us from enable and the ramp case apart. cgm_bias starts from a 1 µs ramp at
       every corner and crossing (``bench/cgm_bias_tb.sp``, ``doc/crossings.md``).
   * - 14
     - The jitter budget counted a noiseless bang-bang dither as random jitter.
     - minor
     - Random jitter from the model run with noise sources; the noiseless limit cycle is printed apart.
     - Model ``rj_ps`` from the run with noise sources; ``limit_cycle_ps`` printed apart.
   * - S1
     - The phase gates took an enable from the reference domain unsynchronised; on some parts it meets a latch
       just as its phase rises, and the first pulse is short.
     - serious
     - en is retimed for each phase through two flops on that phase's falling edge, ahead of its gate.
     - ``bench/qbuf_tb.sp`` toggles en at 8 points of the period and prints min_pulse_pct over all four phases.
   * - S2
     - The bandwidth row can pass with a different k at each corner, which a chip cannot select.
     - serious
     - The model bench uses one shipped k per N at every corner; finer gain steps by alternating two window
       lengths between reference cycles.
     - The logic has one k per N with a share of cycles at k + 1 (gv_share, registers WIN8, WIN10, WIN12); the
       model bench ships a window of 4 d2 cycles at every N and corner (``bw_mhz``; bench/model.py records the
       sweep behind it).
   * - S3
     - A retry after loss of reference runs the band search with the outputs still on the loop.
     - serious
     - Every entry to SEARCH, retries included, first completes RELOCK's switch to bypass and phase gating.
     - Logic bench cases ``relock_divider_change`` and ``lor_return_after_drift``; ``tb_gv_logic`` checks the
       mux and phase gates on every SEARCH cycle.
   * - S4
     - A reference lost during ALIGN stops d2 and the state timeout, so LOR never rises.
     - serious
     - A one-shot of about 40 ns (rppd and cap_cmim) releases ring and dividers without a reference edge.
     - ``ana/ref_watch.sp`` (R10); logic bench cases ``lor_in_align`` and ``lor_in_align_longest`` at the widths
       that its deck measures.
   * - S5
     - a_dead = lor clears the bypass enable while a returning reference pulse is high, a 0.3 ns pulse.
     - serious
     - Assert a_dead only when lor is high and the loop side is selected.
     - The logic drives a_dead as lor and the loop side selected (checked each cycle in every logic case);
       ``bench/mux.sp`` has a reference that misses three edges in bypass and returns (``pause_pulse_pct``
       100.3 to 100.7 % at the three corners; 4.2 % with a_dead = lor, hand run at tt).

Review of the first loop
------------------------

The first transistor loop was reviewed as netlists and waveforms, with each block's shortest bench run at two
crossings. Findings Q1 to Q11 follow. Figures are schematic unless they say model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - Unsettled runs passed the lock rows: at tt the run started 435 ps early and still slewed after 61 cycles,
       at ss_hot the error grew from +32 to +107 ps, and both read about 14 ps peak to peak.
     - fatal
     - The lock figures come from the last 15 cycles only if the run settled (each decision at least 3 times in
       them, mean error within 3 ps of the 15 before); else they cover the whole run. The preset carries the DAC
       node's remaining move into the open runs' frequency.
     - ``tests/test_measure.py`` (a slewing record fails, a settled one passes, a dithering one whose mean moves
       fails); bench ``loop`` prints ``settled`` and ``drift_ps`` at each corner: settled at tt, ss_hot and ff_cold
       (drift −0.53, 0.14 and 0.07 ps; phase_ps 2.48, 2.27 and 4.44) in the sign-off run of the tree with the
       parked dump node, after the tt run of 9604c59 was rejected as not settled.
   * - Q2
     - div456 drove fbb one inverter ahead of fb (37 ps), so the loop settled about 25 ps late against fb.
     - serious
     - fb and fbb from two equal slaves with matched clocks, own drivers and a cross-coupled keeper.
     - ``bench/div_tb.sp`` prints ``skew_ps``: 1.97, 3.02, 2.04 ps at tt, ss_hot, ff_cold and at most 3.33 ps
       at the crossings.
   * - Q3
     - The detector's rppd trim cancels its sense lag at tt only; at ss, 1.14 V, −40 °C q sat at mid-rail.
     - fatal
     - No resistor trim: the reference and fb edges race through like skewed pairs into a NAND mutex with a
       metastability filter, which writes a small latch inside a window after the reference edge, so the sense
       lag is common to both sides. refrx ends in restoring stages, so that the clk edge no longer follows the
       source edge (its thresholds for 0.3 ns and 2 ns source edges within 0.03 ps, against 1.3 to 2.7 ps before).
     - ``bench/bbpd_tb.sp``, clocked through refrx from 0.3 ns and 2 ns edges, hand runs at the seven corners:
       offset 0.09 / 0.10 ps at tt, 0.03 to 0.27 ps elsewhere, memory at most 0.17 ps, ±1 ps decided to full
       swing within 0.84 ns, ``decisions_ok`` 1 at every corner (``doc/crossings.md``). The loop's ``sign_errors``
       (lock_sign) is the test in the loop.
   * - Q4
     - The fine slope varied 3.5 : 1 over codes, so the integral step was 3.5 times the plan's.
     - fatal
     - M_S and its latch replaced by a long PMOS into each tail (gate vc) scaled with the band, and a shorter M_C.
       Gains set in ppm from the fine-gain table (GAIN0 to GAIN7); the model fits the slope per code; the loop
       bench runs the loop only where its target code lies within codes 16 to 111. A transconductor (vc through
       150 kΩ into a held PMOS diode, copied into the tails) gave 1.09 to 1.24 : 1 in a hand deck but lagged the
       band bench by up to 4 band steps and the DAC's settling, and was taken out (``doc/failures.md``).
     - Band bench's ``slope_ratio_b64`` and ``slope_ratio_b255`` over codes 16 to 111 (CI run of 4bfcc01, with
       the bias filter, schematic): 4.10 and 12.60 at tt (down to 19 ppm a code at band 255), 2.12 and 5.44 at
       ss_hot, 2.74 and 3.08 at ff_cold. The gains in ppm (GAIN0 to GAIN7) carry the slope per group of 16 codes.
       Pending (``osc_q4_slope``).
   * - Q5
     - The proportional step changed sign near band 171, and ss_hot locked at band 201.
     - fatal
     - Each half of the unit is steered between its tail and a dump, with a dummy half on the tail when the real
       one is dumped; slices grow with the segment; the dumped halves sit on a node that an amplifier holds at
       the mean of the two tails.
     - Band bench's ``prop_ppm_b0`` to ``prop_ppm_b255`` (CI run of 4bfcc01, with the bias filter, schematic):
       128 to 207 ppm at tt, −37 (band 0, reversed, where no target lies) to 189 at ss_hot, 172 to 384 at
       ff_cold, against 180 to 220; ``make kick`` (``bench/prop_kick.py``, before the filter) at bands 0, 64 and
       255 of the three corners: kicks at each change of q −0.53 to +1.14 ps. The spread is not mended and no
       calibration absorbs it: the narrow windows are set per N so that the bandwidth holds 0.5 to 2 MHz at the
       three corners with it (R7).
       Pending (``osc_q5_step``).
   * - Q6
     - Band 0 did not start at the crossings and sat at threshold at ss_hot.
     - serious
     - R_s is a 40 kΩ rppd with a 24 µm PMOS beside it whose gate is on the tail, so the load scales with the band
       current; a 1.25/1 µm latch to vss takes the low side below the tail at band 0; the tail latch is 16 µm and
       the base 8 units.
     - Bench ``start``: ``dco_us`` 0.30 µs at tt, ss_hot and ff_cold for band 0 at DAC 0 and band 255 at DAC 127;
       ``bench/dco_ends.sp`` on the project's cgm_bias at the seven corners, every one starting and switching the
       phase buffer (``doc/crossings.md``, hand runs, schematic); band bench: no band short of full swing at the
       three corners (``signoff sim`` of the band bench on the trimmed bits and 41 µA bias, schematic).
   * - Q7
     - The loop cost 22 to 45 minutes of one core a corner, and the CI run 96 minutes.
     - serious
     - Search on the oscillator and DAC alone (``bench/loop_search.sp``), 50 steps a cycle, secant word search,
       1 µs operating-point fallback.
     - Bench ``loop`` prints ``cpu_s`` (2073, 1299 and 2097 s at tt, ss_hot and ff_cold in the CI run of 09a3468,
       901 devices, and 63 minutes for the whole ``.ci/run`` with the band bench in it; 1820 to 2493 s and 53
       minutes at 9604c59; 596 to 758 s at low load on the earlier blocks); the CI time is in the README. Pending
       (``loop_q7_cpu``).
   * - Q8
     - The loop deck existed only as Python strings.
     - minor
     - ``bench/loop.sp`` is a plain ngspice deck; the command sets its parameters and measures.
     - Run by hand at ff_cold through ``bench/hand/run.sh`` (ngspice exit 0), and ``python3 -m gelvane.measure``
       on the bench's data file printed the bench's figures.
   * - Q9
     - WIDE's digital term was 1096 ppm at the measured slope, a ±26 ps relay cycle.
     - serious
     - WIDE in ppm through GAIN0 to GAIN7 (proportional 2 LSB, integral 9/64 LSB), after a proportional-only
       pull-in that ends on the first sign change.
     - Logic bench case ``wide_in_lock``: integral swing ±31.8 ppm (limit 100), phase 31.5 ps peak to peak, model
       plant.
   * - Q10
     - The core runs at 0.85 mW while the jitter budget assumed 4 mW.
     - serious
     - FoM measured by the model bench (ISF kicks and ``.noise``): 159.4 dBc/Hz at 0.85 mW (tt), 159.8 at 1.21 mW
       (ss_hot), 158.4 at 0.66 mW (ff_cold) at 9604c59, above the 156 of rev 3, so the core was not scaled; rj was
       26.6 ps at tt then. With the parked dump node (CI run of 09a3468): 159.2 dBc/Hz at 0.88 mW, rj 9.42 ps at
       tt, which meets the jitter row; the flicker corner is 2.0 MHz at tt and 4.8 MHz at ff_cold (pending
       ``osc_q10_power``). On the current ring, with the kicks fitted clear of the bias line's recovery (model
       bench of 8ed589e): 159.1 dBc/Hz at 0.98 mW (tt), 158.4 at 1.06 mW (ss_hot), 159.4 at 1.04 mW (ff_cold),
       flicker corners 10.2 MHz, 310 kHz and 8.6 MHz; rj 166.7 ps at tt, as the proportional correction does not
       track that flicker. With the bias filter (CI run of ea37813, model on schematic runs): 159.9 dBc/Hz at
       0.98 mW (tt, flicker corner 306 kHz), 158.8 at 1.06 mW (ss_hot, 2 kHz), 160.1 at 1.04 mW (ff_cold,
       235 kHz); rj 8.13 ps at tt with the shipped windows, of which the ring's thermal noise 3.71 ps and the
       bang-bang dither 6.46 ps. The core is still not scaled to the budget's 4 mW (pending ``osc_q10_power``).
     - Model bench ``osc_fom_dbc``, ``osc_power_mw`` and ``rj_ps``; ``doc/plots/phase_noise_tt.png``.
   * - Q11
     - The model's seeded starts covered ±1.2 %, while the residual reached 2.7 % at ff_cold, N = 8.
     - minor
     - Each N's first start runs the corner's own table; the others shift the table by up to the larger of one
       band step and the measured residual, and the bench fails if the residual is not covered.
     - ``tests/test_model_benches.py``; model ``lock_us``.

Review of the corners
---------------------

The landing of logic, model and corners was read as netlists, logic and waveforms, and the oscillator's
sensitivity to its bias line was measured by a static step. R3 to R6 were found in a first plan of the fix. Figures
are schematic unless they say model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The bias line carried the bias generator's flicker into every tail: L(1 MHz) about −84 dBc/Hz at tt from
       the bias line alone, 19 dB over the ring's thermal noise.
     - fatal
     - ``bias_filter``: a copy of the nbias diode at sixteen times its current on the generator's pbias, 500 kΩ
       rhigh into 80 pF of cap_cmim (53 800 µm²), a bypass that the logic closes in fast mode.
     - ``bench/bias_filter_tb.sp`` and ``bench/bias_sense.sp``, hand runs at tt, ss_hot, ff_cold and ff, 1.14 V,
       125 °C: 0.349 / 0.358 / 0.383 / 0.564 nV/√Hz at 1 MHz, the bias line's L(1 MHz) −127.5 / −136.4 /
       −126.1 / −130.2 dBc/Hz against −123.5 (``doc/failures.md``). Model bench at tt by source (below, R2).
   * - R2
     - The model summed the ring nodes' ``.noise`` as independent processes and counted the bias line about
       10 dB low.
     - fatal
     - Noise by named source: the ring's own devices through the ring nodes' ISF, the bias line, each tail and
       vc by a static step times their own devices' ``.noise``, each device in one source only.
     - ``tests/test_noise.py`` (K² S / (2 f²) on synthetic runs, a device in two sources fails, a ring-node run
       without the per-device split fails); model bench ``tail_isf_vs_step_db`` and its noise by source;
       ``doc/plots/phase_noise_tt.png``.
   * - R3
     - The ring's release kick behind a filter opened at WIDE would slip the phase and end in CAL_FAIL.
     - fatal (plan)
     - The bypass is closed through ALIGN, the release and the pull-in, and opens in WIDE no sooner than 100
       reference cycles after the release (CTRL 15:8, floor 100 cycles); WIDE hands over only after the opening.
       The kick on the 80 pF line is 1.36 mV at tt and settles within 0.1 mV in 72 ns with the bypass closed.
     - Logic cases ``cold_start_n8`` to ``cold_start_n12``, ``bias_band_step``, ``bias_opening_delay``,
       ``bias_delay_floor``; ``bench/bias_filter_tb.sp`` (opening step −62 / 0 / −186 ppm at tt, ss_hot,
       ff_cold); the loop bench opens the path before the loop closes.
   * - R4
     - Gate leakage behind a large resistor sags the line once the filter opens.
     - serious (plan)
     - The 80 pF keeps the drift slow: under 0.5 ppm a reference cycle at the three corners and 0.9 ppm at ff,
       1.14 V, 125 °C, against 5 ppm that the narrow integral tracks; the offset is −790 / +1130 / −580 ppm
       at tt, ss_hot and ff_cold. Leakage-free mirrors were not used, and the sag settles after the lock flag,
       not before WIDE. The model bench measures the path at its noise band (``bench/noise/bias_open.sp``: the
       step at the opening, the sag from the closed and open operating points, the time constant from the
       line's −3 dB point, the noise that the opening freezes) and the plant carries them.
     - ``bench/bias_filter_tb.sp`` at four corners; model ``lock_us`` and ``bw_mhz`` at three corners with the
       figures in (the bench's log prints them); the fix that R4 names stays open (``review_r4_leakage``).
   * - R5
     - The filter's resistor noise alone would exceed the budget at 12 to 22 pF.
     - serious (plan)
     - 80 pF behind 500 kΩ; the resistor is in the bias line's ``.noise``.
     - ``bench/bias_filter_tb.sp``; model noise by source.
   * - R6
     - A bypass decoded from the state closes at a loss of reference while the outputs run.
     - minor (plan)
     - ``bias_fast`` is a flop of its own, set in OFF, START, SEARCH, RELOCK and on a band step, cleared only by
       the timed opening.
     - Logic cases ``lor_stopped_low``, ``lor_stopped_high``, ``lor_in_align``, ``bias_lor_before_opening``.
   * - R7
     - One register set cannot hold 0.5 to 2 MHz at every corner while the corners' noise differs.
     - serious
     - One set, per N and the same at every corner: windows of 3.125, 2.25 and 2.875 d2 cycles (WIN8, WIN10,
       WIN12 = 0x23, 0x42, 0xE2) and a 5 ppm narrow integral, refitted on the quiet bias line with the bias
       path's figures. A window calibrated from the rate of sign changes of q was tried in the model and not
       built: at one rate the bandwidth differs about two to one between tt and ff_cold (``doc/failures.md``).
       The proportional step's spread (Q5) is not mended or calibrated out; the bandwidth holds with it.
     - Model ``bw_mhz`` at the three corners and every N in CI (CI run of ea37813: 1.52 / 1.33 / 1.21 MHz at tt,
       1.15 / 0.94 / 1.36 at ss_hot, 1.38 / 1.35 / 1.64 at ff_cold for N = 8 / 10 / 12); ``lock_us`` 38.2 µs at
       worst (ss_hot, N = 8).
   * - R8
     - ``agree`` is not in the configuration, and the model's detector threshold came from ideal edges.
     - serious
     - ``agree`` at tt, ss_hot and ff_cold in ``signoff/gelvane.toml``: the transistor loop from a 42 ps step at
       the loop bench's window (N / 2), the model from its state on the fit of the lock band alone (DAC,
       fine curve and proportional step, detector threshold). The detector run drives the detector through
       refrx, div2, div456, the clock mux, the one-shot's input and the wire estimates: +2.19 ps at tt.
     - ``agree.step_error_pct`` at three corners: 12.4 / 14.4 / 15.7 % at tt, ss_hot and ff_cold (CI run of
       261cf8b, schematic deck, model); pytest ``test_detector_threshold_from_a_synthetic_run``.
   * - R9
     - CI takes 76 minutes and 354 CPU-min, too long for a machine of 2 cores.
     - serious
     - The band bench computes every band from the bank's structure (segment levels, tops and bit weights a zone,
       at both DAC ends): 637 to 751 CPU s a corner against 2292 to 2619, the same band 0 and band 255, the
       structure within 0.22 of a band step of the sweep of every band (``make bands`` keeps that sweep). The
       model bench's noise runs are lighter (2647 CPU s at tt by hand against 4069). The loop's word search
       takes its next code from the two open runs nearest the target. ``agree`` fits the lock band alone.
       Not met: CI's whole CPU stays above 220 CPU-min (README, CI time).
     - Every bench prints ``cpu_s`` (the deck benches through ``bench/cpu.sh``); README records CI's time.
       Pending (``loop_q7_cpu``).
   * - R10
     - The ALIGN one-shot exists only in the logic bench's harness.
     - serious
     - ``ana/ref_watch.sp``: each reference edge empties a timer (rppd 60 kΩ into cap_cmim 0.61 pF) through a
       0.7 ns edge pulse, and a Schmitt trigger releases ring and div2 33.6 to 59.0 ns after the last edge over the
       seven corners (schematic); pd holds it empty and the ring held.
     - Deck bench ``ref_watch`` at the three corners (no release while the reference runs, none in pd); logic
       bench cases ``lor_in_align`` and ``lor_in_align_longest`` at the shortest and longest widths that its
       deck measures at tt, ss_hot and ff_cold.
   * - R11
     - The transistor loop has closed only at N = 12 and never at a crossing.
     - serious
     - The loop deck's operating point at ss, 1.14 V, −40 °C looped between XSPICE's analog and event solutions,
       each alternation running gmin, source stepping and the transient fallback again: ``noopalter`` takes the
       first analog solution (at tt within 0.2 mV of the other way). The closed run lasts 80 cycles and prints
       ``settled_cycles``, the cycle from which its settling test passes (42 to 58 in the runs below).
     - ``doc/corners.md``: the loop at N = 8, 10 and 12 at tt and at ss, 1.14 V, −40 °C, every row met
       (schematic, tree of ce51941 to 802d18d). ``make corners`` runs every N at tt, ss_hot, ff_cold and the
       crossing; not yet run whole on one tree. ss_hot and ff_cold at N = 8 and 10 ran first on 417d14d: each
       settled with every lock row met, and agreement missed at ss_hot, N = 10 (25.19 %, T9). Pending
       (``review_r11_every_n``).

Review of the bias path and agreement
-------------------------------------

The landing of the bias path, the noise by source, the agreement bench and the ALIGN one-shot was read as
netlists, logic and waveforms, its CI run was repeated on a clean clone, and 1000 seeded cold starts were run on
that run's tables. T5 to T7 concern the drawn core and stand open until it is drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - CI took 107 minutes and 643 CPU-min; the loop and agree benches ran the same search, window and deck at
       each corner.
     - serious
     - One transistor run a corner: the loop bench fits the lock band (DAC, fine curve near the held codes,
       proportional step, detector threshold) beside its closed run, runs the model from the closed run's band,
       preset word and first error, and prints ``step_error_pct`` over the whole closed run; the row
       ``agreement`` reads ``loop.step_error_pct``; ``agree`` is gone. Each bench prints ``cpu_s``.
     - ``loop.step_error_pct`` 12.4 / 14.4 / 15.7 % at tt, ss_hot and ff_cold (CI run of 862f25c, schematic
       deck, model), every lock figure as in the CI run of 261cf8b; ``tests/test_model_step.py``,
       ``tests/test_measure.py`` (step error and pull-in rate). The CI run of 0b9fb3f, with signoff's jobs and
       the benches' token pool sharing the cores (``tests/test_spice.py``) and the model bench's cuts, took 59.3
       minutes and 286.7 CPU-min against 55 and 350 (71.0 and 346.6 in that of 862f25c); the model bench 1719
       to 1884 CPU s against 2200; CPU by bench in the README; the missed lines stand in ``signoff/pending``
       (``loop_q7_cpu``).
   * - T2
     - At tt the closed run stops in KLU at 636 ns and runs whole again in SPARSE; a retry at 32 ps reran the
       closed run alone, whose preset came from open runs at 33 ps.
     - serious
     - Cause found, not mended: trapezoidal integration leaves the stiff nodes of the detector (and the kit
       devices' gate-resistance nodes) ringing from step to step at the deck's 25 to 33 ps, and the mutex's
       regeneration from a near tie started inside that ringing. Gear in the loop decks ran through at tt
       (step_error_pct 11.75) but moves the transistor loop's pull-in 1.7 times and the ring 0.29 %, and costs
       1.5 times the CPU; trap damped with xmu 0.4 missed agreement (26.9 %); neither is taken until the deck's
       accuracy at its step is settled (T9, ``doc/failures.md``).
       The SPARSE guard stays and is printed (``closed_sparse``, ``closed_klu_lost_cpu_s``, ``sparse_runs``); a
       stop on the time step moves every later loop run of the corner to 32 ps, runs the plan's open runs again
       at that step and presets the closed run from them.
     - ``tests/test_measure.py`` (a stop keeps its files, the retry replans first, a second stop fails);
       ``bench/bbpd_tie.sp`` (hand bench: the mutex bisected onto its tie, ringing 20.5 mV with trap, 3.4 with
       gear); in the CI run of 862f25c tt fell back (``closed_sparse`` 1, 423 CPU s lost), ss_hot and ff_cold
       did not. Pending (``review_t2_klu``).
   * - T3
     - The quadrature bench costs 173 CPU s a sample.
     - serious
     - The operating point by the transient fallback alone after each ``reset`` (gmin and source stepping failed
       in many draws and cost 6 to 13 s a run), KLU, and a search from the nominal band that takes the band
       nearest 600 MHz, with a short probe that stops a run early where the band is far. Netlist untouched.
     - ``signoff sim`` of the quad bench at tt before and after (16 seeds): every ``error_deg`` within 0.003°
       (worst 3.657° before, 3.659° after, sample 15); 93 to 157 CPU s a sample before, 26 to 63 after (mean
       45), read from the ngspice processes on a shared machine; ``tests/test_quad_deck.py`` (the search from
       below, from above and between two neighbours). Three samples take two full runs and read 58 to 63 s.
   * - T4
     - Lock time has no margin at ss_hot: the worst of 100 starts 38.2 µs, one of 1000 at 40.1 µs.
     - serious
     - Where the time went at ss_hot: NARROW's lock windows failed on the ones count, the bias line's sag
       drifting the ring 0.45 ppm a cycle against a narrow integral of 3.4 ppm a step; and FREQ's first hand-over
       window opening while the counted phase sat still on a count. Fixed in the logic and the model: a drift
       path in the filter (a third integrator from the bias opening through NARROW, holding and leaking in
       LOCKED) and a second hand-over window in FREQ that opens again at each onward step of the counted
       phase. The lock detector and the register set are as they were; the CI bench runs 300 starts.
     - 1000 seeded starts by hand on the model bench's tables (``doc/failures.md``): worst 36.06 µs or less at
       every corner and N but ss_hot, N = 10 (37.54 µs, one start, 768 cycles in NARROW); logic case
       ``drift_tracked``, ``tests/rtl/tb_gv_freq.sv``, ``tests/test_model_loop.py``. Pending
       (``review_t4_lock_margin``).
   * - T5
     - The quadrature margin is a draw of 16 seeds that every netlist change redraws.
     - serious
     - Not built: sizing the carriers for half the spread before the core is drawn, 64 seeds by hand.
     - Pending (``review_t5_quad_margin``).
   * - T6
     - Band 255 at ss_hot and band 0 at ff_cold leave 6.5 and 8 % for extraction.
     - serious
     - Not built: placement first, routes in ``dco_wires``, re-centring, XCL trimmed on the extracted core.
     - Pending (``dco_layout``, ``review_t6_range_margin``).
   * - T7
     - The model's noise sorts devices by instance path, which a flat extracted netlist does not keep.
     - serious
     - Not built: devices mapped through the LVS cross-reference, a test that fails on an empty group.
     - Pending (``review_t7_noise_map``).
   * - T8
     - ``power_mw`` counted the logic's loop part alone (0.31 mW of 3759 cells).
     - minor
     - OpenSTA on the whole ``gv_logic`` locked at N = 12, each register's rate and held value stated, gates held
       to one change per clock edge: 2.93 mW at the typical Liberty.
     - ``tests/test_power.py`` (within 15 % of a gate-level simulation of the locked logic, 2.75 mW; an extra
       flop and a missing netlist fail); ``loop.logic_power_mw`` in CI.
   * - T9
     - At ss_hot the transistor loop pulls in 1.24 times faster than the model.
     - serious
     - Not mended. The transistor loop carries no more proportional gain than the fit: in lock its unit steps
       158 ppm at ss_hot against the static run's 167. Three measurement errors made most of the gap (open runs
       over 23 periods where the dividers repeat every N, the fit's fine runs over odd and even period counts,
       the static step's late start) and the deck's edge times move about 4 ps with its 33 ps time grid. The fix
       of the three, tried on a branch, took ss_hot to 11.6 % but the model bench at tt to 2.74 MHz, over the
       bandwidth row, and is not in this tree (``doc/failures.md``).
     - ``loop.pull_in_ratio`` at every corner in CI; 1.30 at ss_hot, N = 10, where agreement reads 25.19 %
       (``doc/corners.md``). Pending (``review_t9_loop_gain``).

Later findings
--------------

Faults found in the landed design by runs outside the reviews, each with its case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Only pa0 carries the divider and mux; stage B forms ph180 from it: 4.80° at tt, no mismatch.
     - serious
     - Three fixes met the row; each moved the loop's agreement past 20 %. None taken.
     - ``bench/quad.sp``. Unmet (``quadrature``).
   * - L2
     - Outside FREQ the watchdog waited a fixed 30 d2 cycles: a reference lost in START or at slow search bands
       flagged up to 9.27 periods late.
     - serious
     - The watchdog counts periods that it measures itself; a held ring that runs flags after 8 d2 cycles.
     - Logic cases ``lor_early_tt``, ``lor_early_ss_hot``, ``lor_early_ff_cold``: worst 4.77 periods.
