import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gelvane import spice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "bench" / "noise"
JOBS = int(os.environ.get("MODEL_JOBS", "1"))  # ngspice runs at once

RING_NODES = ("r0", "r90", "r180", "r270")
BIAS_POINTS = 24            # bias points over one cycle for .noise
KICKS = 32                  # charge kicks over the cycle, two runs of 16
KICK_CHARGE = 2e-15         # about 3 % of r0's charge swing at tt
KICK_WIDTH = 20e-12         # triangle, 1.2 % of the period at 600 MHz
KICK_SPACING = 8            # cycles from one kick to the next
KICK_SKIP = 4               # cycles after a kick left out of the phase fit (amplitude recovery)
SETTLE = 300e-9             # hold release at 2 ns; the release kicks nbias, which recovers over about 200 ns with the 41 uA bias: the free run of band 78 at tt drifted 397 ppm from 120 ns, 45 from 200 ns, 3 from 300 ns (hand run of the model bench's ring_free.sp, doc/failures.md)
STEPS_PER_CYCLE = 100
PROBE_STEP = 10e-12         # the free-running probe, at any frequency up to 1 GHz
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
    """A deck from bench/noise: project paths set, set-up files inlined, @KEY@ fields filled."""
    text = (DECKS / template).read_text()
    pattern = re.compile(r"(?m)^\.include \$ROOT/bench/noise/(\S+)$")
    text = pattern.sub(lambda match: (DECKS / match[1]).read_text(), text)
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise ValueError(f"{template}: fields not filled: {sorted(set(left))}")
    return text


def simulate(folder, name, text, marker):
    """Runs one deck in the run folder; raises unless ngspice ran through and printed marker, and unless every
    operating point converged by gmin or source stepping. A singular matrix inside the stepping is not held
    fatal: at ff_cold the DAC's R-2R taps met one in a gmin step of ring_noise.sp and source stepping then
    converged (doc/failures.md, model bench). The transient fallback, which follows a failed source stepping,
    would leave a floating node where it happens to stop, so that is fatal."""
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

def ring_run(folder, corner, vdd, band, code, name, t_stop, step, kicks=()):
    """Transient of the free-running ring; kicks are (time, charge) triangles into r0."""
    if kicks:
        points = ["0 0"]
        for t, q in kicks:
            peak = 2 * q / KICK_WIDTH
            points += [f"{t - KICK_WIDTH / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_WIDTH / 2:.6e} 0"]
        source = "Vkick kick_probe 0 0\nIkick kick_probe r0 PWL(" + " ".join(points) + ")"
    else:
        source = "Vkick kick_probe 0 0\nIkick kick_probe r0 0"
    text = fill("ring_tran.sp", {"CORNER": corner, "NAME": name, "KICKS": source,
                                 "SETTINGS": settings_line(vdd, band=band, code=code, tstep=step, tstop=t_stop)})
    simulate(folder, name, text, "ring_tran_done")
    data = read_table(Path(folder) / f"{name}.data", 7)
    t = data[:, 0]
    if t[-1] < 0.99 * t_stop:
        raise RuntimeError(f"{name}: transient stopped at {t[-1]:.3e} s")
    return {"t": t, "v": {node: data[:, 1 + k] for k, node in enumerate(RING_NODES)},
            "i_core": -data[:, 5], "i_kick": data[:, 6]}


def differential_events(run):
    """Crossings of r0 - r180, rising and falling, and of r90 - r270 rising."""
    t = run["t"]
    d0 = run["v"]["r0"] - run["v"]["r180"]
    up, down = crossings(t, d0, 0, True), crossings(t, d0, 0, False)
    quarter = crossings(t, run["v"]["r90"] - run["v"]["r270"], 0, True)
    return up, down, quarter


def free_running(run, vdd):
    """Frequency, core power, node lags and the node voltages at BIAS_POINTS phases of the last full cycle."""
    t = run["t"]
    up, down, quarter = differential_events(run)
    up = up[up > SETTLE]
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
    return {"f_hz": 1 / period, "power_w": power, "lags": lags, "phase_x": x, "held": held,
            "last_up": float(up[-1]), "swing_v": swing}


def kick_isf(folder, corner, vdd, band, code, ring, t_step):
    """Phase per charge at r0, rad/C, at KICKS phases of the cycle from two transients of KICKS/2 kicks each."""
    period = 1 / ring["f_hz"]
    first = ring["last_up"] + 2 * period
    plans = []
    for run in range(2):
        kicks = []
        for j in range(KICKS // 2):
            phase = (2 * j + run + 0.5) / KICKS
            kicks.append((first + (j * KICK_SPACING + phase) * period, KICK_CHARGE))
        plans.append((f"ring_kicks{run}", kicks))
    t_stop = first + (KICKS // 2 * KICK_SPACING + KICK_SKIP + 4) * period
    with ThreadPoolExecutor(JOBS) as pool:
        runs = list(pool.map(lambda plan: ring_run(folder, corner, vdd, band, code, plan[0], t_stop, t_step,
                                                   plan[1]), plans))
    x, sensitivity, residuals = [], [], []
    for (name, kicks), run in zip(plans, runs):
        up, down, _ = differential_events(run)
        up, down = up[up > SETTLE], down[down > SETTLE]
        times = np.concatenate([up, down])
        rising = np.concatenate([np.ones(len(up), bool), np.zeros(len(down), bool)])
        at = [t for t, _ in kicks]
        charge = check_kicks(run, kicks)
        steps, residual = phase_fit((times, rising), at, period, KICK_SKIP)
        residuals.append(residual)
        for t, dt, q in zip(at, steps, charge):
            before = up[up <= t][-1]
            x.append(np.mod((t - before) / period, 1.0))
            sensitivity.append(phase_per_charge(dt, period, q))
    x, sensitivity = np.array(x), np.array(sensitivity)
    order = np.argsort(x)
    return x[order], sensitivity[order], max(residuals)


def check_kicks(run, kicks):
    """Charge of each kick as the source delivered it; raises if a kick is missing."""
    t, i = run["t"], run["i_kick"]
    charge = []
    for at, q in kicks:
        inside = (t >= at - KICK_WIDTH) & (t <= at + KICK_WIDTH)
        delivered = abs(float(np.trapezoid(i[inside], t[inside])))
        if not 0.9 * q < delivered < 1.1 * q:
            raise RuntimeError(f"kick at {at:.4e} s delivered {delivered:.3e} C, not {q:.3e}")
        charge.append(delivered)
    return np.array(charge)


def ring_bias_noise(folder, corner, vdd, band, code, ring):
    """Short-circuit noise of each ring node and r0's capacitance at the bias points."""
    fields = {"CORNER": corner, "NAME": "ring_noise", "F0": f"{ring['f_hz']:.6e}",
              "SETTINGS": settings_line(vdd, band=band, code=code)}
    for node in RING_NODES:
        fields[f"LIST{node[1:]}"] = " ".join(f"{v:.6f}" for v in ring["held"][node])
    simulate(folder, "ring_noise", fill("ring_noise.sp", fields), "ring_noise_done")
    white = {node: np.zeros(BIAS_POINTS) for node in RING_NODES}
    flicker = {node: np.zeros(BIAS_POINTS) for node in RING_NODES}
    capacitance = np.zeros(BIAS_POINTS)
    for m in range(BIAS_POINTS):
        for node in RING_NODES:
            data = read_table(Path(folder) / f"ring_noise_noise_{node[1:]}_{m}.data", 2)
            white[node][m], flicker[node][m] = split_spectrum(data[:, 0], data[:, 1] ** 2)
        admittance = read_table(Path(folder) / f"ring_noise_admittance_{m}.data", 3)
        capacitance[m] = abs(admittance[0, 2]) / (2 * np.pi * admittance[0, 0])
    return white, flicker, capacitance


def oscillator_noise(folder, header, netlist, vdd, band, code):
    """Phase noise of the free-running ring at one band and DAC code (ISF kicks and .noise at bias points)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_lines(header, netlist)
    probe = ring_run(folder, corner, vdd, band, code, "ring_free", SETTLE + 40e-9, PROBE_STEP)
    ring = free_running(probe, vdd)
    t_step = 1 / ring["f_hz"] / STEPS_PER_CYCLE
    with ThreadPoolExecutor(JOBS) as pool:
        isf_job = pool.submit(kick_isf, folder, corner, vdd, band, code, ring, t_step)
        noise_job = pool.submit(ring_bias_noise, folder, corner, vdd, band, code, ring)
        x, sensitivity, residual = isf_job.result()
        white, flicker, capacitance = noise_job.result()
    return hajimiri(ring, x, sensitivity, residual, white, flicker, capacitance)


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


# PHASE NOISE AND PHASE STEPS

def phase_noise_dbc(osc, offsets_hz):
    """L(f) of the free-running oscillator, dBc/Hz: -20 dB/dec from white_dbc_1mhz, -30 dB/dec below the corner."""
    f = np.asarray(offsets_hz, float)
    if np.any(f <= 0):
        raise ValueError("offsets must be positive")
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
REFRX_OFFSETS = np.arange(-400e-12, 41e-12, 10e-12)  # kick times against the output's crossing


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
BBPD_TIMINGS = np.arange(-50, 51, 2) * 1e-12  # fb against clk, probe copies
BBPD_CHARGE = 0.05e-15                       # about 0.1 ps of input timing at the sense nodes
BBPD_GAIN_MV = 20e-3                         # observed when 1 ps of timing gives this differential
BBPD_FIRST_KICK = -600e-12                   # the latch's side nodes hold a kick some 300 ps and more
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
