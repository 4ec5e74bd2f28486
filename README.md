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
fb was already high (e < 0, oscillator fast); q = 1 steers the proportional unit to its dump side and steps the
integral down. The logic captures q on the falling edge of ref_clk, half a cycle after the decision.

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
On a fresh machine `python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt` installs the
Python packages; `.ci/run` does that and then runs everything above that CI needs.

## Results

RESULTS_TABLE
