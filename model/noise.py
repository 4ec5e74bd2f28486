import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gelvane import spice
from model.blocks import SLOTS

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "bench" / "noise"
JOBS = int(os.environ.get("MODEL_JOBS", "2"))  # ngspice runs at once: two, as the model bench is the longest of a sign-off run

RING_NODES = ("r0", "r90", "r180", "r270")
# bias points over one cycle for .noise: either half of 24 moved the ring's white L 0.03 dB and its flicker corner
# 0.3 % at tt (the 24 points of a hand run of the oscillator part, exp/osc_tt, through the CI run of ea37813's
# ISF); a third of them moved the corner 13 %
BIAS_POINTS = 12
# Charge kicks into r0 over the cycle, evenly placed, in one run. Against the CI run of ea37813 (32 kicks in two
# runs, at tt) 24 gave white L +0.04 dB and the flicker corner 278 kHz against 306 (ring flicker -0.42 dB), the
# ISF within 0.01 but where it rises steepest, at 0.87 to 0.96 of the cycle, which the CI run's phases left a gap
# of 0.074 over and 24 sample every 0.042 (hand run exp/osc2_tt); 32 even kicks in one run read 277 kHz and
# -104.15 dBc/Hz (exp/osc32_tt), so the move is the CI run's placement, not the count. Tolerance 0.5 dB on each
# source's L at 100 kHz and 1 MHz where it lies within 15 dB of the sum. At ss_hot the ring's flicker, 19 dB under
# the sum at 100 kHz with a corner of 1.7 kHz, read 1.6 dB lower (corner 1.2 kHz; the noise part on the CI run's
# ss_hot tables, hand run noise_ss_hot); at ff_cold the corner read 217 kHz against 235 (-0.35 dB, noise_ff_cold).
# 16 kicks read again from the CI run's ISF at even phases moved the corner 8 to 12 % more
KICKS = 24
KICK_RUNS = 1               # transients that share the kicks: one, whose settling the kicks share
KICK_CHARGE = 2e-15         # about 3 % of r0's charge swing at tt
KICK_WIDTH = 20e-12         # triangle, 1.2 % of the period at 600 MHz
# cycles from one kick to the next: 6 against 8 moved the flicker corner 1 % and the tail's ISF against its step
# 0.06 dB (tt, the noise part by hand on the chain of runs, exp/sp6_tt)
KICK_SPACING = 6
KICK_SKIP = 4               # cycles after a kick left out of the phase fit (amplitude recovery)
# charge kicks into tail_a over the cycle, after the ring's in the same runs: 8 put the tail's ISF -0.19 dB off
# its static step (CI run of ea37813 with 16: -0.07; exp/osc2_tt), a check of 2 dB
TAIL_KICKS = 8
TAIL_KICK_CHARGE = 1e-15    # about 10 mV on the tail's 0.1 pF, a phase step near 1 ps at tt
SETTLE = 300e-9             # hold release at 2 ns; the release kicks nbias, which recovers over about 200 ns with the 41 uA bias: the free run of band 78 at tt drifted 397 ppm from 120 ns, 45 from 200 ns, 3 from 300 ns (hand run of the model bench's ring_free.sp, doc/failures.md)
# The free-running probe and the kick runs at one step, 100 steps a cycle at the noise band (600 MHz). At 50 the
# ring's phase fit left 21 fs rms against 2.8 at 100, and the ISF's mean moved 1 dB (hand run exp/osc_tt). A probe at
# 20 ps read the ring 0.1 % faster than a kick run at 33 ps, so the kicks slid 0.13 of a cycle off their planned
# phases (exp/osc_tt). At 16.5 ps the ring read 231 ppm under the CI run of ea37813's probe at 10 ps, with its
# .noise points unmoved
PROBE_STEP = 16.5e-12
# The static step run at 50 steps a cycle: nbias, tail_a, tail_b and vc within 0.30, 0.23, 0.35 and 0.55 % of the
# CI run of ea37813's gains at 100 (exp/osc2_tt); tolerance 1 % (0.09 dB of a source's L)
# The runs form a chain, each continuing the state that the one before it saved (ngspice's wrnodev, taken as .ic):
# the settling run from the hold's release to SETTLE at the static step run's step, then the probe, then the kick
# run at the probe's step. A run continued at its own step crossed zero within 40 fs of the same run unbroken
# (hand run at tt, exp/cont); one continued at a finer step settles its amplitude within RESTART.
SETTLE_STEP = 2 * PROBE_STEP   # 50 steps a cycle at 600 MHz: the settling run's and the static step run's
PROBE_TIME = 40e-9
RESTART = 10e-9             # left out of the probe's figures after its start
KICK_LEAD = 8               # cycles from the probe's last rising crossing to the first kick: the kick run's own lead
WHITE_BAND = (1e8, 1e9)     # .noise points taken as white
FLICKER_AT = 1e4            # .noise point for the flicker coefficient


# DECKS AND RUNS

def corner_lines(header, netlist):
    """Include lines of the corner header and the leaf netlist (a path, or a list of paths for hand runs)."""
    paths = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    for path in [header, *paths]:
        if not Path(path).is_file():
            raise FileNotFoundError(f"no such file: {path}")
    return "\n".join(f'.include "{Path(path).resolve()}"' for path in [header, *paths])


def fill(template, fields):
    """A deck from bench/noise: set-up files inlined, @KEY@ fields filled (the ring's set-up fields from
    ring_fields unless given), project paths set."""
    text = (DECKS / template).read_text()
    pattern = re.compile(r"(?m)^\.include \$ROOT/bench/noise/(\S+)$")
    text = pattern.sub(lambda match: (DECKS / match[1]).read_text(), text)
    if "@DCO_TAILS@" in text:
        fields = {**ring_fields(), **fields}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    text = pattern.sub(lambda match: (DECKS / match[1]).read_text(), text)
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise ValueError(f"{template}: fields not filled: {sorted(set(left))}")
    return text


def dco_with_tails():
    """ana/dco.sp as the subcircuit dco_tails, its two tail nodes added to its ports."""
    text = (ROOT / "ana" / "dco.sp").read_text()
    header = re.compile(r"(?m)^\.subckt dco (.*)$")
    if len(header.findall(text)) != 1 or not re.search(r"(?m)^\.ends", text):
        raise ValueError("ana/dco.sp: no single .subckt dco")
    return header.sub(lambda match: f".subckt dco_tails {match[1]} tail_a tail_b", text)


def ring_fields():
    """Fields of ring_setup.sp: the oscillator with its tails as ports, steps at zero."""
    return {"DCO_TAILS": dco_with_tails(),
            "NBIAS_STEP": 0, "VC_STEP": 0, "TAIL_A_STEP": 0, "TAIL_B_STEP": 0}


def simulate(folder, name, text, marker):
    """Runs one deck in the run folder; raises unless ngspice ran through and printed marker, and unless every
    operating point converged by gmin or source stepping. A singular matrix inside the stepping is not held
    fatal: at ff_cold the DAC's R-2R taps met one in a gmin step of ring_noise.sp and source stepping then
    converged (doc/failures.md, model bench). The transient fallback, which follows a failed source stepping,
    would leave a floating node where it happens to stop, so that is fatal."""
    with SLOTS:
        return spice.run_batch(folder, name, text, fatal=("source stepping failed", "no such vector"), marker=marker)


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, checked for shape and finiteness."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no such file: {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]], ndmin=2)
    except ValueError as err:
        raise ValueError(f"{path}: {err}") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise ValueError(f"{path}: {data.shape[-1] if data.ndim == 2 else 0} columns, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value not finite")
    return data


def settings_line(vdd, **params):
    return ".param " + " ".join(f"{key}={value:.10g}" for key, value in {"vsupply": vdd, **params}.items())


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level, linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float) - level
    k = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0)) if rising else np.flatnonzero((v[:-1] >= 0) & (v[1:] < 0))
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def cycle_mean(x, values):
    """Mean over one period of samples at phases x in [0, 1), trapezoidal on the periodic grid."""
    x, values = np.asarray(x, float), np.asarray(values, float)
    order = np.argsort(x)
    x, values = x[order], values[order]
    xs = np.concatenate([x, [x[0] + 1]])
    vs = np.concatenate([values, [values[0]]])
    return float(np.sum((vs[1:] + vs[:-1]) / 2 * np.diff(xs)))


def periodic(x_samples, values, x):
    """Periodic linear interpolation of samples at phases in [0, 1)."""
    x_samples, values = np.asarray(x_samples, float), np.asarray(values, float)
    order = np.argsort(x_samples)
    xs, vs = x_samples[order], values[order]
    xs = np.concatenate([xs[-1:] - 1, xs, xs[:1] + 1])
    vs = np.concatenate([vs[-1:], vs, vs[:1]])
    return np.interp(np.mod(x, 1.0), xs, vs)


# EACH DEVICE'S NOISE

# Devices of the ring decks by instance path (the device's name without its leading letter), one source each:
# the bias line's generator, filter and their lines; the DAC and its code lines; the tails' bank and
# proportional unit with their code lines. Every other device is the ring's own (cells, hold, wires, loads).
GROUPS = {
    "bias line": (r"xbias\.", r"xfilter\.", r"rpd$", r"rfast$", r"raux$"),
    "vc": (r"xdac\.", r"rd\d$"),
    "tails": (r"xdco\.xbank\.", r"xdco\.xprop\.", r"rt\d+$", r"rb\d$", r"rq$", r"ren$", r"rwin$"),
}
RING = "ring"


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real plot: {name: values}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no such file: {path}")
    data = path.read_bytes()
    split = data.find(b"Binary:\n")
    if split < 0:
        raise ValueError(f"{path}: not a binary raw file")
    lines = data[:split].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: garbled header") from None
    if "complex" in " ".join(line for line in lines if line.startswith("Flags:")):
        raise ValueError(f"{path}: complex plot")
    names = [line.split("\t")[2] for line in lines[first:first + count]]
    values = np.frombuffer(data[split + 8:], dtype="<f8")
    if len(names) != count or values.size != count * points or points < 1:
        raise ValueError(f"{path}: {values.size} values, expected {count} x {points}")
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: value not finite")
    return {name: values[:, k] for k, name in enumerate(names)}


def device_noise(vectors):
    """Frequency and each device's output noise density (V/sqrt(Hz)) from a .noise plot written with its
    device summary; raises if the devices do not make up onoise_spectrum, or if there is no summary (a run
    without it cannot tell one source's devices from another's)."""
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"noise plot without {name}")
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a device's total is a vector that extends no other; its generators extend it with _name
    known = set(names)
    extends = lambda name: any(name[:k] in known for k in range(len(name)) if name[k] == "_")
    totals = [name for name in names if not extends(name)]
    if not totals:
        raise ValueError("noise plot without each device's share (no summary points)")
    devices = {}
    for name in totals:
        path = name[len("onoise_"):].lower()
        path = path.split(".", 1)[1] if "." in path else path
        devices[path] = vectors[name]
    total = np.sqrt(sum(value ** 2 for value in devices.values()))
    if not np.allclose(total, vectors["onoise_spectrum"], rtol=1e-3, atol=0):
        raise ValueError("the devices' shares do not make up the output noise")
    return np.asarray(vectors["frequency"]), devices


def group_of(path, groups=GROUPS):
    """The source whose devices include path, or the ring; raises if two sources claim it."""
    found = [name for name, patterns in groups.items() if any(re.match(p, path) for p in patterns)]
    if len(found) > 1:
        raise ValueError(f"device {path} falls in two sources: {', '.join(found)}")
    return found[0] if found else RING


def group_spectra(devices, groups=GROUPS):
    """Power spectrum (V^2/Hz) of each source's devices together."""
    spectra = {}
    for path, density in devices.items():
        name = group_of(path, groups)
        spectra[name] = spectra.get(name, 0.0) + np.asarray(density) ** 2
    return spectra


# ISF AND HAJIMIRI ARITHMETIC

def isf_stats(x, gamma):
    """Gamma_rms and Gamma_dc of an ISF sampled at phases x (cycles)."""
    gamma = np.asarray(gamma, float)
    return float(np.sqrt(cycle_mean(x, gamma ** 2))), cycle_mean(x, gamma)


def white_phase_noise(gamma_rms, noise_a2_hz, q_max, offset_hz):
    """L(df) of one white source, Hajimiri's Gamma_rms^2 i_n^2/df / (2 q_max^2 dw^2), as a power ratio."""
    return gamma_rms ** 2 * noise_a2_hz / (2 * q_max ** 2 * (2 * np.pi * np.asarray(offset_hz, float)) ** 2)


def flicker_corner(device_corner_hz, gamma_dc, gamma_rms):
    """1/f^3 corner of the phase noise from a device flicker corner: f_1/f (Gamma_dc / Gamma_rms)^2."""
    return device_corner_hz * (gamma_dc / gamma_rms) ** 2


def fom(l_dbc, f0_hz, offset_hz, power_w):
    """Oscillator figure of merit, dBc/Hz: -L + 20 log(f0/df) - 10 log(P/1 mW)."""
    return -l_dbc + 20 * np.log10(f0_hz / offset_hz) - 10 * np.log10(power_w / 1e-3)


def phase_per_charge(step_s, period, charge):
    """Phase shift per charge, rad/C, of a kick that moved the later edges by step_s (later = phase lag)."""
    return -2 * np.pi * step_s / period / charge


def phase_fit(events, kicks_at, period, skip):
    """Phase step of each kick from crossing times of one run.

    events: crossing times (s) of the differential ring voltage, rising and falling, each with its direction;
    a common period, a drift, a rising/falling offset and one step per kick are fitted, leaving out the
    crossings within skip periods after each kick. Returns the steps (s, positive = later) and the residual rms.
    """
    times, rising = events
    order = np.argsort(times)
    times, rising = np.asarray(times)[order], np.asarray(rising)[order]
    n = np.round((times - times[0]) / (period / 2))
    if np.any(np.abs(np.diff(n) - 1) > 0):
        raise ValueError("crossings are not one every half period")
    keep = np.ones(len(times), bool)
    for t in kicks_at:
        keep &= ~((times > t - period / 4) & (times < t + skip * period))
    span = times[-1] - times[0]
    u = (times - times[0]) / span
    columns = [np.ones_like(u), n, u ** 2, u ** 3, rising.astype(float)]
    columns += [(times > t).astype(float) for t in kicks_at]
    matrix = np.column_stack(columns)[keep]
    if matrix.shape[0] < 2 * matrix.shape[1]:
        raise ValueError("too few crossings between the kicks")
    solution, *_ = np.linalg.lstsq(matrix, times[keep], rcond=None)
    residual = times[keep] - matrix @ solution
    return solution[5:], float(np.sqrt(np.mean(residual ** 2)))


def split_spectrum(f, s):
    """White level A (A^2/Hz) and flicker coefficient B (A^2) of S(f) = A + B/f from a .noise spectrum."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    band = (f >= WHITE_BAND[0]) & (f <= WHITE_BAND[1])
    low = np.argmin(np.abs(f - FLICKER_AT))
    if not np.any(band) or abs(np.log10(f[low] / FLICKER_AT)) > 0.1:
        raise ValueError("noise spectrum does not span the white band and the flicker point")
    white = float(np.min(s[band]))
    flicker = max(float(s[low] - white), 0.0) * f[low]
    return white, flicker


# OSCILLATOR

def kick_source(name, node, kicks):
    """A probe source and a current source of (time, charge) triangles into node."""
    points = ["0 0"]
    for t, q in kicks:
        peak = 2 * q / KICK_WIDTH
        points += [f"{t - KICK_WIDTH / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_WIDTH / 2:.6e} 0"]
    wave = "PWL(" + " ".join(points) + ")" if kicks else "0"
    return f"V{name} {name}_probe 0 0\nI{name} {name}_probe {node} {wave}"


def hold_lines(folder, start):
    """The hold's source: released at 2 ns, or, continuing the state that run `start` saved, released already."""
    if start is None:
        return "VHOLD holds 0 PULSE({vsupply} 0 2n 100p 100p 1 2)\nRHOLD holds hold 2k"
    state = (Path(folder) / f"{start}.ic").resolve()
    if not state.is_file() or ".ic v(r0)" not in state.read_text():
        raise FileNotFoundError(f"no saved ring state at {state}")
    return f'VHOLD holds 0 0\nRHOLD holds hold 2k\n.include "{state}"'


def ring_run(folder, corner, vdd, band, code, name, t_stop, step, kicks=(), tail_kicks=(), start=None):
    """Transient of the free-running ring from the hold's release, or continuing the state that run `start`
    saved; kicks and tail_kicks are (time, charge) triangles into r0 and tail_a. The run saves its end state."""
    source = kick_source("kick", "r0", kicks) + "\n" + kick_source("kicktail", "tail_a", tail_kicks)
    text = fill("ring_tran.sp", {"CORNER": corner, "NAME": name, "KICKS": source, "HOLD": hold_lines(folder, start),
                                 "SETTINGS": settings_line(vdd, band=band, code=code, tstep=step, tstop=t_stop,
                                                           bias_fast=1)})
    simulate(folder, name, text, "ring_tran_done")
    data = read_table(Path(folder) / f"{name}.data", 12)
    t = data[:, 0]
    if t[-1] < 0.99 * t_stop:
        raise RuntimeError(f"{name}: transient stopped at {t[-1]:.3e} s")
    return {"t": t, "v": {node: data[:, 1 + k] for k, node in enumerate(RING_NODES)},
            "i_core": -data[:, 5], "i_kick": data[:, 6], "i_kick_tail": data[:, 7],
            "tail_a": data[:, 8], "tail_b": data[:, 9], "nbias": data[:, 10], "vc": data[:, 11]}


def differential_events(run):
    """Crossings of r0 - r180, rising and falling, and of r90 - r270 rising."""
    t = run["t"]
    d0 = run["v"]["r0"] - run["v"]["r180"]
    up, down = crossings(t, d0, 0, True), crossings(t, d0, 0, False)
    quarter = crossings(t, run["v"]["r90"] - run["v"]["r270"], 0, True)
    return up, down, quarter


def free_running(run, vdd, after=SETTLE):
    """Frequency, core power, node lags and the node voltages at BIAS_POINTS phases of the last full cycle, from
    the run's crossings after `after`."""
    t = run["t"]
    up, down, quarter = differential_events(run)
    up = up[up > after]
    if len(up) < 10:
        raise RuntimeError("the ring did not run after hold release")
    half = len(up) // 2
    periods = np.diff(up)
    period = float(np.mean(periods[half:]))
    drift = abs(np.mean(periods[half:]) - np.mean(periods[:half])) / period
    if drift > 5e-4:
        raise RuntimeError(f"the ring had not settled: period moved {drift * 1e6:.0f} ppm over the run")
    swing = float(np.ptp(run["v"]["r0"][t > up[half]]))
    if swing < 0.25 * vdd:
        raise RuntimeError(f"ring swing only {swing:.3f} V")
    start, stop = up[half], up[-1]
    inside = (t >= start) & (t <= stop)
    power = vdd * float(np.trapezoid(run["i_core"][inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    lag90 = np.mod((quarter[quarter > start][0] - start) / period, 1.0)
    lags = {"r0": 0.0, "r90": lag90, "r180": 0.5, "r270": np.mod(lag90 + 0.5, 1.0)}
    x = np.arange(BIAS_POINTS) / BIAS_POINTS
    held = {node: np.interp(up[-2] + x * period, t, run["v"][node]) for node in RING_NODES}
    mean = lambda values: float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return {"f_hz": 1 / period, "power_w": power, "lags": lags, "phase_x": x, "held": held,
            "last_up": float(up[-1]), "swing_v": swing,
            # running means: the tails' voltages, a tail's current (half the core's), nbias and vc
            **({key: mean(run[key]) for key in ("tail_a", "tail_b", "nbias", "vc")} if "tail_a" in run else {}),
            "tail_current_a": power / vdd / 2}


def kick_plans(ring, runs=None, lead=2):
    """Kicks of KICK_RUNS transients (or runs): each with its share of the ring's kicks into r0, then its share of
    the tail's into tail_a, the runs' phases interleaved, the first kick `lead` cycles after the ring's last rising
    crossing; (name, kicks, tail kicks) of each and the runs' end."""
    runs = runs or KICK_RUNS
    period = 1 / ring["f_hz"]
    first = ring["last_up"] + lead * period
    plans = []
    for run in range(runs):
        kicks, tail_kicks = [], []
        for j in range(KICKS // runs):
            phase = (runs * j + run + 0.5) / KICKS
            kicks.append((first + (j * KICK_SPACING + phase) * period, KICK_CHARGE))
        for j in range(TAIL_KICKS // runs):
            phase = (runs * j + run + 0.5) / TAIL_KICKS
            tail_kicks.append((first + ((KICKS // runs + j) * KICK_SPACING + phase) * period, TAIL_KICK_CHARGE))
        plans.append((f"ring_kicks{run}", kicks, tail_kicks))
    t_stop = first + ((KICKS + TAIL_KICKS) // runs * KICK_SPACING + KICK_SKIP + 4) * period
    return plans, t_stop


def kick_isf(ring, plans, runs, after=SETTLE):
    """Phase per charge, rad/C, at r0 (KICKS phases of the cycle) and at tail_a (TAIL_KICKS phases) from the
    kick runs' crossings after `after`, and the phase fit's worst residual."""
    period = 1 / ring["f_hz"]
    found = {"r0": ([], []), "tail_a": ([], [])}
    residuals = []
    for (name, kicks, tail_kicks), run in zip(plans, runs):
        up, down, _ = differential_events(run)
        up, down = up[up > after], down[down > after]
        times = np.concatenate([up, down])
        rising = np.concatenate([np.ones(len(up), bool), np.zeros(len(down), bool)])
        charge = np.concatenate([check_kicks(run["t"], run["i_kick"], kicks),
                                 check_kicks(run["t"], run["i_kick_tail"], tail_kicks)])
        at = [t for t, _ in kicks + tail_kicks]
        steps, residual = phase_fit((times, rising), at, period, KICK_SKIP)
        residuals.append(residual)
        nodes = ["r0"] * len(kicks) + ["tail_a"] * len(tail_kicks)
        for node, t, dt, q in zip(nodes, at, steps, charge):
            before = up[up <= t][-1]
            found[node][0].append(np.mod((t - before) / period, 1.0))
            found[node][1].append(phase_per_charge(dt, period, q))
    isf = {}
    for node, (x, sensitivity) in found.items():
        x, sensitivity = np.array(x), np.array(sensitivity)
        order = np.argsort(x)
        isf[node] = (x[order], sensitivity[order])
    return isf, max(residuals)


def check_kicks(t, i, kicks):
    """Charge of each kick as its source delivered it; raises if a kick is missing."""
    charge = []
    for at, q in kicks:
        inside = (t >= at - KICK_WIDTH) & (t <= at + KICK_WIDTH)
        delivered = abs(float(np.trapezoid(i[inside], t[inside])))
        if not 0.9 * q < delivered < 1.1 * q:
            raise RuntimeError(f"kick at {at:.4e} s delivered {delivered:.3e} C, not {q:.3e}")
        charge.append(delivered)
    return np.array(charge)


# Each stage's second node is its first half a cycle on: r180 at bias point m + 6 read r0's noise at m within 0.3 %
# (white) and 0.6 % (flicker), r270 r90's within 0.7 and 1.2 % (tt, hand run of the deck with every node,
# exp/rn). The deck runs .noise at r0 and r90 alone, half the run.
RUN_NODES = ("r0", "r90")
MIRROR = {"r180": "r0", "r270": "r90"}


def mirrored(values):
    """{node: values at the bias points} of every ring node from those of RUN_NODES: the other node of each stage
    is its run node half a cycle on (BIAS_POINTS even, evenly over the cycle)."""
    if BIAS_POINTS % 2 or set(values) != set(RUN_NODES):
        raise ValueError(f"{BIAS_POINTS} bias points or nodes {sorted(values)}: no half-cycle mirror")
    half = BIAS_POINTS // 2
    return {**values, **{node: np.roll(np.asarray(values[run]), -half) for node, run in MIRROR.items()}}


def ring_bias_noise(folder, corner, vdd, band, code, ring):
    """Short-circuit noise of each ring node from the ring's own devices, and r0's capacitance, at the bias
    points. The bias line's, the tails' and the DAC's devices are left out: they are sources of their own."""
    fields = {"CORNER": corner, "NAME": "ring_noise", "F0": f"{ring['f_hz']:.6e}",
              "NODES": " ".join(node[1:] for node in RUN_NODES),
              "SETTINGS": settings_line(vdd, band=band, code=code, bias_fast=0)}
    for node in RING_NODES:
        fields[f"LIST{node[1:]}"] = " ".join(f"{v:.6f}" for v in ring["held"][node])
    simulate(folder, "ring_noise", fill("ring_noise.sp", fields), "ring_noise_done")
    white = {node: np.zeros(BIAS_POINTS) for node in RUN_NODES}
    flicker = {node: np.zeros(BIAS_POINTS) for node in RUN_NODES}
    left_out = {name: 0.0 for name in GROUPS}
    capacitance = np.zeros(BIAS_POINTS)
    for m in range(BIAS_POINTS):
        for node in RUN_NODES:
            raw = Path(folder) / f"ring_noise_noise_{node[1:]}_{m}.raw"
            f, devices = device_noise(read_raw(raw))
            raw.unlink()  # 1 MB a point and node, each device's share
            spectra = ring_only(group_spectra(devices))
            white[node][m], flicker[node][m] = split_spectrum(f, spectra[RING])
            for name in GROUPS:
                left_out[name] += float(spectra[name][np.argmin(np.abs(f - FLICKER_AT))]) / (2 * BIAS_POINTS)
        admittance = read_table(Path(folder) / f"ring_noise_admittance_{m}.data", 3)
        capacitance[m] = abs(admittance[0, 2]) / (2 * np.pi * admittance[0, 0])
    return mirrored(white), mirrored(flicker), capacitance, left_out


def ring_only(spectra):
    """A ring node's spectra by source, checked to hold the others apart: a run in which the bias line's,
    the tails' or the DAC's devices do not show cannot have left them out of the ring's own noise."""
    missing = [name for name in GROUPS if name not in spectra]
    if RING not in spectra or missing:
        raise ValueError(f"ring node noise without the devices of {', '.join(missing) or 'the ring'}")
    return spectra


def oscillator_noise(folder, header, netlist, vdd, band, code):
    """Phase noise of the free-running ring at one band and DAC code, by source: the ring's own devices
    through the ring nodes' ISF (kicks and .noise at bias points), the bias line, the tails and vc by a
    static step and their .noise (oscillator_sources)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_lines(header, netlist)
    # the chain: the settling run, the probe continuing it at the kick runs' step, the kick runs continuing the
    # probe (their time counted from its end), and the static steps continuing the settling run at its own step
    ring_run(folder, corner, vdd, band, code, "ring_settle", SETTLE, SETTLE_STEP)
    probe = ring_run(folder, corner, vdd, band, code, "ring_free", PROBE_TIME, PROBE_STEP, start="ring_settle")
    ring = free_running(probe, vdd, after=RESTART)
    plans, t_stop = kick_plans(dict(ring, last_up=ring["last_up"] - probe["t"][-1]), lead=KICK_LEAD)
    # every ngspice run of the part in one pool, so that JOBS bounds them
    with ThreadPoolExecutor(JOBS) as pool:
        kick_jobs = [pool.submit(ring_run, folder, corner, vdd, band, code, name, t_stop, PROBE_STEP, kicks,
                                 tail_kicks, "ring_free") for name, kicks, tail_kicks in plans]
        noise_job = pool.submit(ring_bias_noise, folder, corner, vdd, band, code, ring)
        step_job = pool.submit(static_steps, folder, corner, vdd, band, code, ring, SETTLE_STEP, "ring_settle")
        slow_job = pool.submit(slow_noise, folder, corner, vdd, band, code, ring)
        isf, residual = kick_isf(ring, plans, [job.result() for job in kick_jobs], after=2 / ring["f_hz"])
        white, flicker, capacitance, left_out = noise_job.result()
        gains = step_job.result()
        slow = slow_job.result()
    x, sensitivity = isf["r0"]
    osc = hajimiri(ring, x, sensitivity, residual, white, flicker, capacitance)
    tail_isf = -cycle_mean(*isf["tail_a"]) / (2 * np.pi)
    tail_x, tail_p = isf["tail_a"]
    osc.update(sources=oscillator_sources(osc, gains, slow), gains=gains, tail_isf_hz_per_a=tail_isf,
               tail_isf_rms_over_mean_db=10 * np.log10(cycle_mean(tail_x, tail_p ** 2) / cycle_mean(tail_x, tail_p) ** 2),
               left_out_at_flicker_point=left_out, l_scale=1.0)
    write_summary(folder, "oscillator", osc)
    return osc


# SLOW SOURCES: STATIC STEP AND .NOISE

STEP_NBIAS_V = 1e-3         # on the oscillator's nbias port
STEP_TAIL = 0.01            # of the tail's current
STEP_VC_CODES = 1           # DAC codes on vc
STEP_RAMP = 100e-12
STEP_MEASURE = 25e-9        # 15 cycles at 600 MHz
# nbias_q recovers from a step in about 10 ns, but the ring follows its port at once, and K is read against the
# port's measured mean over the window
STEP_SETTLE = {"nbias": 10e-9, "tail_a": 10e-9, "tail_b": 10e-9, "vc": 10e-9}
SLOW_SOURCES = ("nbias", "tail_a", "tail_b", "vc")


def step_windows(start=SETTLE):
    """(source, sign, start, stop) of each step, + then -, each source in turn from start."""
    windows = []
    for source in SLOW_SOURCES:
        for sign in (1, -1):
            stop = start + STEP_SETTLE[source] + STEP_MEASURE
            windows.append((source, sign, start, stop))
            start = stop
    return windows


def step_wave(windows, source, amount):
    """PWL text of one stepped source over the windows."""
    points, value = [(0.0, 0.0)], 0.0
    for name, sign, start, _ in windows:
        new = sign * amount if name == source else 0.0
        if new != value:
            points += [(start, value), (start + STEP_RAMP, new)]
            value = new
    end = windows[-1][3]
    if value:
        points += [(end, value), (end + STEP_RAMP, 0.0)]
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def window_frequency(t, difference, start, stop):
    """Mean frequency from the rising crossings of a differential voltage between start and stop."""
    up = crossings(t, difference)
    up = up[(up >= start) & (up <= stop)]
    if len(up) < 5:
        raise RuntimeError(f"only {len(up)} ring cycles from {start:.3e} to {stop:.3e} s")
    return 1 / np.polyfit(np.arange(len(up)), up, 1)[0]


def step_gains(t, difference, applied, windows):
    """Frequency per unit (Hz/V, Hz/A) of each stepped source by central difference between its + and -
    windows; applied {source: values over t} is what reached the node (the nominal step where ideal)."""
    found = {}
    for source in SLOW_SOURCES:
        pair = [w for w in windows if w[0] == source]
        if len(pair) != 2:
            raise ValueError(f"{source}: {len(pair)} step windows")
        f, u = [], []
        for _, sign, start, stop in pair:
            begin = start + STEP_SETTLE[source]
            f.append(window_frequency(t, difference, begin, stop))
            inside = (t >= begin) & (t <= stop)
            u.append(float(np.mean(applied[source][inside])))
        if not abs(u[0] - u[1]) > 0:
            raise RuntimeError(f"{source}: the step did not reach the node")
        found[source] = (f[0] - f[1]) / (u[0] - u[1])
    return found


def static_steps(folder, corner, vdd, band, code, ring, t_step, start=None):
    """Frequency per unit of nbias (Hz/V at the oscillator's port), each tail (Hz/A drawn from it) and vc
    (Hz/V), from one transient that steps each in turn: after SETTLE from the hold's release, or from its start
    where it continues the settled state that run `start` saved."""
    windows = step_windows(SETTLE if start is None else 0.0)
    tail = STEP_TAIL * ring["tail_current_a"]
    amounts = {"nbias": STEP_NBIAS_V, "tail_a": tail, "tail_b": tail, "vc": STEP_VC_CODES * vdd / 128}
    fields = {"CORNER": corner, "NAME": "ring_step", "HOLD": hold_lines(folder, start),
              "SETTINGS": settings_line(vdd, band=band, code=code, tstep=t_step, tstop=windows[-1][3], bias_fast=1),
              "NBIAS_STEP": step_wave(windows, "nbias", amounts["nbias"]),
              "TAIL_A_STEP": step_wave(windows, "tail_a", amounts["tail_a"]),
              "TAIL_B_STEP": step_wave(windows, "tail_b", amounts["tail_b"]),
              "VC_STEP": step_wave(windows, "vc", amounts["vc"])}
    simulate(folder, "ring_step", fill("ring_step.sp", fields), "ring_step_done")
    data = read_table(Path(folder) / "ring_step.data", 5)
    t = data[:, 0]
    if t[-1] < 0.99 * windows[-1][3]:
        raise RuntimeError(f"ring_step: transient stopped at {t[-1]:.3e} s")
    nominal = lambda source: np.array([next((s * amounts[source] for n, s, a, b in windows
                                             if n == source and a <= x < b), 0.0) for x in t])
    applied = {"nbias": data[:, 3], "vc": data[:, 4], "tail_a": nominal("tail_a"), "tail_b": nominal("tail_b")}
    return step_gains(t, data[:, 1] - data[:, 2], applied, windows)


def slow_noise(folder, corner, vdd, band, code, ring):
    """Each device's noise at the slow sources' nodes: v(nbias_dco) and v(vc) (V/sqrt(Hz)) and the held tails'
    currents (A/sqrt(Hz)), the ring at its first bias point and the tails at their running mean."""
    fields = {"CORNER": corner, "NAME": "slow_noise", "SETTINGS": settings_line(vdd, band=band, code=code, bias_fast=0),
              "TAIL_A": f"{ring['tail_a']:.6f}", "TAIL_B": f"{ring['tail_b']:.6f}",
              **{f"R{node[1:]}": f"{ring['held'][node][0]:.6f}" for node in RING_NODES}}
    simulate(folder, "slow_noise", fill("slow_noise.sp", fields), "slow_noise_done")
    found = {}
    for output, name in (("sa", "tail_a"), ("sb", "tail_b"), ("nbias_dco", "nbias"), ("vc", "vc")):
        found[name] = device_noise(read_raw(Path(folder) / f"slow_noise_{output}.raw"))
    return found


def oscillator_sources(osc, gains, slow):
    """Frequency noise S_f (Hz^2/Hz) of each source on the slow runs' grid, so that L(f) = S_f / (2 f^2):
    ring thermal and ring flicker from the ISF; the bias line and vc as K^2 S(f) of their own devices; the
    tails as sum over their devices of (K_a i_a + K_b i_b)^2, a device counted once with what it puts
    into both tails (the segment switches serve both halves)."""
    f = None
    for name, (grid, _) in slow.items():
        if f is None:
            f = grid
        elif len(grid) != len(f) or not np.allclose(grid, f):
            raise ValueError(f"{name}: another frequency grid")
    white = 2 * (1e6) ** 2 * 10 ** (osc["white_dbc_1mhz"] / 10)
    by_node = {name: group_spectra(devices) for name, (_, devices) in slow.items()}
    for name, source in (("nbias", "bias line"), ("vc", "vc")):
        if source not in by_node[name]:
            raise ValueError(f"no {source} devices at {name}")
    tail_devices = [path for path in slow["tail_a"][1] if group_of(path) == "tails"]
    if not tail_devices:
        raise ValueError("no tail devices at the tails")
    tails = sum((abs(gains["tail_a"]) * slow["tail_a"][1][d] + abs(gains["tail_b"]) * slow["tail_b"][1][d]) ** 2
                for d in tail_devices)
    spectra = {
        "ring thermal": np.full(len(f), white),
        "ring flicker": white * osc["flicker_corner_hz"] / f,
        "tails": tails,
        "bias line": gains["nbias"] ** 2 * by_node["nbias"]["bias line"],
        "vc": gains["vc"] ** 2 * by_node["vc"]["vc"],
    }
    return assemble(f, spectra)


def assemble(f, spectra):
    """Sources {name: {"f_hz", "sf"}} of the oscillator; raises on a name given twice in another spelling,
    on a source without a finite, non-negative spectrum, or on a grid of the wrong length."""
    seen = {}
    for name in spectra:
        key = " ".join(name.lower().split())
        if key in seen:
            raise ValueError(f"source {name} given twice")
        seen[key] = name
    sources = {}
    for name, sf in spectra.items():
        sf = np.asarray(sf, float)
        if sf.shape != np.shape(f) or not np.all(np.isfinite(sf)) or np.any(sf < 0):
            raise ValueError(f"{name}: spectrum not usable")
        sources[name] = {"f_hz": np.asarray(f, float), "sf": sf}
    return sources


def source_l(source, offsets_hz):
    """L(f) of one source, a power ratio: S_f / (2 f^2), S_f interpolated in log-log, 1/f below its grid and
    flat above it."""
    f = np.asarray(offsets_hz, float)
    grid, sf = np.asarray(source["f_hz"], float), np.maximum(np.asarray(source["sf"], float), 1e-300)
    inside = np.exp(np.interp(np.log(np.clip(f, grid[0], grid[-1])), np.log(grid), np.log(sf)))
    below = sf[0] * grid[0] / np.minimum(f, grid[0])
    return np.where(f < grid[0], below, inside) / (2 * f ** 2)


def hajimiri(ring, x, sensitivity, residual, white, flicker, capacitance):
    """The oscillator's figures from the phase sensitivity of r0 and the nodes' noise over the cycle.

    A charge dq into node k at phase x moves the phase by p_k(x) dq, with p_k = Gamma_k / q_max and
    p_k(x) = p_r0(x - lag_k) by the ring's symmetry. With node k's short-circuit noise current
    S_k(f, x) = A_k(x) + B_k(x) / f (one-sided, A^2/Hz) from .noise at the cycle's voltages (Hajimiri and Lee):
        L(df) = sum_k mean_x p_k^2 A_k / (2 (2 pi df)^2)                  white, -20 dB/dec
              + sum_k (mean_x p_k sqrt(B_k))^2 / (2 (2 pi df)^2 df)      flicker, -30 dB/dec
    Each node's sources are one process modulated over the cycle; the nodes are independent (correlated
    common-mode flicker of a stage's two nodes would add up to 3 dB to the flicker part).
    """
    f0, power = ring["f_hz"], ring["power_w"]
    q_max = float(np.mean(capacitance)) * ring["swing_v"] / 2
    gamma_rms, gamma_dc = isf_stats(x, sensitivity * q_max)
    c_white, c_flicker = 0.0, 0.0
    for node in RING_NODES:
        p = periodic(x, sensitivity, ring["phase_x"] - ring["lags"][node])
        c_white += cycle_mean(ring["phase_x"], p ** 2 * white[node]) / 2
        c_flicker += cycle_mean(ring["phase_x"], p * np.sqrt(flicker[node])) ** 2 / 2
    if not c_white > 0:
        raise RuntimeError("no white noise at the ring nodes")
    white_1mhz = c_white / (2 * np.pi * 1e6) ** 2
    white_dbc = 10 * np.log10(white_1mhz)
    return {"f_hz": f0, "power_w": power, "white_dbc_1mhz": float(white_dbc),
            "flicker_corner_hz": float(c_flicker / c_white), "fom_dbc": float(fom(white_dbc, f0, 1e6, power)),
            "isf_rms": gamma_rms, "isf_dc": gamma_dc, "q_max_c": q_max, "isf_x": x, "isf": sensitivity * q_max,
            "fit_residual_s": residual, "swing_v": ring["swing_v"]}


# BIAS PATH AT THE OPENING
# The loop model's bias state (model/plant.py): the line's step when the bypass opens, the noise that the opening
# freezes, where the line settles against the bypassed one (the leakage of the gates behind the resistor) and the
# filter's time constant. One short deck on the same set-up as the static step, at its band and code, the ring
# held as in ALIGN's hand-over.

BIAS_OPEN_AT = 10e-9
BIAS_EDGE = 100e-12
BIAS_AFTER = 100e-9         # the step read this long after the opening, when the leakage has moved the line by a quarter per cent of its sag (tau 40 us)
BIAS_TSTEP = 0.5e-9
BIAS_RELTOL = 1e-4          # the step is some 20 uV on 0.6 V: 1e-5 reads it within 0.3 uV at tt, the default 3 uV off
BIAS_PRINTED = ("closed_v", "sag_mv", "drive_offset_mv")


def bias_path(folder, header, netlist, vdd, band, code):
    """The line's settled offset with the bypass open against closed (sag_mv), its step BIAS_AFTER after the
    opening (step_mv), the noise that the opening freezes (frozen_mv, rms), the driver's offset from the open line
    (drive_offset_mv), the closed line (closed_v) and the filter's time constant (tau_s) from the -3 dB point of
    nbias_q against the driver."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wave = [0.0, vdd, BIAS_OPEN_AT, vdd, BIAS_OPEN_AT + BIAS_EDGE, 0.0]
    fields = {"CORNER": corner_lines(header, netlist), "NAME": "bias_open",
              "SETTINGS": settings_line(vdd, band=band, code=code, bias_fast=1), "RELTOL": f"{BIAS_RELTOL:g}",
              "FAST_HIGH": f"{vdd:.6g}", "FAST_WAVE": "[ " + " ".join(f"{x:.6g}" for x in wave) + " ]",
              "TSTEP": f"{BIAS_TSTEP:.3e}", "TSTOP": f"{BIAS_OPEN_AT + BIAS_AFTER + 5e-9:.6e}"}
    log = simulate(folder, "bias_open", fill("bias_open.sp", fields), "bias_open_done")
    figures = bias_printed(log)
    ac = read_table(folder / "bias_open_ac.data", 3)
    figures["tau_s"] = pole_time_constant(ac[:, 1], ac[:, 2])
    tran = read_table(folder / "bias_open_tran.data", 3)
    figures["step_mv"] = 1e3 * opening_step(tran[:, 0], tran[:, 1], tran[:, 2], vdd)
    closed = read_table(folder / "bias_open_closed.data", 2)
    opened = read_table(folder / "bias_open_open.data", 2)
    if closed.shape != opened.shape or not np.allclose(closed[:, 0], opened[:, 0]):
        raise ValueError("bias deck: the closed and open noise runs differ in frequency")
    figures["frozen_mv"] = 1e3 * frozen_noise(closed[:, 0], closed[:, 1], opened[:, 1])
    return figures


def frozen_noise(f, closed, opened):
    """Rms of the noise that the opening freezes, V: the closed line's spectrum beyond the open one's (V/rtHz),
    integrated over f. Where the open line is the noisier (the filter's own resistor, near its pole) nothing
    is frozen."""
    f, closed, opened = (np.asarray(x, float) for x in (f, closed, opened))
    if len(f) < 3 or np.any(np.diff(f) <= 0) or not (np.all(np.isfinite(closed)) and np.all(np.isfinite(opened))):
        raise ValueError("noise spectra not rising sweeps of finite values")
    if np.any(closed < 0) or np.any(opened < 0):
        raise ValueError("a noise spectrum below zero")
    excess = np.clip(closed ** 2 - opened ** 2, 0.0, None)
    return float(np.sqrt(np.trapezoid(excess, f)))


def opening_step(t, line, fast, vdd):
    """The line's move from just before fast falls to BIAS_AFTER after it, V; raises unless fast falls once
    within the run and the run reaches the reading."""
    falls = crossings(t, fast, vdd / 2, rising=False)
    if len(falls) != 1 or crossings(t, fast, vdd / 2).size:
        raise ValueError(f"fast crossed half the supply {len(falls)} times falling, not once")
    if t[-1] < falls[0] + BIAS_AFTER:
        raise ValueError(f"the run ends {(t[-1] - falls[0]) * 1e9:.1f} ns after the opening")
    before, after = np.interp([falls[0] - 1e-9, falls[0] + BIAS_AFTER], t, line)
    return float(after - before)


def bias_printed(log):
    """The bias deck's printed figures {name: value}; raises unless each is printed once as a finite number."""
    figures = {}
    for name in BIAS_PRINTED:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise ValueError(f"bias deck: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"bias deck: {name} = {found[0]} is no number") from None
        if not np.isfinite(value):
            raise ValueError(f"bias deck: {name} not finite")
        figures[name] = value
    return figures


def pole_time_constant(f, transfer):
    """1 / (2 pi f_3dB) of a low-pass: the first frequency at which |transfer| falls 3 dB under its level at the
    lowest frequency, interpolated in log f. Raises unless the sweep starts flat and passes the -3 dB point."""
    f, gain = np.asarray(f, float), np.abs(np.asarray(transfer, float))
    if len(f) < 3 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(gain)) or not gain[0] > 0:
        raise ValueError("transfer not a rising sweep of finite values")
    gain = gain / gain[0]
    if abs(gain[1] - 1) > 0.01:
        raise ValueError(f"transfer not flat at {f[0]:.3g} Hz: {gain[1]:.3f} one point on")
    below = np.flatnonzero(gain < 1 / np.sqrt(2))
    if not len(below):
        raise ValueError(f"transfer does not fall 3 dB by {f[-1]:.3g} Hz")
    k = below[0]
    x = np.log([f[k - 1], f[k]])
    corner = np.exp(np.interp(-0.5 * np.log(2), np.log(gain[[k, k - 1]]), x[::-1]))
    return float(1 / (2 * np.pi * corner))


def bias_ppm(mv, hz_per_volt, f0_hz):
    """Frequency offset, ppm, of a change of mv on the oscillator's nbias port: 1e6 K dV / f0."""
    if not (np.isfinite(mv) and np.isfinite(hz_per_volt) and f0_hz > 0):
        raise ValueError(f"bias step {mv} mV, K {hz_per_volt} Hz/V, f0 {f0_hz} Hz")
    if not hz_per_volt > 0:
        raise ValueError(f"the oscillator must speed up with nbias: K {hz_per_volt:.4g} Hz/V")
    return 1e6 * hz_per_volt * mv * 1e-3 / f0_hz


# PHASE NOISE AND PHASE STEPS

def phase_noise_dbc(osc, offsets_hz):
    """L(f) of the free-running oscillator, dBc/Hz: the sum of its sources' L(f) (as powers, the sources being
    independent) times l_scale, or without sources -20 dB/dec from white_dbc_1mhz, -30 dB/dec below the corner."""
    f = np.asarray(offsets_hz, float)
    if np.any(f <= 0):
        raise ValueError("offsets must be positive")
    if "sources" in osc:
        if not osc["sources"]:
            raise ValueError("an oscillator without sources")
        return 10 * np.log10(osc.get("l_scale", 1.0) * sum(source_l(s, f) for s in osc["sources"].values()))
    white = 10 ** (osc["white_dbc_1mhz"] / 10) * (1e6 / f) ** 2
    return 10 * np.log10(white * (1 + osc["flicker_corner_hz"] / f))


def rms_jitter(osc, f_low, f_high, highpass_hz=0.0, points=2000):
    """rms time jitter, s, of L(f) from f_low to f_high, with an optional first-order loop high-pass."""
    f = np.logspace(np.log10(f_low), np.log10(f_high), points)
    ssb = 10 ** (phase_noise_dbc(osc, f) / 10) * f ** 2 / (f ** 2 + highpass_hz ** 2)
    return float(np.sqrt(2 * np.trapezoid(ssb, f)) / (2 * np.pi * osc["f_hz"]))


def step_spectrum(osc, f_ref, f):
    """One-sided PSD, s^2/Hz, of the free-running phase (as time) added in each reference cycle."""
    time_psd = 2 * 10 ** (phase_noise_dbc(osc, f) / 10) / (2 * np.pi * osc["f_hz"]) ** 2
    return time_psd * 4 * np.sin(np.pi * f / f_ref) ** 2


def oscillator_phase_steps(osc, f_ref, cycles, seed):
    """Seeded sequence, s: free-running phase of the oscillator added in each reference cycle (white and flicker)."""
    if cycles < 2:
        raise ValueError("need at least two cycles")
    f = np.fft.rfftfreq(cycles, 1 / f_ref)
    psd = np.zeros_like(f)
    psd[1:] = step_spectrum(osc, f_ref, f[1:])
    rng = np.random.default_rng(seed)
    spectrum = np.sqrt(psd * f_ref * cycles / 4) * (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f)))
    if cycles % 2 == 0:
        spectrum[-1] = np.sqrt(psd[-1] * f_ref * cycles / 2) * rng.standard_normal()
    return np.fft.irfft(spectrum, cycles)


# SINGLE EVENTS: REFERENCE EDGE AND DETECTOR DECISION

EVENT_KICK_WIDTH = 10e-12
EVENT_STEP = 2e-12
FLICKER_BAND = (10e3, 25e6)  # the jitter row's band, over which the flicker of a single event wanders


def triangle(at, charge, width=EVENT_KICK_WIDTH):
    """PWL current source text of one triangular kick."""
    peak = 2 * charge / width
    return f"PWL(0 0 {at - width / 2:.6e} 0 {at:.6e} {peak:.6e} {at + width / 2:.6e} 0)"


def copies(template, jobs):
    """Copies of a circuit block from bench/noise, one for each job {field: text}: K (index), NODE (kicked
    net), WAVE (kick source), and any other field of the block."""
    text = (DECKS / template).read_text()
    blocks = []
    for job in jobs:
        block = text
        for key, value in job.items():
            block = block.replace(f"@{key}@", str(value))
        blocks.append(block)
    return "\n".join(blocks)


def held_fields(nets, voltages):
    """Deck fields that hold nets {name: net} at voltages {name: array} and read each held node's current."""
    names = list(nets)
    held = "\n".join(f"Vh_{name} {nets[name]} 0 0\nHs_{name} s_{name} 0 Vh_{name} 1" for name in names)
    lists = "\n".join(f"compose list_{name} values " + " ".join(f"{v:.6f}" for v in voltages[name])
                      for name in names)
    alters = "\n".join(f"  alter vh_{name} dc = list_{name}[k]" for name in names)
    return {"HELD": held, "LISTS": lists, "ALTERS": alters, "POINTS": len(voltages[names[0]])}


def event_noise(folder, name, template, fields, noisy, points):
    """White level and flicker coefficient of each noisy node's short-circuit current at each bias point."""
    fields = dict(fields, NAME=name, NODES=" ".join(noisy))
    simulate(folder, name, fill(template, fields), f"{template.split('.')[0]}_done")
    white = {node: np.zeros(points) for node in noisy}
    flicker = {node: np.zeros(points) for node in noisy}
    for node in noisy:
        for m in range(points):
            data = read_table(Path(folder) / f"{name}_noise_{node}_{m}.data", 2)
            white[node][m], flicker[node][m] = split_spectrum(data[:, 0], data[:, 1] ** 2)
    return white, flicker


def event_jitter(times, sensitivity, white, flicker):
    """rms time, s, of one event from sensitivities h_k(tau) (s/C) and the nodes' noise at the same times, and
    each node's share of the variance.

    white: sum_k int h^2 A / 2 dtau (A one-sided); flicker: sum_k (int h sqrt(B) dtau)^2 ln(f_high / f_low).
    """
    times = np.asarray(times, float)
    step = np.gradient(times)
    shares = {}
    for node, h in sensitivity.items():
        h = np.asarray(h, float)
        white_part = float(np.sum(h ** 2 * white[node] / 2 * step))
        flicker_part = float(np.sum(h * np.sqrt(flicker[node]) * step)) ** 2 * np.log(FLICKER_BAND[1] / FLICKER_BAND[0])
        shares[node] = {"white_s2": white_part, "flicker_s2": flicker_part}
    variance = sum(share["white_s2"] + share["flicker_s2"] for share in shares.values())
    return float(np.sqrt(variance)), shares


def write_summary(folder, name, figures):
    """Figures of a run as JSON in the run folder."""
    def plain(value):
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        return np.asarray(value).tolist()
    (Path(folder) / f"{name}.json").write_text(json.dumps(plain(figures), indent=1) + "\n")


# REFERENCE

REFRX_NODES = {"pin": "pin{k}", "top": "xrx{k}.top", "upper": "xrx{k}.upper", "sharp": "xrx{k}.sharp",
               "lower": "xrx{k}.lower", "mid": "xrx{k}.mid", "clk": "clk{k}"}
REFRX_CHARGE = {"pin": 10e-15}       # 10 mV on the pin's 1 pF
REFRX_INTERNAL_CHARGE = 0.3e-15      # a few mV on an internal node
REFRX_EDGE = 2e-9                    # start of the rising input edge
# kick times against the output's crossing: every third of the 10 ps grid moved the jitter 0.4, 0.8 and 0.5 % at
# tt, ss_hot and ff_cold (the CI run of ea37813's sensitivities read again), and runs on this grid +0.8, +2.0 and
# +3.0 % (hand runs exp/ref_tt, noise_ss_hot, noise_ff_cold); tolerance 5 %: its part of rj_ps is 0.05 ps in 8
REFRX_OFFSETS = np.arange(-400e-12, 41e-12, 30e-12)


def refrx_run(folder, corner, vdd, name, jobs, t_stop):
    """Transient of receiver copies; returns time and {copy: clk} plus copy 0's nodes."""
    vectors = [f"v(clk{job['K']})" for job in jobs] + [f"v({REFRX_NODES[n].format(k=0)})" for n in REFRX_NODES]
    fields = {"CORNER": corner, "NAME": name, "COPIES": copies("refrx_copy.sp", jobs), "VECTORS": " ".join(vectors),
              "SETTINGS": settings_line(vdd, tedge=REFRX_EDGE, tstep=EVENT_STEP, tstop=t_stop)}
    simulate(folder, name, fill("refrx_tran.sp", fields), "refrx_tran_done")
    data = read_table(Path(folder) / f"{name}.data", 1 + len(vectors))
    t = data[:, 0]
    clk = {job["K"]: data[:, 1 + j] for j, job in enumerate(jobs)}
    nodes = {n: data[:, 1 + len(jobs) + j] for j, n in enumerate(REFRX_NODES)}
    return t, clk, nodes


def first_rise(t, v, level, after, what):
    edges = crossings(t, v, level)
    edges = edges[edges > after]
    if not len(edges):
        raise RuntimeError(f"{what}: no rising crossing after {after:.3e} s")
    return float(edges[0])


def reference_jitter(folder, header, netlist, vdd):
    """rms jitter, s, of ref_clk's rising edge from the 50 ohm source and the receiver (white, and flicker over
    the jitter row's band), from kicks at the receiver's nodes and .noise at points of the edge."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_lines(header, netlist)
    t_stop = REFRX_EDGE + 1.5e-9
    unkicked = {"K": 0, "NODE": "pin0", "WAVE": "0"}
    t, clk, nodes = refrx_run(folder, corner, vdd, "refrx_probe", [unkicked], t_stop)
    edge = first_rise(t, clk[0], vdd / 2, REFRX_EDGE, "refrx probe")
    times = edge + REFRX_OFFSETS
    jobs, plan = [unkicked], {}
    for node, net in REFRX_NODES.items():
        charge = REFRX_CHARGE.get(node, REFRX_INTERNAL_CHARGE)
        for j, at in enumerate(times):
            k = len(jobs)
            jobs.append({"K": k, "NODE": net.format(k=k), "WAVE": triangle(at, charge)})
            plan[k] = (node, j, charge)
    held = {node: np.interp(times, t, nodes[node]) for node in REFRX_NODES}
    nets = {node: net.format(k="") for node, net in REFRX_NODES.items()}
    fields = dict(held_fields(nets, held), CORNER=corner, SETTINGS=settings_line(vdd))
    with ThreadPoolExecutor(JOBS) as pool:
        kick_job = pool.submit(refrx_run, folder, corner, vdd, "refrx_kicks", jobs, edge + 0.3e-9)
        noise_job = pool.submit(event_noise, folder, "refrx_noise", "refrx_noise.sp", fields, list(REFRX_NODES),
                                len(times))
        t, clk, _ = kick_job.result()
        white, flicker = noise_job.result()
    base = first_rise(t, clk[0], vdd / 2, REFRX_EDGE, "refrx reference copy")
    sensitivity = {node: np.zeros(len(times)) for node in REFRX_NODES}
    for k, (node, j, charge) in plan.items():
        sensitivity[node][j] = (first_rise(t, clk[k], vdd / 2, REFRX_EDGE, f"refrx copy {k}") - base) / charge
    jitter, shares = event_jitter(times, sensitivity, white, flicker)
    write_summary(folder, "refrx_jitter", {"jitter_s": jitter, "edge_s": edge, "times_s": times, "shares": shares,
                                           "sensitivity_s_per_c": sensitivity, "white_a2_hz": white})
    return jitter


# DETECTOR

# The race: the clock's and fb's sharpening stages, then the mutex, whose two outputs decide
BBPD_NODES = {"ckn": "xpd{k}.ckn", "ck": "xpd{k}.ck", "dn": "xpd{k}.dn", "dk": "xpd{k}.dk",
              "ga": "xpd{k}.ga", "gb": "xpd{k}.gb", "xa": "xpd{k}.xa", "xb": "xpd{k}.xb"}
BBPD_DECISION = ("ga", "gb")
BBPD_INPUTS = {"clk": "clk{k}", "d": "d{k}", "db": "db{k}"}
BBPD_CLOCK = 1e-9                            # clock's 50 % point
# fb against clk, probe copies; the bracket sat at 0 to 8 ps at three corners (CI run of ea37813; 2 to 4, 6 to 8 and
# 0 to 2 ps at tt, ss_hot and ff_cold in the model bench of cbb71ef), so 16 ps either side of that span hold it
BBPD_TIMINGS = np.arange(-16, 25, 2) * 1e-12
BBPD_CHARGE = 0.05e-15                       # about 0.1 ps of input timing at the sense nodes
BBPD_GAIN_MV = 20e-3                         # observed when 1 ps of timing gives this differential
# The latch's side nodes hold a kick some 300 ps and more, but the kicks before -100 ps gave under 0.01 % of the
# variance at tt, ss_hot and ff_cold (CI run of ea37813, kicks from -600 ps): the sigma holds within 1 % from here
BBPD_FIRST_KICK = -100e-12
BBPD_KICK_STEP = 20e-12                      # the sensitivities are smooth on this grid
BBPD_DECIDED = 2.5e-9                        # q read this long after the clock
BBPD_SLOW = 3e-12                            # copies nearer the threshold may still be resolving then


def bbpd_run(folder, corner, vdd, name, jobs, vectors, t_stop):
    fields = {"CORNER": corner, "NAME": name, "COPIES": copies("bbpd_copy.sp", jobs), "VECTORS": " ".join(vectors),
              "SETTINGS": settings_line(vdd, tclk=BBPD_CLOCK, tstep=EVENT_STEP, tstop=t_stop)}
    simulate(folder, name, fill("bbpd_tran.sp", fields), "bbpd_tran_done")
    data = read_table(Path(folder) / f"{name}.data", 1 + len(vectors))
    return data[:, 0], {vector: data[:, 1 + j] for j, vector in enumerate(vectors)}


def threshold_bracket(timings, decisions):
    """Last timing with q = 1 and first with q = 0; raises unless q falls from 1 to 0 exactly once."""
    decisions = np.asarray(decisions, int)
    flips = np.flatnonzero(np.diff(decisions) != 0)
    if len(flips) != 1 or decisions[0] != 1 or decisions[-1] != 0:
        raise RuntimeError(f"detector decisions over {timings[0] * 1e12:.0f} to {timings[-1] * 1e12:.0f} ps do "
                           f"not fall once from 1 to 0: {''.join(map(str, decisions))}")
    return int(flips[0]), int(flips[0] + 1)


def observation_time(t, low, high, level):
    """First time after the clock at which the differentials of the two bracketing copies are level apart."""
    gap = np.abs(high - low)
    after = np.flatnonzero((t > BBPD_CLOCK) & (gap >= level))
    if not len(after):
        raise RuntimeError("the bracketing copies never parted")
    return float(t[after[0]])


def detector_noise(folder, header, netlist, vdd):
    """Input-referred rms decision noise, s, of the detector: kicks at its nodes referred to fb timing through the
    differential of the sense nodes, with .noise at points of the decision (white, and flicker over the jitter
    row's band)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_lines(header, netlist)
    nodes = {**BBPD_INPUTS, **BBPD_NODES}
    jobs = [{"K": k, "NODE": "0", "WAVE": "0", "E": f"{e:.4e}"} for k, e in enumerate(BBPD_TIMINGS)]
    vectors = [f"v({net.format(k=k)})" for k in range(len(jobs)) for net in [*nodes.values(), "q{k}"]]
    t, v = bbpd_run(folder, corner, vdd, "bbpd_probe", jobs, vectors, BBPD_CLOCK + BBPD_DECIDED)
    q = np.array([v[f"v(q{k})"][-1] for k in range(len(jobs))])
    low, high = threshold_bracket(BBPD_TIMINGS, q > vdd / 2)
    far = np.abs(BBPD_TIMINGS - BBPD_TIMINGS[low]) > BBPD_SLOW
    if np.any(far & (q > 0.1 * vdd) & (q < 0.9 * vdd)):
        raise RuntimeError(f"detector has not decided {BBPD_DECIDED * 1e9:.1f} ns after the clock: q = {np.round(q, 3)}")
    def differential(k, signals):
        return signals[f"v(xpd{k}.{BBPD_DECISION[0]})"] - signals[f"v(xpd{k}.{BBPD_DECISION[1]})"]
    step = BBPD_TIMINGS[high] - BBPD_TIMINGS[low]
    observe = observation_time(t, differential(low, v), differential(high, v), BBPD_GAIN_MV * step / 1e-12)
    times = BBPD_CLOCK + np.arange(BBPD_FIRST_KICK, observe - BBPD_CLOCK, BBPD_KICK_STEP)
    held = {node: np.interp(times, t, v[f"v({net.format(k=low)})"]) for node, net in nodes.items()}
    base = {"NODE": "0", "WAVE": "0", "E": f"{BBPD_TIMINGS[low]:.4e}"}
    jobs = [dict(base, K=0), dict(base, K=1, E=f"{BBPD_TIMINGS[high]:.4e}")]
    plan = {}
    for node, net in BBPD_NODES.items():
        for j, at in enumerate(times):
            k = len(jobs)
            jobs.append(dict(base, K=k, NODE=net.format(k=k), WAVE=triangle(at, BBPD_CHARGE)))
            plan[k] = (node, j)
    vectors = [f"v(xpd{job['K']}.{side})" for job in jobs for side in BBPD_DECISION]
    fields = dict(held_fields({node: net.format(k="") for node, net in nodes.items()}, held),
                  CORNER=corner, SETTINGS=settings_line(vdd))
    with ThreadPoolExecutor(JOBS) as pool:
        kick_job = pool.submit(bbpd_run, folder, corner, vdd, "bbpd_kicks", jobs, vectors, observe + 20e-12)
        noise_job = pool.submit(event_noise, folder, "bbpd_noise", "bbpd_noise.sp", fields, list(BBPD_NODES),
                                len(times))
        t, v = kick_job.result()
        white, flicker = noise_job.result()
    at = lambda k: float(np.interp(observe, t, differential(k, v)))
    gain = (at(1) - at(0)) / step
    sensitivity = {node: np.zeros(len(times)) for node in BBPD_NODES}
    for k, (node, j) in plan.items():
        sensitivity[node][j] = (at(k) - at(0)) / gain / BBPD_CHARGE
    noise, shares = event_jitter(times, sensitivity, white, flicker)
    write_summary(folder, "bbpd_noise", {"noise_s": noise, "bracket_s": BBPD_TIMINGS[[low, high]],
                                         "observe_s": observe, "gain_v_per_s": gain, "times_s": times,
                                         "shares": shares, "sensitivity_s_per_c": sensitivity, "white_a2_hz": white})
    return noise
