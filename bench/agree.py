#!/usr/bin/env python3
import argparse
import importlib.util
import json
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, fit, loop  # noqa: E402
from model.plant import Plant  # noqa: E402

N = 12
START_PS = 42.0
CYCLES = 40
JOBS = 1  # ngspice runs at once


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
    model_bench = bench_module("model")
    loop_bench = bench_module("loop")
    k = model_bench.SHIPPED[N]["k"]

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    corner = blocks.Corner(folder / "blocks", header, netlist, vdd)
    # the transistor deck's devices are silent in transient: the model decides without detector noise
    tables = fit.measure_tables(corner, 0.0, log)
    (corner.folder / "tables.json").write_text(tables.to_json())

    deck_corner = loop_bench.Corner(folder / "loop", header, netlist, vdd, JOBS)
    deck_corner.folder.mkdir(parents=True, exist_ok=True)
    plan = loop_bench.search(deck_corner)
    result = loop_bench.closed(deck_corner, plan, 0.0, options.start_ps, k, options.cycles)
    deck = np.array(result["errors_ps"])

    tables, scale, slope_ratio = anchored(tables, plan)
    log(f"model frequency anchored on the transistor search at band {plan['band']}: x {scale:.6f};"
        f" open runs' fine slope / fit's {slope_ratio:.3f}")
    model = model_step(tables, result, plan, k) * 1e12
    (folder / "agree.csv").write_text("cycle,deck_ps,model_ps\n" + "".join(
        f"{c},{d:.3f},{m:.3f}\n" for c, (d, m) in enumerate(zip(deck, model))))
    log(f"k {k}, integral step {plan['integral_step']} accumulator LSBs, preset word {result['preset_word']},"
        f" first error {deck[0]:.1f} ps")
    print(f"step_error_pct = {step_error_pct(deck, model):.3f}")
    print(f"deck_settled = {int(bool(result['settled']))}")
    usage = os.times()
    print(f"cpu_s = {usage.user + usage.system + usage.children_user + usage.children_system:.0f}")
    log(f"wall {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
