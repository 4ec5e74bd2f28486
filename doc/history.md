# History of the results

Notes moved from the README's results: how the rows were first met, and the review runs of the loop.

## How the rows came to be met

Since the CI run of 871bfe5 the band bench meets every range row at the three corners: the binary bits are
trimmed to 0.98 of a segment's sixteenth, the bias is 41 µA at tt (XRS 16.5 µm), which spreads less over the
corners, the node capacitor is 7.5 µm and the proportional slices 0.765 of their width; `bench/dco_ends.sp`, on the
real bias, starts bands 0 and 255 at the seven corners (`doc/crossings.md`). The loop bench closes the loop after
the bias line's recovery from the ring's release, with the bias filter open. The model's band runs use the band
bench's unit copy of nbias, and its four lowest segment levels step for 30 ns, so that the slow levels at ss_hot
read rising. Before the bias filter, the noise by source at tt read the bias line at −87.4 dBc/Hz at 1 MHz, 17 dB
over the ring's thermal noise, and the model's loop did not track (rj_ps 978; `doc/failures.md`).

`doc/plots/phase_noise_tt.png` and `doc/plots/tuning_curves.png` are drawn by `model/plots.py` from the model
bench's folders of the CI run of ea37813 (model); the lock transients (`bench/loop_plot.py`) are from the loop
runs of 0ecf02e at tt and ss_hot and the CI run of 35b5885 at ff_cold (schematic), and are not redrawn for this
tree.

## Review runs of the loop (design review finding 10, outside CI, blocks before the Q2, Q4 and Q5 repairs)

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
