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
     - Pending: model lock_us over 100 seeded starts and logic cases for each N. The loop bench already starts
       its ring by ALIGN's hold and release.
   * - 2
     - The wide gear's integral step against the proportional step, with the DAC lag, grows a limit cycle of
       ±2200 ppm.
     - fatal
     - Wide gear as a digital proportional term plus a small integral step, sized with the DAC pole counted;
       gear change on sign-change density.
     - Pending: logic case "wide gear started in lock". gv_filter has the gear and step ports.
   * - 3
     - The sequencer had no timeout, so a failed acquisition gave neither lock nor CAL_FAIL.
     - serious
     - Timeouts on every state, one retry from SEARCH, then CAL_FAIL.
     - Pending: logic case with an oscillator model that cannot reach the target.
   * - 4
     - Lock held while a drifting word rails and the loop slips a cycle every 250 cycles.
     - serious
     - Lock and drop rules on decision balance, word margin and the d2 count.
     - Pending: logic cases with the band table shifted 1 % after lock and the reference at 40 MHz.
   * - 5
     - Bandwidth scales with the square of the proportional gain, so one fixed gain cannot hold 0.5 to 2 MHz
       over corners and N.
     - fatal
     - The proportional unit acts only in a window of k d2 cycles after each fb rise (gv_window); k per N from a
       register. The unit keeps its 0.02 % step.
     - gv_window in the RTL testbench (widths for k = 0 to 9). Pending: model bw_mhz at 3 corners and 3 N, and
       the band bench's prop_ppm_min/max.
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
     - Pending: logic cases at 0.5 % inside and outside the end band.
   * - 9
     - Stopping the ring before the mux has left it freezes clk_out; an asynchronous clear cuts a pulse in
       flight.
     - serious
     - cmux clears a side asynchronously only through that side's dead input; the disable sequence moves the mux
       to bypass first.
     - ``bench/mux.sp`` (row mux_pulse) with 8 select phases and a dead-side case. Pending: the disable sequence
       in the logic.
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
     - Pending: start bench. cgm_bias starts from a 1 µs ramp at every corner (``bench/cgm_bias_tb.sp``).
   * - 14
     - The jitter budget counted a noiseless bang-bang dither as random jitter.
     - minor
     - Random jitter from the model run with noise sources; the noiseless limit cycle is printed apart.
     - Pending: model rj_ps.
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
     - Pending: model bw_mhz (rule kept with the model's entry in ``signoff/pending``).
   * - S3
     - A retry after loss of reference runs the band search with the outputs still on the loop.
     - serious
     - Every entry to SEARCH, retries included, first completes RELOCK's switch to bypass and phase gating.
     - Pending: logic case "reference returns after drift".
   * - S4
     - A reference lost during ALIGN stops d2 and the state timeout, so LOR never rises.
     - serious
     - A one-shot of about 40 ns (rppd and cap_cmim) releases ring and dividers without a reference edge.
     - Pending: logic case "loss during ALIGN".
   * - S5
     - a_dead = lor clears the bypass enable while a returning reference pulse is high, a 0.3 ns pulse.
     - serious
     - Assert a_dead only when lor is high and the loop side is selected.
     - Pending: the logic that drives a_dead, and a short reference pause in the mux bench.
