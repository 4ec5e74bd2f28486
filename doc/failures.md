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
- Open (review finding Q6): band 0 does not reach full swing at any corner (tt: 43 mV on r0, steady over 300 ns)
  and does not start at ss_hot, ff_hot_low and ss_bcs; band 255 at the highest control voltage does not start at
  ff_wcs (`doc/crossings.md`). At 80 µA a cell the swing is about the tail current times R_s (2.6 kΩ) and the PMOS
  pair is not current-limited. A 10 kΩ R_s gives full swing at band 0 (0.84 V differential at tt, 225 MHz) but
  latches the ring at band 255 at ff_cold and ff_wcs; a 12 µm PMOS pair avoids the latch but drops band 255 to
  640 MHz at tt. The cell needs a load that scales with the band current.
- The proportional step had the wrong sign at band 255 (−155 ppm, +209 ppm at band 64, tt). The frequency
  depends on tail capacitance (−45 ppm/fF at band 255, +10 ppm/fF at band 64) and the unit's side nodes (about
  6 fF) hung on the tails only when switched in. Fixed by steering each half of the unit between its tail and a
  dump, with a dummy half of the same drains taking the tail when the real one is dumped (one switch each way),
  so the tail capacitance no longer depends on the state.
- With the side nodes fixed the step still fell from 146 ppm (band 64) to 76 ppm (band 255) at tt, since the
  ring's frequency goes as I^0.45 at band 64 and I^0.28 at band 255. Fixed by slices that grow with the segment:
  172 to 197 ppm at tt over bands 64 to 255 (scratch runs of the band bench's checked-band functions).
- Open (Q5): the step is positive everywhere but spans 113 to 381 ppm over the corners (ss_hot low, ff_cold high)
  against 180 to 220 ppm. The ring's gain against current moves with the corner, and a fixed current ratio
  cannot hold ±10 %.
- The fine slope varied 14 : 1 at band 64, tt. M_S is a switch: the switched latch's whole effect (2.5 %) fell
  where M_S turns off (vc 0.45 to 0.65 V), and below 0.3 V nothing moved the frequency. Fixed by M_P, a long PMOS
  from vdda into each tail with its gate on vc, scaled with the band like M_C; M_S and its latch are gone.
- The slope then dipped at vc 0.3 to 0.45 V at bands 192 and 255 (17 ppm a code against 150 at vc 0.1), since
  the long M_C put its channel on the tail when it entered triode. Fixed with the same W/L at a third of the area,
  and a stronger M_C and weaker M_P from segment 8 up.
- Superseded (Q4, see the next note): the slope ratio over codes 16 to 111 was 1.72 to 2.26 at tt, up to 2.60 at ss_hot and 1.77 to 1.88
  at ff_cold, against 2 : 1. With M_S gone the fine range fell from 4.4 % to 2.4 % at band 64, tt (1.8 % at
  ss_hot), which the band overlap at the low bands must be checked against.
- (Q4) With M_C and M_P on vc the slope ratio over codes 16 to 111 was 1.72 to 3.77 at tt, 1.52 to 2.26 at
  ss_hot and 2.21 to 5.21 at ff_cold (bands 0, 64, 128, 192, 255; a hand deck of five dco instances, each with
  its own cgm_bias, vc ramped 4 to 5 ns a code through the DAC's 20 kΩ, 8-code windows; schematic). Band 0
  peaked near code 72 (739 ppm a code at tt, 999 at ff_cold), where M_P turns off as M_C turns on; from band
  128 up the slope fell from code 50 on (190 to 68 ppm at band 255, tt): M_C enters triode on a tail at 0.15 to
  0.3 V, so its current stops following vc and the channel it gains sits on the tail, which slows the ring
  there. Tried, and not kept (see two notes on): a resistive transconductor, vc through R_F (rppd 150 kΩ) into a PMOS diode held by a 5 µA
  sink from nbias, copied by PMOS slices into the tails (saturated at every band, gates moving tens of mV), and
  a fixed NMOS slice from nbias a segment that keeps codes 0 and 127 near where they were. Same deck: ratio 1.11
  to 1.17 at tt, 1.13 to 1.17 at ss_hot, 1.09 to 1.24 at ff_cold (band 64 not measured, see below; band 128 read
  2.26 with 17 time steps a cycle, step scatter, and 1.16 with 18 at 1.35 GHz); fine range 3.6 to 5.0 %.
  Band step against fine range, codes 0 and 127 held: 0→1 2.21 % against 5.13 % at tt (2.35 against 5.64 at
  ss_hot, 1.96 against 4.55 at ff_cold), 64→65 0.67 against 5.33 (0.59 against 5.08 at ss_hot; 128→129 0.41
  against 5.53 at ff_cold), 254→255 0.10 against 3.62 (0.10 against 4.26; 0.15 against 4.10). Band 0 at code 0
  is 375 MHz at ff_cold, band 255 at code 127 621 MHz at ss_hot. R_F loads vc: at tt its range is 0.067 to
  1.132 V and the DAC's time constant falls from 51 to about 44 ns.
- Band 64 did not start at ff_cold with the new fine control on the candidate cell's 16 µm R_s PMOS (common-mode
  latch within 40 ns of hold release, started at code 0, 64 or 127; with M_C and M_P on vc it latched when
  started at code 64 and ran from codes 0 and 127), so the cell's start margin was the cause; neither 0.6 times
  the PMOS current nor a sink-only control started it. With the 24 µm R_s PMOS below, the same hand deck started
  at code 64 runs bands 48, 64, 80 and 128 at ff_cold (band 64 705 MHz) and at ff_wcs (574 MHz), and the slope
  ratio is 1.12 to 1.15 at tt and 1.09 to 1.15 at ff_cold over bands 0 to 255, band 0 at code 0 at 364 MHz at
  ff_cold (schematic).
- Open (Q4): the transconductor failed in the sign-off run of the merged tree (signoff run on the working tree,
  schematic) and the bank went back to M_C and M_P on vc. The band bench's readings from below and above parted
  by up to 4.0 band steps at tt (0.75 at ff_cold), at the bands next to each segment boundary (63/64, 95/96,
  ... 237 to 242): turning a segment's PMOS slice on moves the channel charge of its gate onto xfine, a node of
  some 20 kΩ, which recovers over tens of ns while the bench steps a band every 4 to 5 ns. The loop bench at tt
  stopped because vc did not settle in its open run (means over three windows of two reference periods 0.4089,
  0.4091, 0.4093 V), and its ramp gave slope ratios near 2.0 where the slower hand deck gave 1.15. The fine core
  needs a low-impedance xfine (a larger diode current, or slices whose channel does not change as their
  segment switches) before it can come back.
- Each change of q knocked the ring 6 to 9 ps toward slow (found in the loop run, see Loop bench): the dump
  switches held a dumped half near 0.7 V while the tails sit near 0.33 V. Fixed by parking the dump node at the
  tails' level: an NMOS follower from vdda of the input pair's length (0.15/0.26 µm) at an 18 µA base current,
  one 0.15/2.08 µm leg a bank segment so that the level falls with the tails as the band rises, and 0.34 pF.
  `make kick` (`bench/prop_kick.py`, one 40 ns q pulse against a run without it, schematic) at bands 64, 128,
  192 and 255: kicks −0.08 to −1.35 ps at tt, −0.17 to −1.02 ps at ss_hot and −0.30 to −2.42 ps at ff_cold
  (park 0 to 32 mV below the tail). Band 0 sits apart: park 21 mV above the tail at tt (+1.61 ps) and 53 mV at
  ff_cold (+4.10 ps), and band 0 does not run at ss_hot (Q6); the loop does not lock at band 0 at any corner.
- The candidate cell (40 kΩ rppd R_s with a tail-gated 16 µm PMOS, 16 µm tail latch, 8-unit base) stopped at
  mid and high bands: in a scratch scan (`runs/` of the q6b copy: vc 0.6 V, q 0, 20 ns after hold release,
  schematic) band 64 never started at ff_cold, nor bands 128 to 255 at ff_wcs; in `make kick` ff_cold band 64 gave
  too few crossings. The dead state reads as the common-mode latch (r0 = r180 = 1.02 V, tail_a 0.51 V; r90 and r270
  were not saved), not a stopped symmetric ring:
  the stage whose outputs are both high carries its tail current through its own tail latch, whose gates are on
  those outputs, so its tail stays near 0.5 V and the tail-gated PMOS gets only vsg ≈ 0.5 V. The latch breaks
  only if the four R_s (all between the two stages' outputs in that state) carry more than the low stage's tail
  current. A 20 µm tail latch made it worse (band 64 also latched at ff_wcs: it raises the high stage's tail), and
  a PMOS gated by the opposite input instead of the tail as well (bands 64 to 255 latched at ff_wcs). Fixed with
  a 24 µm R_s PMOS: all six bands 0, 16, 64, 128, 192, 255 run at ff_wcs, ff_cold, ss_hot and tt (scan), and
  `bench/dco_ends.sp` starts band 0 at vc 0 and band 255 at vc vdd at all seven corners (band 0 at most
  387.1 MHz at ff_cold, band 255 at least 640.4 MHz at ss_hot; 669 MHz with 16 µm; with the park amplifier below,
  387.8, 640.4 and ff_wcs 350.3 / 1200.1 MHz). 32 µm also runs, 2 to 3 % slower. Core at band 64, tt: 1.03 mW
  (0.854 mA, 602.8 MHz, the q6 copy's band-64 deck).
- With that cell the follower that parks the dump node missed the tails at band 0 (kick −9.6 ps at tt and
  −21.7 ps at ss_hot with the candidate; park 138 and 184 mV below the tail). A refit of its base and legs
  (0.31/1 µm base, 0.15/0.95 µm legs, from a DC replica) gave +2.54 ps at tt, −3.78 ps at ss_hot and +4.06 ps at
  ff_cold at band 0 (`make kick`, schematic): the follower's level moves with vdda one to one while the tails
  move by about half, so park spans 166 mV from ss_hot to ff_cold at band 0 where the tails span 82 mV, and the
  kick there is 70 to 120 fs/mV. Fixed by a unity-gain amplifier (PMOS input pair, 6 µA from the slice mirror)
  that drives park to the mean of the two tails through 2 × 50 kΩ and 0.15 pF; the follower, its base and the
  15 legs with their switches are gone (8 devices for 32). `make kick` (schematic) at bands 0, 16, 64, 128, 192 and
  255: kicks −0.58 to +0.63 ps at tt, −0.80 to +0.57 ps at ss_hot and −0.59 to +1.79 ps at ff_cold (park −4 to
  +18 mV from the tail, highest at band 255); every case runs with and without the pulse.
- Open: the static step at band 0, ss_hot is −30 ppm (`make kick`; −21 ppm from the frequency with q held at 0
  and at 1, 191.24 MHz, scratch scan), with the park matched to 4 mV and the candidate's 16 µm R_s PMOS as well
  (−23 ppm): dumping the halves makes the ring faster there. Band 16 gives +68 ppm and band 64 +135 ppm at
  ss_hot; tt and ff_cold are positive at every band (182 to 328 ppm). Without the R_s PMOS band 0 does not start at
  ss_hot, so it cannot simply go; the cause in the cell is not yet found.
- Open: with the parked dump node the quadrature row failed at 4.04° (sample 12 of 16 fixed-seed mismatch
  samples at tt; 0.14 to 4.04°, three more above 3.6°), where the set before gave 0.27 to 2.80°. The unit's 48
  new devices change every sample's draws, and the park node is shared by both halves; which of the two moved the
  worst sample is not yet found.
- Open (Q10): the core takes 0.85 mW at band 64 near 610 MHz (`bench/dco_tb.sp`, tt), against the 4 mW of the
  budget. The model bench measured its FoM at 159 to 160 dBc/Hz (above the 156 of rev 3), but its flicker
  corner near 2 MHz makes it the whole of the random jitter. It has not been scaled up.

- The start bench's band 255 case at ff_cold stopped before its first time point with the new cell and park
  amplifier: with the bias off at the start every tail and the amplifier's nodes float, gmin and source stepping
  failed and the default transient operating point diverged to NaN. The quad and loop decks' transient operating
  point (1 µs in 1 ns steps, `optran 1 1 1 1n 1u 0`) converges in the same deck with no change to the circuit
  (hand run, ff_cold: dco_us 0.301). The bench now uses it.

- (band_high, band_overlap) The band bench read band 255 at 580.5 MHz at ss_hot and an overlap of 1.8 % at band 7
  (CI run of 871bfe5, schematic). Hand decks of the bench's circuit (cgm_bias, DAC, stage A, one band and code a case): band 255's
  tails sit at 0.14 V, where the bank gives 500 µA of the 870 µA it gives saturated, but the pull-down sets the top,
  not the current: a 12 µm ring NMOS ran band 255 11 % faster with the tail 7 mV higher, and 9 % less bias cost the
  top 1 % and band 0 7 %. The overlap miss was the binary bits: a DC ladder of the bank (tails held at 0.46 V, vc at
  the DAC's ends, ss_hot) gave b0 and b1 (0.225 and 0.45 µm) 6 % under their share against 0.6 % for b3, so band 7 to
  8 stepped 1.29 bits. Fixed by the bits trimmed to one step of 0.98 of a segment's sixteenth (b0 0.235, b1 0.465, b2
  0.91, b3 1.745 µm), XRS 12.95 to 16.5 µm (41, 34 and 40 µA at tt, ss_hot and ff_cold against 50, 37 and 55: the step
  falls against the base's fine range, which is not on nbias, and the bias spreads less over the corners), XCL 8.5 to
  7.5 µm for the top, and dco_prop's slices and dummies at 0.765 of their width. Band bench (schematic): ss_hot low
  188.1, high 639.0 MHz, overlap 27.5 % (band 15), prop 122 to 195 ppm over bands 64 to 255; ff_cold low 368.5, high
  1242.1 MHz, overlap 72.5 %, prop 298 to 389 ppm; tt low 266.0, high 949.0 MHz, overlap 56.6 %, prop 176 to 224 ppm;
  no reversals. bench/dco_ends.sp starts bands 0 and 255 at full swing at all seven corners, and so does its copy with
  cgm_bias in place of the 50 µA stand-in (its inverter loads are lighter than stage A's; ss_hot 208.1 and 680.2 MHz,
  ff_cold 406.6 and 1360.6 MHz).
- Tried on the way: a 10 µm ring NMOS (band 255 7 % faster at ss_hot) held bands 128 to 255 in the common-mode latch
  at ff_cold (the band bench's sweeps from 191 and 255 down, and a hand start at either band); 12 µm held band 0
  there. Bits at a full sixteenth (b0 0.24 to b3 1.79 µm): at code 0 at ff_cold each segment boundary stepped −0.36 to
  +0.13 MHz, since the new segment's M_P slice takes back about a bit there (the shorter bits before left 1.2 to 2.7 MHz),
  and the bench read bands 64 and 128 as loose and gave no figures. Slices at 0.85: 410 ppm at band 192, ff_cold; the
  7.5 µm capacitor and the lower bias had raised the ff_cold step at bands 192 and 255 from 360 and 332 to 453 ppm
  with the slices as they were.
- Open: the boundary step at code 0, ff_cold is about a quarter of a bit (DC ladder; residue_max 0.33 against the 0.35
  the bench trusts), and the overlap at ss_hot is least at band 15 to 16 (27.5 %), where the M_P slice takes back less
  and the boundary step is the larger: the two corners pull against each other through the bits' total.

- With the 41 µA bias the proportional unit's sign bench (`bench/prop_sign.sp`, tt, band 64) read a step of 81.7
  ppm where the kick bench reads 189 (`make kick`, same band): its decisions came at 125 to 165 ns after the ring's
  release, inside the bias line's recovery, which the lower current made slower and less linear than the
  neighbour average removes. Fixed: the bench decides at 325 to 365 ns; step 174.4 ppm (hand run, schematic).
  `make kick` on this oscillator: kicks −0.53 to +1.14 ps, steps 102 to 350 ppm at bands 64 and 255 of tt, ss_hot
  and ff_cold; at band 0 of ss_hot the step is −28.6 ppm (reversed), where no target lies.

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
- The bias generator carried most of the ring's flicker. A `.noise` breakdown at one ring node at 10 kHz
  (ff_cold, deck of the CI run of 35b5885) gave its PMOS pair 47 %, the nbias diode 23 % and its partner 6 %;
  the tail noise modulates both cells at once. The PMOS pair is now 4 µm long (16.4 and 16 µm wide, same
  ratio): nbias moves by at most 2.3 mV over tt, ss_hot and ff_cold (`cgm_bias_tb`, hand runs) and the
  oscillator's flicker corner falls from 10.2 to 3.65 MHz at tt, 8.6 to 3.4 MHz at ff_cold and 310 to 70 kHz
  at ss_hot (the model's ring noise runs alone, `model/noise.py`, at the CI run's lock bands; schematic). The
  NMOS pair stays 1 µm long: at 2 µm (4 and 16 µm wide, or 3.64 and 14.56) nbias fell 25 mV at tt, or 10 mV
  at ss_hot, against the bank's 1.25 µm units, which would move every band. An RC filter in front of the
  bank's gates (30 kΩ rppd, 20 pF) raised the tt corner again to 5.3 MHz and is not used. The release kick's
  recovery on the free-running ring: -459 ppm at 150 ns (was -166), -29 at 250 ns (was -19), -9 at 300 ns.
- The bias line carried the generator's flicker into every tail (review finding R1). The bank and the
  proportional unit now hang on `bias_filter`: 500 kΩ into 80 pF behind a copy of the nbias diode at sixteen times
  its current, bypassed in fast mode. Its first driver, at eight times, took its PMOS gate from cgm_bias's pbias
  without help: the 4.2 pF of that gate slowed the generator's own start, and the line reached 2 % of its level
  0.45 µs after enable at tt (start deck, hand run), after the hold release at 0.30 µs. A start-up injector in the
  path like the generator's own, which ties pbias to the line while the line sits low, brought tt to 0.235 µs, but
  ss_hot stayed at 0.38 µs. At sixteen times the current, with the sense threshold raised from about 0.27 to
  0.38 V, ss_hot read 0.307 µs; the line's last steps there went at the pace of the bypass, whose NMOS half barely
  conducts with the line at 0.64 V on 1.14 V, and a bypass twice as wide brought it to 0.279 µs (case 0 alone).
- The sense threshold must stay under the line at every corner, or the injector holds pbias on the line: 0.50 V
  at ss, 1.14 V, −40 °C against a line of 0.59 V, and 0.38 V at ff with wcs passives against 0.50 V (operating
  points). With the bypass open the operating point found a second state at tt, the line 0.25 V low and held there
  through the injector and the 500 kΩ. The injector is now held off whenever the bypass is open.
- A mirror of its own for the driver's PMOS (a copy of the nbias diode into a PMOS diode) took the load off pbias,
  but the copy's drain sat at 0.36 V where the diode's sits at 0.6 V. The driver's level fell 7.4 mV under nbias at
  tt and 22 mV at ss_hot and rose 1.6 mV at ff_cold (operating points), which would move every band, and the extra
  devices raised the noise that the opening freezes from 42 to 65 µV at tt. Not used.
- The two halves of the bypass must cancel their channel charge at the opening: at 4 and 8 µm the step was
  +19 µV, at 8 and 6 µm −24 µV (tt). The bypass keeps the ratio of 6 to 7.4.
- A filter on cgm_bias's nbias itself, charged from the generator's 41 µA, was not built: 80 pF would take about
  1.2 µs, and a precharge from any second source leaves that source's mismatch as a step at the opening.
- Open (review finding R4): leakage moves the line across the 500 kΩ once the bypass opens, over its 40 µs time
  constant. The bias path's bench (hand runs, schematic) reads −0.30 mV at tt, +1.20 mV at ss_hot (the bypass's
  PMOS junctions into the line outweigh the gates there), −0.20 mV at ff_cold and −1.32 mV at ff, 1.14 V, 125 °C,
  with a first drift of −0.12, +0.47, −0.07 and −1.03 µV a reference cycle. At the static step's 2655, 945 and
  2868 ppm/mV (band 78 tt, 197 ss_hot, 43 ff_cold) that is −790, +1130 and −580 ppm in all and under 0.5 ppm a
  cycle; at ff, 1.14 V, 125 °C, band 197 runs at 886 MHz and reads 871 ppm/mV (−1150 ppm, 0.9 ppm a cycle), and
  its 600 MHz band was not stepped. Thick-oxide bank mirrors or a leakage-free buffer would remove it.
- The opening's step is some 20 µV on a 0.6 V line, under the transient's default tolerance: the model bench's
  bias deck (`bench/noise/bias_open.sp`, band 77, code 60, tt, hand run) read −20.4 µV at the default reltol and
  −17.4 and −17.2 µV at 1e-4 and 1e-5; at 1e-6 the operating point failed source stepping. The deck runs at 1e-4.
  `bench/bias_filter_tb.sp` still runs at the default.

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
- The quadrature error was 2.1 to 11.3° over 16 mismatch samples at tt (9 over 4°, bench `quad`). The stage A
  sense inverters were the size of a kit inv_1 and are driven by the ring's 0.5 V swing, so their threshold and
  current mismatch became delay (in one sample the ring's own crossings were within 1° of 90, the sense nodes
  7.5° off). Fixed by sense inverters 4 times wider at the same length: 0.77 to 4.05°.
- With the repaired oscillator in, the mismatch draws move: the sign-off run of the working tree read 0.27 to
  2.80° over 15 samples, and sample 7 stopped because its operating point failed gmin and source stepping
  ("trouble with node vdda"), so the deck printed no error_deg. Fixed by a 1 µs transient operating point in 1 ns
  steps (`optran`), as the loop deck has: sample 7 then reads 1.68° (its run.sp rerun by hand with the change).
- A longer channel in stage A (8 times the gate area at 0.26 µm) gave 0.78 to 4.75° but moved the phase duty to
  35 to 37 %, below the 40 % pulse limit. Not kept.
- Open: the wider sense inverters load each ring node with about 12 fF more (band 64 fell from 604 to about
  590 MHz at tt), and the phase duty on the ring is now 40.5 to 42.2 % (44 to 48 % before), close to the 40 % pulse
  limit, since their threshold sits below the ring's 0.67 V common mode.
- div456 drove fbb one inverter ahead of fb (37 ps at tt). A first fix, two equal slaves on one master node, gave
  −69 and +80 ps, since the slave pass gates' PMOS opened an inverter later than their NMOS and the fbb copy was
  driven from the fb copy. Fixed by local slave clocks of equal delay, a separate driver for each slave on a quiet
  input and a cross-coupled keeper on the two hold nodes: skew 1.97, 3.02 and 2.04 ps (tt, ss_hot, ff_cold) and
  at most 3.33 ps at the crossings.
- With the candidate cell (NMOS latch to vss, 40 kΩ R_s and PMOS; ring 0.28 to 1.00 V at tt), main's stage A
  gave 2.88° with no mismatch and 2.6 to 7.5° over mismatch seeds 1 to 3 (hand runs of `bench/quad.sp` at a fixed
  band, tt, schematic), ph duty 38.7 to 39.9 %. Cause: the single-ended sense inverters switch near 0.55 V, so
  each ring node's level became edge time: cell A's outputs sat 13 mV above cell B's (10 ps, 2.2°), and mismatch
  moves each node's level. Fixed by stage A as two current-mirror comparators a pair (NMOS pair 4u/0.26 µm on
  vss, PMOS mirror 1 : 2), which flip near the crossing whatever the common mode, the weak latch kept, the clock
  NMOS at 5u/0.26 µm (the kit's 2 nm length mismatch is 1.5 % of current at 0.13 µm) and the clock PMOS at 7.5u
  for equal pa edges. Quad bench, tt, 16 samples, schematic: 0.19 to 3.45° (sample 11); ph duty 50.2 to 50.5 %
  at tt, 51.6 % at ss_hot, 47.6 to 48.0 % at ff_cold near 600 MHz with no mismatch. This closes the two open
  duty notes above. Tried and dropped: a 1 : 1 mirror (45 % duty), a stronger latch, a tail NMOS, a biased tail
  and no latch (up to 5.7° in one draw: the mirror's rise then follows each cell's edge shape).
- The hold devices XH0 (NMOS 6u) and XH180 (PMOS 3u) loaded only cell A's outputs, which gave the ring ±0.8° of
  alternating error at tt with no mismatch and about 0.9° in the mean of the 16 samples. Fixed by two off dummies
  of the same sizes on r90 and r270 (XD90, XD270 in ana/dco.sp): the ring's own error 0.13° and the phases 0.12°
  (hand run, tt, no mismatch, schematic).
- Open: qbuf takes 2.17 mW at tt in `bench/qbuf_tb.sp` (budget 2) and the ring bench's vddd reads 4.03 mW with
  the loads at ff_cold; stage A now loads each ring node with about 20 fF (band 68: 598 MHz at tt, 615 with main's stage A).

- With the bias filter in the quad deck, the worst of the 16 mismatch samples at tt rose from 2.46° (CI run of
  c06c138) to 3.66° at sample 15 (CI run of 4bfcc01, schematic), still inside the 4° row; 6 of 16 samples miss
  the 2° stretch row, against 3 before. The nominal deck reads 0.095° (hand run). The cause was not looked
  for; a run with the filter's devices free of mismatch would tell whether they carry it.
- The quad bench took 93 to 157 CPU s a sample, each sample three runs of 33 ns (`signoff sim` quad at tt on the
  working tree of quad-cpu before the change, schematic; CPU of 12 of the 16 ngspice processes, read from /proc
  on a shared machine). Two causes. The `optran` before the band search
  was dropped by each `reset`, so every run tried gmin and source stepping first (6 to 13 s of its 35 to 45);
  and the search started at band 68, about 8 bands below 600 MHz, with a 0.4 % band slope where it is nearer
  0.55 %. Fixed: `optran 0 0 0 1n 1u 0` after each `reset` (300 ns left the ring 0.7 % fast), KLU, the search
  from band 76 (nominal, 598.9 MHz), and a probe of four periods from 8 ns that leaves a far band at 17.5 ns:
  26 to 63 CPU s a sample, mean 45 (the same run after the change), every sample on its old band and within
  0.003 degrees of its old error.
- A search from band 76 that took the first band within 1 % of 600 MHz moved sample 15, the worst, from 3.66
  to 3.78 degrees (band 76 for 75) and sample 3 from 1.60 to 1.52 (hand runs of the quad deck, tt, schematic).
  The error moves by up to 0.13 degrees from one band to the next, so where a search stops inside the window
  sets the figure. Fixed: the search measures the band nearest 600 MHz (within half a band step, or the
  nearer of two measured neighbours), which is where the old search had stopped on all 16 samples.

- The top level loaded pa0 alone with the divider, the clock mux's loop input and their route, while the quad deck
  put a div2 and a kit inverter on every pa node. Stage B forms each phase's edges from the opposite pa node, so
  pa0's load made ph180 late. With the deck loading qbuf as `gelvane_ana` does, the steps read 90.06 / 94.72 / 85.20
  / 90.03°, an error of 4.80° at tt with no mismatch against the row's 4 (hand run, schematic). Attempt 1 (e40a09f):
  the divider and the mux took phase 0 through a tap of two inverters inside qbuf, and the other pa nodes drove
  equal taps. The quad deck read 0.10 to 0.14° with no mismatch at tt, ss_hot, ff_cold and two crossings, and 0.71
  to 3.12° over the 16 samples at tt (0.35 to 4.59° over 64, one over 4), but the transistor loop changed with the
  divider behind the tap: in the CI run of 84580f9 ss_hot did not settle in 80 cycles (its mean error moved 3.17 ps
  between the last two windows of 15, against 3) and ff_cold's agreement read 36.7 %, where the same tree without
  the tap settled at ss_hot (1.95 ps) and read 15.7 % at ff_cold (loop bench by hand on f85b2b7). The deck's pull-in
  at ss_hot fell from 2.8 to about 1.7 ps a cycle, near the model's, and its first cycle stepped by +3.7 ps at
  ss_hot and −6.2 ps at tt; the cause was not found. Not kept. Attempt 2 (branch quad-equal-loads, not in this
  tree): pa0 and the loop as they were, and the top level puts on pa90, pa180 and pa270 what pa0 carries, as the
  plan has it: a running div2 each, the mux's loop input as the kit cells that it enters (its clock inverter, its
  output gate with the inv_8 behind it, and an inv_1 for the eight clocked gates of its two flops) and the 8 fF
  route. An inv_2 for the flops' gates, their whole width, made ph180 0.5° early at every corner (0.52 to 0.66°),
  since about half of those gates never turn on. Quad deck by hand with no mismatch (schematic): 0.106° at tt,
  0.160° at ss_hot (band 196, started from band 190: from band 76, 429 MHz there, the deck's eight measured periods
  end after its 33 ns and it reads no frequency, with or without the fix), 0.060° at ff_cold, 0.160° at ss, 1.14 V,
  125 °C on bcs passives and 0.104° at ff, 1.14 V, 125 °C; 0.43 to 3.72° over 64 samples at tt (sample 15; 0.43 to
  3.72 over the 16 that CI draws). The equal loads take the loop deck from 1032 to 1103 devices. But the loop bench
  by hand on that tree read agreement 19.75 % at ss_hot (14.4 before) and 27.7 % at ff_cold (15.7 before), against
  20, with the lock rows met at both; tt was not run. The equal loads do not touch pa0, fb or the ring, so the
  deck's step response moved with the netlist alone, as design review T9 found of its 33 ps time grid (edge times
  move about 4 ps). Attempt 3 (branch quad-attempt3, 99573e9, not in this tree): attempt 2's loads, and the
  oscillator deck from which the loop bench fits the lock band (`model/blocks.py`) loaded as `gelvane_ana` loads
  qbuf, so that the model's fine curve and proportional step come from the oscillator that the deck closes (that
  deck had div2 alone on pa0). Loop bench (`signoff sim`, schematic, N = 12): step_error_pct 12.11 at tt, 19.86 at
  ss_hot, 34.53 at ff_cold against 20; the closed runs repeat attempt 2's figure for figure (every lock row met),
  and the loaded fit moved the model's pull-in from 1.83 to 1.80 ps a cycle at ss_hot and from 1.45 to 1.55 at
  ff_cold, where the deck reads 0.92. The largest difference at ff_cold is 13.2 ps at cycle 25 (deck 15.5 ps,
  model 2.4): there one word LSB is about 85 ppm, 1.7 ps of phase a reference cycle, so the comparison hangs on
  the deck's and the model's frequency agreeing to a few tens of ppm, which the deck's time grid does not hold.
  Not taken. Unmet after three attempts: the quadrature row stands in `signoff/pending` with this tree's figure
  (8.07° worst of 16 in the CI run of 80ac0ba, 4.80° at tt with no mismatch) and the best of the attempts (3.72°
  worst of 64 samples, 0.06 to 0.16° with no mismatch at three corners and two crossings, the loads of attempts 2
  and 3). What would reopen it: the loop deck's accuracy (T2, T9) mended, so that its step response is the
  circuit's and not the grid's; the loads of attempt 2 then go in.

## Phase detector and clock mux

- With full-swing inputs the StrongARM decided near the end of the clock ramp, a +58 ps threshold. Fixed by equal
  rppd delays in d and db (−0.35 ps at tt).
- A NAND latch on the sense outputs loaded them by its held state, a memory of 8 to 11 ps. Fixed with isolation
  inverters and a ratioed set/clear latch (0.6 ps).
- q edges near 300 ps, with the set devices too weak against the keeper. Fixed with 3 µm set/clear devices.
- Open (Q3): the bbpd with its rppd trim does not decide a 1 ps error to full swing at tt, and its offset, clocked
  through refrx with fb from a divider-like driver, is −16.6 ps at tt, −6.3 ps at ss_hot and below −18 ps at
  ff_cold (`bench/bbpd_tb.sp`, 0.3 ns edge). The earlier bench's fixed fb edge had hidden this. The rppd delay
  follows the resistor corner and the sense lag the transistor corner.
- A local clock buffer alone leaves the StrongARM's own sense lag as offset (+45 ps at tt), since it decides 35 to
  45 ps after its clock while the data move. A data trim of plain inverters crossed into the pair tracks the lag
  (−0.2 ps tt, +0.55 ss_hot, +1.31 ff_cold), but when the data change during evaluation the losing side stalls
  near mid-rail and a 1 ps error needs 1.08 ns. A small NMOS latch pair from the sense nodes to the tail decides
  in 0.25 ns but moves the offset to −5.7 ps at tt. Not yet retuned, so not installed.
- With the latch pair, the input pair's drains floated during reset: at ff_cold, after one q = 1 decision, every
  e = −30 ps edge read 0, since the off side's drain stayed low and the wrong output fell first. Fixed in the
  candidate by a 0.3 µm PMOS precharge on those drains; the threshold then moved +7.8 ps and the middle data stage
  went back to 0.6/1.2 µm.
- Open (Q3): the candidate's threshold follows the reference edge, about 0.19 ps per ps of clock rise time: 3.4 to
  4 ps between the 0.3 ns and the 2 ns source edges. A first clock stage skewed low with a 6.8 µm gate load to
  restore its delay brings the corners together (−2.01/+1.48 ps tt, −1.45/+2.57 ss_hot, −0.26/+2.88 ff_cold, fast
  and slow edge; memory at most 0.16 ps; a decision on the right side of the threshold reaches full swing in 0.25
  to 0.72 ns), but a ±1 ps case still lands on the wrong side at one edge at every corner. Without the load the
  spread is 2.3 ps (a scan of the bench's circuit), so the delay belongs in the data path, not on the clock.
  Not installed (hand runs of `bench/bbpd_tb.sp` on a copy).
- Q3, race detector clocked through refrx (after the race rework of the Q3 branch): the threshold moved 1.3 to
  2.7 ps between refrx's 0.3 ns and 2 ns source edges, since refrx's NOR drove ref_clk directly and its edge
  followed the input slope (tt: 57 against 76 ps rise; clk pin to the detector's ck 35.1 against 37.2 ps,
  a scratch screen of the bench's circuit). Fixed in refrx: a small NOR, then a pre-inverter and a last inverter
  that set ref_clk's edge by their own devices; the two source edges now part by 0.01 to 0.13 ps at every corner
  (screen) and by at most 0.03 ps in the bench. refrx's delay grows by about 65 ps, common to every edge.
- With that output at 7.2/4.4 µm and the fbb PMOS trim at 0.30 µm the threshold sat at −1.56 ps at ss_cold and
  −0.28 ps at ff_cold (`bench/bbpd_tb.sp`, schematic): a faster clk edge moves the slow corners most. A 25 %
  weaker last inverter moves the threshold +3.1 ps at ss_cold, +2.2 ss_hot, +1.6 tt, +1.0 ff_cold (screen). Fixed
  with 6.2/3.8 µm: offset 0.025 to 0.27 ps, memory at most 0.17 ps, ±1 ps decided to full swing in 0.38 to
  0.84 ns at all 7 corners, both source edges (decisions_ok 1). The threshold now depends on ref_clk's load at
  0.32 ps/fF at ss_cold and 0.08 ps/fF at ff_cold (screen, 12 against 15 fF on ref_clk): the route must keep the
  benched load (two inv_2, 12 fF and the detector) within about 2 fF, or the last inverter is resized with it.
  With the real cmux in place of the bench's inv_2 mux stand-in (a scratch copy of the bench) the offset is 0.67,
  0.53, 0.39 and 0.37 ps at ss_cold, ss_hot, tt and ff_cold (memory at most 0.16 ps, decisions_ok 1): centred
  on the stand-in, the real load leaves 0.25 ps of margin at ss_cold. Re-centre once the top-level load is drawn.
- The cmux bench's `meas ... from=` re-found the previous crossing at ff_cold and ended its edge loop early,
  hiding the dead-side case. Fixed by retrying 30 ps later.

## ALIGN one-shot (ref_watch)

- At DC no reference edge ever came, so the one-shot's timer sat at the rail and released the ring in any
  operating point without a reference: in a hand run of `bench/loop.sp` cut to 60 ns at tt (reference from
  18.9 ns, hold released at 2 ns), hold_ring was low from the operating point, the ring sat at its balanced point
  (r0 = r180 = 0.918 V) and had not started by 20 ns, and d2 never toggled. Fixed by a start level in the block:
  `.ic v(timer)=0`, the empty capacitor that a supply ramp leaves. The same run then holds the ring until 2.15 ns,
  runs it from there, and the first reference edge restarts the timer. pd also holds the timer empty, so OFF
  holds the ring without a reference.

## Logic and d_cosim

- The asynchronous preset load did not map, since the kit has no flop with asynchronous load. Fixed by clearing
  the registers and muxing the preset in until the first update after reset.
- Yosys gave each of the 27 falling-edge flops its own clock inverter. Fixed with `opt_merge` after mapping.
- A window opened at reset release when fb was already high. Fixed by a register that holds "fb was low", reset
  to 0.
- OpenSTA's `set_power_activity -activity` scales by the fastest clock whatever clock is named, which set q six
  times too high. Fixed with `-density`.
- The power row's logic was OpenSTA on `gv_loop` alone (310 of 3759 cells, 0.31 mW): the register block,
  sequencer, search, FREQ, lock detector, Johnson counter and watchdog were not counted. Fixed: `flow/power.tcl`
  runs on the whole `gv_logic` with each register's rate and held value stated for lock at N = 12, 2.93 mW at the
  typical Liberty, 87 % of it in the 659 flops (`make power`, working tree of logic-power).
- OpenSTA propagates activity by adding the densities of a gate's inputs, so along FREQ's adders it reached
  hundreds of changes a reference cycle and the gates 10 mW. Fixed: each gate, in logic order, is held to one
  change per clock edge that reaches it (zero delay): gates 0.29 mW, against 0.15 mW from a gate-level simulation
  of the locked logic (`tests/test_power.py`, which gives 2.75 mW in all).
- The kit's flop takes half as much again clock energy holding 1 as holding 0, and with D, Q and reset left at
  duty 0.5 OpenSTA counted D ≠ Q and reset low half the time: static registers were 5 to 10 % off. Fixed by
  stating the value each static register holds.
- A flop that resets to one keeps no net name where abc folds its two inversions into the logic (51 here). The
  power script finds them by clock, counts them, and fails when their number changes.
- Icarus sets d_cosim inputs to 0 before its processes wait, so a reset held low from time 0 was never seen and
  the logic stayed unknown. Fixed with a power-on reset edge inside the d_cosim fragment.
- A run folder held a link to the compiled logic, and a clean build removed it. ngspice only warned
  ("mismatched XSPICE/co-simulator input counts") and ran with the logic's outputs at 0. Fixed by copying the file,
  and the loop command treats that warning as fatal.
- Two d_cosim instances in one deck crash ngspice. The loop deck has one.

## Band bench

- A corner took 5781 CPU s (41 min on 3 workers, tt): one time step for the whole corner (32 ps, about 100 steps
  a cycle at band 0), 8 cycles a band, ngspice rejecting 1019 of 5296 time points of a 200 ns sweep (5 Newton
  iterations an accepted point), and five checked bands with 40-cycle segments and 270 ns of ramp floor and tail.
  Fix: zones of 64 bands, each with its own fixed step (18 a cycle at the zone's fastest band, `trtol=40` so that
  no step is rejected); each adjacent pair is judged inside one zone (neighbouring zones share their end band);
  1.5 periods of settling and 2 measured cycles a band; fine-slope ramps at bands 64 and 255 only.
- With the shorter dwell the up and down readings of a band part by up to 0.91 band step (the bias line recovers
  for about 100 ns after each step), so the old trust limit of 0.35 step failed every run. The bench takes the mean
  of the two; against rings held 400 ns at one band (same time step, DAC 0, tt) the mean was within 0.17 band step
  (0.06 % of f) at bands 65, 96 and 127 (scratch runs calling the bench's functions, schematic). The limit is now
  1.5 steps.
- The probe of band 0 at DAC mid found no oscillation in 40 ns (tt), and a line through the probes above
  over-estimated band 0 (410 against about 310 MHz), which would have given its dwell too few cycles. Fix: a probe
  at band 16, and an estimate falling 3 % a band below the lowest probe that runs.
- A band short of full swing stopped the bench without row figures. Now that band has no frequency at that DAC
  end: `band_order` counts its pairs as not rising, `band_overlap` is not measured (the least overlap over the
  running pairs is printed unjudged), and `low_mhz`/`high_mhz` come from the bands at full swing, with the band
  printed.
- In the first sign-off run with the band bench (working tree, every bench at three corners on 8 cores, load near
  20) all three corners hit the 30-minute time-out after 27 to 29 of their 29 runs (the same bench took 792 s
  alone at tt). The configuration now doubles every time-out (patience 2), 60 minutes for the band bench; a run of the band bench alone at the three corners (`signoff sim`,
  3 cores for the bench, 4 ngspice runs a corner) took 1764 s wall and 2378 CPU s at tt, 1801 s and 2508 CPU s at
  ff_cold. It is still over its 15-minute budget (loop_q7_cpu).
- At ss_hot the probes at bands 0 and 16 found no ring, so the plan's estimate below band 64 fell 3 % a band to
  about 14 % of band 64; the opening window of band 0 then began before the run and the bench stopped with a
  ValueError. Fix: the estimate stops at half of the lowest band that ran (the table spans about 3 : 1), and an
  opening window never begins before the hold release (pytest case with bands 0 to 16 dead).
- At ff_cold the readings from below and above parted by more than 1.5 band steps at bands 111 to 191 (largest
  6.1 steps, CI run of 09a3468) and the bench printed no row figures. Cause: the lag was the bias line's, not the
  ring's. A hand run of the bench's deck at ff_cold (DAC 127, one segment switched on at band 128 to 144) showed
  the ring stepping within a cycle from 941 to 967 MHz and then creeping to 985.6 MHz over some 70 ns, while nbias
  dipped 5.6 mV and recovered: turning a segment on forms the channels of its current sources, whose charge comes
  from nbias, and the bias circuit restores it slowly. With a stepped band every 5 ns the sweeps ran up to 6 band
  steps behind. Fix: the bench's bank and unit hang on a unit copy (a VCVS) of the bias circuit's own nbias, which
  keeps its 2 pF load. The band rows are static; on the copy the same step settles within 4 ns to 985.5 MHz, the
  level the real line reaches after 300 ns (985.6). The band bench alone at ff_cold (`signoff sim`, schematic):
  residue at most 0.20 of a band step, so the trust limit went back from 1.5 to 0.35 of a step. The recovery is
  real: the sequencer waits 4 reference cycles (80 ns) after each band change before it counts, and a count of 32
  or 64 cycles averages the rest.
- At ss_hot the proportional run of band 0 stopped the bench: the probe found band 0 near 150 MHz, and its neutral
  window of 12 cycles (106 ns) began 25 ns before the run, since the first toggle came a fixed 80 ns after hold's
  release. The first toggle now comes after that window (pytest case with band 0 at 150 MHz).
- `low_mhz` and `high_mhz` came from the slowest and fastest bands at full swing, so a run whose band 0 did not
  swing still printed a `low_mhz` (357 MHz from band 10 at tt) that met its row. The rows are band 0 at the lowest
  code and band 255 at the highest: without that band at full swing the bench now prints `low_running_mhz` or
  `high_running_mhz`, unjudged, and no row figure.
- `drop_repeated_times` lived in `bench/band.py`; it is now part of `gelvane.measure.read_wrdata`, which the loop
  and model benches use too.
- The bench stepped every one of the 256 bands up and down at both DAC ends: 29 runs and 2292 to 2619 CPU s a
  corner in the CI run of ea37813, against 15 minutes, in a CI that must end within 220 CPU-min (design review R9).
  Fix: by default the bench reads the bank's structure, zone by zone at the sweeps' time steps, and computes every
  band from it (`gelvane.band.structure_table`): each segment level (units 0) and top (units 15), the four bits
  alone at levels 3, 8 and 13, bands 0 and 255 settled as before; the bit weights from `model.fit.band_table`,
  each segment pinned to its own run's units 0 and 15, so that every carry is read in one run. The full sweep
  stays as `--full` (`make bands`, called by `make corners`), which prints the largest difference between the two
  tables. With the structure of 1885a8c (`signoff sim`, schematic) the bench took 751, 637 and 744 CPU s at tt,
  ss_hot and ff_cold (21 runs, two at once, machine load 4 to 7); its table lies within 0.22 of a band step of the
  CI run's sweep (ea37813) at every band at tt (0.27 MHz, band 220) and within 0.20 at ss_hot, and within 0.22 at
  ff_cold but for band 128 at DAC 0 (0.41 of a step, 0.27 MHz low, the last reading of its run). The rows read
  the same band 0 and 255 as the sweep; overlap 56.2 % (band 14), 27.7 % (band 15) and 72.3 % (band 14) against
  the sweep's 55.9, 26.7 and 72.4 %; no reversal.
- After a step of 15 bands the ring creeps on by 0.15 to 0.35 MHz (0.04 to 0.08 of a band step at bands 16 to 47,
  DAC 0, tt) from 1.5 periods to about 10 ns after the step (scratch run stepping bands 0, 15, 16, 31 and more,
  held 25 ns each). A first structure bench read each top 3 periods after the step from its level, then the next
  level one step on: at ff_cold the tops lay 0.1 to 0.45 MHz under the sweep and the carries at DAC 0 read up to
  0.28 MHz too large (band 95: 0.96 against 0.68 MHz; band 127: 0.76 against 0.65), which hides a reversal. Fix:
  the run steps to the next level, back to the top and to the level again, and the carry is taken against the mean
  of the two level readings; a reading after a step of more than 2 bands waits 3 periods. The carries at DAC 0 then
  part from the sweep's by -0.33 to +0.26 MHz at ff_cold (band 127: 0.32 against 0.65 MHz, the side that shows a
  reversal sooner) and by at most 0.21 MHz at tt.
- A table through `model.fit.band_table`'s monotone cubic alone bent segment 0 by up to 0.15 of a band step on a
  curve like tt's, since the cubic's end slope is its end interval's secant. The shape is now a not-a-knot cubic
  spline through the levels (0.01 of a step; pytest case with a bent curve and zones 0.4 % apart). The model's band
  table at DAC mid still has that end error in segments 0 and 15.
- The DAC's end voltages, which map the ramp's vc to codes, were the median of vc over the sweeps, which the band
  steps kick: 1.1884 V at DAC 127 (tt), against 1.1891 V over the structure runs' static openings and 1.1903 V as
  the median of the structure runs. `slope_ratio_b255` follows those 2 mV from the same ramp run (12.60, 13.50 and
  14.24), since the slope scatter of about 10 ppm a code is large against band 255's least slope (19 ppm a code
  at tt). The ends now come from the openings, before any band step.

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
- The loop at tt settled with fb's mid-supply crossing about 25 ps after ref_clk's, since div456 drove fbb one
  inverter ahead of fb and the StrongARM decides on the crossing of d and db. div456 now drives both from equal
  paths (above).
- Started at −42 ps the loop overshot to +77 ps, since the DAC step at the chosen code was about 1100 ppm and the
  integral step of 1/16 word LSB was 8.6 ppm instead of 2.4. The loop logic now takes the integral step in 1/64
  word LSB as an input, set from the measured DAC gain at the lock code.
- The 100 ns transient fallback was too short for the DAC's RC node: the open runs chose their word from a ring
  still speeding up, and the CI run's closed loop started 435 ps early and had not pulled in after 61 cycles,
  while its last 15 errors spanned only 13.5 ps (review finding Q1). Fixed by a 1 µs fallback in 1 ns steps, and
  the lock figures now come from the last 15 cycles only if the run settled.
- The ring's release still kicks the RC node, which is 0.4 to 1.1 mV off its final value at the alignment (about
  110 ppm at tt and ff_cold), so the preset put the ring 100 ppm slow and the closed runs slewed for all 40 cycles
  with q = 0. Fixed by carrying vc's remaining move, from its means over three windows of two reference periods,
  through the Hz a volt of the held codes into each open run's frequency.
- The open runs took the fb edge at the alignment from a run that stops 2 ns after the aligned reference edge, while
  fb leads that edge by about 9 ns, so every corner failed on a missing edge. Fixed by carrying the last fb edge on
  by whole periods of its last two intervals.
- The word search's first step rounded to no move at ss_hot, and codes 70 to 72 missed 600 MHz. Fixed by secant
  steps on the loop deck's own open runs, with the neighbours moving on until they bracket the target.
- With 40 cycles after alignment the pull-in alone took 20 to 27 cycles, so the two 15-cycle windows that the
  settling test compares could not both follow it. The closed run lasts 55 cycles.
- Open (lock_typical): with the repaired oscillator the tt run locks in phase (a relay between −10 and +3 ps)
  but has not settled after 55 cycles (settled = 0, q = 1 only 2 times in the last 15; phase_ps 49.4 over the
  whole run, sign-off run of the working tree). After pull-in the error fell 2.3 ps a cycle while q = 0 and jumped
  +7 then +4 ps after each q = 1, which came once in 6 to 8 cycles. Cause: the proportional unit's dump switches
  hold a dumped half at vdda less one Vt (0.71 V for the real half, 0.845 V for the dummy) while the tails sit at
  0.33 V. Each change of q puts that charge onto the tails, and the ring lags by 6 to 9 ps, always toward slow:
  2 to 3 reference cycles of the unit's whole static step. The dummy halves keep the tail capacitance the same in
  every state, but not its charge. `bench/prop_sign.sp` and the band runs measure frequency from 1.5 ns after
  each change, so they could not see it. The SDM dither (vc's mean moves 0.04 to 0.45 mV across those cycles) and
  the integral (2.6 ppm a decision) were ruled out from the run's data. Fix (now in the unit, see Oscillator): the dump switches go to a
  node held at the tails' level (an NMOS follower from vdda, 0.15/0.26 µm at 21 µA from nbias, 0.34 pF); in a
  scratch run of ring, bias and unit (band 69, tt) a change of q then knocks the ring by 0.6 ps instead of 9.0 and
  6.4 ps. The loop at tt with that unit (`signoff sim signoff/gelvane.toml loop --corner tt` on a copy of the
  tree with the follower in `ana/dco_prop.sp`, schematic) settled: phase_ps 1.70, start_ps 47.1, 7 ones in the
  last 15 cycles, count_errors 0, sign_errors 17 (the detector's threshold, Q3), 2.32 mW. The unit now holds a
  replica leg a segment so that the park level follows the tails over band.
- Three loop runs on copies of the tree with that unit ran ngspice to the end and then stopped without figures:
  the copies had no `build/logic/power.log`, and the loop command needs the logic's power. `make loop` and
  `.ci/run` make it first; a copy has to run `make power` too.
- Open (lock_sign): the loop now settles 9 ps early against fb at tt and 20 ps early at ff_cold, where the
  detector's decision flips (Q3), so every settled cycle beyond −5 ps counts as a wrong-sign decision.
- Q7, the loop's cost: the CI run of 09a3468 took 2008 CPU s at tt (printed; 2073 in the review), 1252 at ss_hot
  and 2274 at ff_cold: 8 to 11 search runs, 4 or 5 open runs of the loop deck (147 ns, 4660 points each) and the
  closed run (about 40000 points). Every time point is held at 33 ps by the 50-steps-a-cycle rule and only 2 % of
  the steps are rejected, so the cost is per point: in a hand run of the CI's tt open run (word77) SPARSE took
  169.5 CPU s, 48 of them in the operating point (gmin and source stepping fail, then the transient fallback),
  27.5 in factoring and 84 in loading the devices (4.3 iterations a point). Fixes: (1) KLU in both decks: 96.0 CPU s,
  factoring 3.0 s, frequency within 0.17 ppm and fb edge within 0.1 ps of SPARSE; the search deck 18.4 to 13.9 s.
  (2) KLU met a singular matrix at an rppd's internal node in the stepping of one search run at tt (code 64 of
  band 69), whose transient fallback then started from NaN and stopped, timestep too small; skipping the stepping
  (optran 0 0 0) rescued that run but failed XSPICE's second operating point on the loop deck, so
  `gelvane/spice.py` now runs such a deck again with SPARSE and keeps the KLU log as NAME.klu.log. (3) The search
  deck's code curve, scaled onto one open run, reaches the loop deck's codes (its level is 0.17 to 0.83 % high,
  its shape within 0.01 % over the codes near lock): the two fine search runs are gone, each next open run goes
  where the scaled curve reaches the target, and the open runs stop at the two neighbouring codes that bracket
  the target (the SDM dithers between exactly those two, so the integral step now comes from their slope;
  `--span-ppm` adds codes for the review's preset errors). (4) Only the written vectors are saved: the same data
  to the last digit, less than half the memory. At tt (`make loop`, schematic, load 6 to 8 on 8 cores): cpu_s
  1214 against 2008, 6 search runs and 4 open runs (44, 80, 76, 77), the same band, codes and preset word as the
  CI run, phase_ps 2.97 (CI 2.48), start_ps 47.94 (48.10), settled with drift −0.31 ps (−0.53), count_errors 0,
  sign_errors 9 (9), power_mw 2.322 (2.321). The closed run is now 57 % of the cost (about 700 s at tt) and
  cannot shrink without changing the test: the pull-in from 42 ps (the start row needs 30 ps removed) takes 20 to
  26 cycles and the settling test two windows of 15 after it (in the CI records it first passes at cycle 50 at
  tt, 47 at ss_hot, 46 at ff_cold). Moving the alignment one edge earlier was not tried: the ring's frequency a reference period still
  falls 65 ppm from the sixth to the seventh period at tt (CI word77: 600.414, 600.175, 600.061, 600.022 MHz),
  a settling faster than vc's and not carried by vc's remaining move (5.6 kHz), so an earlier alignment would
  start the loop further from its preset.
  At ss_hot and ff_cold (`signoff sim`, schematic, two at a time, load 5 to 9): cpu_s 1054 (CI 1252) and 1513
  (CI 2274); 3 and 4 open runs (ff_cold 69, 78, 77, 76: the scaled curve overshot by one code); integral step 9
  at ss_hot (CI 10), 3 at ff_cold (3); phase_ps 2.38 (2.27) and 4.49 (4.44), start_ps 39.53 (39.52) and 64.60
  (68.05), settled both, count_errors 0, sign_errors 0 (0) and 24 (22), power_mw 2.436 and 2.542 (2.435, 2.540).
  Open: tt and ff_cold stay above 1200 CPU s; ff_cold's loop deck costs about 1.45 times tt's a run.
- Model bench with KLU (tt, schematic): the detector's noise runs and the block runs to tables.json took 192 and
  989 s of wall against 444 and 1715 in the CI run, with the same printed figures; the run then stopped in the
  ring's free run, where KLU warned of a singular matrix that model/noise.py holds fatal (128 s, no gain on the
  ring). KLU stays in model/blocks.py and bbpd_tran.sp, out of ring_tran.sp and refrx_tran.sp, and such a
  failure now runs again with SPARSE. The whole model bench has not run since.
- Open: at ss_hot no band reached 600 MHz in the loop deck (366, 510 and 585 MHz at bands 48, 128 and 208, DAC
  mid) once the phase buffer's sense inverters grew, before the new oscillator was in.

- At ff_cold the search deck put the target inside band 36's fine range (code 86 at 583.1 MHz, code 126 at
  592.9 MHz on the loop deck) and the open runs then found no code that reached 600 MHz, which stopped the bench.
  The loop deck runs 0.2 to 0.8 % below the search deck. Now an end code that misses the target moves the search
  once to the neighbouring band on the target's side (pytest cases, both directions).
- At tt the loop did not settle in the CI run of 871bfe5 (band 77, code 110, schematic): its error grew from 47 to
  127 ps over 55 cycles with q at 0 throughout, the ring 145 ppm slow at first and the integral path closing that
  at 2.4 ppm a decision. Cause: the open runs measured the ring while the bias was still recovering from the
  ring's release. A 600 ns open run at code 110 (hand run, tt) shows nbias 26 mV high just after the release,
  back within 0.1 mV by 140 ns; the ring 2070 ppm fast at 60 ns, 240 ppm slow at 140 ns and 300 ppm slow from
  160 ns on. The alignment at edge 7 (145 ns) read the code as 60 ppm below the target when it was 300 ppm below.
  The search deck, 40 ns long, sat inside the same recovery, 1.3 % above the loop deck (its code 28 was the loop
  deck's 110). Fixed: the loop is closed at edge 13 (265 ns), and one open run at the search's code gives the two
  decks' ratio; where the target's code on the loop deck falls outside 16 to 111, the band and code are chosen
  again for the target over that ratio (pytest cases: a 1.3 % ratio moves the band; equal decks keep it).
- With that fix the tt loop settled (band 78, codes 85 and 86, schematic, `signoff sim` of the loop bench): its
  error fell from 43 ps to within ±4.3 ps by the 27th cycle; but the closed run stopped at 1.078 µs on a time step
  too small, in KLU and again in SPARSE, where ref_clk and fb rose 0.4 ps apart and the detector's race began with
  ck and dk 13 mV apart. The same deck at a 32 ps step ran through that edge (hand run). A run that stops so now
  runs once more at 32 ps; the closed run prints its step (max_step_ps). A transient that stops after its start
  with no singular matrix is no longer run again in SPARSE first (gelvane/spice.py), which cost one closed run.
- With the 41 µA bias the search deck ran about 2.5 % above the loop deck at tt (CI run of 35b5885), and the band
  chosen again for the target over that ratio (band 72, 596.4 to 609.4 MHz at codes 32 to 96 of the search deck)
  bent over below the target's 615 MHz, so its quadratic had no root and the bench stopped. A target beyond the
  three codes with no root now counts as beyond the window on its side, and the band moves on (pytest cases in
  both directions). With it the loop bench settles at tt (band 77, phase_ps 3.34, start_ps 37.7) and ss_hot (band
  197, phase_ps 1.83, start_ps 37.6), sign_errors 0 and count_errors 0 at both (`signoff sim` on 0ecf02e, schematic).

- The CI run of 1276886 (clean clone, empty HOME), with the bias generator's PMOS pair at 4 µm and the bank still on
  cgm_bias's nbias, did not settle the loop at tt: `phase_ps` 25.1, `start_ps` −8.1, drift −13.3 ps over the
  last cycles, no ones in the last window. The longer pair slows nbias's recovery from the ring's release (−459 ppm
  at 150 ns against −166), so the open runs read the word while the line still moved. With the bank on the bias
  filter's line, whose kick is 1.36 mV and settles in 72 ns with the bypass closed, the loop settles at all three
  corners (`signoff sim` of the loop bench, README results). The same CI run's model bench stopped at ss_hot in the
  band fit, whose segment levels did not rise (288 MHz at level 3 against 312 at level 2), and so did the CI run of
  4bfcc01 with the filter (287.7 against 311.9). Level 3 is a bit level stepped at 12 ns, under four cycles of a
  ring near 330 MHz. The low band run alone at ss_hot (hand run, schematic) read 359.6 MHz there with the four
  lowest levels at 30 ns, and every level rising; the change is not yet in the bench.

- At ss, 1.14 V, −40 °C (the crossing ss_cold) the loop deck's operating point did not end (design review R11).
  XSPICE alternates the analog solution with the logic's event solution until no event output changes; at the
  crossing each alternation after the first failed its continuation from the transient fallback's end, and ngspice
  ran gmin stepping, source stepping and the 1 µs fallback again: seven times in 160 CPU s of a 20 ns open run
  (hand run, band 128, code 64, KLU, stopped by hand), where the review's 267 ns run had gone on to SPARSE for
  55 CPU-min. Nodesets of the ring, bias, vc, detector and divider nodes at the crossing's own levels (from a run
  started with uic) left the stepping failing and the alternations going on. The cause is not pinned down: the first
  solution at the crossing holds the detector's latch the other way up from tt's (q = 1 against q = 0), and a latch
  or flop state that each fallback picks afresh would change the logic's inputs every time. Fix: `noopalter` in the
  deck's options, the first analog solution with the logic's outputs and no alternation. The 20 ns deck then ran in
  34 CPU s with one fallback; at tt the operating point with and without it differs by 0.2 mV at most, on the phase
  buffer's gates. The logic stays in reset until 1.75 reference periods before the alignment and the divider restarts on
  its own reset, so a latch's start state does not reach the loop.
- The closed run lasted 55 cycles, and the settling test compares its last two windows of 15: a loop slower to settle
  than tt's read unsettled while it held (design review R11). Each run now prints `settled_cycles`, the fewest
  cycles after which the test passes and keeps passing to the end. Runs of 70 cycles on this tree's loop deck
  (schematic; tt through `signoff sim`, the crossing by hand with signoff's header) first settled at cycle 42, 40 and 43 at tt,
  N = 8, 10 and 12, and at 58 at ss, 1.14 V, −40 °C, N = 12. There the pull-in ended at cycle 22 and q then stayed
  1 for 30 cycles, the error at −1 to −3 ps, while the integral (2 LSB, 2.1 ppm a decision at 538 ppm a code)
  walked out the preset's remaining error; 55 cycles would have read that run unsettled. The closed run now lasts
  80 cycles. The same run at 80 cycles settled from cycle 58 as well, phase_ps 2.65 against 2.40 at 70, start_ps
  34.26 against 34.11. A closed run costs about 11 CPU s a cycle (864 to 949 CPU s at 70 cycles, 1057 at 80).
- At tt, N = 8 the word search took seven open runs of band 24 (codes 105, 111, 114, 116, 117, 118, 119; 1312 of
  the bench's 2176 CPU s): near the DAC's top the loop deck's slope fell to 0.10 MHz a code, and the search deck's
  curve, scaled onto the nearest open run, came up one to three codes short at each step. After two open runs the
  next code now comes from the line through the two runs nearest the target; on the same runs that goes 105, 111,
  118, 119 (pytest case on a deck 40 % flatter than the search curve). Open: codes 118 and 119 lie beyond the 16 to
  111 over which Q4 asks the fine slope to hold. The band is accepted on the search deck's curve scaled onto the
  first open run, which put the target at code 111, and is not moved when the loop deck's own runs put it higher.
- The alignment stays at edge 13 (265 ns), which is a fifth of the closed run and all of an open run: in the open
  runs of this sweep the ring's frequency a reference period still moved by about 50 ppm between edges 9 and 13 at
  tt, N = 8 (band 24, code 105), with vc 3 mV low after the bias path's opening at 150 ns, so an earlier alignment
  would start the closed run off its preset.

- At tt the closed run stops in KLU at 636.125 ns with a time step of 4e-23 s ("timestep too small, cause
  unrecorded"), and gelvane/spice.py then runs it whole again in SPARSE, which passes that point: the closed run
  cost 1992 CPU s at tt against 1176 at ss_hot in the CI run of 261cf8b (design review T2). Reproduced by hand on
  the loop deck of cbb71ef at tt (band 77, codes 62 and 63, the closed run cut at 642 ns, 407 CPU s to the stop).
  ref_clk and fb crossed mid-supply 1.2 ps apart at 636.084 ns; 40 ps later the detector's mutex had both requests
  at 0.72 and 0.70 V and both NAND outputs at 1.24 V, about to regenerate from a near tie, when the step collapsed.
  The singular-matrix warnings in the same log (the one-shot's XOR, a dummy device's noise node) come from the
  operating point's gmin stepping, not from the stop. On the same deck cut at 642 ns: pivrel 0.1 in KLU stops at
  the same time; the logic's output delay at 101 ps against 100 stops there too; the input bridges' delay at 10 ps
  against 1 ps, input bridges with 0.45 to 0.55 vdd hysteresis, and a 32 ps step each run through, the first two on
  time points identical to the failing run's up to 124.74 ps after 636 ns. So the stop is a numerical fragility of
  KLU at the mutex's near tie that a small change of the event or time step sequence avoids, not a fault that a
  block or deck change was shown to mend; none of those changes was kept, since each only moves the trajectory.
  Open (T2): the SPARSE guard stays and the loop bench now prints what it took (`closed_sparse`,
  `closed_klu_lost_cpu_s`, `sparse_runs`). A stop on the time step no longer reruns only the closed run at 32 ps:
  it moves the corner's loop runs to 32 ps, runs the plan's open runs again at that step (more codes if they no
  longer bracket the target) and presets the closed run from them.
- The cause of the KLU stop (T2), found and not yet mended in this tree. Plain trapezoidal integration of stiff
  nodes at the loop deck's 25 to 33 ps steps: on the CI closed deck of 862f25c (cut at 642 ns, every node saved),
  50 to 700 ps after each reference edge ck alternated by ±15 mV and the mutex's stack node xa by ±25 mV at every
  time point, falling by 0.87 a step, with the kit devices' gate-resistance nodes ringing likewise across the
  detector, the proportional unit and the one-shot (a mode of about 1 ps: trap's factor a step,
  (1 + λh/2) / (1 − λh/2), is −0.87 at λh = −29). The error test lets it pass; at the near tie the mutex's
  regeneration started inside it. No node of the mutex or its filter lacks capacitance, and the logic's bridges
  meet the analog side only at wired nodes (12, 6 and 8 fF) and kit gate inputs. `bench/bbpd_tie.sp` (a hand
  bench, not in the configuration) bisects the fb edge onto the mutex's own tie at the loop deck's solver and
  step: ringing 20.5 mV with plain trap, 3.4 with gear, 4.4 with trap damped by xmu 0.4, 0.0006 at a 1 ps step;
  the tie −8.8, −9.5 and −0.45 ps from the 1 ps run's (tt, schematic). It does not stop in any of them: the stop
  needs the loop's own trajectory. Tried in both loop decks (`signoff sim` of the loop bench, schematic):
  - trap with xmu 0.4 at tt: no SPARSE rerun, but phase_ps 10.7 and step_error_pct 26.9, over the row's 20 (the
    deck's error moved up to 8.7 ps a cycle once settled);
  - gear at tt: no SPARSE rerun, phase_ps 3.10, start_ps 47.7, step_error_pct 11.75, pull_in_ratio 0.86, closed
    run 1593 CPU s (loop 2793) against trap's 1704 with the rerun; gear's cut deck took 573 CPU s against trap's
    352 to the stop, and the ring ran 0.29 % slower at the same code than with trap, 0.27 % faster with xmu 0.4;
  - gear with the fit and open-run changes of T9 below at ss_hot: step_error_pct 19.33 against the row's 20,
    pull-in 1.65 ps a cycle on transistors (2.77 with trap alone), start_ps 46.7 (37.3), closed run 1367 CPU s (1002).
    At tt the same pair read step_error_pct 47.2 (pull_in_ratio 1.67), far over the row.
  Not taken: gear moves the transistor loop's pull-in by a factor 1.7 at tt and the ring by 0.29 %, so the deck's figures at its 33 ps step depend on the integration by more than the rows' margins; the
  deck's own accuracy (T9's time grid below) comes first. The SPARSE guard stays.
- The loop gain of T9, found in measurement, not in the unit. The closed run of the CI run of 862f25c at ss_hot,
  read as the phase that the ring gains over each reference period, has the unit at 158 ppm (153 without the cycle
  after each change of q) against 167 from the static run: no kick and no extra gain. Three measurement errors
  made most of the gap: (1) the open runs read the held codes over 23 periods inside two reference periods while
  the dividers load the ring once a reference period, 17 ppm low, so the model's preset ran 17 ppm slow;
  (2) the fit's fine runs read each code over an odd or even count of periods, which div2's load makes differ by
  1.2 to 1.5 ps, scattering the slope from 61 to 169 ppm a code (the "open runs' fine slope 1.45 times the fit's");
  (3) the static step read 20 ns states from 4 ns after each change. The fourth is the deck's time grid: the
  logic's events re-phase ngspice's time points against the edges, so the detector's error moves about 4 ps with
  the grid during the pull-in; a receiver deck at ss_hot read its delay over a span of 3.9 ps at a 33 ps step
  with trtol 7, 0.40 ps with trtol 1 and 0.02 ps at a 4 ps step, and the closed run at trtol 1 ran its ring about
  470 ppm faster than at trtol 7. Tried on a branch (fit from a run that drives the unit with q and the window as
  the loop does, frequencies over even counts of periods, open runs over whole reference periods): at ss_hot
  step_error_pct 11.57 (14.41) and pull_in_ratio 1.19 (1.24) with trap; but the model bench at tt on that fit
  read bw_mhz 1.93 / 2.38 / 2.74 at N = 8 / 10 / 12, over the bandwidth row's 2 MHz (1.51 / 1.31 / 1.21 on this
  tree), and rj_ps 2.80 against 7.86: not taken. The loop decks (open runs and closed run) at trtol 1 in place of
  the default 7, nothing else changed (`signoff sim` of the loop bench at ss_hot, branch deck-trtol on the tree of
  this note, schematic): step_error_pct 8.17 (14.41 in the CI run of 0b9fb3f), pull_in_ratio 1.01 (1.24), the
  ring about 600 ppm faster at the same code (held codes 84 and 85 against 89 and 90), phase_ps 3.37, start_ps
  40.9, settled from cycle 45, no SPARSE rerun; but the closed run took 2002 CPU s against 1025 and the bench
  3082 against its 2700. At tt the same decks ran without a KLU stop (closed_sparse 0) but read step_error_pct
  24.73 (12.40), pull_in_ratio 1.43 (0.98), settled only from cycle 77 of 80 (42), phase_ps 3.27, start_ps 44.9,
  closed run 2318 CPU s, bench 3892. So the deck's time grid carries most of T9's gap at ss_hot, but at tt the
  tighter tolerance moves the deck away from the model, and neither setting is taken. Open: the deck's edge
  accuracy judged against a small-step reference run at each corner (not only against the model), at a cost
  inside the loop bench's line, then T2's stop looked for again on it.
- One transistor loop run a corner (design review T1): the agree bench ran the same search, window and deck as the
  loop bench and 45 of its 80 closed cycles. The loop bench now fits the lock band (DAC, fine curve about the
  held codes, proportional step, detector threshold) beside its closed run and runs the model from the closed
  run's band, preset word and first error. Its first run at ss_hot (`signoff sim` of 6e67eea, schematic) read
  step_error_pct 14.41 over all 80 cycles, as agree's 14.4 over 45 (the largest difference lies in the pull-in),
  pull-in 2.77 ps a cycle on transistors against 2.24 in the model (ratio 1.24, T9 unmended), cpu_s 1906 of which
  the closed run 966 and the fit 585, 18 minutes of wall.
- CI's time (design review T1, plan rev 5's 55 minutes), attempts: (1) CI run of 862f25c, the agree bench folded
  into the loop bench: 71.0 minutes, 346.6 CPU-min, up to 12 ngspice runs on 8 cores. (2) CI run of 0b9fb3f, with
  the model bench's cuts, 300 cold starts, and signoff's 6 jobs sharing the cores with a pool of 2 tokens for the
  benches' further runs: 59.3 minutes, 286.7 CPU-min, at most 8 ngspice at once. What holds it over: signoff queues
  the benches by the rows that read them, so the loop at ss_hot and ff_cold (rows lock_corners onwards) waits
  behind the 16 quad samples and the mux runs and starts 17 minutes in, and its closed runs, one ngspice each,
  end the check 32 minutes later with five cores idle; at tt the closed run still runs twice (KLU stop, T2). Under
  that load the quad deck read 34 to 91 CPU s a sample against 26 to 63 on a quieter machine.

## Logic

- ALIGN left the loop 5 ns (N = 12) to 7.5 ns (N = 8) from lock, not the 1 ns of the plan, and no cold start
  locked in the first run of the logic bench (14 of 15 cases failed). div456 starts from zero and raises fb on the
  second d2 rise that sees its reset low, so with hold and div_rst released together fb first rose three
  oscillator periods after the release. The testbench plant had an ideal divider and hid this. Fixed by
  `gv_divider_start` (div_rst held for N/2 − 1 more d2 rises), a proportional-only pull-in at the start of WIDE
  (16 wide proportional steps, integral frozen until the first sign change) and a testbench plant that is the
  transistor counter. Cold starts now lock in 24.2 to 27.4 µs (logic bench, nominal tt tables).
- The return of the reference after a loss in lock went FREQ, WIDE, then timed out and retried from SEARCH with
  the mux in bypass. Without ALIGN the phase is anywhere in the period and WIDE's relay pulls in a few ps a cycle.
  Fixed by the same pull-in; the return now relocks in 917 cycles with the outputs on the loop throughout.
- A saturated word in FREQ at an end band went to CAL_FAIL without the retry that every other timeout gets.
  Fixed: a railed word gives one retry from SEARCH, then CAL_FAIL.
- With the pull-in first added, NARROW fell into a slow ±130 ps relay orbit at band 255 of the old testbench plant
  and timed out. The orbit went away with the counter plant and `gv_divider_start`; the wide gear's exit is the
  model's rule (two windows of 32 cycles with 10 sign changes each).
- The d2-domain flops stayed unknown in the first reset test with rst_n low from time zero and the ring stopped,
  since an asynchronous reset in RTL acts on an edge. The test drives rst_n unknown and then low, as a pin does
  through the supply ramp, and holds it for 16 reference cycles.
- Two checks of `tb_gv_logic` were wrong, not the logic: "stuck detector" read the CAL_FAIL flag of the previous
  case, and "codes held while the reference is away" compared with the code before the last falling reference
  edge, which still clocks the filter once. Both now wait for the right moment.
- START held the ring for 100 reference cycles (2 µs) after power-down release, longer than the start_up row's
  1 µs from enable, while the start bench releases hold 300 ns after enable once the bias has settled (within
  0.21 µs at every corner). Fixed: START is 15 cycles (300 ns) in `gv_seq` and in the model's sequencer; the
  logic bench still passes its 15 cases (`signoff sim ... logic`, failures 0, lor_periods 4.92).
- At a segment boundary of the band bank the band step is wider than a band's fine range (tt tables of the model
  bench, schematic: 4.7 % from band 31 to 32, 3.6 % from 47 to 48, 3.1 % from 63 to 64, against about ±1.5 %).
  SEARCH keeps the highest band whose mid code lies below the target, so a target in such a gap railed FREQ's word
  at 1023, and the retry found the same band: 26 of 100 model starts at N = 10 ended in CAL_FAIL. Fixed: a railed
  word moves the band once towards the rail and FREQ starts again from the mid word (`gv_seq`, `gv_search`,
  `gv_freq`, and the model); a second rail counts as a timeout. Case "target in a segment gap" in `tb_gv_logic`
  fails on the old logic (band 47, retry, no lock in 4000 cycles) and locks on band 48 without a retry.
- The wide gear's exit asked for 10 sign changes in each of two windows of 32 cycles. The settled wide relay of
  the current oscillator makes 11.6 to 13.5 a window on average, and fewer than 10 in 17 to 20 % of windows at
  N = 8 and 12 (model, tt tables), so starts sat in a settled WIDE for hundreds of cycles. At 8 changes the ff_cold
  tables still timed out 2 of 100 starts at N = 8: the fine slope at that lock code is 500 to 660 ppm a code, so
  the gains fitted at tt are 1.6 times larger there and the settled relay makes 5 to 8 changes. A relay that is
  still pulling in or orbiting makes 0 to 3. The exit is now 6 changes (no settled window at tt falls below it);
  the lock detector, not the gear change, decides lock.
- The lock detector judged fixed frames of two windows, so one window that missed 64 ± 16 cost a whole frame.
  It now judges the last two windows at every window end, with the same conditions; the count drop is judged
  there too, over the last two windows.
- The watchdog flagged a lost reference up to 9.27 reference periods late in START and SEARCH (limit 8). Outside
  FREQ, ALIGN, WIDE, NARROW and LOCKED it waited a fixed 30 d2 cycles, sized for the fastest ring, and the
  search tries bands of 355 to 430 MHz for 400 MHz, where 30 d2 cycles take 7 to 8.5 periods before the
  synchronisers. In START the ring is held until the one-shot lets it go, and only then does d2 count. Logic bench
  cases lor_early_tt, lor_early_ss_hot and lor_early_ff_cold (N = 8, the model bench's band tables of each corner,
  the registers written as shipped, the one-shot at the corner's longest width) read, before the fix: tt search
  step 3 (band 16, 355 MHz) 9.12, steps 4 and 6 8.29 and 8.12; ss_hot START (band 128, 521 MHz, one-shot
  52.9 ns) 9.27, steps 1, 6 and 7 8.02 to 8.11; ff_cold steps 5 and 7 8.30 and 8.16. Fixed in `gv_watchdog`
  (first attempt): away from the target it counts three of the periods that it measures itself between toggles,
  plus two d2 cycles, and 30 cycles only until a whole period has been measured since the ring last started; the
  logic's hold clears that knowledge asynchronously (d2 stands still while held) through a reset synchroniser,
  and a ring that runs while the logic holds it flags after 8 d2 cycles. The first version measured a period of 1
  d2 cycle after a release in `tests/rtl/tb_gv_logic.sv` (a toggle that moved while d2 stood still showed as an
  edge right after the restart, and a real edge followed) and flagged falsely; the toggle's last two stages now
  both take the first until the ring is free. After the fix (logic bench by hand): worst 4.20 at tt (step 4),
  4.77 at ss_hot (step 4, band 72, 419 MHz), 4.27 at ff_cold (step 5); START 3.40 / 4.47 / 2.74. The other
  cases: LOCKED 3.00 and 3.33, ALIGN 2.93 and 3.90 at the one-shot's shortest and longest width (5.56 before).
  The 13 flops more raise `make power` from 3.44 to 3.70 mW.
- Open: a reference lost within 12 reference cycles of the release of rst_n finds pd still held by the reset's
  stop delay (`gv_release`), so the ring does not run and nothing flags until the reference returns. The logic
  cases write the window and gain registers before enable, as a user must, which outlasts the delay.

## Loop model

- At ff_cold the model bench stopped in the ring's noise run (CI run of 871bfe5): ngspice warned of a singular
  matrix at the DAC's R-2R tap in a gmin step of one held point, and model/noise.py held that warning fatal; the
  same operating point then converged by source stepping, and the deck printed its end marker. Fixed: a singular
  matrix inside the stepping is not fatal; a failed source stepping is, since the transient fallback that follows
  it leaves a floating node where it stops (pytest: a node held only by capacitors fails).

- The model bench stopped at every corner in the detector's noise runs ("no such vector xpd0.dd"): its nodes were
  the StrongARM's. The kicks and the held bias points now sit on the race's nodes (the clock's and fb's
  sharpening stages, the mutex and its pull-downs), and the decision is read between the mutex's two outputs. A run
  of the detector's noise alone at tt (schematic): 0.15 ps rms.
- The model's narrow-gear figures were taken during pull-in: the lock point was the word that FREQ hands over,
  about 400 ppm from lock, and the "locked" run still walked (limit cycle 39 ps rms). Fixed: the lock point is
  the band and word at the lock flag of a noiseless cold start; the noiseless limit cycle is now 1 to 2 ps rms.
- A narrow window of N/4 (the logic's reset value) lets the ring's flicker wander the loop: on the tt fit k = 2 or
  3 gives 20 to 47 ps rms and loses the lock window in 6 to 12 of 50 starts. The shipped windows are k = 3, 3, 4
  (N = 8, 10, 12), the largest that keep the bandwidth under 2 MHz at tt.
- Open (agreement): the first run of the agree bench at tt (by hand through `signoff sim` on a configuration with
  the bench added, 2856 CPU s) gave step_error_pct = 680 %: the loop deck had not settled, since each change of q
  knocks the ring 6 to 9 ps slow (proportional unit, above), which the model does not have.
- At tt the bands below 32 did not switch the phase buffer (Q6), so SEARCH could not bracket 400 MHz and N = 8
  could not lock. The CI run's tt tables bracket it (N = 8 locks at band 26).
- At N = 12 the lock code sat on the steep part of the old fine slope (about 1000 ppm a code), and WIDE timed
  out in 27 to 51 of 100 starts. This fit was made before the oscillator of Q4 and Q5 was in; the notes below
  take the CI run's fit.
- The model had no pull-in, which the logic has had since its first bench. Its WIDE started with the integral on
  from up to 1 ns of phase and up to 1000 ppm from FREQ, and the relay orbited ±1 ns over about 400 cycles: 22 of
  100 starts at N = 8 timed out in WIDE (tt tables, schematic). The model now has the logic's pull-in (integral
  frozen, 16 wide proportional steps until the first sign change) and its whole-LSB proportional terms.
- The shipped GAIN0..7 were fitted to the fine curve before Q4, about 900 ppm a code. At the current 200 to 390 ppm
  a code every step was 2 to 2.5 times short of its ppm (wide integral 5 ppm, not 12). Refitted to the tt curves
  of bands 27, 48 and 77.
- A narrow integral of 1 ppm a cycle left the ring's flicker (corner 2.1 MHz at tt) to the proportional unit, so a
  locked loop's ones count spread by 18 (sd) about 64 a window of 128 cycles. Half of the lock frames missed
  64 ± 16 and 3 % of windows fell outside the drop rule's 64 ± 40, so a locked loop would also drop lock about
  every 80 µs (model, NARROW from the lock point, tt tables and noise). At 4 ppm the spread is 6 to 7.
- At ff_cold the ring's flicker corner is 9.1 MHz. With windows of 2.5 d2 cycles at N = 8 and 10 the locked phase
  wandered ±50 to 90 ps (30 to 50 ps rms), a start at N = 8 timed out in NARROW and lock_us read 61.3 µs. The
  windows are now 3.5, 3.5 and 3.25 (N = 8, 10, 12): 13 to 17 ps rms at ff_cold at N = 8 and 10. N = 12 at 3.5
  reads 2.24 MHz at tt.
- With these fixes the model bench (`--reuse`, schematic tables and noise of the CI run at tt and of a model run
  at ff_cold) locks all 300 starts at each corner. tt: lock_us 25.6, 27.4 and 26.0 µs, medians 21.6 to 21.8 µs
  (was 6 to 11 of 100 without lock), bw_mhz 1.65, 1.71 and 1.37, rj_ps 4.26. ff_cold: lock_us 37.6, 31.8 and
  28.6 µs (was 70, 20 and 8 of 100 without lock), bw_mhz 1.32, 1.27 and 1.27.
- The bw figure was not stable against the bench's seed: at tt, N = 8, one setting read 1.65, 0.91, 1.85 and
  2.74 MHz at seeds 1 to 4, and N = 10 1.71, 0.92, 3.07 and no −3 dB point. Cause: the probe is small against
  the loop's own noise (coherence 0.01 to 0.06 from 0.5 to 4 MHz), so the ratio of one bin, smoothed over five,
  scattered by ±30 %, and near −3 dB the transfer falls only 2 to 3 dB an octave, so the first bin to dip read
  as the crossing. Third-octave bands alone (2^18 cycles, probe 0.5) still read 0.96 to 3.20 MHz. Fixed
  (model/loop.py bands() and bandwidth()): cross and auto spectra summed over third-octave bands of at least
  4 bins, a probe run of 2^20 cycles at half the detector's input rms, and the crossing of a weighted quadratic
  (log gain on log frequency, weights from each band's coherence) over an octave each side. Seeds 1 to 4 of
  the old settings at tt, N = 8: 3.00, 2.75, 3.02 and 2.76 MHz. The model bench takes about 140 s longer a
  corner (`--reuse` at tt: 40 s before, 178 s after, two runs sharing the cores).
- With a figure that holds, the shipped windows (3.5, 3.5, 3.25) read 3.0, 3.3 and 1.3 MHz at tt, above the
  row's 2 MHz at N = 8 and 10 (ff_cold: 1.05, 1.05, 1.07); the earlier 1.65 and 1.71 were low draws. The
  bang-bang gain follows 1 / (detector input rms), 3 to 4 ps at tt and 15 to 45 ps at ff_cold where the ring's
  flicker is not tracked, so one window reads 2 to 2.4 times the bandwidth at tt that it reads at ff_cold: no
  register set puts both corners inside 0.8 to 1.6 MHz. Smaller windows at 4 ppm: at N = 8 a window of 2.5 to
  2.75 read 1.3 to 1.8 MHz at tt and 0.63 to 0.77 at ff_cold, but one of 100 starts at ff_cold timed out in
  NARROW (lock 61 to 64 µs). A narrow integral of 2 or 3 ppm lets ff_cold's flicker wander further (bw 0.55 to
  0.62); 6 ppm brings every ff_cold lock under 32 µs but doubles the locked error there (43 to 53 ps rms, gain
  2.0 at 0.4 MHz); 8 ppm loses lock at ff_cold (k = 2.5: 990 ps rms). Shipped now: windows 2.625, 2.5 and 3.25
  (WIN8, WIN10, WIN12 = 0xA2, 0x82, 0x43), narrow integral 5 ppm (GAIN0..7 refitted). Model bench `--reuse`,
  schematic tables and noise (CI run at tt, model run at ff_cold), N = 8 / 10 / 12: tt lock_us 25.6 / 25.3 /
  23.3, bw_mhz 1.49 / 1.57 / 1.42, rj_ps 4.32; ff_cold lock_us 30.5 / 31.8 / 29.4, bw_mhz 0.68 / 0.79 / 1.16;
  all 600 starts lock. Seeds 1 to 4 agree within 8 % of their mean at every N and both corners. Open: ff_cold
  at N = 8 and 10 sits under the 0.8 MHz aim (the row's limit is 0.5), and its locked error is 30 to 90 ps rms
  (not a row there; tt's is 4.3 ps); ss_hot has no noise runs to judge.
- The model bench stopped at tt, N = 10, in the CI run of 35b5885: its check that the starts met the search
  residual of the corner's table (−4.04 %) read the band each start ended on, and with the railed word now moving
  the band on, and a noisy SEARCH that may end a band away, no start ended on a band that far off (3.87 % at
  most). The check now takes the residual that a noiseless SEARCH leaves on each start's table. On that run's tt
  tables and noise (`bench/model.py --reuse`, model): all 300 starts lock, lock_us 24.8 / 27.3 / 23.0 µs, rj_ps
  2.58, bw_mhz 1.89 / 2.04 / 2.10, so N = 10 and 12 sit above the row's 2 MHz on this oscillator, whose noise run
  gives a flicker corner of 60 kHz at band 73 against 2.1 MHz before the bias and capacitor change.
- The model's band table at tt (CI run of 35b5885) reads the binary bits at 0.78, 1.49, 3.04 and 6.35 units of a
  segment's 16, and so steps 4.4 % from band 47 to 48 and 5.5 % from 31 to 32 at DAC mid, where the band bench
  sees no such gaps (overlap 56.6 %). Suspect: the model's band runs switch the bank every 12 ns on the real bias
  line, whose kicks the band bench keeps off with a unit copy of nbias. The model's oscillator deck now has the
  same copy: the model bench at tt on the tree of acf9248 (`signoff sim`, schematic) reads the bits at 1.00, 1.93,
  3.83 and 7.60 units. At ss_hot, N = 8, 44 of 100 starts failed on a band step of 2.83 % at 400 MHz in the CI
  run, which may be the same cause (not yet rerun there).
- With the band table repaired, the model bench at tt (`signoff sim` on acf9248's tree) chose band 78 for the
  ring's noise runs and stopped in the free run: the period moved 511 ppm over it. The free run measured from
  120 ns after the release, inside the bias line's recovery, slower at 41 µA. A hand run of the same deck to 340 ns:
  397 ppm measured from 120 ns, 45 from 200 ns, 3 from 300 ns. The noise runs now start measuring at 300 ns; the
  whole model bench has not run since.
- Open: on the ss_hot tables of the CI run (with tt noise, as that corner's noise runs did not finish) no band
  reaches 600 MHz, and 400 MHz falls in a 6 % gap between bands 75 and 76, wider than both fine ranges (±1 %):
  31 of 100 starts at N = 8 and 94 at N = 12 fail, which the logic cannot mend. At N = 10 all lock, the worst
  in 66.3 µs after a retry (band 147's fine curve flattens above code 91).
- The model's band table read band 0 at DAC mid as 0 Hz at tt and ss_hot, and with it bands 1 to 15 (model bench
  at tt on the tree of 8ed589e, `signoff sim`, schematic), where the band bench runs band 0 at 266 MHz. Its run
  had edges at 261.4, 265.0 and 268.7 ns (272 MHz): the step's 8 ns window after the settle held two of them, and
  a step with fewer than three edges reads as a band that does not run. The lowest three segment levels now step
  for 30 ns (three edges down to 115 MHz); pytest checks the windows against 190 and 270 MHz.
- The jitter row's 2.58 ps at tt (CI run of 35b5885, model) came from an impulse sensitivity fit made while the
  bias line still recovered from the ring's release: the kicks' fit left 0.49 ps of residual and read ISF dc
  -0.03 of rms 0.23, a flicker corner of 60 kHz and FoM 162.5 dBc/Hz. With the noise runs measuring from 300 ns
  (model bench of 8ed589e at tt, `signoff sim`, schematic fit) the fit is within 8 fs: ISF dc -0.20 of rms 0.35,
  flicker corner 10.2 MHz, L(1 MHz) -103.5 dBc/Hz, FoM 159.1 dBc/Hz at band 78. On that ring the shipped
  settings (172 ppm over 3.25 d2 cycles, 1.9 ps of correction a cycle) do not track the flicker: detector input
  161 to 364 ps rms, rj_ps 166.7, bw_mhz 0.22 to 0.32, and 3 of 300 starts without lock. ss_hot (flicker corner
  310 kHz) reads rj 3.65 ps and bw 0.84 to 1.37 MHz with the same settings. ff_cold's corner reads 8.6 MHz.
  A `.noise` breakdown at one ring node at 10 kHz (ff_cold, CI run's deck) puts 77 % of the flicker in the bias
  generator (its PMOS pair 47 %, the nbias diode 23 %), the rest in the bank units and the cell's pull-down.
  Model sweeps on the tt tables (`bench/model.py` functions on the run's tables and noise, N = 12): twice the
  step over the whole reference period, 4.8 ps rms and 5.1 MHz; three times over 3.25 d2 cycles, 7.9 ps and
  2.2 MHz; at N = 8 three times over 3 d2 cycles, 10.1 ps and 1.8 MHz. Open: a stronger proportional unit and
  less flicker in the bias and ring.
- The agree bench at tt (`signoff sim` with the bench added, tree of 8ed589e) read step_error_pct 23.5 %: deck
  and model agree within 1.6 ps for 33 cycles, then the model runs on to -9.3 ps while the deck holds at
  0 +- 0.6 ps. The model's detector threshold was -4.30 ps, from a block run whose ref_clk rose in 23 ps
  (20 to 80 %; one inverter of load) and fb in 49 ps (ideal PWL through 100 ohm), while in the loop deck the
  decisions turn between e = +0.04 and +0.65 ps. The threshold moves with the two slopes: with div456's output
  inverters and the top level's loads (clock mux, wire estimates) it read +4.5 ps, and with fb and fbb from
  div2 and div456 on a ring-rate clock +2.19 ps (hand run at tt, schematic). The model's detector run now uses
  the dividers; the agree bench has not been rerun with it.
- The agree bench in the configuration (lock band's fit alone, the loop bench's window of N / 2 d2 cycles, a
  42 ps step, 45 cycles; `signoff sim` at tt, tree of 45d6027, schematic): step_error_pct 11.5 %, the model
  settling at +2.1 ps where the deck holds at 0.0 ps (threshold +2.19 ps against the deck's +0.04 to +0.65), and
  2637 CPU s. The same comparison made without new runs, the model bench's tables of the CI run of ea37813 against
  that run's loop records at each corner (agree.py's functions), reads 11.5 % at tt, the same to the digit, and
  26.1 % at ss_hot and 17.0 % at ff_cold. At ss_hot the deck pulls in at 2.8 ps a cycle, the model at 1.9: the deck
  behaves as a proportional step of about 240 ppm where every block run reads 155 to 170 (a step of 240 in the
  model gives 9.7 %); at ff_cold as about 180 where the fit reads 218. Tried, and not the cause: (a) the unit's
  centre against the window closed (a fine run with neutral states between the q states: -3 ppm at ss_hot band
  197, -7 at tt band 77: the unit is symmetric); (b) the bank and unit on the bias path itself, opened as in lock,
  rather than on its copy (ss_hot band 197, 60 ns states: the same 165 ppm step, nbias still within 0.1 mV);
  (c) the closed run's own frequency at the held code before the logic leaves reset against the open run's at that
  code: -18, +9 and -26 ppm at tt, ss_hot and ff_cold, 0.2 to 0.5 ps a cycle, too little. The bench's own runs
  then read 14.4 % at ss_hot (`signoff sim`, tree of 0fd7e31, with the one-shot) and 15.7 % at ff_cold (tree of
  37e0e0e): there the fit is the lock band's own (band 197 about its code, where the estimate above took the
  model bench's band 199), whose fine slope is 1 / 1.45 of the open runs' between the held codes, and the
  model's pull-in stays within 6 ps of the deck's. Row met at the three corners in these runs; the spread of the
  proportional step between the transistor loop and its block runs stays unexplained (schematic).

- The model summed each ring node's `.noise` through one node's ISF as independent processes (review R2): the bias
  line drives all four tails and a tail both nodes of its stage, so their parts add in amplitude, and the
  model's flicker read 9 dB under the bias line's own static measurement at tt. Fixed: the oscillator's noise is
  a sum of named sources (`model/noise.py`, `oscillator_sources`). The ring's own devices go through the ring
  nodes' ISF, with the bias line's, the tails' and the DAC's devices left out of that `.noise` by ngspice's
  per-device summary; the bias line, each tail and vc by a static step at the lock band (`ring_step.sp`) times the
  `.noise` of their own devices at the node (`slow_noise.sp`), a tail device counted once with what it puts into
  both tails. Hand run of the noise part at tt on this tree's tables (`bench/model.py --hand tt --noise-on`,
  schematic, band 76, code 72): ring thermal -104.3 dBc/Hz at 1 MHz, ring flicker -110.9, tails -108.8, bias line
  -87.4, vc -131.8; nbias 1.64 MHz/mV, tail_a 0.446 MHz/uA by its step and 0.426 by its ISF (-0.39 dB). The bias
  line stands 17 dB over the ring's thermal noise, where the plan asks 20 dB under: with it the model's loop
  does not track (rj 978 ps, of it 305 ps linear in the bias line and 928 ps of bang-bang slewing), which the
  bias filter must mend.
- With the bias line quiet, the windows of 4 d2 cycles at every N ran the narrow gear at 2.31 / 3.00 / 1.69 MHz
  at tt and 2.35 / 3.26 / 2.88 at ff_cold (N = 8 / 10 / 12, CI run of 4bfcc01, model), over the row's 2 MHz, and
  the ss_hot model bench stopped in its band fit (segment level 3 stepped at 12 ns read 287.7 MHz, under level
  2; the four lowest levels now step for 30 ns, and a model run at ss_hot then read every level rising).
  Tried first, in the model on that run's tables: a window that the logic would calibrate in NARROW from the
  rate of sign changes of q (sign changes in 256 decisions against a target). At one rate the bandwidth differs
  about two to one between corners (rate 0.25: 1.0 MHz at tt, N = 8, and 1.9 MHz at ff_cold, N = 8, where the
  proportional step is larger), and one 256-decision count spreads by 10 to 27 changes about its mean, as much
  as a whole d2 cycle of window moves it: the rate does not stand for the bandwidth, and the calibration was not
  built. Fixed windows per N, refitted with the bias path's figures at three corners (narrow figures at 2^20
  probe cycles): k = 3.125, 2.25 and 2.875 (WIN8, WIN10, WIN12 = 0x23, 0x42, 0xE2) read 1.50 / 1.32 / 1.17 MHz
  at tt, 1.36 / 1.33 / 1.69 at ff_cold and 1.17 / 0.93 / 1.40 at ss_hot; rj_ps at tt rises from 4.24 to 7.8.
  Under about 2.5 d2 cycles the loop stops tracking the ring's flicker at ff_cold (N = 8, k 2.5: 2.0 ns rms).
- The model's narrow figures started the locked run at the lock flag's word with the bias path's whole sag
  applied at once. The flag comes some 20 µs after the opening, inside the filter's 37 to 51 µs, so the run began
  with a step of up to 60 % of the sag (−841 ppm at tt, +1151 ppm at ss_hot), which rang: tt, N = 12, read a
  noiseless limit cycle of 31 ps rms, and at ss_hot the loop rang at 100 to 640 ps rms in runs of 12 000 cycles.
  The chip sees no such step: the line drifts on under 1 ppm a cycle, which the narrow integral tracks. Fixed
  (model/loop.py settled_word): a noiseless run from the flag's band, word and bias offset lets the line drift
  over six time constants, and the noisy runs start from that word with the line settled. At ss_hot the loop
  then reads 3.4 to 6.8 ps at the detector.
- At ss_hot, N = 8, one start of 100 ended in CAL_FAIL (model run at ss_hot with the four slow segment levels,
  windows of 4 and of 3.125): FREQ handed over word 741 where the target lay at about 795, 1500 ppm off. Its
  word is the mean over a window of 256 cycles of a word that steps 256 LSB (about 6000 ppm) for a d2 count of
  phase, and at N = 8 one count in 256 cycles is 1000 ppm; here the phase stepped once early in the window and
  stayed. WIDE then rang for over 500 cycles with a swing of ±1.9 ns (its proportional step at ss_hot, 108 ppm
  at band 64, takes about 400 ppm off the swing a half period) and timed out, and the retry met the same word.
  Fixed: FREQ averages over 512 cycles (gv_seq FREQ_WINDOW, the model's FREQ_WINDOW; timeout 1024), 500 ppm a
  count at N = 8. All 900 starts then lock (model, reuse of the tables above); the lock takes 5 µs longer, and the
  worst start of each corner and N reads 28.6 to 38.2 µs.
- A narrow integral of 4 ppm (GAIN0..7's narrow field scaled) took the ringing out of ff_cold's slowest lock
  (N = 12: 37.5 to 28.6 µs) but left ss_hot's integral, which the tt fine curve sets in LSB and ss_hot's flatter
  curve (157 to 336 ppm a code at band 64) makes smaller in ppm, too slow: ss_hot's worst rose to 40.7, 42.7 and
  42.7 µs. 5 ppm stays.
- Two of three model benches run at once through `signoff sim` (tt and ss_hot, tree of 0adca34) were killed by
  the kernel's out-of-memory killer in `ring_noise.sp`: ngspice kept every `.noise` run's device tables, 0.9 GB
  more at each of the deck's points (12 GB at point 14 of 24), and three such runs met on a machine of 23 GB.
  The CI run of 4bfcc01 got through because its ss_hot bench had stopped in the band fit. Fixed: the deck
  destroys its plots at every point (0.9 GB at most; the raw files of a three-point run the same but for their
  date line).
- The model bench's CPU (R9; 4579 to 4802 CPU s a corner in the CI run of ea37813). Cuts that moved a figure
  too far, each tried at tt on one part by hand (runs in the run folder's exp/) or on the CI run's own data, and
  each left at its old setting:
  - the oscillator deck's step at 40 ps, not 20 (model/blocks.py MAX_STEP): bands 128 and 255 read 0.19 and
    0.31 % slow, the bit weights moved 0.03 to 0.05 units, and the proportional step of band 26 read 117 ppm
    against 139 and of band 49 205 against 188. The band runs took 37 % less CPU; the ring's truncation error
    holds most steps under 40 ps anyway;
  - the band fit from two of its three bit levels (the CI run's band data read again): the table moved up to
    850 ppm and a band step up to 0.14 %; the fine curve from every sixteenth code moved 400 to 1700 ppm; the
    proportional step from its first four or six q states moved up to 7.7 % (band 5 at ff_cold);
  - the ring's kicks, 16 in one run at 50 steps a cycle: the flicker corner read 186 kHz against 306 (the
    ring's flicker 2.5 dB low). The free-running probe at 20 ps read the ring 0.1 % faster than the kick run at
    33 ps, so the kicks slid off their planned phases and left a gap of 0.19 of a cycle where the ISF rises
    steepest, and the phase fit's residual grew from 2.8 to 21 fs. Fixed: the probe runs at the kick run's step,
    the kick run at 100 steps a cycle, with 24 kicks (flicker corner 278 kHz, ring flicker −0.42 dB);
  - the static step run at 25 steps a cycle: vc's gain read 21 % low and the run took as long as at 50;
  - the detector threshold's runs at a 10 ps step, not 5: every error read 0.3 to 0.5 ps lower and the
    threshold 1.73 ps against 2.19.
- The ring's ISF in the CI run of ea37813 (tt) came from kicks placed by a free-running probe at 10 ps while the
  kick runs stepped at 16.7 ps, in which the ring ran slower: the kicks slid off their planned phases and left a
  gap from 0.89 to 0.97 of the cycle, where the ISF rises steepest. Kicks placed by a probe at the kick runs' own
  step cover the cycle evenly; 24 and 32 of them read the flicker corner at 278 and 277 kHz against the CI run's
  306 (the ring's flicker 0.4 dB lower) and the white level within 0.05 dB, and rj_ps at tt moved from 8.13 (CI)
  and 8.00 (the same settings by hand) to 7.71 (model bench by hand, tree of 15e25ea). Open for review: the
  model's own spread at unchanged settings (the CI run's tables and noise through `--reuse`, the hand run with
  tables equal to the CI run's within 1e-5) is 8.00 to 8.34 ps for rj_ps, up to 6 % for bw_mhz and 29.9 to
  32.4 µs for lock_us.
- The model bench took 2261 / 2161 / 2213 CPU s at tt / ss_hot / ff_cold by hand (`signoff sim`, tree of cbb71ef,
  schematic; 3249 / 3100 / 3284 in the CI run of 261cf8b under load), over plan rev 5's 2200. Work done twice,
  and what was cut (runs in /work/runs/model_base_CORNER and model_cut1_CORNER, hand runs of parts in model_exp):
  - the ring's free-running probe, its kick run and its static step run each settled the ring from its release
    for 300 ns. They now form a chain that continues saved states (ngspice's `wrnodev` taken as `.ic`): one
    settling run at the static step's 33 ps, the probe and the kick run continuing it at 16.5 ps, the static
    steps continuing the settled state at 33 ps. A run continued at its own step crossed zero within 40 fs of
    the same run unbroken (tt, exp/cont). Oscillator noise 742 to 394 CPU s at tt, with the two changes below;
  - `.noise` at every ring node: each stage's second node is its first half a cycle on (r180 at bias point
    m + 6 read r0 at m within 0.3 % white and 0.6 % flicker, r270 r90 within 0.7 and 1.2 %, tt, exp/rn), so the
    deck runs r0 and r90 alone (86 to 48 CPU s). Fewer `.noise` frequencies saved nothing (three points took
    47 s against 44 for six);
  - kicks 6 cycles apart, not 8 (KICK_SKIP stays 4);
  - the detector threshold ran a receiver deck on other loads for its lag, which placed every decision 14.3 ps
    off (tt), so a coarse sweep of ±40 ps and a fine one followed, and the fine one sat 1.6 ps off the
    threshold (span left 1.0 ps at tt, 2.0 at ss_hot, 0.9 at ff_cold). The fb run now also reads the lag on
    the detector deck itself (decisions within 0.2 ps of where placed), and one sweep of 11 decisions closes in
    on the three corners' thresholds; a span over 1 ps is swept again. 442 to 242 CPU s at tt, the span 0.25 ps
    at each corner, the threshold 2.08 / 2.70 / 1.49 ps against 2.15 / 3.23 / 1.19 (inside the old spans);
  - the detector noise's probe copies span -16 to +24 ps (brackets at 2 to 4, 6 to 8 and 0 to 2 ps), its kicks
    start at -100 ps (under 0.01 % of the variance before it); sigma 0.155 to 0.154 ps at tt, 0.236 at ss_hot;
  - every ngspice run of the bench now holds one of MODEL_JOBS slots, so the detector's noise runs beside the
    fit and the reference and bias path runs beside the oscillator's (wall 1678 to 1062 s at tt); the plant
    looks each band's curve up once and interpolates it with np.interp's own arithmetic (equal to the last bit
    over 1.2 million codes), the Python's time halved.
  After: 1616 / 1746 / 1759 CPU s (tree of 646e06d). Figures before and after (tt / ss_hot / ff_cold): osc_fom_dbc 159.83 / 158.81 /
  160.11 and 159.80 / 158.83 / 160.10; osc_power_mw unchanged; tail_isf_vs_step_db -0.19 / -0.45 / -0.02 and
  -0.21 / -0.42 / +0.04 (a check of 2 dB); each source's L at 100 kHz and 1 MHz within 0.3 dB (tolerance 0.5);
  static steps within 0.25 % (tolerance 1 %); bw_mhz within 3.7 % (model's own spread up to 6 %); rj_ps 7.63 /
  3.40 / 7.79 and 7.86 / 3.37 / 7.52 (own spread 4 %). limit_cycle_ps 0.629 / 0.493 / 2.187 and 0.698 / 0.500 / 2.535:
  the noiseless run is a pattern of the sigma-delta that a 1 ppm change of the plant moves; at tt the old tables
  with the bias sag of the new run (-813 ppm against -812, from nbias's static step 0.12 % larger) read 0.698,
  and the new tables with the old sag 0.625, so the 11 % is that, not a cut; at ff_cold a sag 0.25 ppm apart
  moves it from 2.17 to 2.49 (the old tables with the new threshold read the old figure). Not taken: fine runs merged into one
  deck (53 CPU s, on the fit's critical path), a 20 ps lead in the fine runs, shorter slow band steps.
- Lock time with margin (review T4). The cold starts now record each state's entry (`loop.Loop.marks`; the
  bench logs the median cycles by state and the slowest starts; `bench/model.py --reuse DIR --starts 1000
  --lock-only` by hand). A start's floor is 1365 cycles (27.3 us): START 15, SEARCH 417, FREQ 512, WIDE 164
  (the opening 100 cycles after ALIGN's release, then two gear windows of 32), NARROW 256. 1000 starts on the
  model benches' own tables (model, schematic fits), worst of N = 8 / 10 / 12 in us:
  tables of cbb71ef: tt 32.42 / 32.42 / 32.42, ss_hot 38.18 / 42.66 / 40.10, ff_cold 34.98 / 32.42 / 29.22;
  tables of this tree: tt 32.42 / 29.86 / 32.42, ss_hot 38.18 / 69.66 / 37.54, ff_cold 33.70 / 29.22 / 29.22 (its slowest
  1 % in WIDE after the opening's step of -191 ppm and 120 ppm rms).
  Where the time goes at ss_hot: in the slowest 1 % NARROW takes 845 cycles at N = 10 and 614 at N = 12 (22 and
  11 % of starts need more than 256), and FREQ 830 at N = 8 (a second hand-over window). Every failed lock
  judgement at N = 10 (114 over 300 starts) failed on a window's ones count, none on the d2 count: the ones run
  at 72.5 ± 6.3 a window against 64 ± 16, at tt 60.8 ± 4.7. The bias line's sag (+1150 ppm at ss_hot, time
  constant 50.6 us) drifts the ring 0.45 ppm a cycle through NARROW, and the narrow integral that tracks it is
  3.4 ppm a step at ss_hot's lock codes (6.1 to 7.4 at tt, 10.8 to 14.4 at ff_cold), since GAIN0..7 follow the
  tt fine curve by DAC code: the ones sit 0.45 / 3.4 × 64 = 8.5 over 64. One start of 300 at N = 10 then timed
  out in NARROW and locked after the retry, 69.66 us: the bench's lock_time row fails at ss_hot with 300 starts,
  so the bench ran 100 starts a corner and N until the drift path below.
  Tried in the model, not taken: the narrow field of GAIN0..7 × 1.5 (ones 70.2 ± 5.5; worst of 300 at N = 10
  34.98 us on this tree's tables but 42.66 on cbb71ef's, and ff_cold's narrow step would rise to 16 to 22 ppm,
  whose bandwidth and jitter were not run); FREQ's window at 256 (N = 8 at ss_hot: 1 start of 300 in CAL_FAIL,
  5 WIDE timeouts). The fixed parts (FREQ 512, the opening's 164) are not the tail. Open: the sag itself (R4) or a narrow integral
  that keeps its ppm at every corner; the lock detector's ones window was left as it is.
  Mended in the logic and the model by a drift path (`rtl/gv_filter.sv`, `model/loop.py`): a third integrator
  whose rate moves by one a decision and adds rate / 32 accumulator LSBs every cycle, from the bias opening in
  WIDE through NARROW; in LOCKED it stops learning and leaks one step each 64 cycles. It follows the sag's ramp
  whatever its sign or the corner's fine slope (ss_hot's rate at lock about -25, the logic case `drift_tracked`
  -24 on a +1500 ppm sag), one register set, the lock detector as it was. Ones a window at ss_hot, N = 10 (300
  starts, NARROW held past the lock): 73.3 / 72.3 / 72.8 / 71.3 in windows 1 to 4 without it, 71.0 / 67.1 /
  65.8 / 63.8 with it. 1000 seeded starts on this tree's tables (model_cut1 runs, model, schematic fits, working
  tree of t4-lock), worst / 99th percentile / starts over 37.5 us, N = 8, 10, 12:
  ss_hot 38.18 / 33.38 / 4, 37.54 / 32.42 / 1, 32.42 / 29.86 / 0 (before: 38.18 / 34.38 / 4, 69.66 / 37.54 / 11,
  37.54 / 32.42 / 2); tt 30.50 / 29.22 / 0, 32.42 / 27.94 / 0, 32.42 / 28.58 / 0; ff_cold 34.34 / 31.78 / 0,
  32.42 / 28.58 / 0, 29.22 / 28.58 / 0. The bench runs 300 starts again.
  Tried, not taken: (1) the narrow step raised a quarter at a time (to 2x) on a lock window whose ones stray
  over 8 from 64: the ones' spread grows with the step (2x: 68.0 +- 6.7 a window against 73 +- 6), worst of
  1000 at ss_hot, N = 10 42.66 us, 6 over 37.5. (2) The drift path learning in LOCKED too: at 1/32 a noisy
  locked run at ss_hot, N = 10 falls into a slow limit cycle of nanoseconds (5.3 ns rms at the detector, rate
  swinging between its rails); at 1/64 ff_cold's jitter transfer never falls through -3 dB at N = 10 (detector
  input 12.6 ps against 10.4) nor at 1/128 at N = 8, and tt's rj_ps rises from 7.86 to 8.88 at 1/64. (3) Learning at 1/16 or faster in
  NARROW's first window or WIDE: the rate overshoots and the ones spread grows to 8 to 10.
  Open: at ss_hot, N = 8, 4 of 1000 starts still take 37.54 to 38.18 us, all in FREQ (second hand-over window,
  675 to 1024 cycles): where the target word lies near one of FREQ's levels (512 + 256 k), the counted phase sits
  on one count for 100 to 300 cycles before it dithers, then steps two counts from the window's start (a restart)
  or the half-window slope check fails at cycle 512. And N = 10 at ss_hot keeps 1 of 1000 at 37.54 us (NARROW
  768 cycles).
  Mended in the logic and the model (`rtl/gv_freq.sv`, `rtl/gv_freq_window.sv`, `model/loop.py` `HandOver`).
  Cause: in those starts the counted phase sits still on the count of a level whose frequency lies close to the target.
  When FREQ enters, the ring's d2 phase lies anywhere within count 0. If the target is near level 512, the phase
  crosses the rest of that count at the small error of that level (113 to 155 cycles in starts 84, 94, 270 and 383)
  before it dithers between 0 and -1. The window that opened at the entry then holds the still part and the dither.
  The still part is a real error of its mean word, about (still cycles / 512) of one level. Its slope check fails
  by 1 to 3 (drift -33 to -35 against 32), so the second window hands over at 1024. A still start of t cycles fails
  only when t times the dither's duty passes SLOPE N/2, which needs a level spacing below about 1 / (N/2 x 32):
  7700 ppm at ss_hot, N = 8, against 8000 or more elsewhere. Fix: a second window runs beside the first and
  uses the same span and slope tests. It also opens again at every step of the counted phase that does not
  reverse the step before it (the first step, or the phase moving on). One window therefore starts where the
  dither starts. The first window to pass hands over. The window that opens at the entry is unchanged, so FREQ
  never takes longer than before. The testbench `tests/rtl/tb_gv_freq.sv` runs a still start of 202 cycles
  (target 560, 7.8 ppm a word LSB): it hands over at 714 with the target's word, where the logic before took 1024.
  The model's tests run scripted phases. 1000 seeded starts on this tree's tables (t4b_tables, copied to
  /work/runs/t4c_tables_CORNER; model, schematic fits; `bench/model.py --reuse --starts 1000 --lock-only`,
  commit 2dcdefa against the working tree of t4-freq), worst / 99th percentile / over 37.5 us, N = 8, 10, 12:
  ss_hot 38.18 / 33.38 / 4 -> 36.06 / 32.43 / 0, 37.54 / 32.42 / 1 (unchanged), 32.42 / 29.86 / 0 (unchanged);
  tt 30.50 / 29.22 / 0, 32.42 / 27.94 / 0, 32.42 / 28.58 / 0, unchanged; ff_cold 34.34 / 31.78 / 0,
  32.42 / 28.58 / 0, 29.22 / 28.58 / 0, unchanged. The change moved only the four starts at ss_hot, N = 8
  (38.18, 37.54 ×3 -> 30.86, 31.06, 30.66, 28.12 us). The median is 27.30 us everywhere, 27.94 at ff_cold, N = 8.
  Tried, not taken: one window that opens again at the phase's first step. At ss_hot, N = 8 that cost every start
  the first step's wait (median 27.30 -> 28.88 us, 945 of 1000 FREQ stays over 512). One start took a second
  window past FREQ's timeout and had to retry (58.16 us). Dither or a level offset does not shorten a crossing:
  the phase crosses a count at the mean error of the level either way.
  Open: (1) the phase also crosses a whole count slowly after a first quick step (the target just past level
  768). No window may hold that crossing: its mean would be one count off, 488 ppm at N = 8. FREQ there takes
  823 to 950 cycles in 14 of 1000 starts at ss_hot, N = 8 (worst 36.06 us). (2) ss_hot, N = 10: start 373 still
  takes 37.54 us, all of it in NARROW (768 cycles), outside FREQ.
