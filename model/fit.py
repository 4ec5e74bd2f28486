import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402
from model.plant import BANDS, CODES, MID_CODE, Tables  # noqa: E402

SEGMENT = 16
F_REF = 50e6
DIVIDERS = (8, 10, 12)


# BAND TABLE FROM THE BANK'S STRUCTURE
# Band B switches on B // 16 thermometer segments and the binary bits of B % 16. The frequency follows the tail
# current smoothly, so the runs measure every segment level and the four binary bits separately, and the
# table is built from those: a bit's weight is its share of one segment step, fitted over the levels run.

BIT_LEVELS = (3, 8, 13)  # segment levels at which each binary bit is run alone


def band_plan():
    """Two runs of bands: every segment level, each binary bit alone at three levels, and band 255. The
    bank's bias creeps for some 100 ns after a step, so each step stays within one segment, and a bit is
    run between two runs of its level, whose mean takes the creep out."""
    def level(s):
        bits = [band for b in range(4) for band in (SEGMENT * s + (1 << b), SEGMENT * s)] if s in BIT_LEVELS else []
        return [SEGMENT * s] + bits
    low = [band for s in range(7, -1, -1) for band in level(s)]
    high = [band for s in range(8, 16) for band in level(s)] + [255]
    return low, high


def reduce_band_runs(bands, hz):
    """Runs in plan order -> {band: Hz}: a level is the mean of its runs, a bit band its level plus its
    difference to the mean of the two level runs beside it."""
    measured = {}
    for band in set(bands):
        if band % SEGMENT == 0 or band == 255:
            measured[band] = float(np.mean([f for b, f in zip(bands, hz) if b == band]))
    for k, band in enumerate(bands):
        if band % SEGMENT and band != 255:
            before, after = hz[k - 1], hz[k + 1]
            level = measured[band - band % SEGMENT]
            measured[band] = level + hz[k] - 0.5 * (before + after) if level > 0 and hz[k] > 0 else hz[k]
    return measured


def band_table(measured):
    """{band: Hz} of band_plan()'s bands -> 256 frequencies and the four bit weights in units (16 a segment).
    The frequency is a smooth function of the units switched on: a monotone cubic through the segment levels,
    on which each bit's run is read back as units. A segment level that does not oscillate (0 Hz) keeps its
    bands at 0 Hz, but for those measured running."""
    units = np.array([SEGMENT * s for s in range(16)], float)
    levels = np.array([measured[SEGMENT * s] for s in range(16)])
    alive = levels > 0
    if alive.sum() < 4 or not np.all(np.diff(levels[alive]) > 0):
        raise ValueError(f"segment levels do not rise: {np.round(levels / 1e6, 1)} MHz")
    curve_u, curve_f = units[alive], levels[alive]
    grid = np.linspace(curve_u[0], curve_u[-1], 4001)
    weights = np.zeros(4)
    for bit in range(4):
        shares = []
        for s in BIT_LEVELS:
            band = SEGMENT * s + (1 << bit)
            if band in measured and alive[s] and s + 1 < 16 and alive[s + 1]:
                hz = monotone_cubic(curve_u, curve_f, grid)
                shares.append(np.interp(measured[band], hz, grid) - SEGMENT * s)
        if not shares:
            raise ValueError(f"no usable run of binary bit {bit}")
        weights[bit] = np.mean(shares)
    # band 255 extends the curve past the top segment level
    curve_u, curve_f = np.append(curve_u, 240 + weights.sum()), np.append(curve_f, measured[255])
    table = np.zeros(BANDS)
    for band in range(BANDS):
        segment, bits = divmod(band, SEGMENT)
        u = SEGMENT * segment + sum(weights[bit] for bit in range(4) if bits >> bit & 1)
        if alive[segment] and u >= curve_u[0]:
            table[band] = monotone_cubic(curve_u, curve_f, np.array([u]))[0]
        else:
            table[band] = measured.get(band, 0.0)
    return table, weights


def fine_table(vc_of_code, vc_points, hz_points):
    """Frequency at each of the 128 DAC codes against code 64, ppm: the DAC's vc per code (static transfer)
    through a monotone cubic of the oscillator's measured f(vc), so the slope is taken per code."""
    vc_points, hz_points = np.asarray(vc_points, float), np.asarray(hz_points, float)
    order = np.argsort(vc_points)
    vc_points, hz_points = vc_points[order], hz_points[order]
    hz = monotone_cubic(vc_points, hz_points, np.asarray(vc_of_code, float))
    return 1e6 * (hz / hz[MID_CODE] - 1)


def monotone_cubic(x, y, at):
    """Fritsch-Carlson interpolation: follows the points without overshoot between them."""
    h = np.diff(x)
    delta = np.diff(y) / h
    slope = np.zeros_like(y)
    slope[0], slope[-1] = delta[0], delta[-1]
    for i in range(1, len(x) - 1):
        if delta[i - 1] * delta[i] > 0:
            w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
            slope[i] = (w1 + w2) / (w1 / delta[i - 1] + w2 / delta[i])
    at = np.clip(at, x[0], x[-1])
    i = np.clip(np.searchsorted(x, at) - 1, 0, len(x) - 2)
    t = (at - x[i]) / h[i]
    h00, h10 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t
    h01, h11 = -2 * t**3 + 3 * t**2, t**3 - t**2
    return h00 * y[i] + h10 * h[i] * slope[i] + h01 * y[i + 1] + h11 * h[i] * slope[i + 1]


# FIT FROM THE BLOCK RUNS OF ONE CORNER

BAND_STEP, BAND_SETTLE = 12e-9, 4e-9
# The lowest segment levels run near 190 MHz at ss_hot and 270 MHz at tt: an 8 ns window holds two rising
# edges there, which oscillator_frequencies reads as a band that does not run; level 3 read 287.7 MHz under
# level 2 at ss_hot at 12 ns (CI runs of 1276886 and 4bfcc01). The four lowest levels step for 30 ns.
SLOW_SEGMENTS, SLOW_STEP = 4, 30e-9
PROP_STEP, PROP_SETTLE = 20e-9, 4e-9
PROP_STATES = (1, 0, 1, 0, 1, 0, 1, 0)
FINE_STEP, FINE_SETTLE = 12e-9, 3e-9
FINE_CODES = list(range(0, 128, 8)) + [127]


def lock_bands(band_hz):
    """Band nearest each N's target at DAC mid."""
    return {n: int(np.argmin(abs(band_hz - n * F_REF))) for n in DIVIDERS}


def measure_tables(corner, detector_sigma_s, log=print):
    """Runs the block decks of one corner and fits its tables."""
    vc_of_code, tau = blocks.dac_run(corner)
    vc_mid = float(vc_of_code[MID_CODE])
    log(f"dac: vc {vc_of_code[0] * 1e3:.1f} / {vc_mid * 1e3:.1f} / {vc_of_code[127] * 1e3:.1f} mV, tau {tau * 1e9:.1f} ns")

    low, high = band_plan()
    jobs = [lambda plan=plan, name=name: band_run(corner, name, plan, vc_mid) for name, plan in (("bands_low", low), ("bands_high", high))]
    jobs.append(lambda: blocks.detector_threshold(corner))
    low_hz, high_hz, (offset, errors, decisions) = corner.many(jobs)
    band_hz, weights = band_table({**low_hz, **high_hz})
    log(f"bands: 0 / 128 / 255 at DAC mid {band_hz[0] / 1e6:.1f} / {band_hz[128] / 1e6:.1f} / {band_hz[255] / 1e6:.1f} MHz,"
        f" bit weights {np.round(weights, 2)} units")
    log(f"detector threshold {offset * 1e12:.2f} ps over {len(errors)} decisions")

    bands = lock_bands(band_hz)
    results = corner.many([lambda band=band: fine_run(corner, band, vc_of_code) for band in sorted(set(bands.values()))])
    fine_bands = {band: curve for band, curve, _ in results}
    prop_bands = {band: step for band, _, step in results}
    for band, curve, step in results:
        slope = np.diff(curve)[16:111]
        log(f"band {band}: fine range {(curve[127] - curve[0]) / 1e4:.2f} %, slope {slope.min():.0f} to {slope.max():.0f}"
            f" ppm a code, proportional step {step:.0f} ppm")
    top = bands[max(DIVIDERS)]
    return Tables(band_hz, fine_bands[top], prop_bands[top], tau, offset, detector_sigma_s,
                  {"view": "schematic", "header": str(corner.header)}, fine_bands, prop_bands)


NEAR_CODES = (-12, -8, -4, 0, 4, 8, 12)  # the fine curve about a code: a step response moves it by under a code


def lock_band_tables(corner, band, code, target_hz, detector_sigma_s, log=print):
    """The fit that a step response at one band and code uses: the DAC's static transfer and pole, the band's
    fine curve about the code (flat beyond the codes run, which the response does not reach) and proportional
    step, and the detector's threshold. No band table is run: every entry holds target_hz, for a caller that
    anchors the band on its own measurement and runs the model at that band alone."""
    codes = sorted({int(np.clip(code + near, 0, CODES - 1)) for near in NEAR_CODES})
    vc_of_code, tau = blocks.dac_run(corner)
    log(f"dac: vc {vc_of_code[0] * 1e3:.1f} / {vc_of_code[MID_CODE] * 1e3:.1f} / {vc_of_code[127] * 1e3:.1f} mV,"
        f" tau {tau * 1e9:.1f} ns")
    (_, curve, step), (offset, errors, _) = corner.many([lambda: fine_run(corner, band, vc_of_code, codes),
                                                         lambda: blocks.detector_threshold(corner)])
    slope = np.diff(curve)[codes[0]:codes[-1]]
    log(f"band {band}: codes {codes[0]} to {codes[-1]} run, slope {slope.min():.0f} to {slope.max():.0f} ppm a code,"
        f" proportional step {step:.0f} ppm; detector threshold {offset * 1e12:.2f} ps over {len(errors)} decisions")
    return Tables(np.full(BANDS, float(target_hz)), curve, step, tau, offset, detector_sigma_s,
                  {"view": "schematic", "header": str(corner.header), "bands": f"band {band} alone"},
                  {band: curve}, {band: step})


def band_run(corner, name, plan, vc):
    settle = [BAND_SETTLE] * len(plan)
    steps = [(SLOW_STEP if band < SLOW_SEGMENTS * SEGMENT else BAND_STEP, band, vc, 0) for band in plan]
    return reduce_band_runs(plan, oscillator_frequencies(corner, name, steps, settle))


def fine_run(corner, band, vc_of_code, codes=FINE_CODES):
    """Proportional step at DAC mid, then f(vc) at the given codes (every eighth by default). The step comes from
    a least-squares fit of the alternating q states with a straight drift, since the ring's bias still settles
    slowly."""
    vc_mid = float(vc_of_code[MID_CODE])
    steps = [(40e-9, band, vc_mid, 0)] + [(PROP_STEP, band, vc_mid, q) for q in PROP_STATES]
    steps += [(2 * FINE_STEP if k == 0 else FINE_STEP, band, float(vc_of_code[c]), 0) for k, c in enumerate(codes)]
    settle = [PROP_SETTLE] * (1 + len(PROP_STATES)) + [FINE_SETTLE] * len(codes)
    hz = oscillator_frequencies(corner, f"fine{band}", steps, settle)
    prop = np.array(hz[1:1 + len(PROP_STATES)])
    if np.any(prop <= 0) or np.any(np.array(hz[1 + len(PROP_STATES):]) <= 0):
        raise ValueError(f"band {band}: the ring stopped in the fine run")
    step = proportional_step(prop, PROP_STATES)
    curve = fine_table(vc_of_code, [vc_of_code[c] for c in codes], hz[1 + len(PROP_STATES):])
    return band, curve, step


def proportional_step(hz, states):
    """ppm between q = 0 and q = 1 from equal-length steps: hz = a + b k + s (q = 0) fitted."""
    k = np.arange(len(hz), dtype=float)
    basis = np.column_stack([np.ones_like(k), k, 1 - np.asarray(states, float)])
    (a, _, s), *_ = np.linalg.lstsq(basis, np.asarray(hz, float), rcond=None)
    return float(s / a * 1e6)


def oscillator_frequencies(corner, name, steps, settle):
    """Frequencies of an oscillator run; a step with fewer than three edges is a band that does not run, 0 Hz."""
    body, control = blocks.oscillator_deck(corner, steps)
    signals = corner.run(name, body, control, ["v(pa0)"])
    edges = blocks.rising(signals["time"], signals["v(pa0)"], corner.vdd / 2)
    times, stop = blocks.step_times(steps)
    ends = times[1:] + [stop]
    hz = []
    for end, (duration, *_), wait in zip(ends, steps, settle):
        inside = edges[(edges >= end - duration + wait) & (edges <= end)]
        hz.append((len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) >= 3 else 0.0)
    return hz


# STAND-IN TABLE
# Used until the block runs replace it, and by the tests: a power law in the tail current through the band
# ends and band 64, and a quadratic fine curve through the oscillator's three measured control voltages.

def synthetic_tables(band0_hz=313.8e6, band64_hz=599.2e6, band255_hz=932.3e6, fine_low_pct=-1.452,
                     fine_high_pct=2.954, prop_ppm=209.0, dac_tau_s=51e-9, bbpd_offset_s=0.0, bbpd_sigma_s=0.5e-12):
    ratio64, ratio255 = band64_hz / band0_hz, band255_hz / band0_hz
    # I0 such that log(f64/f0) / log(f255/f0) = log(1 + 64/I0) / log(1 + 255/I0)
    low, high = 1.0, 1e4
    for _ in range(200):
        base = np.sqrt(low * high)
        if np.log1p(64 / base) / np.log1p(255 / base) > np.log(ratio64) / np.log(ratio255):
            low = base
        else:
            high = base
    power = np.log(ratio255) / np.log1p(255 / base)
    bands = np.arange(BANDS)
    band_hz = band0_hz * (1 + bands / base) ** power
    codes = np.arange(CODES) - MID_CODE
    low_ppm, high_ppm = 1e4 * fine_low_pct, 1e4 * fine_high_pct
    # ppm = a c + b c^2 through (-64, low) and (63, high)
    a_b = np.linalg.solve([[-64, 64**2], [63, 63**2]], [low_ppm, high_ppm])
    fine = a_b[0] * codes + a_b[1] * codes**2
    return Tables(band_hz, fine, prop_ppm, dac_tau_s, bbpd_offset_s, bbpd_sigma_s,
                  {"view": "stand-in", "from": "block table of the README at tt (dco_tb, prop_sign, dac_tb, bbpd_tb)"})


if __name__ == "__main__":
    if sys.argv[1:2] == ["stand-in"]:
        Path(sys.argv[2]).write_text(synthetic_tables().to_json())
    else:
        sys.exit("usage: python3 model/fit.py stand-in OUT.json  (block runs: bench/model.py)")
