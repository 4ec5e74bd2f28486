#!/usr/bin/env python3
import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from gelvane import band, measure, spice  # noqa: E402
from model.fit import BIT_LEVELS, band_table  # noqa: E402

# The oscillator's levels above the leaf blocks come from ANA; GELVANE_ROOT points it at a copy of the project.
ANA = Path(os.environ.get("GELVANE_ROOT", ROOT)).resolve() / "ana"
LEAVES = ["cgm_bias", "bias_filter", "dco_cell", "dco_bank", "dco_prop", "dac_r2r", "qbuf"]

SEGMENT = 16
TOP_BAND = 255
TOP_CODE = 127
MID_CODE = 64
PROP_BANDS = (0, 64, 128, 192, 255)  # proportional step at DAC mid
RAMP_BANDS = (64, 255)  # fine slope: the band of the lock codes at tt, and the top

STEPS = 18  # fixed time steps a ring cycle at a zone's fastest band (DAC mid); trap reads about 1 % low there
MARGIN = 1.08  # on each period estimate from the probes, for the dwells
KIT_BUFFER = "sg13g2_buf_1"  # drives a line that changes within a run, from the bench's digital supply
SERIES = "rppd w=1u l=7.5u b=0"  # about 2 kohm, a kit buffer's output resistance, on a line static in a run
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE = 100e-12
RELEASE = 1e-9  # hold released
WORKERS = int(os.environ.get("BAND_WORKERS", 2))  # ngspice runs at once

# PROBES: each checked band at DAC mid for a few cycles, to plan time steps and dwells
PROBE_BANDS = (0, 16, 64, 128, 192, 255)
LOW_STEP = 0.97  # a band's frequency against the next one's, at most, below the lowest band that ran in a probe
LOW_FLOOR = 0.5  # and no lower than this share of that band: the whole table spans about 3 : 1
PROBE_RUN = 40e-9
PROBE_CEILING_HZ = 1.2e9

# STRUCTURE: one DAC code and one zone a run, at the zone's time step; the band opens at the zone's first band
# (DAC 0) or its last (DAC 127) and steps through band.structure_bands: units 0 and 15 of each level, the single
# bits at BIT_LEVELS. A step of 15 bands still creeps by 0.15 to 0.35 MHz after 1.5 periods at tt (DAC 0, bands 16
# to 47: 0.04 to 0.08 of a band step) and by up to 0.45 MHz after 3 periods at ff_cold, hence the longer settling
# after a step of more than SMALL_STEP bands and each top between two readings of the next level. The reading's
# cycles average the beat of the fixed time step against the period (about 0.1 MHz a cycle at the top bands).
STRUCTURE_SETTLE = 3  # periods from a code step to the measured cycles
SMALL_STEP = 2  # bands: a step this small settles in SETTLE_CYCLES periods, as in the sweeps
STRUCTURE_CYCLES = 3

# SWEEPS (--full only): one DAC code a run, the band stepped by one every dwell, up through a zone and down through
# it. A zone has one time step for its runs, from its fastest band; zones share their end band, so that every pair
# of adjacent bands is judged inside one zone, where trap's small frequency error moves smoothly with the band. The
# structure runs keep the zones and their time steps, so that the two tables compare band by band.
ZONE = 64  # bands a zone
START = 80e-9  # hold release to the first step; the bias and the ring settle
END_START = 150e-9  # runs that open at band 0 or 255, whose settled reading is that band's
SETTLE_CYCLES = 1.5  # code step to the measured cycles: the cycle that holds the step is off by half a band step
CYCLES = 2  # measured cycles a stepped band
START_CYCLES = 12  # measured cycles of a run's opening band
# With the bank on a copy of nbias (see deck) the readings from below and above part by at most 0.2 of a band step
# at ff_cold (they parted by up to 6 steps on the bias line itself). Above 0.35 of a step of lag the mean of the
# two is not trusted.
SETTLE_SHARE = 0.35

# CHECKED BANDS: proportional unit toggled at DAC mid; DAC ramped from code 0
PROP_START = 80e-9  # hold release to the first toggle
PROP_STATES = [0, 1, 0, 1, 0]  # two q = 1 segments, each between two q = 0 ones
PROP_CYCLES = 20  # a segment's frequency to about 6 ppm
RAMP_START = 100e-9  # hold release to the ramp at code 0; the ring's release drift fades before code 16
RAMP_CYCLES = 2  # ring cycles a code
RAMP_TAIL = 60e-9  # at code 127 after the ramp; the DAC's RC node (about 50 ns) passes code 112
SLOPE_CODES = 8  # codes a slope window: 16 cycles, so the cycle scatter moves a slope by about 10 ppm a code


# NETLIST

def levels(state, vdd):
    """Voltage of every code and control line in a state {band, code, q, en, hold}."""
    segments, units = divmod(state["band"], SEGMENT)
    lines = {f"t{i}": vdd * (i < segments) for i in range(15)}
    lines.update({f"b{i}": vdd * (units >> i & 1) for i in range(4)})
    lines.update({f"d{i}": vdd * (state["code"] >> i & 1) for i in range(7)})
    lines.update(q=vdd * state["q"], en=vdd * state["en"], win=vdd * state["en"], hold=vdd * state["hold"])
    return lines


def line_sources(schedule, vdd):
    """Every code and control line from a schedule [(time, state)] in time order: a line that changes in the
    run through a kit buffer driven by a PWL logic level, a static one from its level through a kit resistor."""
    steps = [(time, levels(state, vdd)) for time, state in schedule]
    cards = []
    for name, level in steps[0][1].items():
        points = [(0.0, level)]
        for time, lines in steps[1:]:
            if lines[name] != points[-1][1]:
                points += [(time, points[-1][1]), (time + EDGE, lines[name])]
        if len(points) == 1:
            cards += [f"V{name} {name}_src 0 {level:.4g}", f"XR{name} {name}_src {name} vss {SERIES}"]
        else:
            pwl = " ".join(f"{time:.5e} {value:.4g}" for time, value in points)
            cards += [f"V{name} {name}_in 0 PWL({pwl})", f"XB{name} {name} {name}_in vddd vss {KIT_BUFFER}"]
    return cards


def deck(name, schedule, t_stop, t_max, header, netlist, levels, stdcells, stage_a, vdd):
    lines = [
        f"* band run {name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        stdcells,
        f'.include "{levels}"',
        stage_a,
        "* SUPPLIES",
        "Vvdda vdda_src 0 {vdd}", "Rvdda vdda_src vdda 1",
        "Vvddd vddd_src 0 {vdd}", "Rvddd vddd_src vddd 1",
        "Vvss vss 0 0",
        # The bank's and the unit's gates hang on a unit copy of the bias circuit's own nbias. The band rows are
        # static, and with the bank on the bias line itself a segment's channel charge dips nbias by 5 to 6 mV
        # that recovers over some 50 ns (ff_cold), so the readings from below and above parted by up to 6 band
        # steps.
        # With the copy a stepped band settles within 4 ns to the frequency that the real line reaches after 300 ns.
        "* BIAS",
        f"Vpd pd_src 0 0\nXRpd pd_src pd vss {SERIES}",
        # The copy is taken after the bias path, bypassed as through the band search.
        "Xbias vdda vss pd nbias_bias pbias cgm_bias",
        "Vfast fast_src 0 {vdd}", f"XRfast fast_src fast vss {SERIES}",
        "Xpath vdda vss pd pbias fast nbias_path bias_filter",
        "Cnbias nbias_path vss 2.01p",  # the bank's 2 pF line capacitor and 10 fF of route, as the path sees them
        "Enbias nbias vss nbias_path vss 1",
        "* DAC",
        "Xdac vdda vss d0 d1 d2 d3 d4 d5 d6 vc dac_r2r",
        "Cvc vc vss 10f",
        "* OSCILLATOR",
        "Xdco vdda vss nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc q en win hold"
        " r0 r90 r180 r270 dco",
        "* PHASE BUFFER STAGE A, its outputs on their routes",
        "Xstage vddd vss r0 r90 r180 r270 pa0 pa90 pa180 pa270 qbuf_stage_a",
        *(f"Cpa{phase} pa{phase} vss 8f" for phase in (0, 90, 180, 270)),
        "* CODE AND CONTROL LINES",
        *line_sources(schedule, vdd),
        ".options method=trap trtol=40",  # every step at t_max: trap's error moves smoothly with the frequency
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"tran {t_max:.4e} {t_stop + 2 * t_max:.6e} 0 {t_max:.4e}",  # the last window ends inside the record
        f"wrdata {name}.data v(r0)-v(r180) v(pa0) v(vc)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


VECTORS = ["diff", "pa0", "vc"]


# RUNS

class Corner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd
        cells = band.expand_includes(Path(netlist))
        self.stage_a = band.stage_a(cells)
        # the kit buffer from the kit's cells, unless the netlist brings its own copy
        self.stdcells = "" if f".subckt {KIT_BUFFER}" in cells.lower() else f'.include "{STDCELLS}"'
        # the levels above the leaf blocks, read once, so that every run of the bench sees the same oscillator
        self.levels = self.folder / "dco_levels.sp"
        self.levels.write_text((ANA / "dco_wires.sp").read_text() + "\n" + (ANA / "dco.sp").read_text())

    def simulate(self, name, schedule, t_stop, t_max):
        """Runs one deck and returns its vectors {name: (t, v)}."""
        text = deck(name, schedule, t_stop, t_max, self.header, self.netlist, self.levels, self.stdcells,
                    self.stage_a, self.vdd)
        before = os.times()
        spice.run_batch(self.folder, name, text)
        used = os.times()
        data = self.folder / f"{name}.data"
        vectors = measure.read_wrdata(data, VECTORS)
        data.unlink()
        print(f"run {name}: {len(vectors['diff'][0])} points, {t_max * 1e12:.1f} ps step, "
              f"{used.children_user + used.children_system - before.children_user - before.children_system:.0f} "
              f"CPU s (this and the runs that ended meanwhile)", file=sys.stderr, flush=True)
        return vectors


def state(band_code, code, q=0, en=0, hold=0):
    return {"band": band_code, "code": code, "q": q, "en": en, "hold": hold}


def probe(corner, band_code):
    """Frequency of a band at DAC mid over the last half of a short run, for planning only; None where the ring
    does not run there (a failure that the sweeps then report)."""
    schedule = [(0.0, state(band_code, MID_CODE, hold=1)), (RELEASE, state(band_code, MID_CODE))]
    vectors = corner.simulate(f"probe{band_code}", schedule, PROBE_RUN, 1 / (STEPS * PROBE_CEILING_HZ))
    t, diff = vectors["diff"]
    try:
        hz, _ = band.cycle_frequencies(t, diff, PROBE_RUN / 2, PROBE_RUN)
    except band.RingError:
        hz = []
    if len(hz) < 4 or np.ptp(diff[t > PROBE_RUN / 2]) < 0.1 * corner.vdd:
        print(f"probe: band {band_code} does not run at DAC mid", file=sys.stderr, flush=True)
        return None
    return float(np.mean(hz))


class Plan:
    """Frequency estimate of every band, from the probes, and the time steps and dwells that follow."""

    def __init__(self, probes):
        bands = np.array(sorted(b for b, hz in probes.items() if hz))
        if len(bands) < 2:
            raise RuntimeError(f"the ring ran in {len(bands)} of the {len(probes)} probes; no plan")
        logs = np.log([probes[b] for b in bands])
        everywhere = np.arange(TOP_BAND + 1)
        self.estimate = np.exp(np.interp(everywhere, bands, logs))
        # below the lowest band that ran, steps of 3 %: slower than the band table, so longer dwells
        below = everywhere < bands[0]
        self.estimate[below] = np.exp(logs[0]) * np.maximum(LOW_STEP ** (bands[0] - everywhere[below]), LOW_FLOOR)

    def period(self, band_code):
        """Longest period that the band can have within the margin."""
        return MARGIN / self.estimate[band_code]

    def t_max(self, bands):
        return 1 / (STEPS * self.estimate[list(bands)].max())

    def settle(self, band_code):
        return SETTLE_CYCLES * self.period(band_code)

    def dwell(self, band_code, cycles):
        """Settling, then room for cycles + 1 rising edges."""
        return self.settle(band_code) + (cycles + 1) * self.period(band_code)


def zones():
    """(first, last) band of each zone; neighbours share their end band."""
    return [(first, min(first + ZONE, TOP_BAND)) for first in range(0, TOP_BAND, ZONE)]


def sweep_schedule(plan, code, first, last, direction):
    """States and reading windows of one sweep: the band opens one beyond the zone (or at its end band),
    settles, then steps through the zone in the given direction."""
    if direction > 0:
        opening = max(first - 1, 0)
        stepped = list(range(opening + 1, last + 1))
    else:
        opening = min(last + 1, TOP_BAND)
        stepped = list(range(opening - 1, first - 1, -1))
    start = END_START if opening in (0, TOP_BAND) else START
    schedule = [(0.0, state(opening, code, hold=1)), (RELEASE, state(opening, code))]
    # an opening band slower than its estimate has fewer cycles in the window, and is then short, never earlier
    windows = [(opening, "settled", max(RELEASE, RELEASE + start - plan.dwell(opening, START_CYCLES)), RELEASE + start,
                START_CYCLES)]
    time = RELEASE + start
    for band_code in stepped:
        schedule.append((time, state(band_code, code)))
        windows.append((band_code, "up" if direction > 0 else "down", time + plan.settle(band_code),
                        time + plan.dwell(band_code, CYCLES), CYCLES))
        time += plan.dwell(band_code, CYCLES)
    return schedule, windows, time


def sweep(corner, plan, code, first, last, direction):
    """One run at one DAC code through a zone. Readings {kind: {band: (hz, swing)}}, and the bands short of
    full swing {band: text}."""
    schedule, windows, time = sweep_schedule(plan, code, first, last, direction)
    name = f"sweep{code}_{'up' if direction > 0 else 'down'}{first}"
    vectors = corner.simulate(name, schedule, time, plan.t_max(range(first, last + 1)))
    t, diff = vectors["diff"]
    _, pa = vectors["pa0"]
    _, vc = vectors["vc"]
    readings, short = {"settled": {}, "up": {}, "down": {}}, {}
    for band_code, kind, begin, end, cycles in windows:
        try:
            readings[kind][band_code] = band.segment(t, diff, pa, corner.vdd, begin, end, cycles)
        except band.RingError as error:
            short[band_code] = f"DAC {code}, {name}: {error}"
            print(f"band {band_code}: {short[band_code]}", file=sys.stderr, flush=True)
    return {"kind": "sweep", "code": code, "zone": (first, last), "readings": readings, "short": short,
            "vc": float(np.median(vc))}


def structure_schedule(plan, code, first, last):
    """States and reading windows of one structure run: rising through the zone at DAC 0, falling at DAC 127,
    so that band 0 and band 255 open a run and read settled."""
    bands = band.structure_bands(first, last, BIT_LEVELS)
    if code == TOP_CODE:
        bands = bands[::-1]
    opening = bands[0]
    start = END_START if opening in (0, TOP_BAND) else START
    schedule = [(0.0, state(opening, code, hold=1)), (RELEASE, state(opening, code))]
    windows = [(opening, max(RELEASE, RELEASE + start - plan.dwell(opening, START_CYCLES)), RELEASE + start,
                START_CYCLES)]
    time = RELEASE + start
    for before, band_code in zip(bands, bands[1:]):
        period = plan.period(band_code)
        settle = (SETTLE_CYCLES if abs(band_code - before) <= SMALL_STEP else STRUCTURE_SETTLE) * period
        schedule.append((time, state(band_code, code)))
        windows.append((band_code, time + settle, time + settle + (STRUCTURE_CYCLES + 1) * period,
                        STRUCTURE_CYCLES))
        time += settle + (STRUCTURE_CYCLES + 1) * period
    return schedule, windows, time


def structure_run(corner, plan, code, first, last):
    """One run at one DAC code through a zone's structure bands. Readings {band: [(hz, swing)]} (a band read
    twice has two), the bands short of full swing {band: text}, and vc over the opening band's window, before any
    band step kicks it."""
    schedule, windows, time = structure_schedule(plan, code, first, last)
    name = f"structure{code}_{first}"
    vectors = corner.simulate(name, schedule, time, plan.t_max(range(first, last + 1)))
    t, diff = vectors["diff"]
    _, pa = vectors["pa0"]
    _, vc = vectors["vc"]
    readings, short = {}, {}
    for band_code, begin, end, cycles in windows:
        try:
            reading = band.segment(t, diff, pa, corner.vdd, begin, end, cycles)
            readings.setdefault(band_code, []).append(reading)
        except band.RingError as error:
            short[band_code] = f"DAC {code}, {name}: {error}"
            print(f"band {band_code}: {short[band_code]}", file=sys.stderr, flush=True)
    _, begin, end, _ = windows[0]
    return {"kind": "structure", "code": code, "zone": (first, last), "readings": readings, "short": short,
            "vc": float(np.median(vc[(t >= begin) & (t <= end)]))}


def prop_start(plan, band_code):
    """Hold release to the first toggle: PROP_START, or longer where the neutral window needs it (a slow band 0)."""
    return max(PROP_START, plan.dwell(band_code, START_CYCLES))


def prop_run(corner, plan, band_code):
    """The proportional unit toggled through PROP_STATES at DAC mid, after a neutral stretch."""
    schedule = [(0.0, state(band_code, MID_CODE, hold=1)), (RELEASE, state(band_code, MID_CODE))]
    time = RELEASE + prop_start(plan, band_code)
    windows = [(time - plan.dwell(band_code, START_CYCLES), time, START_CYCLES)]
    for q in PROP_STATES:
        schedule.append((time, state(band_code, MID_CODE, q=q, en=1)))
        windows.append((time + plan.settle(band_code), time + plan.dwell(band_code, PROP_CYCLES), PROP_CYCLES))
        time += plan.dwell(band_code, PROP_CYCLES)
    vectors = corner.simulate(f"prop{band_code}", schedule, time, plan.t_max([band_code]))
    t, diff = vectors["diff"]
    _, pa = vectors["pa0"]
    result = {"kind": "prop", "band": band_code}
    try:
        hz = [band.segment(t, diff, pa, corner.vdd, begin, end, cycles)[0] for begin, end, cycles in windows]
    except band.RingError as error:
        result["error"] = f"band {band_code}, proportional run: {error}"
        print(result["error"], file=sys.stderr, flush=True)
        return result
    result["neutral_hz"] = hz[0]
    result["prop_ppm"] = band.step_ppm(PROP_STATES, hz[1:])
    return result


def ramp_run(corner, plan, band_code):
    """The DAC from code 0 (its operating point) ramped one code every RAMP_CYCLES cycles to 127: each ring
    cycle's frequency against vc."""
    schedule = [(0.0, state(band_code, 0, hold=1)), (RELEASE, state(band_code, 0))]
    time = RELEASE + RAMP_START
    ramp_from = time
    for code in range(1, TOP_CODE + 1):
        schedule.append((time, state(band_code, code)))
        time += RAMP_CYCLES * plan.period(band_code) / MARGIN
    time += RAMP_TAIL
    vectors = corner.simulate(f"ramp{band_code}", schedule, time, plan.t_max([band_code]))
    t, diff = vectors["diff"]
    _, vc = vectors["vc"]
    result = {"kind": "ramp", "band": band_code}
    try:
        cycle_hz, middle = band.cycle_frequencies(t, diff, ramp_from, t[-1])
    except band.RingError as error:
        result["error"] = f"band {band_code}, ramp run: {error}"
        print(result["error"], file=sys.stderr, flush=True)
        return result
    result["ramp"] = (np.interp(middle, t, vc), cycle_hz)
    return result


def run_all(corner, full=False):
    with ThreadPoolExecutor(WORKERS) as pool:
        probes = dict(zip(PROBE_BANDS, pool.map(lambda b: probe(corner, b), PROBE_BANDS)))
        plan = Plan(probes)
        jobs = []
        for first, last in zones():
            for code in (0, TOP_CODE):
                _, _, duration = structure_schedule(plan, code, first, last)
                jobs.append((duration / plan.t_max(range(first, last + 1)), structure_run,
                             (corner, plan, code, first, last)))
                for direction in (1, -1) if full else ():
                    _, _, duration = sweep_schedule(plan, code, first, last, direction)
                    jobs.append((duration / plan.t_max(range(first, last + 1)), sweep,
                                 (corner, plan, code, first, last, direction)))
        for b in PROP_BANDS:
            duration = prop_start(plan, b) + len(PROP_STATES) * plan.dwell(b, PROP_CYCLES)
            jobs.append((duration / plan.t_max([b]), prop_run, (corner, plan, b)))
        for b in RAMP_BANDS:
            duration = RAMP_START + TOP_CODE * RAMP_CYCLES / plan.estimate[b] + RAMP_TAIL
            jobs.append((duration / plan.t_max([b]), ramp_run, (corner, plan, b)))
        jobs.sort(key=lambda job: -job[0])  # the longest first, so that the workers end together
        print(f"plan: {len(jobs)} runs, about {sum(job[0] for job in jobs) / 1e3:.0f}k time points",
              file=sys.stderr, flush=True)
        futures = [pool.submit(function, *arguments) for _, function, arguments in jobs]
        results = [future.result() for future in futures]
    return plan, results


# FIGURES

def zone_table(sweeps, code, first, last):
    """Each band of a zone at one DAC code: frequency and the half difference of its stepped readings (NaN where
    a reading of the band at that code is short of full swing), and the least swing."""
    runs = [run for run in sweeps if run["code"] == code and run["zone"] == (first, last)]
    short = {b for run in sweeps if run["code"] == code for b in run["short"]}
    merged = {"settled": {}, "up": {}, "down": {}}
    swing = []
    for run in runs:
        for kind, readings in run["readings"].items():
            for band_code, (hz, value) in readings.items():
                if first <= band_code <= last and band_code not in short:
                    swing.append(value)
                    if kind == "settled":
                        merged[kind].setdefault(band_code, []).append(hz)
                    else:
                        merged[kind][band_code] = hz
    hz, residue = band.combine(merged["settled"], merged["up"], merged["down"])
    bands = range(first, last + 1)
    missing = [b for b in bands if b not in hz and b not in short]
    if missing:
        raise RuntimeError(f"DAC {code}: bands {missing} missing from the sweeps")
    return (np.array([hz.get(b, np.nan) for b in bands]), np.array([residue.get(b, np.nan) for b in bands]),
            min(swing, default=np.nan))


def loose_bands(hz, residue, first):
    """Bands of a zone whose stepped readings differ from their mean by more than SETTLE_SHARE of the local band
    step (between the nearest bands at full swing), and the largest such share."""
    running = np.flatnonzero(np.isfinite(hz))
    if len(running) < 2:
        return [], 0.0
    shares = residue[running] / band.local_steps(hz[running])
    return [first + int(b) for b in running[shares > SETTLE_SHARE]], float(shares.max())


def write_table(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["zone", "band", "low_mhz", "high_mhz", "low_residue_mhz", "high_residue_mhz"])
        for zone, first, low, high, low_residue, high_residue in rows:
            for k in range(len(low)):
                writer.writerow([zone, first + k, *(f"{x / 1e6:.4f}" for x in (low[k], high[k], low_residue[k],
                                                                             high_residue[k]))])


def hand_corner(name, folder):
    """A corner for a run by hand: bench/hand/header.sh's header and the leaf blocks of ANA as the netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run([str(ROOT / "bench" / "hand" / "header.sh"), name, str(folder)], check=True)
    netlist = folder / "netlist.sp"
    netlist.write_text("\n".join((ANA / f"{cell}.sp").read_text() for cell in LEAVES))
    vdd = float(re.search(r"\.param vdd=(\S+)", (folder / "header.spice").read_text())[1])
    return Corner(folder, str(folder / "header.spice"), str(netlist), vdd)


def checked_figures(results, vc_low, vc_high):
    """Unjudged figures of the proportional and ramp runs."""
    props = {r["band"]: r for r in results if r["kind"] == "prop" and "error" not in r}
    ratios, slopes = {}, {}
    for r in results:
        if r["kind"] == "ramp" and "error" not in r:
            try:
                slopes[r["band"]] = band.code_slopes(*r["ramp"], vc_low, vc_high, width=SLOPE_CODES)
                ratios[r["band"]] = band.slope_ratio(slopes[r["band"]])
            except ValueError as error:
                print(f"band {r['band']}, ramp run: {error}", file=sys.stderr, flush=True)
    failed = sum(1 for r in results if r["kind"] in ("prop", "ramp") and "error" in r) + \
        sum(1 for r in results if r["kind"] == "ramp" and "error" not in r and r["band"] not in ratios)
    return {
        **({"low_mid_mhz": props[0]["neutral_hz"] / 1e6} if 0 in props else {}),
        **({"high_mid_mhz": props[TOP_BAND]["neutral_hz"] / 1e6} if TOP_BAND in props else {}),
        **({"prop_ppm_min": min(r["prop_ppm"] for r in props.values()),
            "prop_ppm_max": max(r["prop_ppm"] for r in props.values())} if props else {}),
        **{f"prop_ppm_b{b}": props[b]["prop_ppm"] for b in sorted(props)},
        **({"slope_ratio": max(ratios.values())} if ratios else {}),
        **{f"slope_ratio_b{b}": ratios[b] for b in sorted(ratios)},
        **{f"slope_min_b{b}": float(slopes[b].min()) for b in sorted(ratios)},  # ppm a code
        **{f"slope_max_b{b}": float(slopes[b].max()) for b in sorted(ratios)},
        "checked_failed": failed,
    }


def structure_rows(runs):
    """Each zone's bands at both DAC ends from the structure runs: rows (zone, first, low, high), the structure's
    figures {code: figures of band.structure_table}, the readings {code: [{band: Hz} a zone]}, a band read twice
    as the mean of its readings, and the least swing."""
    figures, readings, swing = {}, {}, []
    for code in (0, TOP_CODE):
        readings[code] = []
        for first, last in zones():
            found = [run for run in runs if run["code"] == code and run["zone"] == (first, last)]
            if len(found) != 1:
                raise RuntimeError(f"DAC {code}: {len(found)} structure runs of zone ({first}, {last})")
            run = found[0]
            means = {b: float(np.mean([hz for hz, _ in found])) for b, found in run["readings"].items()}
            readings[code].append({**means, **{b: np.nan for b in run["short"]}})
            swing += [value for found in run["readings"].values() for _, value in found]
    tables = {}
    for code in (0, TOP_CODE):
        tables[code], figures[code] = band.structure_table(readings[code], zones(), BIT_LEVELS, band_table)
    rows = [(zone, first, tables[0][zone], tables[TOP_CODE][zone]) for zone, (first, _) in enumerate(zones())]
    return rows, figures, readings, min(swing, default=np.nan)


def range_figures(rows):
    """Row figures from the zones' bands [(zone, first, low, high)]: a band with no frequency at a DAC end (NaN,
    short of full swing there) is short."""
    reversals, overlaps, short = 0, [], {0: set(), TOP_CODE: set()}
    lows, highs = {}, {}
    for _, first, low, high in rows:
        reversals += band.reversals(low, high)
        overlaps.append(band.pair_overlaps(low, high))
        for code, hz, found in ((0, low, lows), (TOP_CODE, high, highs)):
            for k, value in enumerate(hz):
                if np.isfinite(value):
                    found[first + k] = value
                else:
                    short[code].add(first + k)
    short = {code: sorted(bands) for code, bands in short.items()}
    overlaps = np.concatenate(overlaps)
    figures = {}
    # the rows are band 0 at the lowest code and band 255 at the highest: without them at full swing no row figure,
    # only the extreme of the bands that run, unjudged
    if lows:
        low_band = min(lows, key=lows.get)
        figures.update({"low_mhz" if 0 in lows else "low_running_mhz": lows[low_band] / 1e6, "low_band": low_band})
    if highs:
        high_band = max(highs, key=highs.get)
        figures.update({"high_mhz" if 255 in highs else "high_running_mhz": highs[high_band] / 1e6,
                        "high_band": high_band})
    running = np.isfinite(overlaps)
    if running.all():
        # a pair with a band short of full swing has no overlap: over all pairs only when every band runs
        figures.update(overlap_pct=float(overlaps.min()), overlap_band=int(overlaps.argmin()))
    elif running.any():
        figures.update(overlap_running_pct=float(overlaps[running].min()),
                       overlap_running_band=int(np.flatnonzero(running)[overlaps[running].argmin()]))
    figures.update(reversals=reversals, short_pairs=int(np.count_nonzero(~running)),
                   short_dac0=len(short[0]), short_dac127=len(short[TOP_CODE]),
                   **({"short_dac0_top": short[0][-1]} if short[0] else {}),
                   **({"short_dac127_top": short[TOP_CODE][-1]} if short[TOP_CODE] else {}))
    return figures


def structure_figures(figures):
    """Unjudged figures of the structure at both DAC ends: its residue and top residue, the least carry step
    (each a share of the local band step, with its band) and the bit weights in units (16 a segment)."""
    printed = {}
    for code, found in figures.items():
        for name in ("residue", "top_residue", "carry"):
            share, band_code = found[name]
            if band_code is not None:
                printed[f"structure_{name}_dac{code}"] = share
                printed[f"structure_{name}_band_dac{code}"] = band_code
        for bit, units in enumerate(found["weights"]):
            printed[f"bit{bit}_units_dac{code}"] = float(units)
    return printed


def against_sweep(sweep_rows, rows):
    """Largest difference of the structure's bands from the sweep's at each DAC end, in MHz and as a share of the
    sweep's local band step, with the band; the zones are alike, so each band compares at one time step."""
    printed = {}
    for end, code in ((2, 0), (3, TOP_CODE)):
        worst = (0.0, 0.0, None)
        for sweep_row, row in zip(sweep_rows, rows):
            swept, built, first = sweep_row[end], row[end], row[1]
            running = np.isfinite(swept)
            if running.sum() < 2:
                continue
            steps = np.full(len(swept), np.nan)
            steps[running] = band.local_steps(swept[running])
            for k in np.flatnonzero(running & np.isfinite(built)):
                share = abs(built[k] - swept[k]) / steps[k]
                if share > worst[0]:
                    worst = (share, abs(built[k] - swept[k]), first + int(k))
        if worst[2] is None:
            raise RuntimeError(f"DAC {code}: no band in both the sweep and the structure")
        printed.update({f"sweep_step_dac{code}": worst[0], f"sweep_mhz_dac{code}": worst[1] / 1e6,
                        f"sweep_band_dac{code}": worst[2]})
    return printed


def write_structure(path, rows, readings):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["zone", "band", "low_mhz", "high_mhz", "low_read_mhz", "high_read_mhz"])
        for zone, first, low, high in rows:
            for k in range(len(low)):
                read = [readings[code][zone].get(first + k) for code in (0, TOP_CODE)]
                writer.writerow([zone, first + k, f"{low[k] / 1e6:.4f}", f"{high[k] / 1e6:.4f}",
                                 *("" if value is None else f"{value / 1e6:.4f}" for value in read)])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--hand", metavar="CORNER", help="run by hand at a corner of bench/hand/header.sh")
    parser.add_argument("--folder", help="run folder of a run by hand")
    parser.add_argument("--full", action="store_true",
                        help="every band stepped up and down at both DAC ends; the rows from that sweep, checked "
                             "against the structure's table")
    options = parser.parse_args()
    if options.hand:
        folder = Path(options.folder or ROOT / "build" / "band" / options.hand)
        corner = hand_corner(options.hand, folder)
    else:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = Corner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        float(os.environ["SIGNOFF_VDD"]))
    wall = monotonic()
    plan, results = run_all(corner, options.full)
    structures = [r for r in results if r["kind"] == "structure"]
    vc_low = float(np.median([run["vc"] for run in structures if run["code"] == 0]))
    vc_high = float(np.median([run["vc"] for run in structures if run["code"] == TOP_CODE]))
    rows, structure, readings, swing_min = structure_rows(structures)
    write_structure(folder / "structure.csv", rows, readings)
    figures, loose = {}, []
    if options.full:
        # BANDS FROM THE SWEEP, zone by zone: a band short of full swing at a DAC end has no frequency there
        sweeps = [r for r in results if r["kind"] == "sweep"]
        sweep_rows, share_max, swing_min = [], 0.0, np.inf
        for zone, (first, last) in enumerate(zones()):
            low, low_residue, low_swing = zone_table(sweeps, 0, first, last)
            high, high_residue, high_swing = zone_table(sweeps, TOP_CODE, first, last)
            sweep_rows.append((zone, first, low, high, low_residue, high_residue))
            for hz, residue in ((low, low_residue), (high, high_residue)):
                bands, share = loose_bands(hz, residue, first)
                loose += bands
                share_max = max(share_max, share)
            swing_min = min(swing_min, low_swing, high_swing)
        write_table(folder / "bands.csv", sweep_rows)
        figures.update(range_figures([row[:4] for row in sweep_rows]))
        figures.update(residue_max=share_max)
        figures.update(against_sweep(sweep_rows, rows))
    else:
        figures.update(range_figures(rows))
    figures.update(swing_min_mv=swing_min * 1e3)
    figures.update(structure_figures(structure))
    figures.update(checked_figures(results, vc_low, vc_high))
    figures.update(vc_low=vc_low, vc_high=vc_high, wall_s=monotonic() - wall, cpu_s=cpu_seconds())
    if loose:
        # the mean of the two stepped readings is not trusted where they part by more than SETTLE_SHARE
        for name in ("low_mhz", "high_mhz", "overlap_pct", "reversals"):
            figures.pop(name, None)
        show(figures)
        sys.exit(f"bands {sorted(set(loose))}: the readings from below and above differ by more than "
                 f"{2 * SETTLE_SHARE:.2f} of a band step; no row figures")
    show(figures)


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4f}", flush=True)


def cpu_seconds():
    """CPU seconds of this command and the ngspice runs that it waited for."""
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


if __name__ == "__main__":
    main()
