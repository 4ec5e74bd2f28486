#!/usr/bin/env python3
import argparse
import importlib.util
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, fit, loop  # noqa: E402
from model.plant import Plant  # noqa: E402

N = 12
START_PS = 42.0
# The loop bench's window, N / 2 d2 cycles: in the CI run of ea37813 at tt its pull-in from 36 ps took 18
# cycles at about 2 ps a cycle, which leaves over 20 settled cycles in a run of CYCLES. The shipped window
# (2.875 at N = 12) would slew at under 1 ps a cycle and not settle inside a run of this length.
K = N // 2
CYCLES = 45
JOBS = 2  # ngspice runs at once: the transistor search, then the closed run beside the lock band's fit


def bench_module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def anchored(tables, plan):
    """The fitted tables with the lock band's frequency scaled onto the transistor search's open run at the
    held code nearest the target. A step response moves by 0.02 ps a cycle for each ppm of frequency error, far
    below what the block benches resolve between them, so only the frequency is anchored: the fine slope, the
    proportional step, the pole and the detector stay the fit's. Returns the scale and the ratio of the
    open runs' fine slope (first to last held code) to the fit's, for the record."""
    band = plan["band"]
    codes, hz = np.array(plan["codes"], float), np.array(plan["hz"])
    plant = Plant(tables)
    model_hz = np.array([plant.frequency_hz(band, c, 0) for c in codes])
    near = int(np.argmin(abs(hz - N * loop.F_REF)))
    scale = hz[near] / model_hz[near]
    band_hz = tables.band_hz.copy()
    band_hz[band] *= scale
    slope_ratio = (hz[-1] - hz[0]) / hz[near] / ((model_hz[-1] - model_hz[0]) / model_hz[near])
    return replace(tables, band_hz=band_hz), scale, slope_ratio


def model_step(tables, result, plan, k):
    """The model from the transistor run's state: band, preset word and SDM, the held code on the RC node,
    the same window and integral step, and the first phase error of the transistor run."""
    word = result["preset_word"]
    gains = loop.Gains(k=k, share=0)
    gains.table = {group: (plan["integral_step"], 0, 0) for group in range(8)}
    model = loop.Loop(Plant(tables, 1), N, gains)
    model.band = plan["band"]
    model.acc = word << loop.ACC_SHIFT
    model.sdm = 0 if word & 7 >= 4 else 7
    model.dac = (word >> 3) + (word & 7 >= 4)
    model.vc = float(model.dac)
    f = model.frequency(model.vc)
    model.phase = -result["errors_ps"][0] * 1e-12 * f
    return np.array([model.bang_bang("NARROW") for _ in range(len(result["errors_ps"]))])


def step_error_pct(deck_ps, model_ps):
    """Largest difference of the per-cycle phase error, as a share of the step (the first error)."""
    deck_ps, model_ps = np.asarray(deck_ps, float), np.asarray(model_ps, float)
    if len(deck_ps) < 2 or deck_ps.shape != model_ps.shape or not np.all(np.isfinite(deck_ps + model_ps)):
        raise ValueError(f"records of {len(deck_ps)} and {len(model_ps)} cycles cannot be compared")
    if abs(deck_ps[0]) < 1:
        raise ValueError(f"a step of {deck_ps[0]:.2f} ps is no step")
    return float(np.max(np.abs(model_ps - deck_ps)) / abs(deck_ps[0]) * 100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start-ps", type=float, default=START_PS)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    options = parser.parse_args()
    started = time.time()
    log = lambda text: print(f"# {text}", flush=True)
    loop_bench = bench_module("loop")

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    corner = blocks.Corner(folder / "blocks", header, netlist, vdd)
    deck_corner = loop_bench.Corner(folder / "loop", header, netlist, vdd, JOBS)
    deck_corner.folder.mkdir(parents=True, exist_ok=True)
    plan = loop_bench.search(deck_corner)
    band = plan["band"]

    # The closed run and the fit of its band at once. The transistor deck's devices are silent in transient:
    # the model decides without detector noise.
    with ThreadPoolExecutor(2) as pool:
        closed = pool.submit(loop_bench.closed, deck_corner, plan, 0.0, options.start_ps, K, options.cycles)
        fitted = pool.submit(fit.lock_band_tables, corner, band, int(np.mean(plan["codes"])), N * loop.F_REF, 0.0, log)
        result, tables = closed.result(), fitted.result()
    deck = np.array(result["errors_ps"])

    tables, scale, slope_ratio = anchored(tables, plan)
    (corner.folder / "tables.json").write_text(tables.to_json())
    log(f"model frequency anchored on the transistor search at band {band}: x {scale:.6f};"
        f" open runs' fine slope / fit's {slope_ratio:.3f}")
    model = model_step(tables, result, plan, K) * 1e12
    (folder / "agree.csv").write_text("cycle,deck_ps,model_ps\n" + "".join(
        f"{c},{d:.3f},{m:.3f}\n" for c, (d, m) in enumerate(zip(deck, model))))
    log(f"k {K}, integral step {plan['integral_step']} accumulator LSBs, preset word {result['preset_word']},"
        f" first error {deck[0]:.1f} ps, deck's last {loop_bench.LAST} cycles {deck[-loop_bench.LAST:].mean():+.2f} ps"
        f" mean, model's {model[-loop_bench.LAST:].mean():+.2f} ps")
    print(f"deck_settled = {int(bool(result['settled']))}")
    print(f"cpu_s = {loop_bench.corner_cpu():.0f}")
    log(f"wall {time.time() - started:.0f} s")
    # a run whose transistor loop has not settled did not cover the settling: no figure
    if not result["settled"]:
        sys.exit(f"the transistor loop had not settled after {options.cycles} cycles: no step_error_pct")
    print(f"step_error_pct = {step_error_pct(deck, model):.3f}")


if __name__ == "__main__":
    main()
