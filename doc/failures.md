# Design failures

Each entry is a failure met while designing, with its cause and the fix. Entries marked open are not fixed yet
and stand in `signoff/pending` or in the README's results where they touch a row.

## Oscillator (dco_cell, dco_bank, dco_prop, dco)

- The ring stuck in a common-mode latch (stage A both high, stage B both low). R_s ran from each input to the
  opposite output, which also cut the differential gain. Fixed by wiring it input to output of the same polarity,
  as in the letter, at 2.6 kΩ (3.1 kΩ still latched at ff_cold, band 255).
- The first ring ran at 2 GHz on 0.4 mA with device capacitance alone. Fixed with an 8.5 × 8.5 µm cap_cmim across
  each stage.
- The frequency drifted 7 % over 30 ns after hold release. The first hold state pulled both tails to 0.1 V, the
  bank fell into triode and its gate charge kicked nbias by 44 mV. Fixed by clamping r0 low and r180 high, so the
  tails keep their running level, and 2 pF on nbias. A 1.5 % drift over 20 ns remains.
- The first count was 192 devices against 180. Fixed by one switch a segment shared by both halves, one M_S a
  cell, and switching the proportional sides off instead of dumping them.
- Open: band step above 0.8 % below band 40 (2.3 % at band 0). The cell's frequency goes as the square root of
  the tail current, so the 3:1 range needs a 9:1 current ratio and the base can only be about 10 units a half.
  The 3.8 % fine range still covers the step.
- Open: band 0 at ss_hot sits at the start-up threshold (4.5 mV swing). The tail latch cannot beat the R_s
  conductance at 0.17 mA, and a larger base moves band 0 at ff_cold above 392 MHz.
- Open: the proportional step has the wrong sign at band 255 (−164 ppm). The frequency depends on tail
  capacitance (−45 ppm/fF at band 255, +10 ppm/fF at band 64) and the unit's side nodes (about 6 fF) hang on the
  tails only when switched in. The side-node capacitance must stay on the tails in every state. The same effect
  puts neutral 17 ppm off midway at band 64.
- Open: the fine range falls below 3 % above band 128 (1.4 % at band 255), since M_S and M_C both lose effect at
  high tail current.

## DAC, bias and reference receiver

- One inverter a bit gave a vc that falls with the code, and two inverters a bit with a seven-section ladder and a
  separate filter resistor came to 44 devices against 40. Fixed by taking d0 to d2 as binary legs into the fourth
  ladder node and using the ladder's own 20 kΩ output resistance as the filter resistor, with 5 pF (τ = 100 ns).
- The pbias diode carried 2.6 % more than the nbias diode, from channel-length modulation in its mirror partner.
  Fixed by widening that device and retuning the resistor (now within 0.1 %).
- refrx edges were 118 ps with 2 ns input edges, since at its threshold the Schmitt stack has little drive for the
  NOR input. Fixed by making both stages 1.5 times wider (72 ps at tt, 95 ps at ss_hot).
- The cgm_bias bench read −2.5 µA with pd asserted. Trapezoidal integration rang ±2.7 µA from step to step at the
  1 Ω supply, while the operating point gives 5 nA. Fixed by averaging every current over a window.
- The refrx bench stopped on "timestep too small", because the load inverters sat on an ideal supply. Fixed with
  1 Ω in series, as on every other supply.

## Phase buffers and dividers

- div456 never left reset. Its next-state gate could not overpower the keeper through the pass gate. Fixed with
  weaker keepers (0.15/0.8 µm) and 2 µm PMOS in the next-state gate.
- div456 fb edges were 97 and 136 ps, driven from the weakly held node. Fixed by driving fb and fbb from the
  strong node.
- The divider's state-dependent clock load moved alternate phase edges of qbuf by 13.7 ps peak to peak. Fixed by
  buffering pa off the sense latch (1.9 ps now).
- qbuf phase edges were 370 ps with 47 % duty at 850 MHz. Fixed by a larger output gate clocked from the
  buffered pa.
- qbuf reached 104 devices against 100 once the buffers were in. Fixed by making the first retiming flop's master
  a pass gate on en (96).
- A stronger sense latch, tried against the common-mode duty error, stopped stage A at 0.4 V swing. The weak
  latch was kept.
- Open: qbuf duty moves 3.3 % per 100 mV of ring common mode (53.2 % at 0.5 V, 46.6 % at 0.7 V), from the
  single-ended threshold of the pa inverters.

## Phase detector and clock mux

- With full-swing inputs the StrongARM decided near the end of the clock ramp, a +58 ps threshold. Fixed by equal
  rppd delays in d and db (−0.35 ps at tt).
- A NAND latch on the sense outputs loaded them by its held state, a memory of 8 to 11 ps. Fixed with isolation
  inverters and a ratioed set/clear latch (0.6 ps).
- q edges near 300 ps, with the set devices too weak against the keeper. Fixed with 3 µm set/clear devices.
- Open: the bbpd decides a 1 ps difference in 1.27 ns at tt against the plan's 1 ns. The input RC keeps the inputs
  moving 150 ps after the edge and fights regeneration near threshold.
- Open: the bbpd offset is +8.6 ps at ss_hot and −8.8 ps at ff_cold. The rppd delay follows the resistor corner
  and the sense lag follows the transistor corner.
- The cmux bench's `meas ... from=` re-found the previous crossing at ff_cold and ended its edge loop early,
  hiding the dead-side case. Fixed by retrying 30 ps later.

## Logic and d_cosim

- The asynchronous preset load did not map, since the kit has no flop with asynchronous load. Fixed by clearing
  the registers and muxing the preset in until the first update after reset.
- Yosys gave each of the 27 falling-edge flops its own clock inverter. Fixed with `opt_merge` after mapping.
- A window opened at reset release when fb was already high. Fixed by a register that holds "fb was low", reset
  to 0.
- OpenSTA's `set_power_activity -activity` scales by the fastest clock whatever clock is named, which set q six
  times too high. Fixed with `-density`.
- Icarus sets d_cosim inputs to 0 before its processes wait, so a reset held low from time 0 was never seen and
  the logic stayed unknown. Fixed with a power-on reset edge inside the d_cosim fragment.
- A run folder held a link to the compiled logic, and a clean build removed it. ngspice only warned
  ("mismatched XSPICE/co-simulator input counts") and ran with the logic's outputs at 0. Fixed by copying the file,
  and the loop command treats that warning as fatal.
- Two d_cosim instances in one deck crash ngspice. The loop deck has one.

## Loop bench

- The first open runs measured the ring 12 ns after its release and chose a word 0.6 % off. The ring's bias
  (nbias, kicked by the tail step at release) and the DAC's RC node settle for about 100 ns. Fixed by closing the
  loop at the ninth reference edge and measuring frequency from 120 ns on; the DAC filter went from 5 to 2.5 pF
  (τ 51 ns) so that the RC node settles within a few reference cycles.
- The search for the word crept one code a run, because the short code-search runs see the unsettled ring. Fixed
  by stepping the three-word run by the local slope.
- Two open runs at neighbouring codes put their first fb edge half an fb period apart. div456 resets
  synchronously and was released together with the ring, so the operating point chose its state. Fixed by
  releasing the divider reset three d2 cycles after the ring.
- The first closed runs started 2.8 ns away from lock instead of 42 ps. The operating point converges only through
  ngspice's transient fallback, which ignores `.ic`, and the logic's outputs are 0 there, so the RC node started
  at 0 V. Fixed by ORing each DAC line with a preset line of the deck that carries the held code until the ring's
  release, and a 100 ns transient fallback (the default 10 µs one failed with those lines in).
- The bbpd + proportional-unit bench first read −145 ppm for a +200 ppm step. Its three intervals fell inside the
  ring's settling after release, whose curvature beat the step. Fixed by deciding from 125 ns on.
- Open: the loop at tt settles with fb's mid-supply crossing about 25 ps after ref_clk's, not at 0 ps. div456
  drives fbb one inverter ahead of fb (37 ps at tt), and the StrongARM decides on the crossing of d and db, so in
  the loop the detector's threshold sits about 25 ps late against fb alone (its own bench, with matched d and
  db, gives −0.35 ps). 29 decisions in 61 cycles fall on the far side of 5 ps (lock_sign), and a start set at
  +42 ps, which lands at +28 ps because fb comes 14 ps earlier in the closed run than in the open runs, leaves
  almost nothing to remove (lock_start). The fix is fb and fbb from equal paths in div456 (or db made inside the
  bbpd from d with a matched delay), then the loop run again.
- Open: started at −42 ps (landing at −56 ps) the loop overshoots to +77 ps and has not settled after 61 cycles.
  At the chosen code the DAC step is about 1100 ppm, 3.5 times the plan's, so the integral step per decision
  (1/16 word LSB) is 8.6 ppm instead of 2.4 ppm. The integral step must follow the measured DAC gain.
- Open: the loop deck has about 700 devices and takes about 45 minutes of one core at tt (search 10, closed run
  35), against the plan's 500 devices and 20 minutes; ngspice spent about 33 ms a time point on it.
- Open: the 100 ns transient fallback is too short for the DAC's RC node in the open runs. At tt, band 64,
  code 70, the open runs started with vc 53 mV low and chose their word from a ring that was still speeding up,
  so the CI run's closed loop started 435 ps early and had not pulled in after 61 cycles. A fallback of 1 µs in
  1 ns steps gives the same vc in the open and closed decks (0.65494 V in both at that code); it is not yet run
  through the loop.
