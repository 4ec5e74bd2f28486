#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from gelvane import measure, netlist, spice  # noqa: E402
from model import blocks, fit, step  # noqa: E402

DECK = ROOT / "bench" / "loop.sp"
SEARCH_DECK = ROOT / "bench" / "loop_search.sp"
N = 12  # the division ratio of a run unless SIGNOFF_N sets another (make corners: 8, 10, 12)
F_REF = 50e6
TARGET_HZ = N * F_REF
PERIOD = 1 / F_REF
MAX_STEP = 33e-12  # 50 steps an oscillator cycle; the same in every run, so open and closed runs agree
# A loop deck run whose solver stops on a time step too small (gelvane/spice.py runs SPARSE again only where the
# stop lies in the operating point or meets a singular matrix) moves the corner's loop runs to this step: at tt
# the closed run stopped at 1.078 us, where ref_clk and fb rose 0.4 ps apart and the detector's race began with ck
# and dk 13 mV apart; the same deck at 32 ps ran through (doc/failures.md, loop bench). Trap's frequency error at
# 50 points a cycle is of order (wh)^2/12, so 3 % of step moves the ring by tens of ppm: the open runs that the
# closed run is preset from run again at the new step before it. The step is printed.
RETRY_STEP = 32e-12
# The pull-in of a 42 ps start ends near cycle 20; the integral then walks out what is left of the preset's error,
# q held at one level for up to 30 cycles, and settling compares two windows of LAST after that. Runs of 70 cycles
# first settled at cycle 40 to 43 at tt (N = 8, 10, 12) and 58 at ss, 1.14 V, -40 C (doc/failures.md, loop bench);
# settled_cycles prints each run's margin.
CLOSED_CYCLES = 80
LAST = 15
RELEASE = 2e-9  # ring and div2 leave hold (loop.sp)
REF_DELAY = 5e-9  # first rising edge of the reference source in the open runs
# The ring's release kicks the bias line and the DAC's RC node: at tt, band 77, nbias rises 26 mV and recovers in
# about 150 ns, vc rises 5.6 mV and settles with a time constant of 51 ns (a 600 ns open run at code 110: the ring
# runs 2070 ppm fast at 60 ns, 240 ppm slow at 140 ns, and 300 ppm slow from 160 ns on). Edge 7 (145 ns) left the
# open runs 60 to 80 ppm above their settled frequency, and the closed run then started 300 ppm slow against the
# target with the integral path at 2.4 ppm a decision (doc/failures.md, loop bench). The loop is closed at
# reference edge ALIGN_EDGE (counted from 0), 265 ns; the open runs measure the frequency over the last two reference
# periods before it and carry vc's remaining move, from its means over three windows of two periods, through the Hz
# a volt of the held codes.
ALIGN_EDGE = 13
WINDOW = 2 * PERIOD
SEARCH_RUN = 40e-9
INTEGRAL_PPM = 2.4  # narrow integral step a decision
ACC_LSB_PER_CODE = 8 * 64  # a DAC code is 8 words, a word 64 accumulator LSBs
# The codes over which Q4 asks the fine slope to hold (16 to 111); a band whose target code falls outside moves on.
CODES = (16, 111)
START_CLOSED_AT = 1.75  # reference periods before the alignment that the logic leaves reset


# DECKS

def render(template, params, header, cells, data):
    """A run deck from a plain deck: the corner header, the given leaf cells and parameters, its own data file."""
    text = template.read_text()
    title, body = text.split("\n", 1)
    for name, value in params.items():
        body, found = re.subn(rf"(?m)^\.param {name}=\S+", f".param {name}={value}", body)
        if found != 1:
            raise RuntimeError(f"{template.name}: parameter {name} found {found} times")
    leaf = re.compile(r"(?s)\* LEAF CELLS\n(\.include [^\n]+\n)+")
    if not leaf.search(body):
        raise RuntimeError(f"{template.name}: no LEAF CELLS section")
    body = leaf.sub(lambda _: f'* LEAF CELLS\n.include "{cells}"\n', body)
    body = body.replace("$ROOT", str(ROOT))
    body, found = re.subn(r"(?m)^wrdata \S+", f"wrdata {data}", body)
    if found != 1:
        raise RuntimeError(f"{template.name}: no wrdata line")
    return f'{title}\n.include "{header}"\n{body}'


def simulate(folder, name, text):
    """One ngspice run in folder; its data file (a deck that KLU cannot solve runs again with SPARSE: spice.py)."""
    # A missing or mismatched logic image only warns, and the run goes on with the logic's outputs at 0.
    spice.run_batch(folder, name, text, fatal=("mismatched xspice",))
    return folder / f"{name}.data"


VECTORS = ["ref_in", "ref_clk", "fb", "q", "pa0", "vc", "idda", "iddd"]


# CORNER

class Corner:
    def __init__(self, folder, header, cells, vdd, jobs=3, n=N):
        if n not in (8, 10, 12):
            raise ValueError(f"division ratio {n}: the divider has 8, 10 and 12")
        self.folder, self.header, self.cells, self.vdd, self.jobs = Path(folder), header, cells, vdd, jobs
        self.n, self.target_hz = n, n * F_REF
        self.step = MAX_STEP  # the loop deck's time step, s, for every run from here on
        self.steps = {}  # each loop run's time step, s

    def loop_run(self, name, params):
        """bench/loop.sp with the given parameters, in its own folder beside the logic image."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        copy_logic(folder)
        settings = {"n_div": self.n, "max_step": f"{self.step:.4g}", **params}
        try:
            data = simulate(folder, "loop", render(DECK, settings, self.header, self.cells, "loop.data"))
        except RuntimeError as failure:
            if "timestep too small" not in str(failure).lower():
                raise
            for kept in ("loop.sp", "loop.log"):
                if (folder / kept).exists():
                    (folder / kept).replace(folder / kept.replace("loop.", f"loop.step{self.step * 1e12:.0f}ps."))
            raise StepTooSmall(str(failure)) from failure
        self.steps[name] = self.step
        return measure.read_wrdata(data, VECTORS)

    def search_run(self, name, band, code):
        """bench/loop_search.sp: frequency of pa0 after the ring's release."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        settings = {"band": band, "code": code, "t_stop": f"{SEARCH_RUN:.4g}", "max_step": f"{MAX_STEP:.4g}"}
        data = simulate(folder, "search", render(SEARCH_DECK, settings, self.header, self.cells, "search.data"))
        t, pa0 = measure.read_wrdata(data, ["pa0", "vc"])["pa0"]
        edges = measure.crossings(t, pa0, self.vdd / 2)
        edges = edges[edges > RELEASE + 10e-9]
        if len(edges) < 5:  # 4 periods in the 28 ns after the release's settling: a ring of 150 MHz or more
            raise RuntimeError(f"{name}: the ring did not start (band {band}, code {code})")
        return {"band": band, "code": code, "hz": (len(edges) - 1) / (edges[-1] - edges[0])}

    def word_run(self, band, code, t_align):
        """bench/loop.sp held at one code (the logic stays in reset): frequency and fb edges, same time origin."""
        signals = self.loop_run(f"word{code}", {
            "band": band, "held": code, "acc_preset": code << 9, "sdm_preset": 7, "ref_delay": f"{REF_DELAY:.4g}",
            "t_reset": "1", "t_stop": f"{t_align + 2e-9:.6g}"})
        t, pa0 = signals["pa0"]
        edges = measure.crossings(t, pa0, self.vdd / 2)
        edges = edges[(edges > t_align - WINDOW) & (edges < t_align)]
        if len(edges) < 10:
            raise RuntimeError(f"word{code}: the ring did not run (band {band})")
        bounds = t_align - WINDOW * np.arange(3, -1, -1)
        return {"code": code, "hz_open": (len(edges) - 1) / (edges[-1] - edges[0]),
                "vc": measure.window_mean(*signals["vc"], bounds[2], bounds[3]),
                "vc_shift": measure.settling_remainder(*signals["vc"], bounds),
                "fb": measure.crossings(*signals["fb"], self.vdd / 2),
                "ref_clk": measure.crossings(*signals["ref_clk"], self.vdd / 2)}

    def many(self, function, jobs):
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(lambda job: function(*job), jobs))


class StepTooSmall(RuntimeError):
    """A loop deck run stopped on a time step too small."""


def at_retry_step(corner, attempt, replan):
    """attempt(), and where a loop run in it stops on the time step, replan() at RETRY_STEP and attempt() again
    on the new plan, once."""
    try:
        return attempt(None)
    except StepTooSmall:
        if corner.step == RETRY_STEP:
            raise
    corner.step = RETRY_STEP
    return attempt(replan())


def copy_logic(folder):
    """d_cosim loads gv_loop.vvp from the run folder: a copy, never a link (doc/failures.md)."""
    logic = ROOT / "build" / "logic" / "gv_loop.vvp"
    if not logic.exists():
        raise RuntimeError(f"{logic} is missing: run make cosim first")
    shutil.copy(logic, folder / "gv_loop.vvp")


# SEARCH

def choose_band(corner):
    """Band nearest the target at DAC mid, from a quadratic through three bands."""
    runs = corner.many(corner.search_run, [(f"band{b}", b, 64) for b in (48, 128, 208)])
    fit = np.polyfit([r["band"] for r in runs], [r["hz"] for r in runs], 2)
    roots = [x.real for x in np.roots(fit - np.array([0, 0, corner.target_hz])) if abs(x.imag) < 1e-9 and -20 <= x.real <= 275]
    if not roots:
        raise RuntimeError(f"no band reaches {corner.target_hz / 1e6:.0f} MHz at DAC mid: {[round(float(r['hz']) / 1e6, 1) for r in runs]}")
    return int(np.clip(round(roots[0]), 0, 255)), fit


def choose_code(corner, band, band_fit, target_hz=None):
    """DAC code of the target (by default the corner's) in the chosen band, from a quadratic through three codes,
    and that quadratic (Hz against code, search deck); a band whose fine range misses the target moves the band on."""
    target_hz = corner.target_hz if target_hz is None else target_hz
    for _ in range(4):
        coarse = corner.many(corner.search_run, [(f"code{band}_{c}", band, c) for c in (32, 64, 96)])
        fit = np.polyfit([r["code"] for r in coarse], [r["hz"] for r in coarse], 2)
        roots = [x.real for x in np.roots(fit - np.array([0, 0, target_hz])) if abs(x.imag) < 1e-9 and -64 <= x.real <= 192]
        hz = [r["hz"] for r in coarse]
        if not roots and min(hz) <= target_hz <= max(hz):
            raise RuntimeError(f"band {band}: no DAC code near the target, {[round(float(h) / 1e6, 2) for h in hz]}")
        # a target beyond the three codes with no root (a bending curve: the CI run of 35b5885 at tt, band 72,
        # 596.4 to 609.4 MHz against 615 MHz) lies beyond the window on its side
        code = min(roots, key=lambda x: abs(x - 64)) if roots else (CODES[1] + 1 if target_hz > max(hz) else CODES[0] - 1)
        if CODES[0] <= code <= CODES[1]:
            if not np.polyval(np.polyder(fit), code) > 0:
                raise RuntimeError(f"frequency does not rise with the DAC code at band {band}: "
                                   f"{[round(float(r['hz']) / 1e6, 3) for r in coarse]}")
            return band, int(np.clip(round(code), 2, 125)), fit
        # Move by the bands that the missing part of the fine range is worth, at least one.
        step = np.polyval(np.polyder(band_fit), band)
        missing = np.polyval(fit, CODES[0] if code < CODES[0] else CODES[1]) - target_hz
        band = int(np.clip(band - np.sign(missing) * max(1, round(abs(missing / step))), 0, 255))
    raise RuntimeError("no band and DAC code found for the target")


def scaled_code(curve, hz, code, target_hz):
    """The code at which the search deck's curve (Hz against code), scaled onto the loop deck's settled
    frequency hz at code, reaches the target; the search deck's shape holds within 0.01 % over the three codes
    of the CI run of 09a3468 at each corner, its level 0.2 to 0.8 % above the loop deck's (doc/failures.md,
    loop bench). None where the scaled curve does not reach the target or does not rise there."""
    scaled = np.asarray(curve, float) * hz / np.polyval(curve, code)
    roots = [x.real for x in np.roots(scaled - np.array([0, 0, target_hz])) if abs(x.imag) < 1e-9
             and np.polyval(np.polyder(scaled), x.real) > 0]
    if not roots:
        return None
    return int(np.clip(round(min(roots, key=lambda x: abs(x - code))), 1, 126))


def secant_code(hz, target_hz):
    """The code at which the line through the two open runs nearest the target (settled Hz by code) reaches it;
    None where the two do not rise. Near the DAC's top the search deck's curve, scaled onto one open run, came up
    one to three codes short of the loop deck's at each step (tt, N = 8, band 24: codes 105, 111, 114, 116, 117)."""
    first, second = sorted(hz, key=lambda c: abs(hz[c] - target_hz))[:2]
    slope = (hz[second] - hz[first]) / (second - first)
    if not slope > 0:
        return None
    return int(np.clip(round(first + (target_hz - hz[first]) / slope), 1, 126))


class OutOfBand(RuntimeError):
    """The loop deck's end code misses the target: the search deck's level (0.2 to 0.8 % above the loop deck's) put
    it inside the band's fine range when it is not."""
    def __init__(self, band, direction, hz):
        super().__init__(f"band {band}: the loop deck's end code misses the target: {hz}")
        self.direction = direction


def choose_word(corner, band, code, curve, span_ppm=0.0, done=None):
    """The two neighbouring held codes whose settled frequencies on the loop deck itself bracket the target,
    and more codes outward until they span the target +- span_ppm. The search deck runs faster than the whole
    IP and measures its ring before it settles, so its code is only the first guess: the second is where its
    curve, scaled onto that open run, reaches the target, and each later one where the line through the two open
    runs nearest the target reaches it; else one code from the nearest run toward the target, always inside the
    bracket found so far. done: open runs of this band already made."""
    t_align = REF_DELAY + ALIGN_EDGE * PERIOD
    target = corner.target_hz
    done = dict(done or {})
    for _ in range(8):
        if code not in done:
            done[code] = corner.word_run(band, code, t_align)
        hz = rising(done, band)
        below = [c for c in done if hz[c] < target]
        above = [c for c in done if hz[c] >= target]
        low, high = (max(below) if below else 0), (min(above) if above else 127)
        if below and above and high - low <= 1:
            break
        nearest = min(done, key=lambda c: abs(hz[c] - target))
        step = secant_code(hz, target) if len(done) >= 2 else scaled_code(curve, hz[nearest], nearest, target)
        if step is None or step in done:
            step = nearest + (1 if hz[nearest] < target else -1)
        code = int(np.clip(step, low + 1, high - 1))
        if code in done or not 1 <= code <= 126:
            if not above and 126 in done:
                raise OutOfBand(band, 1, hz)
            if not below and 1 in done:
                raise OutOfBand(band, -1, hz)
            raise RuntimeError(f"band {band}: no new code between {low} and {high}: {hz}")
    else:
        raise RuntimeError(f"band {band}: no two neighbouring codes bracket the target: {hz}")
    codes = sorted({low, high})
    # the span that a review's preset error needs, outward one code at a time
    for _ in range(8):
        hz = rising(done, band)
        wanted = [c for c in (codes[0] - 1,) if hz[codes[0]] > target * (1 - span_ppm * 1e-6) and c >= 1]
        wanted += [c for c in (codes[-1] + 1,) if hz[codes[-1]] < target * (1 + span_ppm * 1e-6) and c <= 126]
        if not wanted:
            return [{**done[c], "hz": hz[c]} for c in codes]
        for run in corner.many(corner.word_run, [(band, c, t_align) for c in wanted if c not in done]):
            done[run["code"]] = run
        codes = sorted(codes + wanted)
    raise RuntimeError(f"codes {codes[0]} to {codes[-1]} at band {band} do not span +-{span_ppm} ppm")


def rising(runs, band):
    """settled_hz of the runs, which must rise with the code."""
    hz = settled_hz(runs)
    values = [hz[c] for c in sorted(hz)]
    if not np.all(np.diff(values) > 0):
        raise RuntimeError(f"frequency does not rise with the DAC code at band {band}: {hz}")
    return hz


def settled_hz(runs):
    """Each open run's frequency with vc's remaining move carried through the Hz a volt of all the runs (a line
    through frequency against vc); a single run stays as measured."""
    codes = sorted(runs)
    hz_per_volt = 0.0
    if len(codes) >= 2:
        hz_per_volt = np.polyfit([runs[c]["vc"] for c in codes], [runs[c]["hz_open"] for c in codes], 1)[0]
        if not hz_per_volt > 0:
            raise RuntimeError(f"frequency does not rise with vc: {hz_per_volt:.4g} Hz/V")
    return {c: runs[c]["hz_open"] + runs[c]["vc_shift"] * hz_per_volt for c in codes}


def search(corner, span_ppm=0.0):
    """Band, the held codes around the target with their frequency and fb edge at the alignment, and the
    loop settings that follow from the fine gain measured between the two codes that bracket the target."""
    band, band_fit = choose_band(corner)
    band, centre, curve = choose_code(corner, band, band_fit)
    band, centre, curve, done = loop_level(corner, band, band_fit, centre, curve)
    try:
        words = choose_word(corner, band, centre, curve, span_ppm, done)
    except OutOfBand as miss:  # once, to the neighbouring band on the side of the target
        band, centre, curve = choose_code(corner, band + miss.direction, band_fit)
        words = choose_word(corner, band, centre, curve, span_ppm)
    return plan_of(corner, band, words, span_ppm)


def replan(corner, plan):
    """The plan's open runs again at the corner's present step, and more codes if they no longer bracket the
    target."""
    codes = plan["codes"]
    t_align = REF_DELAY + ALIGN_EDGE * PERIOD
    done = {run["code"]: run for run in corner.many(corner.word_run, [(plan["band"], c, t_align) for c in codes])}
    if len(done) < 2:
        raise RuntimeError(f"a plan of {len(done)} open run cannot be made again")
    words = choose_word(corner, plan["band"], codes[0], None, plan.get("span_ppm", 0.0), done)
    return plan_of(corner, plan["band"], words, plan.get("span_ppm", 0.0))


def plan_of(corner, band, words, span_ppm):
    """The loop settings from the open runs around the target: held codes, frequencies, fb edges at the alignment
    and the integral step from the fine gain between the two codes that bracket the target."""
    t_align = float(words[0]["ref_clk"][ALIGN_EDGE])
    # the first fb edge from the alignment on, so that the reference moves later, never before its start
    fb = [next_edge(r["fb"], t_align) for r in words]
    hz = [float(r["hz"]) for r in words]
    pair = max(k for k in range(len(hz) - 1) if hz[k] <= corner.target_hz)
    slope_ppm = (hz[pair + 1] - hz[pair]) / corner.target_hz * 1e6
    return {"band": band, "codes": [r["code"] for r in words], "hz": hz, "fb_align": fb, "t_align": t_align,
            "slope_ppm_per_code": slope_ppm, "integral_step": integral_step(slope_ppm),
            "hz_open": [float(r["hz_open"]) for r in words], "vc_shift_mv": [float(r["vc_shift"]) * 1e3 for r in words],
            "span_ppm": span_ppm, "step_ps": corner.step * 1e12}


def loop_level(corner, band, band_fit, code, curve):
    """One open run at the search's code. The search deck's 40 ns fall within the bias's recovery from the ring's
    release, so it runs faster than the loop deck (1.3 % at tt, band 77, in the CI run of 871bfe5, where the search's
    code 28 was 110 on the loop deck). Where the search's curve scaled onto this run puts the target outside CODES,
    the band and code are chosen again for the target over the ratio of the two decks. Returns band, code, curve and
    the open runs of that band already made."""
    first = corner.word_run(band, code, REF_DELAY + ALIGN_EDGE * PERIOD)
    target_code = scaled_code(curve, first["hz_open"], code, corner.target_hz)
    if target_code is not None and CODES[0] <= target_code <= CODES[1]:
        return band, target_code, curve, {code: first}
    level = first["hz_open"] / np.polyval(curve, code)
    new_band, centre, curve = choose_code(corner, band, band_fit, corner.target_hz / level)
    return new_band, centre, curve, ({code: first} if new_band == band else {})


def next_edge(edges, t):
    """The first edge at or after t; past the end of the open run (which stops 2 ns after the alignment), the
    last edge carried on by whole periods of the last two intervals."""
    edges = np.asarray(edges, float)
    if len(edges) < 3 or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{len(edges)} fb edges: need three rising ones in order")
    later = edges[edges >= t]
    if len(later):
        return float(later[0])
    period = (edges[-1] - edges[-3]) / 2
    return float(edges[-1] + np.ceil((t - edges[-1]) / period) * period)


def integral_step(slope_ppm_per_code):
    """Accumulator LSBs a decision for INTEGRAL_PPM at the measured fine gain, at least one."""
    if not slope_ppm_per_code > 0:
        raise ValueError(f"fine gain {slope_ppm_per_code} ppm a code: not rising")
    return int(np.clip(round(INTEGRAL_PPM * ACC_LSB_PER_CODE / slope_ppm_per_code), 1, 255))


# CLOSED RUN

def closed(corner, plan, preset_ppm, start_ps, k, cycles):
    """The closed run from the plan's preset: its figures with the per-cycle phase error and decisions, and the
    plan that it ran on (made again where the run moved to the retry step)."""
    return at_retry_step(corner, lambda new: (closed_once(corner, new or plan, preset_ppm, start_ps, k, cycles), new or plan),
                         lambda: replan(corner, plan))


def closed_once(corner, plan, preset_ppm, start_ps, k, cycles):
    codes, hz = np.array(plan["codes"], float), np.array(plan["hz"])
    code = float(np.interp(corner.target_hz * (1 + preset_ppm * 1e-6), hz, codes, left=np.nan, right=np.nan))
    if np.isnan(code):
        raise RuntimeError(f"a preset error of {preset_ppm} ppm lies outside the held codes {plan['codes']} (loop.py --span-ppm)")
    word = int(round(code * 8))

    # Until the logic leaves reset it holds the DAC at word[9:3] + (sdm_preset < word[2:0]): the nearest code,
    # one of the open runs', so the ring runs as it did there and its fb edge at the alignment is known.
    # The reference is shifted to put its edge the start error before (after) that fb edge.
    held = (word >> 3) + (word & 7 >= 4)
    index = plan["codes"].index(held)
    shift = plan["fb_align"][index] - start_ps * 1e-12 - plan["t_align"]
    t_align = plan["t_align"] + shift
    signals = corner.loop_run("closed", {
        "band": plan["band"], "held": held, "acc_preset": word << 6, "sdm_preset": 0 if word & 7 >= 4 else 7,
        "k": k, "integral_step": plan["integral_step"], "ref_delay": f"{REF_DELAY + shift:.6g}",
        # two falling reference edges to leave reset, the next takes the decision of the aligned edge
        "t_reset": f"{t_align - START_CLOSED_AT * PERIOD:.6g}",
        "t_stop": f"{t_align + (cycles + 0.5) * PERIOD:.6g}"})

    # its own runs' CPU: the lock band's fit runs beside it
    closed_cpu = spice.cpu_under(corner.folder / "closed")
    t_from = t_align - 1e-9
    figures = measure.loop_figures(signals, corner.n, corner.vdd, LAST, t_from=t_from, supplies=("idda", "iddd"))
    errors, decisions = figures["errors"], figures["decisions"]
    settled_cycles = measure.first_settled(errors, decisions, LAST)
    write_cycles(corner.folder / "cycles.csv", errors, decisions)
    logic_mw = logic_power()
    deck = corner.folder / "closed" / "loop.sp"
    return {
        "n": corner.n, "band": plan["band"], "preset_word": word, "preset_ppm": preset_ppm, "start_set_ps": start_ps, "k": k,
        "integral_step": plan["integral_step"], "slope_ppm_per_code": plan["slope_ppm_per_code"],
        "max_step_ps": corner.steps["closed"] * 1e12, "phase_ps": figures["phase"] * 1e12, "start_ps": figures["start"] * 1e12,
        "first_error_ps": errors[0] * 1e12, "settled": figures["settled"], "drift_ps": figures["drift"] * 1e12,
        "cycles": len(errors), **({} if settled_cycles is None else {"settled_cycles": settled_cycles}),
        "closed_cpu_s": closed_cpu,
        # the solver guard: SPARSE where KLU stopped, and the KLU attempt's cost
        "closed_sparse": spice.sparse_under(corner.folder / "closed"),
        "closed_klu_lost_cpu_s": spice.cpu_under(corner.folder / "closed", spice.KLU_LOST_S),
        "ones_last": figures["ones"],
        "count_errors": figures["count_errors"], "sign_errors": figures["sign_errors"],
        "analog_power_mw": figures["power"] * 1e3, "logic_power_mw": logic_mw,
        "power_mw": figures["power"] * 1e3 + logic_mw,
        "devices": netlist.count_devices(included(deck), deck.read_text()),
        "errors_ps": [float(e * 1e12) for e in errors], "decisions": [int(d) for d in decisions],
    }


def write_cycles(path, errors, decisions):
    """Phase error and decision of each reference cycle from the alignment, for the plot."""
    lines = ["cycle,error_ps,q"] + [f"{k},{e * 1e12:.3f},{d}" for k, (e, d) in enumerate(zip(errors, decisions))]
    path.write_text("\n".join(lines) + "\n")


def logic_power():
    """The logic's power from OpenSTA on the synthesised netlist (make power), which the transistor run lacks."""
    report = ROOT / "build" / "logic" / "power.log"
    found = re.findall(r"logic_power_mw = (\S+)", report.read_text()) if report.exists() else []
    if not found:
        raise RuntimeError(f"no logic_power_mw in {report}: run make power first")
    return float(found[-1])


def included(deck):
    return [os.path.expandvars(path) for path in re.findall(r'(?m)^\.include "?([^"\n]+?)"?$', deck.read_text())]


def corner_cpu():
    """CPU seconds of this command and the ngspice runs that it waited for."""
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def block_versions():
    """Modification times of the blocks that the loop's figures depend on most."""
    return {f"version_{name}": f"{os.path.getmtime(ROOT / 'ana' / f'{name}.sp'):.0f}"
            for name in ("bbpd", "div456", "dco_prop")}


def ratio(text):
    """A division ratio from the command line or SIGNOFF_N, which signoff prints as a float (8.0)."""
    value = float(text)
    if value != int(value):
        raise ValueError(f"division ratio {text} is not whole")
    return int(value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--n", type=ratio, default=ratio(os.environ.get("SIGNOFF_N", str(N))),
                        help="division ratio; signoff sim --at n=8,10,12 sets SIGNOFF_N")
    parser.add_argument("--preset-ppm", type=float, default=0.0, help="frequency error of the preset word")
    parser.add_argument("--start-ps", type=float, default=42.0, help="start error t(fb) - t(ref_clk)")
    parser.add_argument("--k", type=int, help="proportional window, d2 cycles (default N / 2)")
    parser.add_argument("--cycles", type=int, default=CLOSED_CYCLES, help="reference cycles after alignment")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOOP_JOBS", "3")),
                        help="ngspice runs at once in the search")
    parser.add_argument("--span-ppm", type=float, default=0.0,
                        help="held codes to span the target by this much, for a preset error (review runs)")
    parser.add_argument("--plan-out", help="write the search's result here and stop (review runs)")
    parser.add_argument("--plan-in", help="take the search's result from here (review runs)")
    parser.add_argument("--no-agreement", dest="agreement", action="store_false",
                        help="the closed run alone, without the lock band's fit and the model (review runs)")
    parser.add_argument("--record", default=os.environ.get("LOOP_RECORD"),
                        help="append this run's figures, or why it failed, to this CSV file (make corners)")
    options = parser.parse_args()
    k = options.n // 2 if options.k is None else options.k
    if options.record:
        check_record(options.record)
    try:
        figures = run(options, k)
    except Exception as failure:
        if options.record:
            record(options.record, options.n, k, {}, f"failed: {type(failure).__name__}: {failure}")
        raise
    if options.record and figures:
        record(options.record, options.n, k, figures, "measured")
    if figures and options.agreement and not figures["settled"]:
        sys.exit(f"the transistor loop had not settled after {options.cycles} cycles: no step_error_pct")


def run(options, k):
    """The search (or the given plan) and the closed run; prints the figures and returns them."""
    corner = Corner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    float(os.environ["SIGNOFF_VDD"]), options.jobs, options.n)
    if options.plan_in:
        plan = json.loads(Path(options.plan_in).read_text())
        corner.step = plan.get("step_ps", MAX_STEP * 1e12) * 1e-12
    else:
        plan = at_retry_step(corner, lambda _: search(corner, options.span_ppm), lambda: None)
    (corner.folder / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    if options.plan_out:
        Path(options.plan_out).write_text(json.dumps(plan, indent=1) + "\n")
        print(f"cpu_s = {corner_cpu():.0f}")
        return None
    # The closed run and the fit of its lock band at once; the model then starts from the closed run's state.
    log = lambda text: print(f"# {text}", flush=True)
    closed_run = lambda: closed(corner, plan, options.preset_ppm, options.start_ps, k, options.cycles)
    if options.agreement:
        fit_corner = blocks.Corner(corner.folder / "blocks", corner.header, corner.cells, corner.vdd)
        with ThreadPoolExecutor(2) as pool:
            closed_job = pool.submit(closed_run)
            fit_job = pool.submit(fit.lock_band_tables, fit_corner, plan["band"], int(np.mean(plan["codes"])),
                                  corner.target_hz, 0.0, log)
            (figures, plan), tables = closed_job.result(), fit_job.result()
        figures = {**figures, **agreement(corner, plan, figures, tables, k, log)}
    else:
        figures, plan = closed_run()
    if corner.step != MAX_STEP:
        (corner.folder / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    print_figures({**figures, "sparse_runs": spice.sparse_under(corner.folder)})
    # a transistor loop that has not settled did not cover the settling, so its step response is no figure
    if options.agreement and figures["settled"]:
        print(f"step_error_pct = {figures['step_error']:.3f}")
    return figures


def agreement(corner, plan, figures, tables, k, log):
    """The model against the closed run: the fitted tables anchored on the open runs' frequency, started from the
    closed run's band, preset word and first error. The model's record and the figures of the comparison."""
    tables, scale, slope_ratio = step.anchored(tables, plan, corner.target_hz)
    (corner.folder / "blocks" / "tables.json").write_text(tables.to_json())
    deck = np.array(figures["errors_ps"]) * 1e-12
    model = step.step_response(tables, corner.n, plan["band"], figures["preset_word"], plan["integral_step"], k,
                               deck[0], len(deck))
    (corner.folder / "agreement.csv").write_text("cycle,deck_ps,model_ps\n" + "".join(
        f"{c},{d * 1e12:.3f},{m * 1e12:.3f}\n" for c, (d, m) in enumerate(zip(deck, model))))
    log(f"model: band {plan['band']} from the search, its frequency x {scale:.6f} onto the open run nearest the"
        f" target, open runs' fine slope / fit's {slope_ratio:.3f}; preset word {figures['preset_word']} and first"
        f" error {deck[0] * 1e12:.1f} ps from the closed run; window {k}, integral step {plan['integral_step']}")
    deck_rate, model_rate = measure.pull_in_rate(deck), measure.pull_in_rate(model)
    if not model_rate > 0:
        raise RuntimeError(f"the model does not pull in from {deck[0] * 1e12:.1f} ps: {model_rate * 1e12:.3f} ps a cycle")
    return {"fit_cpu_s": spice.cpu_under(corner.folder / "blocks"), "anchor_scale": scale,
            "pull_in_deck_ps": deck_rate * 1e12, "pull_in_model_ps": model_rate * 1e12,
            "pull_in_ratio": deck_rate / model_rate, "step_error": measure.step_error_pct(deck, model)}


def print_figures(figures):
    for name, value in {**figures, **block_versions()}.items():
        if isinstance(value, list) or name == "step_error":
            continue
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {corner_cpu():.0f}")


RECORD = ["date", "corner", "vdd", "temp", "n", "k", "settled", "cycles", "settled_cycles", "phase_ps", "start_ps", "count_errors",
          "sign_errors", "power_mw", "band", "preset_word", "integral_step", "closed_cpu_s", "cpu_s", "result"]


def check_record(path):
    """A record file that exists must have RECORD's columns: a sweep checks it before its runs."""
    path = Path(path)
    if path.exists() and path.stat().st_size and path.read_text().split("\n", 1)[0] != ",".join(RECORD):
        raise RuntimeError(f"{path}: its columns are not {','.join(RECORD)}; start a new file")


def record(path, n, k, figures, result):
    """One line for this run, measured or failed, appended in a single write: the runs of a sweep share the file."""
    values = {**figures, "date": time.strftime("%Y-%m-%d %H:%M", time.gmtime()),
              "corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": os.environ.get("SIGNOFF_VDD", ""),
              "temp": os.environ.get("SIGNOFF_TEMP", ""), "n": n, "k": k, "cpu_s": round(corner_cpu()),
              "result": " ".join(result.replace(",", ";").split())}
    # a crossing runs as its nearest corner with another supply or temperature (make corners), hence vdd and temp
    cells = [f"{values[name]:.2f}" if isinstance(values.get(name), float) else str(values.get(name, ""))
             for name in RECORD]
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        with open(path, "a") as out:
            out.write(",".join(RECORD) + "\n")
    check_record(path)
    with open(path, "a") as out:
        out.write(",".join(cells) + "\n")


if __name__ == "__main__":
    main()
