#!/usr/bin/env python3
import argparse
import collections
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, fit, loop, noise  # noqa: E402
from model.plant import Plant, load_tables  # noqa: E402
from gelvane import spice  # noqa: E402

DIVIDERS = (8, 10, 12)
STARTS = 300            # seeded cold starts a corner and N
LOCK_LIMIT_US = 40
RUN_CYCLES = 1 << 16         # jitter and noise-by-source runs
BW_CYCLES = 1 << 20          # the probe's run: at 2^16 the -3 dB point of one setting read 0.9 to 2.7 MHz by seed
LIMIT_CYCLES = 1 << 13
COLD_CYCLES = 1 << 12         # longer than a start that passes the row
ALIGN_ERROR_S = 1e-9         # start error after ALIGN, designed bound
PROBE_SHARE = 0.5            # reference probe rms against the detector's input jitter: adds at most 12 % to it,
                             # and leaves the coherence at the output 0.01 to 0.06 (a quarter of it at 0.25)
JITTER_N = 12

# SHIPPED SETTINGS, one per N at every corner: narrow window k and the share of cycles that use k + 1,
# and the gear steps in ppm
# The bang-bang gain follows 1 / (detector input rms). With the bias line behind its filter the input at k = 4
# fell to 3 to 6 ps rms and N = 8 and 10 ran at 2.3 to 3.3 MHz at tt and ff_cold (CI run of 4bfcc01). Refitted
# on that run's tables and noise at tt and ff_cold and on an ss_hot model run (signoff sim, tree of d070685 with
# the four slow segment levels of model/fit.py), each with the bias path's step, sag, time constant and frozen
# noise from bench/noise/bias_open.sp at its noise band (hand runs), narrow_figures at 2^20 probe cycles,
# bw_mhz at tt / ff_cold / ss_hot:
#   N = 8:  k 3.125: 1.50 / 1.36 / 1.17; k 4: 2.25 / 2.04 / 1.78
#   N = 10: k 2.25: 1.32 / 1.33 / 0.93; k 3: 1.82 / 1.87 / 1.22
#   N = 12: k 2.875: 1.17 / 1.69 / 1.40 (rj_ps 7.83 at tt); k 3.5: 1.46 / - / 1.95 (5.09 at tt)
# Under about 2.5 the loop stops tracking the ring's flicker at ff_cold (without the bias figures, N = 8, k 2.5:
# 2.0 ns rms at the detector; N = 12, k 2.5: 62 ps), so the windows sit near the middle of the row in log terms
# with that floor kept. The proportional step's spread over the corners (Q5, 108 to 218 ppm at the lock bands)
# goes into these figures unmended; no calibration takes it out.
# narrow integral: 5 ppm. At 4 ppm one of 100 starts at ff_cold, N = 8, timed out in NARROW with a window under
# 2.875 (lock 62 us): the flicker spoils the lock windows' ones count. 6 ppm puts every ff_cold lock under 32 us,
# but the integral's peaking doubles the locked error there (43 to 53 ps rms); 8 ppm loses lock there (settings
# and noise of the CI run of 35b5885).
SHIPPED = {
    8: dict(k=3, share=2),
    10: dict(k=2, share=4),
    12: dict(k=2, share=14),
}
NARROW_PPM = 5.0
WIDE_PPM = 12.0
WIDE_PROP_PPM = 150.0

# GAIN0..7 AS SHIPPED, one set per N and the same at every corner, since a chip cannot tell its corner:
# (narrow, wide, wide proportional) accumulator LSBs for each group of 16 DAC codes, from NARROW_PPM, WIDE_PPM
# and WIDE_PROP_PPM through the tt fine curve of each N's lock band (loop.Gains.fill; tt block runs of ana/
# as of this revision, bands 27, 48 and 77, 96 to 390 ppm a code). The wide proportional step saturates at
# 255, four word LSBs.
SHIPPED_GAIN = {
    8: [(27, 64, 255), (12, 30, 255), (11, 26, 255), (8, 19, 236), (7, 17, 210), (10, 24, 255), (11, 26, 255), (12, 29, 255)],
    10: [(20, 48, 255), (10, 24, 255), (9, 21, 255), (7, 16, 198), (7, 16, 203), (9, 21, 255), (10, 24, 255), (12, 28, 255)],
    12: [(37, 88, 255), (13, 31, 255), (10, 24, 255), (9, 21, 255), (9, 22, 255), (12, 29, 255), (15, 36, 255), (16, 37, 255)],
}


def shipped_gains(n):
    gains = loop.Gains(narrow_ppm=NARROW_PPM, wide_ppm=WIDE_PPM, wide_prop_ppm=WIDE_PROP_PPM, **SHIPPED[n])
    gains.table = dict(enumerate(SHIPPED_GAIN[n]))
    return gains


# NOISE

def corner_noise(corner, tables, log):
    """Oscillator noise by source at the N = 12 lock band and the reference's jitter, from model/noise.py. The
    other N take the same oscillator with L(f) scaled by their frequency: a ring's tail current, and so its
    power, follows its frequency, which leaves L(f) proportional to f0 and the time jitter to 1 / f0."""
    folder = corner.folder / "noise"
    plant = Plant(tables)
    # the ring at the code that FREQ hands over, a few hundred ppm from lock: the same noise
    band, word = loop.handover_point(plant, JITTER_N, shipped_gains(JITTER_N))
    # the three parts side by side; blocks.SLOTS bounds their ngspice runs
    with ThreadPoolExecutor(3) as pool:
        reference_job = pool.submit(noise.reference_jitter, folder / "reference", corner.header, corner.netlist,
                                    corner.vdd)
        path_job = pool.submit(noise.bias_path, folder / "bias", corner.header, corner.netlist, corner.vdd, band,
                               word // 8)
        osc = noise.oscillator_noise(folder / "oscillator", corner.header, corner.netlist, corner.vdd, band,
                                     word // 8)
        reference, path = reference_job.result(), path_job.result()
    log(f"oscillator at band {band}, code {word // 8}: {osc['f_hz'] / 1e6:.1f} MHz, {osc['power_w'] * 1e3:.2f} mW,"
        f" ring's own devices L(1 MHz) {osc['white_dbc_1mhz']:.1f} dBc/Hz, flicker corner"
        f" {osc['flicker_corner_hz'] / 1e3:.0f} kHz, FoM {osc['fom_dbc']:.1f} dBc/Hz")
    log_sources(osc, log)
    print(f"osc_fom_dbc = {osc['fom_dbc']:.2f}")
    print(f"osc_power_mw = {osc['power_w'] * 1e3:.3f}")
    print(f"tail_isf_vs_step_db = {tail_isf_vs_step_db(osc):.2f}")
    sources = {}
    for n in DIVIDERS:
        f_n = n * loop.F_REF
        scale = f_n / osc["f_hz"]
        sources[n] = {**osc, "f_hz": f_n, "white_dbc_1mhz": osc["white_dbc_1mhz"] + 10 * np.log10(scale), "l_scale": scale}
    log(f"reference and receiver: {reference * 1e12:.3f} ps rms")
    return sources, reference, bias_figures(path, osc, band, word // 8, log)


def bias_figures(path, osc, band, code, log):
    """The plant's bias path figures from a run of the path (noise.bias_path) at the noise run's band and code,
    in ppm through that run's static step on nbias."""
    k, f0 = osc["gains"]["nbias"], osc["f_hz"]
    figures = {"bias_open_ppm": noise.bias_ppm(path["step_mv"], k, f0),
               "bias_sag_ppm": noise.bias_ppm(path["sag_mv"], k, f0), "bias_tau_s": path["tau_s"],
               "bias_frozen_ppm": noise.bias_ppm(path["frozen_mv"], k, f0)}
    log(f"bias path at band {band}, code {code}, ring held: line {path['closed_v'] * 1e3:.1f} mV, step at the opening"
        f" {path['step_mv'] * 1e3:+.1f} uV ({figures['bias_open_ppm']:+.1f} ppm) and {path['frozen_mv'] * 1e3:.1f} uV rms"
        f" frozen ({figures['bias_frozen_ppm']:.1f} ppm rms, drawn at each opening), open and settled"
        f" {path['sag_mv']:+.3f} mV ({figures['bias_sag_ppm']:+.0f} ppm) against closed, time constant"
        f" {path['tau_s'] * 1e6:.1f} us (-3 dB of the line against the driver); at {k / 1e9:.3f} MHz/mV,"
        f" {f0 / 1e6:.1f} MHz")
    return figures


def tail_isf_vs_step_db(osc):
    """Tail_a's frequency per ampere from its ISF's mean against the static step's, dB; the signs must agree."""
    isf, step = osc["tail_isf_hz_per_a"], osc["gains"]["tail_a"]
    if not isf * step > 0:
        raise RuntimeError(f"tail_a: ISF gives {isf:.4g} Hz/A, the static step {step:.4g}: signs differ")
    return 20 * np.log10(isf / step)


def log_sources(osc, log):
    gains = osc["gains"]
    log(f"static steps: nbias {gains['nbias'] / 1e9:.3f} MHz/mV, tail_a {gains['tail_a'] / 1e12:.4f} MHz/uA,"
        f" tail_b {gains['tail_b'] / 1e12:.4f} MHz/uA, vc {gains['vc'] / 1e9:.4f} MHz/mV;"
        f" tail_a by its ISF {osc['tail_isf_hz_per_a'] / 1e12:.4f} MHz/uA")
    log(f"tails' white noise through the tail ISF's rms would read {osc['tail_isf_rms_over_mean_db']:.1f} dB over the"
        f" static step's (its mean), which the tails' term uses")
    offsets = (1e4, 1e5, 1e6, 1e7)
    for name, source in osc["sources"].items():
        levels = ", ".join(f"{10 * np.log10(noise.source_l(source, [f])[0]):.1f}" for f in offsets)
        log(f"L(f) at 10 k / 100 k / 1 M / 10 MHz, {name}: {levels} dBc/Hz")
    total = ", ".join(f"{level:.1f}" for level in noise.phase_noise_dbc(osc, offsets))
    log(f"L(f) at 10 k / 100 k / 1 M / 10 MHz, all sources: {total} dBc/Hz")


def plain(value):
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return np.asarray(value).tolist()
    return float(value) if isinstance(value, (np.floating, np.integer)) else value


def detector_sigma(corner, log):
    sigma = noise.detector_noise(corner.folder / "noise" / "detector", corner.header, corner.netlist, corner.vdd)
    log(f"detector: {sigma * 1e12:.3f} ps rms input-referred")
    return sigma


def noise_of(osc, reference):
    def steps(cycles, seed):
        return noise.oscillator_phase_steps(osc, loop.F_REF, cycles, seed)
    return loop.Noise(steps, reference, "oscillator, reference, detector")


SETTLE_CYCLES = 2000         # loop.locked's settle
OSC_SOURCES = ("ring thermal", "ring flicker", "tails", "bias line", "vc")
BAND_EDGES = np.logspace(np.log10(5e3), np.log10(25e6), 38)   # third octaves for the oscillator's transfer


def banded(f, values, weights):
    """Each bin's weighted band mean of values (bands between BAND_EDGES; a bin outside them keeps its own)."""
    out = np.array(values, dtype=complex)
    for low, high in zip(BAND_EDGES[:-1], BAND_EDGES[1:]):
        inside = (f >= low) & (f < high)
        if np.any(inside) and np.sum(weights[inside]) > 0:
            out[inside] = np.sum(values[inside] * weights[inside]) / np.sum(weights[inside])
    return out


def by_source(tables, n, osc, reference, result, seed=1, cycles=None):
    """Each source's part of the output's phase noise (s^2/Hz a reference-cycle sample) and of rj_ps,
    linearised about the run with all of them, whose bang-bang gain the whole input sets: the oscillator's
    sources through that run's own transfer from the oscillator's phase to the output (cross spectrum over
    the oscillator's phase in third octaves), the reference and the detector through the probe's jitter
    transfer |H|, the sigma-delta with the limit cycle as the noiseless run, and the bang-bang dither as what
    these leave of the run's jitter: the detector quantises the noisy error, which no input explains linearly."""
    cycles = cycles or RUN_CYCLES
    gains = shipped_gains(n)
    band, word = result["band"], result["word"]
    total = SETTLE_CYCLES + cycles
    model = noise_of(osc, reference)
    errors, ref_edges, _ = loop.locked(Plant(tables, seed + 7), n, gains, model, cycles, seed + 7, band, word,
                                       settle=SETTLE_CYCLES)
    output = errors + ref_edges
    steps = model.oscillator(total + 1, seed + 7)
    phase = np.concatenate([[0.0], np.cumsum(steps)])[:total][SETTLE_CYCLES:]
    segment = int(2 ** np.ceil(np.log2(2 * loop.F_REF / 10e3)))
    f, cross = loop.spectrum(phase, output, segment)
    _, auto = loop.spectrum(phase, phase, segment)
    gain2 = np.abs(banded(f, cross / np.maximum(auto.real, 1e-300), auto.real)) ** 2
    transfer_f, transfer_gain = np.array(result["transfer_f_hz"]), np.array(result["transfer_gain"])
    h2 = np.interp(f, transfer_f, transfer_gain) ** 2
    f_osc = osc["f_hz"]
    psd = {}
    for name in OSC_SOURCES:
        level = np.zeros_like(f)
        level[1:] = 2 * osc.get("l_scale", 1.0) * noise.source_l(osc["sources"][name], f[1:]) / (2 * np.pi * f_osc) ** 2
        psd[name] = gain2 * level
    psd["reference and receiver"] = h2 * 2 * reference ** 2 / loop.F_REF
    psd["detector"] = h2 * 2 * tables.bbpd_sigma_s ** 2 / loop.F_REF
    quiet, quiet_ref, _ = loop.locked(Plant(replace(tables, bbpd_sigma_s=0.0), seed + 7), n, gains, loop.Noise(),
                                      cycles, seed + 7, band, word, settle=SETTLE_CYCLES)
    psd["sigma-delta and limit cycle"] = loop.spectrum(quiet + quiet_ref, quiet + quiet_ref, segment)[1].real
    in_band = (f >= 10e3) & (f <= 25e6)
    shares = {name: float(np.sqrt(np.sum(p[in_band]) * (f[1] - f[0]))) for name, p in psd.items()}
    rj = loop.rms_in_band(output)
    # what no input explains linearly: the detector's quantisation of the noisy error, a dither that the noise
    # itself drives (the sum of the linear parts, if over rj, leaves none)
    shares["bang-bang dither"] = float(np.sqrt(max(rj ** 2 - sum(v ** 2 for v in shares.values()), 0.0)))
    return f.tolist(), {name: p.tolist() for name, p in psd.items()}, shares, rj


# FIGURES

def search_residual_pct(tables, n):
    """Frequency error, %, at DAC mid of the band that a noiseless SEARCH picks on the corner's own table."""
    quiet = loop.Loop(Plant(replace(tables, bbpd_sigma_s=0.0)), n, shipped_gains(n))
    band = quiet.search()
    return 100 * (tables.band_hz[band] / (n * loop.F_REF) - 1)


def lock_times(tables, n, noise_model, starts=STARTS, seed=1, records=None):
    """Cold starts with the corner's noise over the start phase, the alignment error and the search residual.
    The first start runs the corner's own table, whose SEARCH leaves the measured residual; the others shift
    the table by up to the larger of one band step about the target and that residual, so that SEARCH ends
    anywhere within a band and the measured residual is covered. Returns the times, the band step, the
    measured residual, the largest residual the starts met (%) and the timeouts; each start's sequence record
    (loop.Loop.marks) is appended to records if given."""
    band = int(np.argmin(abs(tables.band_hz - n * loop.F_REF)))
    step_pct = 100 * abs(tables.band_hz[min(band + 1, 255)] / tables.band_hz[band] - 1)
    measured = search_residual_pct(tables, n)
    # a search that ends on a band that does not run (-100 %) leaves no residual to cover: its starts fail
    span = max(step_pct, abs(measured)) if measured > -100 else step_pct
    rng = np.random.default_rng(seed)
    times, met = [], 0.0
    timeouts = collections.Counter()
    for start in range(starts):
        shifted = tables.shifted(rng.uniform(-span, span) if start else 0.0)
        cold = loop.Loop(Plant(shifted, seed + start), n, shipped_gains(n), noise_model, seed=seed + start)
        cold.osc_steps = noise_model.oscillator(COLD_CYCLES, seed + start) if noise_model.oscillator else np.zeros(0)
        cold.phase = rng.uniform(0, n)
        cycles = cold.cold_start(rng.uniform(-ALIGN_ERROR_S, ALIGN_ERROR_S))
        times.append(np.inf if cycles is None else cycles * loop.T_REF)
        # the residual that a noiseless SEARCH leaves on this start's table: the noisy SEARCH of a start may end a
        # band away (at tt, N = 10, in the CI run of 35b5885 it did at shift 0), and FREQ may move the band on
        met = max(met, abs(search_residual_pct(shifted, n)))
        timeouts.update(cold.failures)
        if records is not None:
            records.append(cold.marks)
    if measured > -100 and met < abs(measured) - 1e-9:
        raise RuntimeError(f"N = {n}: starts met a search residual of {met:.2f} %, below the measured {measured:.2f} %")
    return np.array(times), step_pct, measured, met, timeouts


PHASES = ("START", "SEARCH", "FREQ", "ALIGN", "WIDE", "GEAR", "NARROW")


def phase_cycles(marks):
    """{state: reference cycles} of one cold start's sequence record (loop.Loop.marks), each state's stays
    added up over retries and FREQ's restarts; WIDE is its pull-in, GEAR the wide gear after it. OPEN, the bias
    opening, is an event inside WIDE: its cycle after ALIGN's release goes under "OPEN"."""
    if not marks or marks[0][0] != "START" or marks[-1][0] not in ("LOCKED", "CAL_FAIL"):
        raise ValueError(f"not a whole cold start: {marks[:1]} to {marks[-1:]}")
    states = [(state, cycle) for state, cycle in marks if state != "OPEN"]
    found = {state: 0 for state in PHASES}
    for (state, cycle), (_, after) in zip(states[:-1], states[1:]):
        if state not in found or after < cycle:
            raise ValueError(f"sequence record out of order at {state}, cycle {cycle}")
        found[state] += after - cycle
    opened = [cycle for state, cycle in marks if state == "OPEN"]
    released = [cycle for state, cycle in marks if state == "WIDE"]
    found["OPEN"] = opened[-1] - released[-1] if opened and released else None
    return found


def worst_lock_us(times):
    """Worst start, us; a start without the lock flag (inf) prints ten times the specification's limit."""
    times = np.asarray(times, float)
    if len(times) == 0 or np.any(np.isnan(times)) or np.any(times <= 0):
        raise ValueError(f"no usable lock times: {times}")
    if not np.all(np.isfinite(times)):
        return 10.0 * LOCK_LIMIT_US
    return float(np.max(times)) * 1e6


def narrow_figures(tables, n, corner_noise_model, seed=1):
    """Bandwidth, random jitter and the noiseless limit cycle of NARROW at the lock point, with the word settled
    to the bias path's sag (loop.settled_word). The bandwidth is
    the jitter transfer from a small white probe on the reference edges, on top of every noise source, so
    that the detector's gain is the one that the corner's noise sets. The transfer is read in third-octave
    bands of a run of BW_CYCLES and its -3 dB point from a fit near the crossing (model/loop.py bandwidth()):
    seeds 1 to 4 then agree within 8 % at tt and ff_cold."""
    plant = Plant(tables, seed)
    gains = shipped_gains(n)
    band, word, bias_ppm = loop.lock_state(plant, n, gains)
    word = loop.settled_word(plant, n, gains, band, word, bias_ppm)
    errors, _, _ = loop.locked(plant, n, gains, corner_noise_model, 8192, seed, band, word)
    probe_rms = PROBE_SHARE * float(np.std(errors))
    probe = np.random.default_rng(seed + 1000).normal(0, probe_rms, BW_CYCLES)
    errors, reference, _ = loop.locked(Plant(tables, seed), n, gains, corner_noise_model, BW_CYCLES, seed, band, word, probe)
    try:
        bw, f, gain = loop.bandwidth(reference, errors + reference)
    except ValueError as error:
        # no -3 dB point: the output does not follow the reference, so the narrow gear has no bandwidth
        bw, (f, gain) = 0.0, loop.transfer(reference, errors + reference)
        failure = str(error)
    else:
        failure = None
    quiet = loop.locked(Plant(replace(tables, bbpd_sigma_s=0.0), seed), n, gains, loop.Noise(), LIMIT_CYCLES, seed,
                        band, word)[0]
    # random jitter from a run without the probe
    errors, reference, _ = loop.locked(Plant(tables, seed + 7), n, gains, corner_noise_model, RUN_CYCLES, seed + 7,
                                       band, word)
    output = errors + reference  # fb edge against the ideal clock
    run_f, run_psd = loop.spectrum(output, output, 4096)
    return {"band": band, "word": word, "bw_hz": bw, "bw_failure": failure, "rj_s": loop.rms_in_band(output),
            "limit_cycle_s": float(np.std(quiet)), "detector_input_s": float(np.std(errors)), "probe_s": probe_rms,
            "transfer_f_hz": f.tolist(), "transfer_gain": gain.tolist(),
            "run_f_hz": run_f.tolist(), "run_psd": run_psd.real.tolist()}


# CPU BY PART
# ngspice decks of the corner's folder by part: (part, subfolder, deck name prefixes)
PARTS = (("detector noise", "noise/detector", ("",)), ("DAC", "", ("dac",)), ("bands", "", ("bands_",)),
         ("detector threshold", "", ("detector_",)), ("fine runs", "", ("fine",)),
         ("oscillator noise", "noise/oscillator", ("",)), ("reference jitter", "noise/reference", ("",)),
         ("bias path", "noise/bias", ("",)))


def cpu_by_part(folder, runs):
    """{part: CPU s} of the ngspice runs {deck path: CPU s} under folder; raises on a run of no part."""
    folder = Path(folder).resolve()
    parts = {name: 0.0 for name, _, _ in PARTS}
    for path, cpu in runs.items():
        path = Path(path)
        if not path.is_relative_to(folder):
            continue
        where = path.parent.relative_to(folder).as_posix()
        where = "" if where == "." else where
        found = [name for name, under, prefixes in PARTS
                 if where == under and any(path.name.startswith(prefix) for prefix in prefixes)]
        if len(found) != 1:
            raise ValueError(f"{path}: in {len(found)} parts of the bench")
        parts[found[0]] += cpu
    return parts


def log_cpu(folder, own_s, log):
    parts = cpu_by_part(folder, spice.CPU_S)
    for name, cpu in parts.items():
        log(f"{name}: {cpu:.0f} CPU s")
    log(f"loop model and the fits' Python: {own_s:.0f} CPU s")
    runs = {str(Path(path).relative_to(Path(folder).resolve())): round(cpu, 1) for path, cpu in spice.CPU_S.items()
            if Path(path).is_relative_to(Path(folder).resolve())}
    (Path(folder) / "cpu.json").write_text(json.dumps(runs, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--hand", metavar="CORNER", help="run by hand at a corner of bench/hand/header.sh")
    parser.add_argument("--folder", help="with --hand: the run's folder (build/model/bench_CORNER unless given)")
    parser.add_argument("--tables-out", help="also write the fitted tables here")
    parser.add_argument("--reuse", metavar="DIR", help="design iterations only: the model on a finished run's"
                        " tables.json and noise.json, no simulation")
    parser.add_argument("--noise-on", metavar="DIR", help="the noise part alone, with --hand: the noise runs again"
                        " on a finished run's tables.json (its blocks and detector), then the model")
    parser.add_argument("--starts", type=int, default=STARTS, help="with --reuse: cold starts a corner and N")
    parser.add_argument("--lock-only", action="store_true", help="with --reuse: the cold starts alone")
    options = parser.parse_args()
    if (options.starts != STARTS or options.lock_only) and not options.reuse:
        parser.error("--starts and --lock-only go with --reuse")
    started = time.time()
    log = lambda text: print(f"# {text}", flush=True)
    if options.reuse:
        folder = Path(options.reuse)
        tables = load_tables(folder / "tables.json")
        saved = json.loads((folder / "noise.json").read_text())
        log(f"model only, on the tables and noise of {folder}")
        figures(tables, {int(n): osc for n, osc in saved["sources"].items()}, saved["reference_s"], folder, log,
                options.starts, options.lock_only)
        return

    if options.hand:
        corner = blocks.hand_corner(options.hand, options.folder or ROOT / "build" / "model" / f"bench_{options.hand}")
    else:
        corner = blocks.Corner(Path(os.environ["SIGNOFF_DIR"]) / "blocks", os.environ["SIGNOFF_HEADER"],
                               os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))

    if options.noise_on:
        if not options.hand:
            parser.error("--noise-on runs by hand only")
        tables = load_tables(Path(options.noise_on) / "tables.json")
        log(f"noise part alone, on the tables of {options.noise_on}")
    else:
        # the detector's noise beside the block runs of the fit, which take its sigma into the tables
        with ThreadPoolExecutor(2) as pool:
            sigma_job = pool.submit(detector_sigma, corner, log)
            tables = fit.measure_tables(corner, 0.0, log)
            tables = replace(tables, bbpd_sigma_s=sigma_job.result())
    (corner.folder / "tables.json").write_text(tables.to_json())
    sources, reference, bias = corner_noise(corner, tables, log)
    tables = replace(tables, **bias)
    (corner.folder / "tables.json").write_text(tables.to_json())
    if options.tables_out:
        Path(options.tables_out).write_text(tables.to_json())
    kept = ("f_hz", "power_w", "white_dbc_1mhz", "flicker_corner_hz", "fom_dbc", "l_scale", "sources", "gains",
            "tail_isf_hz_per_a", "tail_isf_rms_over_mean_db")
    saved = {n: plain({key: osc[key] for key in kept}) for n, osc in sources.items()}
    (corner.folder / "noise.json").write_text(json.dumps({"sources": saved, "reference_s": reference}) + "\n")
    figures(tables, sources, reference, corner.folder, log)
    usage = os.times()
    log_cpu(corner.folder, usage.user + usage.system, log)
    print(f"cpu_s = {usage.user + usage.system + usage.children_user + usage.children_system:.0f}")
    log(f"wall {time.time() - started:.0f} s")


def log_phases(n, times, records, log, slowest=3):
    """Median reference cycles of each state over the starts, and the states of the slowest starts."""
    phases = [phase_cycles(marks) for marks in records]
    line = lambda found: ", ".join(f"{state} {found[state]}" for state in PHASES) + f"; opening at {found['OPEN']}"
    medians = {state: int(np.median([found[state] for found in phases])) for state in PHASES}
    opened = [found["OPEN"] for found in phases if found["OPEN"] is not None]
    log(f"N {n}: median cycles " + line({**medians, "OPEN": int(np.median(opened)) if opened else None}))
    for k in np.argsort(times)[::-1][:slowest]:
        log(f"N {n}: start {k}, {times[k] * 1e6:.2f} us: " + line(phases[k]))


def figures(tables, sources, reference, folder, log, starts=STARTS, lock_only=False):
    for n in DIVIDERS:
        records = []
        times, step_pct, measured, met, timeouts = lock_times(tables, n, noise_of(sources[n], reference), starts,
                                                              records=records)
        failed = int(np.sum(~np.isfinite(times)))
        log(f"N {n}: {len(times)} cold starts, band step {step_pct:.2f} %, search residual {measured:+.2f} %"
            f" (starts met up to {met:.2f} %), {failed} without lock,"
            f" median {np.median(times) * 1e6:.1f} us, timeouts {dict(timeouts) or 'none'}")
        log_phases(n, times, records, log)
        print(f"lock_us = {worst_lock_us(times):.3f}")
    if lock_only:
        return
    for n in DIVIDERS:
        gains = SHIPPED[n]
        try:
            result = narrow_figures(tables, n, noise_of(sources[n], reference))
        except RuntimeError as error:
            # no lock code, so no narrow gear to measure: the rows fail on the printed 0 and 999
            log(f"N {n}: {error}; bw_mhz printed as 0")
            print("bw_mhz = 0")
            if n == JITTER_N:
                print("rj_ps = 999")
            continue
        log(f"N {n}: k {gains['k']} share {gains['share']}/16, band {result['band']} word {result['word']},"
            f" detector input {result['detector_input_s'] * 1e12:.2f} ps rms, probe {result['probe_s'] * 1e12:.2f} ps rms")
        if result["bw_failure"]:
            log(f"N {n}: {result['bw_failure']}; bw_mhz printed as 0")
        print(f"bw_mhz = {result['bw_hz'] / 1e6:.4f}")
        if n == JITTER_N:
            log("rj_ps is an estimate: the model's run with the simulated noise sources, 10 kHz to 25 MHz;"
                " limit_cycle_ps is the noiseless run's rms error, no random jitter")
            print(f"rj_ps = {result['rj_s'] * 1e12:.4f}")
            print(f"limit_cycle_ps = {result['limit_cycle_s'] * 1e12:.4f}")
            source_f, spectra, shares, rj_run = by_source(tables, n, sources[n], reference, result)
            log("rj by source: " + ", ".join(f"{name} {value * 1e12:.2f} ps" for name, value in shares.items())
                + f"; rj_ps of that run {rj_run * 1e12:.2f} (linearised about the run with all sources; the"
                " sigma-delta and limit cycle is the noiseless run; the bang-bang dither is what the others leave)")
            osc = sources[n]
            summary = {"f_out_hz": n * loop.F_REF,
                       "oscillator": plain({k: v for k, v in osc.items() if np.isscalar(v) or k == "sources"}),
                       "source_f_hz": source_f, "source_psd": spectra, "rj_by_source_s": shares,
                       "reference_s": reference, "detector_s": tables.bbpd_sigma_s,
                       **{k: result[k] for k in ("transfer_f_hz", "transfer_gain", "run_f_hz", "run_psd")}}
            (folder / "noise_summary.json").write_text(json.dumps(summary) + "\n")


if __name__ == "__main__":
    main()
