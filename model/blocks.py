import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gelvane import spice

ROOT = Path(__file__).resolve().parents[1]
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SERIES_OHMS = 2000  # a kit buffer's output resistance, for code lines
EDGE = 100e-12
RELEASE = 2e-9
START = 80e-9       # ring, bias and RC node settled after release
MAX_STEP = 20e-12   # 50 steps a cycle at the top band
WORKERS = int(os.environ.get("MODEL_JOBS", "2"))  # ngspice runs at once: two, as the model bench is the longest of a sign-off run
# held by every ngspice run of the blocks and the noise (model/noise.py), so that WORKERS bounds them however
# many parts of a bench run side by side
SLOTS = threading.BoundedSemaphore(WORKERS)
LEVELS = ("dco.sp", "dco_wires.sp", "gelvane_wires.sp")  # levels above the leaf blocks, which the netlist does not hold
CELLS = ("refrx", "cgm_bias", "bias_filter", "dco_cell", "dco_bank", "dco_prop", "dac_r2r", "qbuf", "div2", "div456", "bbpd", "cmux")


class Corner:
    """Where and how the block decks of one corner run."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, float(vdd)
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, name, body, control, vectors):
        """Writes and runs one deck; returns the time and each vector of its last analysis."""
        data = self.folder / f"{name}.data"
        text = "\n".join([
            f"* {name}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{os.path.expandvars(STDCELL)}"',
            *(f'.include "{ROOT / "ana" / level}"' for level in LEVELS),
            body,
            ".options method=trap klu",  # KLU: the default SPARSE's equations, a faster factorisation (bench/loop.sp)
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            control,
            f"wrdata {data} {' '.join(vectors)}",
            ".endc",
            ".end",
        ]) + "\n"
        with SLOTS:
            spice.run_batch(self.folder, name, text, fatal=("no such", "unknown subckt"))
        return read_columns(data, vectors)

    def many(self, jobs):
        with ThreadPoolExecutor(WORKERS) as pool:
            return list(pool.map(lambda job: job(), jobs))


def read_columns(path, vectors):
    """wrdata with one time scale: time, then one column a vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(vectors) + 1 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: shape {data.shape} or values unusable for {vectors}")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return {"time": t, **{name: data[:, k + 1] for k, name in enumerate(vectors)}}


def rising(t, v, level):
    k = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise ValueError(f"fewer than 3 edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def pwl(times, levels):
    """Steps with real edges: level k from times[k] on."""
    points = [(0.0, levels[0])]
    for when, level in zip(times[1:], levels[1:]):
        points += [(when, points[-1][1]), (when + EDGE, level)]
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


# OSCILLATOR DECK
# The dco level with cgm_bias and its phase buffers as loads. Code lines step through a kit buffer's output
# resistance; vc comes from a source through 1 kohm and the DAC's 2.5 pF, a stand-in for dac_r2r whose own
# transfer is taken from its static run, since its 51 ns pole would make each step five times longer.

def step_times(steps):
    """Start of each step and the stop time: the first step also holds the start-up."""
    times = [0.0, START + steps[0][0]]
    for duration, *_ in steps[1:]:
        times.append(times[-1] + duration)
    return times[:-1], times[-1]


def oscillator_deck(corner, steps):
    """steps: [(duration, band, vc, q)]."""
    vdd = corner.vdd
    times, stop = step_times(steps)
    bands = [s[1] for s in steps]
    lines = [
        "* SUPPLIES",
        f"Vvdda vdda_src 0 {vdd}", "Rvdda vdda_src vdda 1",
        f"Vvddd vddd_src 0 {vdd}", "Rvddd vddd_src vddd 1",
        "* BIAS",
        "Vpd pd_src 0 0", f"Rpd pd_src pd {SERIES_OHMS}",
        # The bank sits on a unit copy of nbias, as in the band bench: each band change kicks the real bias line,
        # whose recovery after the ring's release takes about 150 ns, far past a band step of 12 ns. On the real
        # line the binary bits read 0.78 of their weight (0.78, 1.49, 3.04, 6.35 units at tt in the CI run of
        # 35b5885) and left gaps of 4 to 5 % at the segment boundaries of the model's table, which the band bench
        # does not see (doc/failures.md, loop model).
        # The copy is taken after the bias path, bypassed as through the band search.
        "Xbias vdda 0 pd nbias_bias pbias cgm_bias",
        f"Vfast fast_src 0 {vdd}", f"Rfast fast_src fast {SERIES_OHMS}",
        "Xpath vdda 0 pd pbias fast nbias_path bias_filter",
        "Cnbias nbias_path 0 2.01p",  # the bank's 2 pF line capacitor and 10 fF of route, as the path sees them
        "Enbias nbias 0 nbias_path 0 1",
        "* CODE LINES",
    ]
    for i in range(15):
        lines += [f"Vt{i} t{i}_src 0 {pwl(times, [vdd * (i < b // 16) for b in bands])}", f"Rt{i} t{i}_src t{i} {SERIES_OHMS}"]
    for i in range(4):
        lines += [f"Vb{i} b{i}_src 0 {pwl(times, [vdd * (b % 16 >> i & 1) for b in bands])}", f"Rb{i} b{i}_src b{i} {SERIES_OHMS}"]
    lines += [
        f"Vq q_src 0 {pwl(times, [vdd * s[3] for s in steps])}", f"Rq q_src q {SERIES_OHMS}",
        f"Ven en_src 0 {vdd}", f"Ren en_src en {SERIES_OHMS}", f"Rwin en_src win {SERIES_OHMS}",
        f"Vvc vc_src 0 {pwl(times, [s[2] for s in steps])}", "Rvc vc_src vc 1k",
        "Xvcap vc 0 cap_cmim w=40.8u l=40.8u",
        f"Vhold hold_src 0 PWL(0 {vdd} {RELEASE:.3e} {vdd} {RELEASE + EDGE:.3e} 0)", f"Rhold hold_src hold {SERIES_OHMS}",
        "* OSCILLATOR AND ITS BUFFERS",
        "Xdco vdda 0 nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vc q en win hold"
        " r0 r90 r180 r270 dco",
        "Xqbuf vddd 0 r0 r90 r180 r270 vddd pa0 pa90 pa180 pa270 ph0 ph90 ph180 ph270 qbuf",
        "Xdiv2 vddd 0 pa0 0 d2 d2b div2",
        *(f"Cload_{p} {p} 0 100f" for p in ("ph0", "ph90", "ph180", "ph270")),
        f".ic v(vc)={steps[0][2]}",
    ]
    return "\n".join(lines), f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}"


def oscillator_run(corner, name, steps, settle):
    """Frequency (Hz) at pa0 over each step but its first settle seconds."""
    body, control = oscillator_deck(corner, steps)
    signals = corner.run(name, body, control, ["v(pa0)"])
    edges = rising(signals["time"], signals["v(pa0)"], corner.vdd / 2)
    times, stop = step_times(steps)
    ends = times[1:] + [stop]
    starts = [end - duration + settle for end, (duration, *_) in zip(ends, steps)]
    return [frequency(edges, a, b) for a, b in zip(starts, ends)]


# DAC DECK
# Static transfer over all codes, then a full-scale step for the pole, both through kit buffers.

def dac_run(corner):
    vdd = corner.vdd
    lines = [
        f"Vvdda vdda_src 0 {vdd}", "Rvdda vdda_src vdda 1",
        f"Vvddd vddd_src 0 {vdd}", "Rvddd vddd_src vddd 1",
        "Vcode code 0 0",
        f"Vstep step 0 PULSE(0 {vdd} 20n 200p 200p 1 2)",
    ]
    for bit in range(7):
        scale = 2**bit
        lines += [
            f"Bin{bit} in{bit} 0 v = min({vdd} * (floor(v(code) / {scale} + 0.5 / {scale}) - 2 * floor(floor(v(code)"
            f" / {scale} + 0.5 / {scale}) / 2)) + v(step), {vdd})",
            f"Rin{bit} in{bit} pin{bit} 100",
            f"Xbuf{bit} d{bit} pin{bit} vddd 0 sg13g2_buf_1",
        ]
    lines += [
        "Xdac vdda 0 d0 d1 d2 d3 d4 d5 d6 vc dac_r2r",
        "* vc's load: the oscillator's bank, whose fine core draws current from vc through R_F, with its bias; the",
        "* code lines low and the tails held at a running level",
        "Vpd pd 0 0",
        "Xbias vdda 0 pd nbias pbias cgm_bias",
        f"Vfast fast 0 {vdd}",
        "Xpath vdda 0 pd pbias fast nbias_q bias_filter",
        "Vtail tail 0 0.3",
        "Xbank vdda 0 nbias_q " + " ".join(["0"] * 19) + " vc tail tail dco_bank",
    ]
    data_dc = corner.folder / "dac_dc.data"
    control = "\n".join(["dc Vcode 0 127 1", f"wrdata {data_dc} v(vc)", "alter Vcode dc = 0", "tran 0.5n 400n 0 0.5n"])
    signals = corner.run("dac", "\n".join(lines), control, ["v(vc)"])
    static = read_columns(data_dc, ["v(vc)"])
    vc = static["v(vc)"]
    if len(vc) != 128:
        raise ValueError(f"DAC sweep gave {len(vc)} codes")
    t, v = signals["time"], signals["v(vc)"]
    final = vc[127]
    crossed = rising(t, v, (1 - np.exp(-1)) * final)
    if len(crossed) == 0:
        raise ValueError("DAC step never reached 63 % of full scale")
    return vc, float(crossed[0] - (20e-9 + 100e-12))


# DETECTOR DECK
# The reference through refrx, fb and fbb with real edges through 100 ohm at set errors; q and qb loaded as in
# the loop. Each decision is the opposite of the one before it, the worst case for the latch's memory.

# One sweep: the two ends far out, then steps closing in on the thresholds that the three corners read (2.15, 3.23
# and 1.19 ps at tt, ss_hot and ff_cold, model bench of cbb71ef, schematic). The errors are placed through the lag
# that the fb run measures on this deck's own loads: at tt they fell within 0.2 ps of where they were placed, where
# the lag of a receiver run on other loads left them 14.3 ps off. A sweep that leaves the threshold between two
# decisions more than FINE_GAP apart is followed by the fine sweep about it.
SWEEP_ENDS_PS = [-40, 40]
SWEEP_ABOUT_PS = 2.2
SWEEP_STEPS_PS = [-3, 3, -1.5, 1.5, -0.75, 0.75, -0.25, 0.25, 0]
FINE_ERRORS_PS = [-4, 4, -2, 2, -1, 1, -0.5, 0.5, -0.25, 0.25, 0]
FINE_GAP = 1e-12


def receiver_lines(vdd, source):
    """Supplies and refrx from a 50 ohm source of the given waveform."""
    return [
        f"Vvdda vdda_src 0 {vdd}", "Rvdda vdda_src vdda 1",
        f"Vvddd vddd_src 0 {vdd}", "Rvddd vddd_src vddd 1",
        "Vpd pd 0 0",
        f"Vref ref_src 0 {source}",
        "Rref ref_src ref_in 50", "Cpin ref_in 0 1p",
        "Xrefrx vdda 0 pd ref_in ref_clk refrx",
    ]


RING_PERIODS = 12            # the detector runs fb and fbb from the real dividers at N = 12
DETECTOR_MAX_STEP = 5e-12   # at 10 ps every error read 0.3 to 0.5 ps lower and the threshold 1.73 ps, not 2.19 (tt, exp/thr10_tt)
HOLD_AT, RESET_AT = 1.4, 21.4  # hold and reset releases, ring periods (as bench/div_tb.sp)
PRE_EDGES = 2                # reference edges before the decisions, so that refrx runs as in the loop


def detector_lines(vdd, period, reference):
    """The detector at the top level's edges: fb and fbb from div2 and div456 on a ring-rate clock, ref_clk from
    refrx loaded by the clock mux, and the wire estimates of gelvane_wires. With ideal fb edges and one
    inverter on ref_clk the threshold read -4.3 ps at tt, with div456's output inverters alone +4.5 ps, and
    with the dividers +2.2 ps; the transistor loop's decisions turn between +0.04 and +0.65 ps. The decision
    moves with the slopes of ref_clk and fb (doc/failures.md)."""
    ring = period / RING_PERIODS
    release = lambda name, at: [f"V{name} {name}_logic 0 PWL(0 {vdd} {at * ring:.6e} {vdd} {at * ring + 100e-12:.6e} 0)",
                                f"X{name} {name} {name}_logic vddd 0 sg13g2_buf_1"]
    return [
        *receiver_lines(vdd, reference),
        f"Vring ring_src 0 PULSE(0 {vdd} 0 100p 100p {ring / 2 - 100e-12:.6e} {ring:.6e})", "Rring ring_src pa0 100",
        *release("hold", HOLD_AT), *release("rst", RESET_AT),
        "Vsel0 sel0 0 0", f"Vsel1 sel1_src 0 {vdd}", "Rsel1 sel1_src sel1 2k",
        "Xdiv2 vddd 0 pa0 hold d2 d2b div2",
        "Xdiv456 vddd 0 d2 sel0 sel1 rst fb fbb div456",
        "Xbbpd vddd 0 ref_clk fb fbb q qb bbpd",
        "Xq1 ql1 q vddd 0 sg13g2_inv_1", "Xq2 ql2 q vddd 0 sg13g2_inv_1",
        "Xb1 bl1 qb vddd 0 sg13g2_inv_1", "Xb2 bl2 qb vddd 0 sg13g2_inv_1",
        f"Vmux_sel mux_sel 0 {vdd}", "Vdead dead 0 0",
        "Xcmux vddd 0 ref_clk pa0 mux_sel dead dead clk_out cmux",
        "Xwatch_in watch_in ref_clk vddd 0 sg13g2_inv_1",  # ref_watch's input, its only load on ref_clk
        "Xwires 0 ref_clk fb fbb q qb pa0 d2 d2b 0 0 0 0 0 gelvane_wires",
    ]


# fb's period held within 4.1 fs of 20 ns over 13 edges at tt, ss_hot and ff_cold (CI run of ea37813): three edges
# run, the rest extrapolated from their mean period, place the reference within 1 fs of the full run's edges
FB_RUN_EDGES = 3


# reference edges of the fb run, in periods after each of the reset's: 5 ns from fb's rising and falling edges at tt
LAG_AT = 0.5


def reference_wave(vdd, mids, period):
    """PWL text of a reference source whose rising 50 % points fall at mids, half a period high, 0.5 ns edges."""
    points = [(0, 0)]
    for mid in mids:
        points += [(mid - 0.25e-9, 0), (mid + 0.25e-9, vdd), (mid + period / 2 - 0.25e-9, vdd),
                   (mid + period / 2 + 0.25e-9, 0)]
    return "PWL(" + " ".join(f"{t:.12e} {v:.6g}" for t, v in points) + ")"


def fb_run(corner, cycles, period=20e-9):
    """Rising fb edges from the first after the reset, FB_RUN_EDGES of them from a run of the detector deck and
    the rest at their mean period, and the lag of ref_clk's rise after the source's 50 % point on this deck's
    loads, from reference edges between fb's (PRE_EDGES of them before the one read, as in the sweeps)."""
    vdd = corner.vdd
    run = min(cycles, FB_RUN_EDGES)
    reset = RESET_AT / RING_PERIODS * period
    stop = reset + run * period
    mids = reset + (np.arange(PRE_EDGES + 1) + LAG_AT) * period
    signals = corner.run("detector_fb", "\n".join(detector_lines(vdd, period, reference_wave(vdd, mids, period))),
                         f"tran 2p {stop:.6e} 0 {DETECTOR_MAX_STEP:.3e}", ["v(fb)", "v(ref_clk)"])
    t = signals["time"]
    edges = rising(t, signals["v(fb)"], vdd / 2)
    edges = edges[edges > reset]
    ref = rising(t, signals["v(ref_clk)"], vdd / 2)
    ref = ref[ref > mids[-1]]
    if len(ref) == 0 or ref[0] - mids[-1] > 0.25 * period:
        raise ValueError(f"the fb run's reference edge at {mids[-1] * 1e9:.1f} ns gave no ref_clk edge after it")
    return periodic_edges(edges, run, cycles, period), float(ref[0] - mids[-1])


def periodic_edges(edges, run, cycles, period):
    """cycles edges continuing the first run of edges at their mean period; raises unless there are run edges,
    at least two, a period apart within 1 ps."""
    if run < 2 or len(edges) < run or np.any(abs(np.diff(edges[:run]) - period) > 1e-12):
        raise ValueError(f"the dividers gave {len(edges)} fb edges, not {run} a reference period apart")
    step = float(np.mean(np.diff(edges[:run])))
    return edges[0] + step * np.arange(cycles)


def detector_run(corner, name, errors_ps, lag, edges, period=20e-9):
    """Decisions at the given errors: each reference edge placed so that ref_clk rises e before fb's edge."""
    vdd = corner.vdd
    wanted = [0.0] * PRE_EDGES + list(errors_ps)
    if len(edges) < len(wanted):
        raise ValueError(f"{len(edges)} fb edges for {len(wanted)} reference edges")
    reference = reference_wave(vdd, [edge - e * 1e-12 - lag for edge, e in zip(edges, wanted)], period)
    stop = edges[len(wanted) - 1] + period / 2
    signals = corner.run(name, "\n".join(detector_lines(vdd, period, reference)), f"tran 2p {stop:.6e} 0 {DETECTOR_MAX_STEP:.3e}",
                         ["v(ref_clk)", "v(fb)", "v(q)"])
    t = signals["time"]
    ref = rising(t, signals["v(ref_clk)"], vdd / 2)
    fb = rising(t, signals["v(fb)"], vdd / 2)
    if len(ref) != len(wanted) or len(fb) < len(wanted):
        raise ValueError(f"detector run: {len(ref)} reference and {len(fb)} fb edges for {len(wanted)} decisions")
    errors, decisions = [], []
    for edge in ref[PRE_EDGES:]:
        nearest = fb[np.argmin(abs(fb - edge))]
        errors.append(nearest - edge)
        level = np.interp(edge + 5e-9, t, signals["v(q)"])
        if 0.2 * vdd < level < 0.8 * vdd:
            raise ValueError(f"detector undecided 5 ns after the edge at {edge * 1e9:.1f} ns: q = {level:.2f} V")
        decisions.append(int(level > vdd / 2))
    return np.array(errors), np.array(decisions)


def threshold(errors, decisions):
    """e at which q turns from 1 (fb early) to 0: the middle of the span where the decisions disagree."""
    order = np.argsort(errors)
    e, q = np.asarray(errors)[order], np.asarray(decisions)[order]
    if q[0] != 1 or q[-1] != 0:
        raise ValueError(f"detector does not decide 1 at {e[0] * 1e12:.1f} ps and 0 at {e[-1] * 1e12:.1f} ps")
    lowest_zero = e[np.flatnonzero(q == 0)[0]]
    highest_one = e[np.flatnonzero(q == 1)[-1]]
    return 0.5 * (lowest_zero + highest_one)


def gap(errors, decisions):
    """Width of the span where the decisions disagree (threshold() takes its middle)."""
    low, high = span(errors, decisions)
    return high - low


def hand_corner(corner_name, folder):
    """A corner for a run by hand: bench/hand/header.sh's header and the leaf blocks of ana/ as the netlist."""
    folder = Path(folder)
    subprocess.run([str(ROOT / "bench" / "hand" / "header.sh"), corner_name, str(folder)], check=True)
    netlist = folder / "netlist.sp"
    netlist.write_text("".join(f'.include "{ROOT / "ana" / cell}.sp"\n' for cell in CELLS))
    vdd = float(re.search(r"\.param vdd=(\S+)", (folder / "header.spice").read_text())[1])
    return Corner(folder, str(folder / "header.spice"), str(netlist), vdd)


def detector_threshold(corner):
    """One sweep, then, while it leaves the threshold coarse, a sweep of the span where the decisions disagree:
    the fine sweep about its middle, or eleven even steps across a span wider than the fine sweep; the
    threshold and every decision."""
    sweep = SWEEP_ENDS_PS + [SWEEP_ABOUT_PS + e for e in SWEEP_STEPS_PS]
    edges, lag = fb_run(corner, PRE_EDGES + max(len(sweep), len(FINE_ERRORS_PS)))
    errors, decisions = detector_run(corner, "detector_sweep", sweep, lag, edges)
    placed = float(np.median(errors - 1e-12 * np.array(sweep)))
    for run in range(3):
        if gap(errors, decisions) <= FINE_GAP:
            break
        low, high = span(errors, decisions)
        if high - low <= 2e-12 * max(FINE_ERRORS_PS):
            wanted = [(0.5 * (low + high) - placed) * 1e12 + e for e in FINE_ERRORS_PS]
        else:
            inside = list((np.linspace(low, high, 13)[1:-1] - placed) * 1e12)
            wanted = [inside[k // 2] if k % 2 == 0 else inside[-1 - k // 2] for k in range(len(inside))]
        more_errors, more_decisions = detector_run(corner, f"detector_fine{run or ''}", wanted, lag, edges)
        errors, decisions = np.append(errors, more_errors), np.append(decisions, more_decisions)
    return threshold(errors, decisions), errors, decisions


def span(errors, decisions):
    """Highest error decided 1 and lowest decided 0: the span where the decisions disagree."""
    order = np.argsort(errors)
    e, q = np.asarray(errors)[order], np.asarray(decisions)[order]
    return float(e[np.flatnonzero(q == 1)[-1]]), float(e[np.flatnonzero(q == 0)[0]])
