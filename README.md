# Gelvane

Gelvane is a bang-bang digital PLL for the PHY of a wide stacked-memory interface, in IHP SG13G2 1.2 V CMOS.
From a 50 MHz reference it makes a quadrature clock (0, 90, 180 and 270 degrees) at 400, 500 or 600 MHz
(N = 8, 10 or 12). The oscillator is a two-stage differential ring whose delay cells carry an rppd resistor from
input to output; an 8-bit tail bank sets the band, a 7-bit R-2R DAC with a sigma-delta on its lower bits sets the
fine control voltage, and a small switched tail unit steered straight from a StrongARM phase detector gives the
proportional path. The analog blocks are hand-written SPICE on the kit's devices; the logic is SystemVerilog.

## Block diagram

```
 ref_in ──▶ refrx ──ref_clk──┬──────────────▶ bbpd (StrongARM + SR) ──q──┬──────────▶ dco_prop (direct path)
 (50 Ω, 1 pF)                │                   ▲ fb/fbb                 └▶ logic on ref_clk↓: integral, SDM
                             │                   │                            │ dac[6:0]      │ prop_en, win
                             │  div456 ◀── d2 ◀── div2 (TSPC) ◀── pa0         ▼               ▼
                             │  (÷4/5/6)  └──────▶ logic ÷2 domain    dac_r2r ──vc──▶ dco: 2 × dco_cell
                             │                     (window)                        tails: dco_bank + dco_prop
                             └─▶ cmux ◀── pa0 ◀── qbuf stage A ◀── ring nodes r0 r90 r180 r270
                                  └─▶ clk_out      qbuf stage B (gated) ─▶ ph0 ph90 ph180 ph270
 cgm_bias ─pbias─▶ bias_filter (driver, 500 kΩ, 80 pF, bypass on bias_fast) ─nbias_q─▶ bank, proportional unit
 logic hold ──▶ ref_watch (released 34 to 59 ns after the last ref_clk edge) ──hold_ring──▶ dco, div2
```

Conventions: the phase error is e = t(fb↑) − t(ref_clk↑) at the detector's inputs. The detector gives q = 1 when
fb was already high (e < 0, oscillator fast); q = 1 switches the proportional unit's current off (0.01 % slower than
neutral) and steps the integral down. The logic captures q on the falling edge of ref_clk, half a cycle after the decision.

## Results

Every figure below comes from ngspice on the schematics (junction areas on every device, estimated wire loads
in the `*_wires` subcircuits), unless it says model. Nothing is extracted yet. Rows of the specification that
have no bench yet stand in `signoff/pending`.

### Rows of the specification

The figures below come from the CI run of 80ac0ba (`.ci/run` on a clean clone with an empty HOME, `signoff run`
with every bench at tt, ss_hot and ff_cold, quad's 16 samples at tt; SIGNOFF OPEN, spec 20 of 25, the four flow
rows and quadrature open; faults 3 of 3), unless a cell names another run. Loop, mux, start, quad and band figures are
schematic (ngspice); model figures are the loop model's, fitted from block runs that the bench made at that corner.

| row | figure | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| lock_typical | `loop.phase_ps` | ≤ 20 ps | 3.14 (settled from cycle 42 of 80, band 77) ¹ | | | met |
| lock_corners | `loop.phase_ps` | ≤ 20 ps | 3.14 ¹ | 1.95 (settled from 39, band 197) ¹ | 7.50 (settled from 42, band 45) ¹ | met |
| lock_start | `loop.start_ps` | ≥ 30 ps | 34.5 ¹ | 37.3 ¹ | 36.5 ¹ | met |
| lock_count | `loop.count_errors` | 0 | 0 | 0 | 0 | met |
| lock_sign | `loop.sign_errors` | 0 | 0 | 0 | 0 | met |
| power | `loop.power_mw` | ≤ 20 mW | 8.12 (logic 3.70 of it, OpenSTA on the whole `gv_logic`) ¹ | (7.06, not a row there) ¹ | (10.09, not a row there) ¹ | met |
| agreement | `loop.step_error_pct` | ≤ 20 % | 12.4 ³ | 14.4 ³ | 15.7 ³ | met |
| mux_pulse | `mux.min_pulse_pct` | ≥ 40 % | 45.4 | 43.9 | 47.3 | met |
| quadrature | `quad.error_deg`, worst of 16 | ≤ 4° | 8.07 (sample 5; 3.35 to 8.07, 11 of 16 over 4; 4.80 with no mismatch, hand run) | | | unmet after three recorded attempts (`signoff/pending`): pa0 alone carries the divider and the mux; each fix that met the row (best: 3.72 worst of 64 samples, 0.06 to 0.16 with no mismatch, hand runs on the branches named in `doc/failures.md`) moved the loop bench's agreement past 20 % at ff_cold |
| start_up | `start.dco_us` | ≤ 1 µs | 0.302 | 0.302 | 0.301 | met |
| band_low | `band.low_mhz` | ≤ 400 MHz | 266.9 | 188.4 | 368.2 | met |
| band_high | `band.high_mhz` | ≥ 600 MHz | 950.6 | 639.1 | 1241.7 | met |
| band_overlap | `band.overlap_pct` | ≥ 20 % | 56.2 ⁴ | 27.7 (band 15) ⁴ | 72.3 ⁴ | met |
| band_order | `band.reversals` | 0 | 0 ⁴ | 0 ⁴ | 0 ⁴ | met |
| lock_time | `model.lock_us`, N = 8 / 10 / 12 | ≤ 40 µs | 30.5 / 32.4 / 32.4 ² | 34.9 / 35.0 / 32.4 ² | 32.4 / 35.0 / 29.2 ² | met |
| bandwidth | `model.bw_mhz`, N = 8 / 10 / 12 | 0.5 to 2 MHz | 1.51 / 1.31 / 1.21 ² | 1.18 / 0.93 / 1.38 ² | 1.34 / 1.42 / 1.74 ² | met |
| jitter | `model.rj_ps`, 600 MHz | ≤ 15 ps | 7.86 ² | (3.37, not a row there) ² | (7.52, not a row there) ² | met (stretch ≤ 12 met) |
| loss_of_reference | `logic.lor_periods` | ≤ 8 | 4.77 (no corners; worst of every case: SEARCH step 4 on the ss_hot tables, band 72, 419 MHz; START 2.74 to 4.47) | | | met |
| logic_bench, logic_cases | `logic.failures`, `logic.cases` | 0, ≥ 10 | 0 of 24 | | | met |
| logic_reset | `logic.reset_unknowns` | 0 | 0 | | | met |
| slack rows | | | | | | pending, no flow yet |

¹ Loop bench, schematic, N = 12, closed run of 80 cycles; the loop closes with the filter open, opened at 150 ns
after the ring's release; the one-shot (ref_watch) is in the top level. The other N and the crossing ss, 1.14 V,
−40 °C ran outside CI (`doc/corners.md`).
² Model bench in the same CI run: the loop model fitted from block runs that the bench made at that corner
(schematic), with the noise by source and the bias path's figures of that corner; 300 seeded cold starts a
corner and N, the worst printed. 1000 seeded starts by hand on the model bench's tables (design review T4,
`doc/failures.md`), worst / 99th percentile in µs, N = 8 / 10 / 12: tt 30.50 / 29.22, 32.42 / 27.94, 32.42 /
28.58; ss_hot 36.06 / 32.43, 37.54 / 32.42, 32.42 / 29.86; ff_cold 34.34 / 31.78, 32.42 / 28.58, 29.22 / 28.58;
one start of 1000 over 37.5, at ss_hot, N = 10 (pending).
³ Loop bench, the same closed run (schematic) from its 42 ps step at a window of 6 d2 cycles, all 80 cycles,
against the model started from that run's band, preset word and first error, on the fit of the lock band that
the bench runs beside the closed run (DAC, fine curve about the held codes, proportional step, detector
threshold), its frequency anchored on the bench's open run nearest the target; the largest difference as a share
of the step. The pull-in over the first 10 cycles reads 1.89 / 2.77 / 1.54 ps a cycle on transistors against
1.94 / 2.24 / 1.95 in the model (`pull_in_ratio` 0.98 / 1.24 / 0.79, design review T9, pending; its causes in
`doc/failures.md`).
⁴ From the bank's structure (segment levels, tops and bit weights at both DAC ends); the sweep of every band
(`make bands`, outside CI) read 55.9 / 26.7 / 72.4 % in the CI run of ea37813, and the structure lies within
0.22 of a band step of that sweep (band bench runs by `signoff sim`, schematic).

### Noise by source at tt (model)

The model bench at tt in the CI run of 261cf8b (model on schematic runs, band 76, code 76) reads L(1 MHz) −104.2
dBc/Hz from the ring's thermal noise, −109.7 from its flicker (corner 278 kHz), −108.2 from the tails, −128.3 from
the bias line, −131.1 from vc, and −101.9 from all of them. The ring's own devices read FoM 159.8 dBc/Hz at
0.98 mW (ss_hot 158.8 at 1.06 mW, ff_cold 160.1 at 1.04 mW). rj_ps 7.63 ps at 600 MHz (10 kHz to 25 MHz), of
which, linearised about the run with all sources: ring thermal 3.68 ps, ring flicker 1.94, tails 2.33, bias line
0.30, vc 0.15, reference and receiver 0.06, detector 0.05, sigma-delta and limit cycle 0.63, bang-bang dither
5.91. The bang-bang dither leads: the windows that hold the bandwidth row at ff_cold leave the detector some 8 ps
rms at tt. The tail's ISF agrees with its static step within 0.19 dB (0.45 at ss_hot). The ring noise run now
places its kicks at its own time step; in the CI run of ea37813 they slid off their phases, which read the
flicker 0.4 dB higher and rj_ps 8.13 (`doc/failures.md`). `doc/plots/phase_noise_tt.png` is drawn from that
earlier run and not redrawn for this tree.

### Bias path

`ana/bias_filter.sp`: a copy of the nbias diode at sixteen times its current on pbias, 500 kΩ rhigh into 80 pF
of cap_cmim (53 800 µm²), and a bypass that `bias_fast` closes. Its bench (`bench/bias_filter_tb.sp`, hand runs,
schematic) reads 0.349 / 0.358 / 0.383 / 0.564 nV/√Hz at 1 MHz at tt, ss_hot, ff_cold and ff, 1.14 V, 125 °C, the
bias line's L(1 MHz) −127.5 / −136.4 / −126.1 / −130.2 dBc/Hz against the ring's thermal −104 (at least 20 dB
under it), and a kick from the ring's release that settles within 0.1 mV in 72 ns with the bypass closed. The
model bench measures the path at its noise band at each corner (`bench/noise/bias_open.sp`, ring held) and the
loop model runs with it: in the CI run of ea37813 (the same within 0.5 % in that of 261cf8b), a step at the opening of −17.4 / −1.1 / −65.2 µV (−46.9 / −1.1 / −191.6 ppm) at tt, ss_hot and ff_cold,
frozen noise of 44.1 / 25.3 / 41.0 µV rms (118.6 / 24.5 / 120.6 ppm rms, drawn at each opening), a
settled sag of −0.303 / +1.189 / −0.211 mV (−814 / +1153 / −621 ppm) and a time constant of 46.4 / 50.6 /
36.5 µs; under 1 ppm a reference cycle of drift, which the narrow integral's 5 ppm tracks.

### Narrow settings and CI time

The shipped windows (3.125, 2.25 and 2.875 d2 cycles for N = 8, 10, 12, with a 5 ppm narrow integral) were
refitted on the quiet bias line at three corners (`bench/model.py` SHIPPED, `doc/failures.md`); a window that
the logic would calibrate from the rate of sign changes of q was tried in the model and not built, since at one
rate the bandwidth differs two to one between tt and ff_cold. FREQ hands over after 512 cycles, which took a
start at ss_hot, N = 8, out of CAL_FAIL and costs 5 µs of lock time.

CI time in the CI run of 80ac0ba (`.ci/run` on a clean clone with an empty HOME, 8 cores): 64.5 minutes and
about 299 CPU-min for the whole run (the machine's busy time over the run; spec check 53.2 minutes, faults
432 s, 3 of 3), against 55 minutes and 350 CPU-min: the time is not met (`signoff/pending`). Signoff ran 6 jobs
and the benches' further ngspice runs took the other 2 cores as tokens (`make signoff`), so at most 8 ngspice
ran at once. CPU s by bench (each prints `cpu_s`; tt / ss_hot / ff_cold, against the budget of each line): loop
2853 / 1948 / 2489 with its fit (2700), of which the closed run 1691 / 1109 / 1526 and the lock band's fit 419 /
460 / 458 beside it; at tt KLU stopped and SPARSE ran the closed run again (`closed_sparse` 1; design review T2,
pending); model 1819 / 1746 / 1887 (2200), with 300 cold starts a corner and N; band 700 / 568 / 695 (1000);
start 234 / 225 / 266 and mux 71 / 72 / 71 (300); logic 109 (200); quad 43 to 90 a sample, 10 of 16 over 60
under the run's load. Signoff queues the benches in
the order of the rows that read them, so the loop at ss_hot and ff_cold starts only after the quad and mux runs,
17 minutes in, and its closed runs end the spec check with five cores idle. The one-shot's deck bench
(`ref_watch`) is configured but judged by no row, so `signoff run` does not run it; the logic bench runs its deck
at tt, ss_hot and ff_cold (widths 33.6 to 52.9 ns).

How the rows were first met, and the loop's review runs of design review finding 10, are in `doc/history.md`.

## Layout of the repository

| folder | contents |
|---|---|
| `ana/` | one subcircuit a file: the thirteen leaf blocks, the `dco` level, the top level `gelvane_ana` and the estimated wire loads (`*_wires`) |
| `rtl/` | the logic: top `gv_logic` (register port, sequencer, search, FREQ, filter with its gears and sigma-delta, lock detector, watchdog) and `gv_loop`, the loop part that the transistor loop deck runs through d_cosim |
| `model/` | the sampled loop model, its block fits and noise |
| `bench/` | ngspice decks of the blocks, the loop deck (`loop.sp`) and its command (`loop.py`), the model, band and logic commands, the d_cosim fragment (`cosim/`), bench aids (`behav/`, `hand/`) |
| `gelvane/` | measurement code of the loop and band runs |
| `flow/` | synthesis and power scripts of the logic |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items (`pending`) |
| `tests/` | pytest tests, the RTL testbenches, the cocotb cases (`logic/`), planted faults (`faults/`) |
| `doc/` | design review table, design failures, crossing runs, loop sweeps, plots |

## Required tools

ngspice 45 with XSPICE and d_cosim (Icarus 13 through `ivlng`), Icarus Verilog 13, Verilator 5, Yosys with
read_slang, OpenSTA (`sta`), Python 3.11 with the packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb; `make venv` installs them), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`. `signoff` judges the
design against the specification's rows; its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make test` | builds the logic for d_cosim, runs the RTL testbenches (loop, whole logic, reset) and the pytest tests; this is the test command of CI |
| `make loop` | runs the loop bench at tt (`CORNER=` for another): the whole loop on transistors from a phase step, the fit of its lock band and the model from the same state; writes `doc/plots/lock_tt.png` |
| `make corners` | the band sweep (`make bands`) and the loop at each N, at each corner and at the crossing ss, 1.14 V, −40 °C (`CORNERS=`, `RATIOS=`, `CROSSINGS=` for fewer), appended to `doc/corners.csv` with supply and temperature, failures too |
| `make bands` | every band stepped at both DAC ends at each corner (`CORNERS=`), against the band bench's table from the bank's structure, into `doc/bands.md` (outside CI) |
| `make rtl` | lint of the whole logic and synthesis to kit cells |
| `make power` | power of the whole logic locked at N = 12, OpenSTA at the typical Liberty |
| `make kick` | the proportional unit's phase kick at each change of q and its static step (`KICK_CORNERS=`, `KICK_BANDS=`; outside CI) |
| `make loop-review` | the loop at preset errors 0 and ±40 ppm and both signs of start error (outside CI) |
| `make signoff` | `signoff run signoff/gelvane.toml`, every check, with three quarters of the cores as signoff's jobs and the rest as a pool of tokens for the benches' further ngspice runs, so that no more ngspice run at once than there are cores |

`make bringup` and `make datasheet` are not built yet and stand in `signoff/pending`. The crossing runs are hand
runs (`bench/hand/run.sh CORNER DECK FOLDER`), recorded in `doc/crossings.md`. The band bench is in the
sign-off configuration and also runs by hand (`python3 bench/band.py --hand CORNER`, `--full` for the sweep of
every band that `make bands` runs). On a fresh machine `make test` and `make loop` do all the set-up: they install the Python packages of `requirements.txt` into `build/venv` and build the logic first.
`.ci/run` runs `make test` and then `signoff run` as `make signoff` sets it up.

Planted faults (`tests/faults/`, each a patch whose first lines say it is a deliberate test bug; `signoff run`
applies each to a copy and expects the named item to fail):

| fault | patch | caught by |
|---|---|---|
| `logic_watchdog_clock` | the watchdog clocked by the reference it watches | row `loss_of_reference` (logic bench) |
| `cmux_loop_enable_async` | the mux's loop enable cleared at once, not on its dead input | row `mux_pulse` (mux bench) |
| `dco_prop_reversed` | the proportional unit steered by the inverse of q | `tests/test_prop_sign.py` (one run at tt, `step_ppm` reversed); the model bench, whose rows it would move, is not run on it |

## Logic

The logic runs on ref_clk, except the free-running Gray counter, the proportional window and the watchdog, which
run on the divided oscillator clock d2. After enable the sequencer goes START, SEARCH (binary band search by
frequency count), FREQ (a counter loop on the integral word, which hands over the word's mean over a window of 512 cycles
in which the counted phase held within a count; a second window beside the first opens again at each onward step
of the counted phase, so that a start in which the phase sat still on a count hands over without waiting a whole
second window), ALIGN (ring and dividers held and released on a
reference edge), WIDE (a proportional-only pull-in, then the wide gear), NARROW and LOCKED. Every state has a
timeout; expiry gives one retry from SEARCH and then CAL_FAIL. The `bias_fast` line, a flop of its own (reset 1),
bypasses the oscillator's bias filter: it is set in OFF, START, SEARCH and RELOCK and on FREQ's band step, and
cleared only by the timed opening, in WIDE, CTRL's delay (100 reference cycles, 2 µs, at reset) after ALIGN's
release. The wide gear counts its windows of sign changes, and its timeout, afresh from the opening, so WIDE hands
over to NARROW only after the opening and two windows of 6 sign changes after it; while the gear waits for the
opening it does not time out. A loss of reference and its return leave `bias_fast` as it is; an opening still due
then waits for the WIDE that follows holdover. A word railed in FREQ first moves the band one
step towards the rail and restarts FREQ, since a band step can be wider than the fine range at a segment
boundary of the bank; a second rail counts as a timeout. The filter's drift path, a third integrator, follows a slow ramp of the ring (the bias line's sag after
the opening) from the opening through NARROW, so that the narrow integral's ones stay balanced at every corner; in
LOCKED it learns no more and leaks to zero. The lock detector judges the last two windows of 128
cycles at the end of every window (ones 64 ± 16 in each, the word at least 16 LSB from a rail, the d2 count over
both within 128 N ± 1). The band is held after calibration, so lock follows supply and temperature only
within the fine range (DAC codes 0 to 127). A larger drift takes the word to a rail and drops lock, and RELOCK
then puts the output on the 50 MHz bypass, gates the phases and runs a new search. A divider change acts only
through RELOCK, and every entry to SEARCH first puts the clock mux on bypass and gates the phases.

Loss of reference is flagged by the watchdog, which runs on d2, after three missing reference periods. From FREQ
on a period is N/2 d2 cycles. In START, SEARCH and RELOCK the ring runs at whatever band the search tries, so the
watchdog counts three of the periods that it measures itself between the last two toggles of the reference
domain, plus two d2 cycles; until it has measured a whole period since the ring last started, it counts 30 d2
cycles, 2.4 periods of the fastest ring. The flag freezes the codes through a kit clock gate and holds the outputs
on the loop. A reference lost while the logic holds the ring (START, ALIGN) would leave d2 stopped, so a one-shot
(`ana/ref_watch.sp`: rppd and cap_cmim behind a Schmitt trigger) releases the ring and div2 33.6 to 59.0 ns after
the last reference edge (schematic, its deck at seven corners; `bench/ref_watch.sp` at tt, ss_hot and ff_cold in
CI). A ring that runs while the logic holds it has been let go by the one-shot, and the watchdog flags after 8 d2
cycles of it. The logic bench runs ALIGN's case at the shortest and longest widths that the deck measures, and
loses the reference in START and in each of the eight search steps at N = 8 on the band tables of tt, ss_hot and
ff_cold (`tests/cases`), each at that corner's longest width. A reference lost within 12 reference cycles of
the release of rst_n finds the ring still powered down by the reset's stop delay, and is not flagged until it
returns; the register writes that precede enable take longer than that.

Synthesised to kit cells (`make rtl`, typical Liberty, this tree): 4747 cells and 77 599 µm² for `gv_logic`, with
760 flops and one clock gate; 458 cells and 6 751 µm² for `gv_loop`. `make power` states 3.70 mW for the whole
`gv_logic` locked at N = 12. It has not been through the kit's OpenROAD flow yet.

The register port is APB on ref_clk (paddr[5:0], 32-bit data, pready always high). A write to a read-only
register, an address that is not word-aligned, or nsel = 3 is refused with pslverr and changes nothing. Reads
never fail; an unmapped word reads 0.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0 enable; 2:1 nsel (0: N = 8, 1: N = 10, 2: N = 12); 15:8 bias opening, the bias bypass's opening after ALIGN's release in steps of 4 reference cycles; a value under 25 (100 cycles, 2 µs) acts as 25 | 0x0000_1904 |
| 0x04 | STATUS | RO | 0 lock; 1 lor; 2 cal_fail; 7:4 state; 8 mux_sel (1 = loop); 9 retried; 10 bias_fast (1 = bias path bypassed) | 0x0000_0400 |
| 0x08 | BAND | RO | 7:0 band code | 128 |
| 0x0C | WORD | RO | 9:0 integral word; 22:16 DAC code | 512, 64 |
| 0x10 | WIN8 | RW | 3:0 k, proportional window in d2 cycles; 7:4 share, cycles in 16 that use k + 1 | 0x02 |
| 0x14 | WIN10 | RW | as WIN8, for N = 10 | 0x82 |
| 0x18 | WIN12 | RW | as WIN8, for N = 12 | 0x03 |
| 0x1C | COUNT | RO | 15:0 d2 count of the last two lock windows (NARROW, LOCKED) or of the last search step | 0 |
| 0x20–0x3C | GAIN0–GAIN7 | RW | gains for DAC codes 16 i to 16 i + 15, each field in 1/64 word LSB: 7:0 narrow integral; 15:8 wide integral; 23:16 wide proportional, which the logic rounds to the nearest word LSB | 0x80_09_04 |

State codes: 0 OFF, 1 START, 2 SEARCH, 3 FREQ, 4 ALIGN, 5 WIDE, 6 NARROW, 7 LOCKED, 8 RELOCK, 9 CAL_FAIL.
Writing a new nsel while enabled starts RELOCK. Writing enable = 0 sends the mux to bypass at once, gates the
phases four cycles later and powers down two cycles after that.

The window and gain registers must be written with the model's shipped settings, since their reset values are
not those settings. WIN8, WIN10 and WIN12 take 0x23, 0x42 and 0xE2 (windows of 3.125, 2.25 and 2.875 d2 cycles).
GAIN0–GAIN7 take one set of words for each N, below (`bench/model.py`, `SHIPPED_GAIN`). The set depends on N and
RELOCK uses whatever is written, so the gains are written before enable and again before a divider change. The
same words serve every corner. Their narrow field aims at a narrow integral of 5 ppm on the tt fine curve from
which the fit took them, so on each corner's own fine curve the same words give other steps at the lock codes:
6.1 to 7.4 ppm at tt, 3.4 ppm at ss_hot and 10.8 to 14.4 ppm at ff_cold (model on the model benches' schematic
fits, `doc/failures.md`).

| register | address | DAC codes | N = 8 | N = 10 | N = 12 |
|---|---|---|---|---|---|
| GAIN0 | 0x20 | 0–15 | 0xFF_40_1B | 0xFF_30_14 | 0xFF_58_25 |
| GAIN1 | 0x24 | 16–31 | 0xFF_1E_0C | 0xFF_18_0A | 0xFF_1F_0D |
| GAIN2 | 0x28 | 32–47 | 0xFF_1A_0B | 0xFF_15_09 | 0xFF_18_0A |
| GAIN3 | 0x2C | 48–63 | 0xEC_13_08 | 0xC6_10_07 | 0xFF_15_09 |
| GAIN4 | 0x30 | 64–79 | 0xD2_11_07 | 0xCB_10_07 | 0xFF_16_09 |
| GAIN5 | 0x34 | 80–95 | 0xFF_18_0A | 0xFF_15_09 | 0xFF_1D_0C |
| GAIN6 | 0x38 | 96–111 | 0xFF_1A_0B | 0xFF_18_0A | 0xFF_24_0F |
| GAIN7 | 0x3C | 112–127 | 0xFF_1D_0C | 0xFF_1C_0C | 0xFF_25_10 |

## Blocks at tt (plan budgets, not rows)

Figures from the block benches under `bench/`, run by hand with `bench/hand/run.sh tt BENCH FOLDER`, schematic.
Rows marked earlier were run on the blocks before this revision and are kept where the block did not change.

| block | bench | figure |
|---|---|---|
| dco | `dco_tb.sp` | band 64 at vc mid: 610.5 MHz at 0.85 mW; band 255 at vc vdd: 948.2 MHz; band 0 at vc 0: 311.9 MHz with a short swing (r0 0.715 to 0.740 V); about 290 devices |
| dco_prop with bbpd | `prop_sign.sp` | q = 1 at e = −30 ps, q = 0 at e = +30 ps; step between q states 174.4 ppm at band 64, measured 325 to 375 ns after the release |
| dac_r2r | `dac_tb.sp` | vc at codes 0 / 64 / 127: 0 / 600.0 / 1190.6 mV; worst DNL 0.010 LSB; 0.04 mW (earlier) |
| cgm_bias | `cgm_bias_tb.sp` | 41.2 µA in the nbias diode (33.8 at ss_hot, 39.8 at ff_cold), the pbias diode within 1.7 %; 0.10 mW; starts from pd release in 160 ns (196 ss_hot, 115 ff_cold) and from a 1 µs supply ramp (PMOS pair 4 µm long) |
| refrx | `refrx_tb.sp` | duty 50.2 %, edges 53 / 43 ps, delay 252 ps, 0.014 mW with 0.3 ns input edges; edges 53 / 43 ps, delay 607 ps with 2 ns edges; pd: ref_clk below 0.1 mV |
| qbuf | `quad.sp` | stage A compares each ring pair: ph0 duty 49.7 to 51.0 % over the 16 samples at tt, 47.9 to 52.3 % at the four crossings (no mismatch); 2.17 mW with 4 × 100 fF in `qbuf_tb.sp` (budget 2 mW), whose sine stand-in no longer matches the ring's levels |
| div2, div456 | `div_tb.sp` | counts 8 / 10 / 12; fb/fbb skew 1.97 ps (3.02 ss_hot, 2.04 ff_cold) |
| bbpd | `bbpd_tb.sp` | clocked through refrx: offset 0.09 / 0.10 ps with 0.3 / 2 ns source edges, memory 0 ps, ±1 ps decided to full swing in 0.53 ns; 0.03 to 0.27 ps, memory ≤ 0.17 ps, ≤ 0.84 ns at the other six corners (doc/crossings.md) |
| logic | `make rtl power` | `gv_logic` 3759 kit cells, 63 542 µm², 2.93 mW at the typical Liberty locked at N = 12 (activity stated in `flow/power.tcl`: flops 2.54, gates 0.29, clock network 0.09; 2.75 from a gate-level simulation of the locked logic, `tests/test_power.py`); `gv_loop` 310 cells, 4 541 µm² |
