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
 cgm_bias ─▶ nbias (bank, proportional unit)
```

Conventions: the phase error is e = t(fb↑) − t(ref_clk↑) at the detector's inputs. The detector gives q = 1 when
fb was already high (e < 0, oscillator fast); q = 1 switches the proportional unit's current off (0.01 % slower than
neutral) and steps the integral down. The logic captures q on the falling edge of ref_clk, half a cycle after the decision.

## Layout of the repository

| folder | contents |
|---|---|
| `ana/` | one subcircuit a file: the eleven leaf blocks, the `dco` level, the top level `gelvane_ana` and the estimated wire loads (`*_wires`) |
| `rtl/` | loop logic: `gv_filter`, `gv_sdm`, `gv_window`, `gv_sync` and the top `gv_loop` that the loop deck runs through d_cosim |
| `bench/` | ngspice decks of the blocks, the loop command (`loop.py`), the d_cosim fragment (`cosim/`), bench aids (`behav/`, `hand/`) |
| `gelvane/` | measurement code of the loop run |
| `flow/` | synthesis and power scripts of the logic |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items (`pending`) |
| `tests/` | pytest tests, the RTL testbench, test inputs in `tests/cases/` |
| `doc/` | design review table, design failures, plots |

## Required tools

ngspice 45 with XSPICE and d_cosim (Icarus 13 through `ivlng`), Icarus Verilog 13, Verilator 5, Yosys with
read_slang, OpenSTA (`sta`), Python 3.11, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`. `signoff` judges the
design against the specification's rows; its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make test` | builds the logic for d_cosim, runs the RTL testbench and the pytest tests; this is the test command of CI |
| `make loop` | runs the whole loop on transistors at tt (`CORNER=` for another) and writes `doc/plots/lock_tt.png` |
| `make rtl` | lint and synthesis of the logic |
| `make power` | logic power from OpenSTA at the typical Liberty |
| `make loop-review` | the loop at preset errors 0 and ±40 ppm and both signs of start error (outside CI) |
| `make signoff` | `signoff run signoff/gelvane.toml`, every check |

`make corners`, `make bringup` and `make datasheet` are not built yet and stand in `signoff/pending`.
On a fresh machine `make test` and `make loop` do all the set-up: they install the Python packages of
`requirements.txt` into `build/venv` and build the logic first. `.ci/run` runs `make test` and then `signoff run`.

## Parts not built yet

The sequencer, band search, wide gear, lock detector, register block and watchdog, the loop model, the drawn
oscillator core and the bring-up code come next; `signoff/pending` lists each. Rules that they must keep, from
the second review of the plan:

- The bandwidth is met with one shipped window length k per N at every corner, since a chip cannot tell its
  corner; finer gain steps come from alternating two window lengths between reference cycles.
- Every entry to SEARCH, retries included, first switches the clock mux to bypass and gates the phases.
- A one-shot of about 40 ns (rppd and cap_cmim) releases ring and dividers if the reference dies during ALIGN.
- a_dead is asserted only when lor is high and the loop side is selected, so a returning reference pulse passes
  whole in bypass.

## Results

Every figure below comes from ngspice on the schematics (junction areas on every device, estimated wire loads
in the `*_wires` subcircuits), unless it says model. Nothing is extracted yet. Rows of the specification that
have no bench yet stand in `signoff/pending`.

### Rows of the specification

The loop and mux figures below come from the CI run of `.ci/run` on a clean clone of commit 61da0f7 (`signoff
run signoff/gelvane.toml`, bench `loop` and bench `mux` at tt, ss_hot and ff_cold), schematic. That run ended
SIGNOFF FAIL only because two pending rows (lock_corners, lock_count) had nothing failing under them; they were
removed.

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| lock_typical, `loop.phase_ps` | ≤ 20 ps | 13.5 | | | within the row, but the tt run did not lock (below) |
| power, `loop.power_mw` | ≤ 20 mW | 2.10 (1.85 from the supplies over the last 15 cycles, 0.255 logic from OpenSTA) | | | met |
| lock_corners, `loop.phase_ps` | ≤ 20 ps | 13.5 | 14.2 | 9.5 | within the row; tt and ss_hot had not settled |
| lock_start, `loop.start_ps` | ≥ 30 ps | 304.0 | 65.5 | 10.9 | pending (ff_cold) |
| lock_count, `loop.count_errors` | 0 | 0 | 0 | 0 | met |
| lock_sign, `loop.sign_errors` | 0 | 0 | 27 | 21 | pending (ss_hot, ff_cold) |
| mux_pulse, `mux.min_pulse_pct` | ≥ 40 % | 45.4 | 43.9 | 47.3 | met (bench `mux`, `signoff sim` at each corner) |
| all other rows | | | | | pending, no bench yet |

Only ff_cold locked in that run (near +7 ps, `doc/plots` has no plot of it). At tt the open runs' operating point
came from a 100 ns transient fallback, too short for the DAC's RC node (τ = 51 ns), so the preset word was chosen
from a ring whose vc was still 53 mV low. The closed run started 435 ps early and was still pulling in after 61
cycles, slowly enough that the last 15 errors span only 13.5 ps (`doc/plots/lock_tt.png`). At ss_hot the
detector's threshold sits about 50 ps late against fb and the run was still moving. The fix for the fallback
(1 µs in 1 ns steps, which gives the same vc in open and closed decks) is known but not yet run through the loop;
`doc/failures.md` has both. The runs with a correct preset are the review runs below.

The loop decks have 727 devices. The command printed cpu_s = 5902 at tt, 3282 at ss_hot and 4766 at ff_cold: CPU
of the search's open runs (three at a time) and the closed run, on a machine that six review runs shared. The plan's
budget was 500 devices and 20 minutes: both are missed. The whole `.ci/run` took about 96 minutes on 8 cores in
that run.

### Review runs of the loop (design review finding 10, outside CI)

`bench/loop_review.py` (the script behind `make loop-review`) ran the six closed runs at tt once, side by side,
from one search made with `bench/loop.py`'s own search functions (band 63, codes 74 to 76); `doc/loop_review.csv`
holds what it wrote. Schematic, ngspice. The lock transient of the first case is `doc/plots/lock_tt_review.png`.

| preset error | start error set | phase_ps (last 15) | start_ps | sign_errors | count_errors |
|---|---|---|---|---|---|
| 0 ppm | +42 ps | 7.4 | 2.1 | 29 | 0 |
| 0 ppm | −42 ps | 24.5 | 121.2 | 4 | 0 |
| +40 ppm | +42 ps | 7.4 | 2.1 | 29 | 0 |
| +40 ppm | −42 ps | 24.5 | 121.2 | 4 | 0 |
| −40 ppm | +42 ps | 10.1 | 10.0 | 20 | 0 |
| −40 ppm | −42 ps | 15.9 | 164.4 | 3 | 0 |

At this code a word LSB is worth about 137 ppm, so +40 ppm rounds to the same word as 0 ppm and repeats its run.
Every run kept exactly 12 oscillator cycles a reference period. The start lands 14 ps nearer zero than set, and
the loop settles about 25 ps late against fb because div456 drives fbb 37 ps ahead of fb; both count against
lock_start and lock_sign, and from −42 ps the loop overshoots to +77 ps (`doc/failures.md`).

### Blocks at tt (plan budgets, not rows)

Figures from the block benches under `bench/`, run by hand with `bench/hand/run.sh tt BENCH FOLDER`, schematic.

| block | bench | figure |
|---|---|---|
| dco | `dco_tb.sp` | band 0 to 255 at vc mid: 313.8 to 932.3 MHz; band 64 at vc 0 / mid / vdd: 590.5 / 599.2 / 616.9 MHz; core 0.85 mW at 600 MHz; 180 devices |
| dco_prop with bbpd | `prop_sign.sp` | q = 1 at e = −30 ps, q = 0 at e = +30 ps; step between q states +209 ppm at band 64 |
| dac_r2r | `dac_tb.sp` | vc at codes 0 / 64 / 127: 0 / 600.0 / 1190.6 mV; worst DNL 0.010 LSB; 0.04 mW |
| cgm_bias | `cgm_bias_tb.sp` | 50.0 µA in each diode; 0.12 mW; starts from pd release in 88 ns and from a 1 µs supply ramp (also at ss_hot, ff_cold) |
| refrx | `refrx_tb.sp` | duty 50.2 %, edges 54 / 53 ps, 0.015 mW with 0.3 ns input edges; 72 / 68 ps with 2 ns edges |
| qbuf | `qbuf_tb.sp` | duty 49.9 %, quadrature error 0.002° (no mismatch), 0.66 mW with 4 × 100 fF; shortest pulse while en moves 49.9 % |
| div2, div456 | `div_tb.sp` | counts 8 / 10 / 12; fb edges 48 / 40 ps; 0.045 mW at 600 MHz |
| bbpd | `bbpd_tb.sp` | offset −0.35 ps, memory 0.62 ps; decides 1 ps in 1.27 ns (plan: 1 ns, missed) |
| logic | `make rtl power` | 243 kit cells, 3824 µm²; 0.255 mW at the typical Liberty, activity stated in `flow/power.tcl` |
