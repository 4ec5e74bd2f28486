from dataclasses import replace

import numpy as np

from model import loop
from model.plant import Plant


def anchored(tables, plan, target_hz):
    """The fitted tables with the lock band's frequency scaled onto the loop bench's open run at the held code
    nearest the target. A step response moves by 0.02 ps a cycle for each ppm of frequency error, far below what
    the block benches resolve between them, so only the frequency is anchored: the fine slope, the proportional
    step, the pole and the detector stay the fit's. Returns the tables, the scale and the ratio of the open runs'
    fine slope (first to last held code) to the fit's, for the record."""
    band = plan["band"]
    codes, hz = np.array(plan["codes"], float), np.array(plan["hz"], float)
    if len(codes) < 2 or len(codes) != len(hz) or not np.all(hz > 0):
        raise ValueError(f"open runs at codes {plan['codes']}: need two or more with their frequencies")
    plant = Plant(tables)
    model_hz = np.array([plant.frequency_hz(band, c, 0) for c in codes])
    near = int(np.argmin(abs(hz - target_hz)))
    scale = hz[near] / model_hz[near]
    band_hz = tables.band_hz.copy()
    band_hz[band] *= scale
    slope_ratio = (hz[-1] - hz[0]) / hz[near] / ((model_hz[-1] - model_hz[0]) / model_hz[near])
    return replace(tables, band_hz=band_hz), float(scale), float(slope_ratio)


def step_response(tables, n, band, word, integral_step, k, first_error_s, cycles):
    """Phase error of each cycle (s) of the model started in NARROW from a transistor closed run's state: its
    band, preset word and SDM, the held code on the RC node, its window and integral step, and its first phase
    error. The model decides without detector noise, as the transistor deck's devices are silent in transient."""
    gains = loop.Gains(k=k, share=0)
    gains.table = {group: (integral_step, 0, 0) for group in range(8)}
    model = loop.Loop(Plant(tables, 1), n, gains)
    model.band = band
    model.acc = word << loop.ACC_SHIFT
    model.sdm = 0 if word & 7 >= 4 else 7
    model.dac = (word >> 3) + (word & 7 >= 4)
    model.vc = float(model.dac)
    model.phase = -first_error_s * model.frequency(model.vc)
    return np.array([model.bang_bang("NARROW") for _ in range(cycles)])
