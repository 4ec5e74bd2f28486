# Loop sweep (schematic)

Not yet the sweep of `make corners`: seven runs of the loop bench, ngspice on the schematics, the loop deck and
blocks of ce51941 (unchanged since). tt through `signoff sim signoff/gelvane.toml loop --corner tt --at n=N`; the
crossing ss, 1.14 V, −40 °C by hand, `bench/loop.py` with the header and cells that
`signoff sim --corner ss_hot --at temp=-40` writes (ss, wcs passives, 1.14 V, −40 °C), its search with `--plan-out`
and its closed runs from that plan with `--plan-in`, so its CPU s are the closed run's alone; at N = 8 and 10 the
crossing ran as `make corners` runs it, `signoff sim signoff/gelvane.toml loop --corner ss_hot --at temp=-40
--at n=8,10 -j 2` on the tree of 802d18d (80 cycles, the word search's line step). The other closed runs last 70
cycles (the bench's length when they ran), the fifth row 80 from the same plan as the fourth. "From cycle" is
`settled_cycles`: the fewest cycles after which the settling test passes and keeps passing. Each run's record is in `doc/corners.csv`.

| corner | N | band | held codes | settled | from cycle | phase_ps | start_ps | count_errors | sign_errors | power_mw | closed CPU s | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 24 | 118, 119 | yes | 42 of 70 | 7.11 | 36.90 | 0 | 0 | 4.46 | 864 | 2176 (7 open runs) |
| tt | 10 | 49 | 64, 65 | yes | 40 of 70 | 2.70 | 37.13 | 0 | 0 | 4.55 | 909 | 1659 (4 open runs) |
| tt | 12 | 77 | 62, 63 | yes | 43 of 70 | 2.84 | 36.64 | 0 | 0 | 4.70 | 924 | 1615 (4 open runs) |
| ss, 1.14 V, −40 °C | 12 | 127 | 71, 72 | yes | 58 of 70 | 2.40 | 34.11 | 0 | 0 | 3.50 | 949 | (3 open runs) |
| ss, 1.14 V, −40 °C | 12 | 127 | 71, 72 | yes | 58 of 80 | 2.65 | 34.26 | 0 | 0 | 3.49 | 1057 | |
| ss, 1.14 V, −40 °C | 8 | 57 | 68, 69 | yes | 46 of 80 | 2.23 | 32.23 | 0 | 0 | 3.11 | 852 | 1401 (3 open runs) |
| ss, 1.14 V, −40 °C | 10 | 89 | 67, 68 | yes | 55 of 80 | 3.34 | 35.98 | 0 | 0 | 3.28 | 919 | 1499 (3 open runs) |

Every row of the loop bench is met in these runs (phase_ps ≤ 20 ps, start_ps ≥ 30 ps, no count or sign errors,
power ≤ 20 mW at tt; signoff also judged it at the crossing). Not run: ss_hot and ff_cold at any N. Lock transients:
`doc/plots/lock_tt_n8.png`, `lock_tt_n10.png`, `lock_ss_cold.png` (the 70-cycle runs).

## ss_hot and ff_cold at N = 8 and 10

First runs at these corners and ratios: `signoff sim signoff/gelvane.toml loop --at n=8,10 --corner ss_hot,ff_cold
-j 2` with LOOP_JOBS=1 and LOOP_RECORD, as `make corners` runs the loop sweep, on the tree of 417d14d (schematic;
the loop part of the logic before the filter's drift path). Each run settled (from cycle 72, 60, 49 and 38 of 80)
and its record is in `doc/corners.csv`. Rows as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power at 600 MHz, all blocks (transistor loop run; logic by OpenSTA estimate) | at most 20 | 9.2494 | mW | ff_cold n=10.0 | 5.842 | 9.2494 | met on the schematic |
| Whole loop on transistors: peak-to-peak phase error over the last 15 reference cycles of the run | at most 20 | 6.0987 | ps | ff_cold n=8.0 | 2.1299 | 6.0987 | met on the schematic |
| Whole loop on transistors at every corner: peak-to-peak phase error once settled | at most 20 | 6.0987 | ps | ff_cold n=8.0 | 2.1299 | 6.0987 | met on the schematic |
| Phase error that the transistor loop removed (start against settled mean) | at least 30 | 35.425 | ps | ff_cold n=10.0 | 35.425 | 41.366 | met on the schematic |
| Reference periods of the transistor loop without exactly N oscillator cycles | at most 0 | 0 |  | ss_hot n=8.0 | 0 | 0 | met on the schematic |
| Phase-detector decisions of the wrong sign in the transistor loop, error beyond 5 ps | at most 0 | 0 |  | ss_hot n=8.0 | 0 | 0 | met on the schematic |
| Model against transistor loop on a reference phase step: largest difference as a share of the step (the loop bench's closed run, the model from its state) | at most 20 | 25.194 | % | ss_hot n=10.0 | 13.037 | 25.194 | missed on the schematic |

The agreement row misses at ss_hot, N = 10: step_error_pct 25.19 (pull-in 1.30 times the model's); 13.45 at
ss_hot, N = 8 (1.15), 13.65 at ff_cold, N = 8 (1.09), 13.04 at ff_cold, N = 10 (1.04). It is the loop gain of
design review T9 (`signoff/pending`). CPU s of the loop bench 1889 / 1913 at ss_hot, N = 8 / 10 and 2545 / 2478 at
ff_cold, with no SPARSE rerun.
