#!/usr/bin/env python3
import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from gelvane import band, measure, spice  # noqa: E402

# The oscillator's levels above the leaf blocks come from ANA; GELVANE_ROOT points it at a copy of the project.
ANA = Path(os.environ.get("GELVANE_ROOT", ROOT)).resolve() / "ana"
LEAVES = ["cgm_bias", "dco_cell", "dco_bank", "dco_prop", "dac_r2r", "qbuf"]

SEGMENT = 16
TOP_BAND = 255
TOP_CODE = 127
MID_CODE = 64
CHECKED_BANDS = (0, 64, 128, 192, 255)  # proportional step and fine slope

STEPS = 30  # time steps a ring cycle at the fastest band; trap reads about 0.3 % low there, less below
MARGIN = 1.15  # on each frequency estimate from the probes
KIT_BUFFER = "sg13g2_buf_1"  # drives a line that changes within a run, from the bench's digital supply
SERIES = "rppd w=1u l=7.5u b=0"  # about 2 kohm, a kit buffer's output resistance, on a line static in a run
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE = 100e-12
RELEASE = 1e-9  # hold released
WORKERS = int(os.environ.get("BAND_WORKERS", 4))  # ngspice runs at once

# PROBES: each checked band at DAC mid for a few cycles, to plan time steps and dwells
PROBE_RUN = 60e-9
PROBE_CEILING_HZ = 1.5e9

# SWEEPS: one DAC code a run, the band stepped by one every dwell. One time step for every sweep of a corner,
# so that trap's small frequency error moves smoothly with the band and no pair of bands sees a jump in it.
CHUNK = 128  # bands a run
START = 100e-9  # hold release to the first step; the bias and the ring settle
END_START = 150e-9  # runs that open at band 0 or 255, whose first reading is low_mhz or high_mhz
SETTLE = 1e-9  # code step to the first measured cycle, and at least SETTLE_CYCLES
SETTLE_CYCLES = 2  # the first cycle after a step is off by half a band step; the slow part cancels up and down
CYCLES = 5  # measured cycles a stepped band; with the settling, 8 cycles a band
START_CYCLES = 16  # measured cycles of a run's first band
SETTLE_SHARE = 0.35  # largest half difference of the two stepped readings, as a share of the band step

# CHECKED BANDS: proportional unit toggled, then the DAC ramped
PROP_STATES = [0, 1, 0, 1, 0, 1, 0]  # three q = 1 segments, each between two q = 0 ones
PROP_CYCLES = 40  # a cycle's frequency scatters by about 100 ppm in the transient; 40 bring a segment to 20 ppm
RAMP_FLOOR = 150e-9  # at code 0 before the ramp; the DAC's RC node (about 45 ns at tt) falls to the bottom codes
RAMP_CYCLES = 2  # ring cycles a code
RAMP_TAIL = 120e-9  # at code 127 after the ramp; the RC node catches up with the top codes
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
        "* BIAS",
        f"Vpd pd_src 0 0\nXRpd pd_src pd vss {SERIES}",
        "Xbias vdda vss pd nbias pbias cgm_bias",
        "Cnbias nbias vss 10f",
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
        ".options method=trap",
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
        spice.run_batch(self.folder, name, text)
        data = self.folder / f"{name}.data"
        drop_repeated_times(data)
        vectors = measure.read_wrdata(data, VECTORS)
        (self.folder / f"{name}.data").unlink()
        return vectors


def drop_repeated_times(path):
    """ngspice may step by less than its printed resolution at a breakpoint and write one time twice; the later
    of two such rows stays. Any other fault of the file is left for the reader to find."""
    lines = Path(path).read_text().splitlines()
    kept, last = [], None
    for line in lines:
        words = line.split()
        try:
            time = float(words[0])
        except (IndexError, ValueError):
            kept.append(line)
            continue
        if last is not None and time == last[0]:
            kept[last[1]] = line
            continue
        last = (time, len(kept))
        kept.append(line)
    Path(path).write_text("\n".join(kept) + "\n")


def state(band_code, code, q=0, en=0, hold=0):
    return {"band": band_code, "code": code, "q": q, "en": en, "hold": hold}


def probe(corner, band_code):
    """Frequency of a band at DAC mid over the last half of a short run, for planning only."""
    schedule = [(0.0, state(band_code, MID_CODE, hold=1)), (RELEASE, state(band_code, MID_CODE))]
    vectors = corner.simulate(f"probe{band_code}", schedule, PROBE_RUN, 1 / (STEPS * PROBE_CEILING_HZ))
    t, diff = vectors["diff"]
    hz, _ = band.cycle_frequencies(t, diff, PROBE_RUN / 2, PROBE_RUN)
    if len(hz) < 4:
        raise band.RingError(f"band {band_code} ran {len(hz)} cycles in the probe's last {PROBE_RUN / 2e-9:.0f} ns")
    return float(np.mean(hz))


class Plan:
    """Frequency estimate of every band, from the probes, and the time step and dwell that follow."""

    def __init__(self, probes):
        bands = np.array(sorted(probes))
        self.estimate = np.exp(np.interp(np.arange(TOP_BAND + 1), bands, np.log([probes[b] for b in bands])))

    def period(self, band_code):
        """Longest period that the band can have within the margin."""
        return MARGIN / self.estimate[band_code]

    def t_max(self, bands):
        return 1 / (STEPS * MARGIN * self.estimate[list(bands)].max())

    def settle(self, band_code):
        return max(SETTLE, SETTLE_CYCLES * self.period(band_code))

    def dwell(self, band_code, cycles):
        """Settling, then room for cycles + 1 rising edges."""
        return self.settle(band_code) + (cycles + 1) * self.period(band_code)


def sweep(corner, plan, code, first, last, direction):
    """One run at one DAC code: the band opens one beyond the chunk (or at its end band), settles, then steps
    through the chunk in the given direction. Readings {kind: {band: (hz, swing)}}, errors [(band, text)]."""
    if direction > 0:
        opening = max(first - 1, 0)
        stepped = list(range(opening + 1, last + 1))
    else:
        opening = min(last + 1, TOP_BAND)
        stepped = list(range(opening - 1, first - 1, -1))
    start = END_START if opening in (0, TOP_BAND) else START
    schedule = [(0.0, state(opening, code, hold=1)), (RELEASE, state(opening, code))]
    windows = [(opening, "settled", RELEASE + start - plan.dwell(opening, START_CYCLES), RELEASE + start, START_CYCLES)]
    time = RELEASE + start
    for band_code in stepped:
        schedule.append((time, state(band_code, code)))
        windows.append((band_code, "up" if direction > 0 else "down", time + plan.settle(band_code),
                        time + plan.dwell(band_code, CYCLES), CYCLES))
        time += plan.dwell(band_code, CYCLES)
    name = f"sweep{code}_{'up' if direction > 0 else 'down'}{first}"
    vectors = corner.simulate(name, schedule, time, plan.t_max(range(TOP_BAND + 1)))
    t, diff = vectors["diff"]
    _, pa = vectors["pa0"]
    _, vc = vectors["vc"]
    readings, errors = {"settled": {}, "up": {}, "down": {}}, []
    for band_code, kind, begin, end, cycles in windows:
        try:
            readings[kind][band_code] = band.segment(t, diff, pa, corner.vdd, begin, end, cycles)
        except band.RingError as error:
            errors.append((band_code, f"DAC {code}, {name}: {error}"))
            print(f"band {band_code}: {errors[-1][1]}", file=sys.stderr, flush=True)
    return {"code": code, "readings": readings, "errors": errors, "vc": float(np.median(vc))}


def checked(corner, plan, band_code):
    """One run at a checked band: neutral at DAC mid, the proportional unit toggled through PROP_STATES, then the
    DAC stepped to 0 and ramped one code every RAMP_CYCLES cycles to 127."""
    period = plan.period(band_code)
    schedule = [(0.0, state(band_code, MID_CODE, hold=1)), (RELEASE, state(band_code, MID_CODE))]
    time = RELEASE + START
    windows = [("neutral", time - plan.dwell(band_code, START_CYCLES), time, START_CYCLES)]
    states = PROP_STATES
    for q in states:
        schedule.append((time, state(band_code, MID_CODE, q=q, en=1)))
        windows.append((f"q{q}", time + plan.settle(band_code), time + plan.dwell(band_code, PROP_CYCLES), PROP_CYCLES))
        time += plan.dwell(band_code, PROP_CYCLES)
    schedule.append((time, state(band_code, 0)))
    time += RAMP_FLOOR
    ramp_from = time
    for code in range(1, TOP_CODE + 1):
        schedule.append((time, state(band_code, code)))
        time += RAMP_CYCLES * period / MARGIN
    time += RAMP_TAIL
    vectors = corner.simulate(f"checked{band_code}", schedule, time, plan.t_max([band_code]))
    t, diff = vectors["diff"]
    _, pa = vectors["pa0"]
    _, vc = vectors["vc"]
    result = {"band": band_code, "errors": []}
    hz = []
    for kind, begin, end, cycles in windows:
        try:
            hz.append(band.segment(t, diff, pa, corner.vdd, begin, end, cycles)[0])
        except band.RingError as error:
            result["errors"].append((band_code, f"checked run: {error}"))
            print(f"band {band_code}: {result['errors'][-1][1]}", file=sys.stderr, flush=True)
            return result
    result["neutral_hz"] = hz[0]
    result["prop_ppm"] = band.step_ppm(states, hz[1:])
    cycle_hz, middle = band.cycle_frequencies(t, diff, ramp_from, t[-1])
    result["ramp"] = (np.interp(middle, t, vc), cycle_hz)
    return result


def run_all(corner):
    with ThreadPoolExecutor(WORKERS) as pool:
        probes = dict(zip(CHECKED_BANDS, pool.map(lambda b: probe(corner, b), CHECKED_BANDS)))
        plan = Plan(probes)
        jobs = []  # the long sweeps first, so that the workers end together
        for code in (0, TOP_CODE):
            for first in range(0, TOP_BAND + 1, CHUNK):
                for direction in (1, -1):
                    jobs.append((sweep, (corner, plan, code, first, first + CHUNK - 1, direction)))
        jobs += [(checked, (corner, plan, b)) for b in CHECKED_BANDS]
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        results = [future.result() for future in futures]
    return plan, [r for r in results if "code" in r], [r for r in results if "band" in r]


# FIGURES

def band_table(sweeps, code):
    merged = {"settled": {}, "up": {}, "down": {}}
    for run in sweeps:
        if run["code"] != code:
            continue
        for kind, readings in run["readings"].items():
            for band_code, (hz, swing) in readings.items():
                if kind == "settled":
                    merged[kind].setdefault(band_code, []).append(hz)
                else:
                    merged[kind][band_code] = hz
    hz, residue = band.combine(merged["settled"], merged["up"], merged["down"])
    if sorted(hz) != list(range(TOP_BAND + 1)):
        raise RuntimeError(f"DAC {code}: bands missing from the sweep")
    swing = {}
    for run in sweeps:
        if run["code"] == code:
            for readings in run["readings"].values():
                for band_code, (_, value) in readings.items():
                    swing[band_code] = min(value, swing.get(band_code, value))
    return np.array([hz[b] for b in range(TOP_BAND + 1)]), np.array([residue[b] for b in range(TOP_BAND + 1)]), swing


def write_table(path, low, high, low_residue, high_residue):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "low_mhz", "high_mhz", "low_residue_mhz", "high_residue_mhz"])
        for b in range(len(low)):
            writer.writerow([b, f"{low[b] / 1e6:.4f}", f"{high[b] / 1e6:.4f}",
                             f"{low_residue[b] / 1e6:.4f}", f"{high_residue[b] / 1e6:.4f}"])


def hand_corner(name, folder):
    """A corner for a run by hand: bench/hand/header.sh's header and the leaf blocks of ANA as the netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run([str(ROOT / "bench" / "hand" / "header.sh"), name, str(folder)], check=True)
    netlist = folder / "netlist.sp"
    netlist.write_text("\n".join((ANA / f"{cell}.sp").read_text() for cell in LEAVES))
    vdd = float(re.search(r"\.param vdd=(\S+)", (folder / "header.spice").read_text())[1])
    return Corner(folder, str(folder / "header.spice"), str(netlist), vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--hand", metavar="CORNER", help="run by hand at a corner of bench/hand/header.sh")
    parser.add_argument("--folder", help="run folder of a run by hand")
    options = parser.parse_args()
    if options.hand:
        folder = Path(options.folder or ROOT / "build" / "band" / options.hand)
        corner = hand_corner(options.hand, folder)
    else:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = Corner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        float(os.environ["SIGNOFF_VDD"]))
    plan, sweeps, checks = run_all(corner)

    errors = [error for run in sweeps + checks for error in run["errors"]]
    vc_low = float(np.median([run["vc"] for run in sweeps if run["code"] == 0]))
    vc_high = float(np.median([run["vc"] for run in sweeps if run["code"] == TOP_CODE]))
    by_band = {check["band"]: check for check in checks if not check["errors"]}
    ratios = {b: band.slope_ratio(band.code_slopes(*by_band[b]["ramp"], vc_low, vc_high, width=SLOPE_CODES))
              for b in by_band}
    extra = {
        **({"low_mid_mhz": by_band[0]["neutral_hz"] / 1e6} if 0 in by_band else {}),
        **({"high_mid_mhz": by_band[TOP_BAND]["neutral_hz"] / 1e6} if TOP_BAND in by_band else {}),
        **({"prop_ppm_min": min(c["prop_ppm"] for c in by_band.values()),
            "prop_ppm_max": max(c["prop_ppm"] for c in by_band.values()),
            "slope_ratio": max(ratios.values())} if by_band else {}),
        **{f"slope_ratio_b{b}": ratios[b] for b in sorted(by_band)},
        **{f"prop_ppm_b{b}": by_band[b]["prop_ppm"] for b in sorted(by_band)},
        "vc_low": vc_low,
        "vc_high": vc_high,
    }
    if errors:
        # no row figure from a run where a band stopped or fell short of full swing
        stopped = {code: sorted({b for run in sweeps if run["code"] == code for b, _ in run["errors"]})
                   for code in (0, TOP_CODE)}
        show({"stopped_dac0": len(stopped[0]), "stopped_dac127": len(stopped[TOP_CODE]),
              **({"stopped_dac0_top": stopped[0][-1]} if stopped[0] else {}),
              **({"stopped_dac127_top": stopped[TOP_CODE][-1]} if stopped[TOP_CODE] else {}),
              "stopped_checked": sum(1 for c in checks if c["errors"]), **extra, "cpu_s": cpu_seconds()})
        sys.exit(f"{len({b for b, _ in errors})} bands did not run at full swing; no row figures")

    low, low_residue, low_swing = band_table(sweeps, 0)
    high, high_residue, high_swing = band_table(sweeps, TOP_CODE)
    write_table(folder / "bands.csv", low, high, low_residue, high_residue)
    loose = sorted(set(band.unsettled(low, low_residue, SETTLE_SHARE))
                   | set(band.unsettled(high, high_residue, SETTLE_SHARE)))
    if loose:
        show({**extra, "cpu_s": cpu_seconds()})
        sys.exit(f"bands {loose}: the readings from below and above differ by more than "
                 f"{2 * SETTLE_SHARE:.2f} of a band step; no row figures")
    overlap, worst = band.overlap_pct(low, high)
    show({
        "low_mhz": low[0] / 1e6,
        "high_mhz": high[TOP_BAND] / 1e6,
        "overlap_pct": overlap,
        "reversals": band.reversals(low, high),
        "overlap_band": worst,
        "residue_max": float(max(np.max(low_residue / band.local_steps(low)),
                                 np.max(high_residue / band.local_steps(high)))),
        **extra,
        "swing_min_mv": min(min(low_swing.values()), min(high_swing.values())) * 1e3,
        "cpu_s": cpu_seconds(),
    })


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}", flush=True)


def cpu_seconds():
    """CPU seconds of this command and the ngspice runs that it waited for."""
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


if __name__ == "__main__":
    main()
