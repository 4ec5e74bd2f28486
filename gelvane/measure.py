import argparse
import sys
import warnings

import numpy as np

# SI units inside (s, V, A, W); the command line prints ps and mW
NAMES = ("ref_clk", "fb", "q", "pa0", "vdd_supply")


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair a vector, as {name: (t, v)}."""
    if len(set(names)) != len(names):
        raise ValueError(f"repeated vector name in {names}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # an empty file fails below
            data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise ValueError(f"{path}: {err}") from None
    if data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value not finite")
    # ngspice may step by less than its printed resolution at a breakpoint and write one time twice: the later
    # of two such rows stays; a time that runs back still fails below
    times = data[:, 0::2]
    repeated = np.all(times[1:] == times[:-1], axis=1)
    data = data[np.append(~repeated, True)]
    if data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two time points")
    vectors = {}
    for k, name in enumerate(names):
        t, v = data[:, 2 * k], data[:, 2 * k + 1]
        if np.any(np.diff(t) <= 0):
            raise ValueError(f"{path}: time of {name} does not increase")
        vectors[name] = (t, v)
    return vectors


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated between samples."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if rising:
        k = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        k = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def reference_period(ref_edges):
    """Median spacing of the reference edges."""
    if len(ref_edges) < 2:
        raise ValueError("fewer than two reference edges")
    return float(np.median(np.diff(ref_edges)))


def phase_errors(ref_edges, fb_edges):
    """Per reference edge, e = t(fb) - t(ref) to the nearest fb edge, which must lie within half a period."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    half = reference_period(ref_edges) / 2
    if len(fb_edges) == 0:
        raise ValueError("no fb edge")
    nearest = fb_edges[np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)]
    errors = nearest - ref_edges
    far = np.flatnonzero(np.abs(errors) >= half)
    if len(far):
        raise ValueError(f"no fb edge within half a period of the reference edge at {ref_edges[far[0]]:.6g} s")
    return errors


def count_errors(ref_edges, osc_edges, n):
    """Whole reference periods whose count of oscillator rising edges is not exactly n."""
    ref_edges, osc_edges = np.asarray(ref_edges, float), np.asarray(osc_edges, float)
    if len(ref_edges) < 2 or len(osc_edges) < 2:
        raise ValueError("fewer than two reference or oscillator edges")
    # In lock an oscillator edge may sit on a reference edge, where a few ps of jitter would move it between
    # periods; each counting window is therefore shifted to fall half an oscillator period from the edges.
    period = np.median(np.diff(osc_edges))
    first = np.searchsorted(osc_edges, ref_edges)
    inside = first < len(osc_edges)
    if not np.any(inside):
        raise ValueError("no oscillator edge after a reference edge")
    lag = osc_edges[first[inside]] - ref_edges[inside]
    mean_lag = np.angle(np.mean(np.exp(2j * np.pi * lag / period))) * period / (2 * np.pi)
    bounds = ref_edges + mean_lag - period / 2
    counts = np.diff(np.searchsorted(osc_edges, bounds))
    return int(np.count_nonzero(counts != n))


def decisions(ref_edges, t, q, delay, vdd):
    """Phase-detector decision of each cycle: q at ref edge + delay, 1 above vdd/2."""
    at = np.asarray(ref_edges, float) + delay
    if np.any(at < t[0]) or np.any(at > t[-1]):
        raise ValueError("a decision sample lies outside the run")
    return (np.interp(at, t, q) > vdd / 2).astype(int)


def sign_errors(errors, decisions, threshold):
    """Cycles with |e| > threshold whose decision disagrees with the convention q = 1 for e < 0."""
    errors, decisions = np.asarray(errors, float), np.asarray(decisions)
    if errors.shape != decisions.shape:
        raise ValueError(f"{len(errors)} errors against {len(decisions)} decisions")
    wrong = decisions != (errors < 0)
    return int(np.count_nonzero(wrong & (np.abs(errors) > threshold)))


def supply_power(t, i, vdd, t_from, t_to):
    """Mean power that the supply delivers over [t_from, t_to], trapezoid rule on -vdd * i."""
    # ngspice's source current flows into its positive node: negative while the source delivers power.
    # Current flowing back into the supply counts against the consumption, so no absolute value here.
    t, i = np.asarray(t, float), np.asarray(i, float)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"power window {t_from:.6g} to {t_to:.6g} s outside the run or empty")
    inside = (t > t_from) & (t < t_to)
    tw = np.concatenate(([t_from], t[inside], [t_to]))
    pw = -vdd * np.interp(tw, t, i)
    power = float(np.sum((pw[1:] + pw[:-1]) / 2 * np.diff(tw)) / (t_to - t_from))
    if power <= 0:
        raise ValueError(f"supply delivers no power ({power:.6g} W): wrong vector or sign")
    return power


def release_widths(t, ref, hold, out, vdd):
    """Releases of ref_watch: each fall of out while hold is high, from the last reference edge (rising or
    falling) before it. A fall that follows hold is hold passed through, not a release."""
    t = np.asarray(t, float)
    half = vdd / 2
    edges = np.sort(np.concatenate((crossings(t, ref, half, True), crossings(t, ref, half, False))))
    widths = []
    for fall in crossings(t, out, half, rising=False):
        if np.interp(fall, t, hold) < half:
            continue
        before = edges[edges < fall]
        if len(before) == 0:
            raise ValueError(f"release at {fall:.6g} s with no reference edge before it")
        widths.append(float(fall - before[-1]))
    return widths


def window_mean(t, v, t_from, t_to):
    """Mean of v over [t_from, t_to], trapezoid rule."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"window {t_from:.6g} to {t_to:.6g} s outside the run or empty")
    inside = (t > t_from) & (t < t_to)
    tw = np.concatenate(([t_from], t[inside], [t_to]))
    vw = np.interp(tw, t, v)
    return float(np.sum((vw[1:] + vw[:-1]) / 2 * np.diff(tw)) / (t_to - t_from))


def settling_remainder(t, v, bounds, still=20e-6):
    """Move still to come of a node settling as one exponential, from its means over three equal windows
    (bounds: four times): the last mean's distance to the final value, final minus last. A node that moved less
    than `still` over the last window step counts as settled (0); one that does not settle raises."""
    if len(bounds) != 4 or np.any(np.diff(bounds) <= 0) or np.ptp(np.diff(bounds)) > 1e-3 * (bounds[1] - bounds[0]):
        raise ValueError(f"need three equal windows in order, got bounds {bounds}")
    means = [window_mean(t, v, bounds[k], bounds[k + 1]) for k in range(3)]
    first, second = means[0] - means[1], means[1] - means[2]
    if abs(second) < still:
        return 0.0
    ratio = second / first if first else np.inf
    if not 0 < ratio < 0.9:
        raise ValueError(f"node not settling: window means {means}")
    return float(-second * ratio / (1 - ratio))


def peak_to_peak(values):
    """Largest value minus smallest."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values.max() - values.min())


def settled_start(errors, last):
    """Size of the first error against the mean of the last `last` errors: the error the loop removed."""
    errors = np.asarray(errors, float)
    if len(errors) < last + 1:
        raise ValueError(f"{len(errors)} errors, need more than {last}")
    return float(abs(errors[0] - errors[-last:].mean()))


def settling(errors, decisions, last, each=3, drift=3e-12):
    """Whether the run settled: both decisions at least `each` times in the last `last` cycles, and the mean
    error of the last `last` cycles within `drift` of the mean of the `last` before. Also the drift (s) and
    the count of ones in the last cycles; a run shorter than 2 * last cycles has not shown that it settled."""
    errors, decisions = np.asarray(errors, float), np.asarray(decisions)
    if errors.shape != decisions.shape:
        raise ValueError(f"{len(errors)} errors against {len(decisions)} decisions")
    if len(errors) < last + 1:
        raise ValueError(f"{len(errors)} errors, need more than {last}")
    ones = int(np.count_nonzero(decisions[-last:]))
    if len(errors) < 2 * last:
        return False, float("nan"), ones
    moved = float(errors[-last:].mean() - errors[-2 * last:-last].mean())
    steady = abs(moved) <= drift and each <= ones <= last - each
    return bool(steady), moved, ones


def first_settled(errors, decisions, last, **limits):
    """The fewest cycles from the start after which the run had settled (settling on that much of it) and stayed
    so for every longer part up to its end; None where the whole run has not settled. The closed run's length less
    this is its margin."""
    errors, decisions = np.asarray(errors, float), np.asarray(decisions)
    if errors.shape != decisions.shape:
        raise ValueError(f"{len(errors)} errors against {len(decisions)} decisions")
    found = None
    for cycles in range(len(errors), 2 * last - 1, -1):
        if not settling(errors[:cycles], decisions[:cycles], last, **limits)[0]:
            break
        found = cycles
    return found


def unsettled_start(errors):
    """Error that an unsettled run removed: the start error less the largest error of the rest of the run."""
    errors = np.asarray(errors, float)
    if len(errors) < 2:
        raise ValueError(f"{len(errors)} errors, need at least 2")
    return float(abs(errors[0]) - np.abs(errors[1:]).max())


def step_error_pct(deck, model):
    """Largest difference of two per-cycle phase error records of a step response, as a share of the step (the
    deck's first error)."""
    deck, model = np.asarray(deck, float), np.asarray(model, float)
    if len(deck) < 2 or deck.shape != model.shape or not np.all(np.isfinite(deck + model)):
        raise ValueError(f"records of {len(deck)} and {len(model)} cycles cannot be compared")
    if abs(deck[0]) < 1e-12:
        raise ValueError(f"a step of {deck[0] * 1e12:.2f} ps is no step")
    return float(np.max(np.abs(model - deck)) / abs(deck[0]) * 100)


def pull_in_rate(errors, cycles=10):
    """Mean phase error removed a cycle over the first cycles of a step response, toward zero (s a cycle)."""
    errors = np.asarray(errors, float)
    if len(errors) <= cycles or not np.all(np.isfinite(errors[:cycles + 1])):
        raise ValueError(f"{len(errors)} cycles: a pull-in over {cycles} needs {cycles + 1} finite errors")
    if abs(errors[0]) < 1e-12:
        raise ValueError(f"a step of {errors[0] * 1e12:.2f} ps is no step")
    return float((errors[0] - errors[cycles]) * np.sign(errors[0]) / cycles)


def phase_kick(ref_cross, pulse_cross, on, off, settle=8e-9):
    """Static step (ppm, positive when the pulsed run is slower) and the phase kick (s, positive: later) at each
    change of q, from the ring's zero crossings in a reference run and a run with one q pulse from on to off, the two
    alike before on. The step is the slope of the crossings' delay from settle after on to settle before off; a kick
    is that line's distance from the delay before on (on) or after off plus settle (off)."""
    ref_cross, pulse_cross = np.asarray(ref_cross, float), np.asarray(pulse_cross, float)
    n = min(len(ref_cross), len(pulse_cross))
    t, delay = ref_cross[:n], pulse_cross[:n] - ref_cross[:n]
    before = t < on
    during = (t > on + settle) & (t < off - settle)
    after = t > off + settle
    for name, part in (("before", before), ("during", during), ("after", after)):
        if np.count_nonzero(part) < 5:
            raise ValueError(f"fewer than 5 crossings {name} the pulse")
    period = float(np.median(np.diff(t)))
    if np.any(np.abs(delay[before]) > period / 4):
        raise ValueError("the runs part before the pulse: crossings not paired")
    slope, offset = np.polyfit(t[during] - on, delay[during], 1)
    kick_on = offset - float(delay[before].mean())
    kick_off = float(delay[after].mean()) - (offset + slope * (off - on))
    return float(slope * 1e6), float(kick_on), float(kick_off)


def loop_figures(vectors, n, vdd, last, threshold=5e-12, delay=None, t_from=0.0, supplies=("vdd_supply",)):
    """The loop row's figures from the run's vectors: phase, start, count, sign (s, s, -, -) and power (W).
    phase and start are taken once settled (settling); a run that has not settled reports them over the whole
    run: phase peak to peak from the start, start as the start error less the largest error after it."""
    missing = [name for name in ("ref_clk", "fb", "q", "pa0", *supplies) if name not in vectors]
    if missing:
        raise ValueError(f"vectors missing from the run: {', '.join(missing)}")
    level = vdd / 2
    ref = crossings(*vectors["ref_clk"], level)
    ref = ref[ref >= t_from]
    if len(ref) < last + 2:
        raise ValueError(f"{max(len(ref) - 1, 0)} whole reference periods, need more than {last}")
    period = reference_period(ref)
    delay = period / 2 if delay is None else delay
    # Each cycle keeps a whole reference period after it, so that its fb edge, its decision and its shifted
    # counting window lie inside the run.
    cycles = ref[:-1]
    errors = phase_errors(cycles, crossings(*vectors["fb"], level))
    q = decisions(cycles, *vectors["q"], delay, vdd)
    settled_from, settled_to = ref[-last - 1], ref[-1]
    power = sum(supply_power(*vectors[name], vdd, settled_from, settled_to) for name in supplies)
    steady, moved, ones = settling(errors, q, last)
    return {
        "phase": peak_to_peak(errors[-last:] if steady else errors),
        "start": settled_start(errors, last) if steady else unsettled_start(errors),
        "settled": int(steady),
        "drift": moved,
        "ones": ones,
        "errors": errors,
        "decisions": q,
        "count_errors": count_errors(cycles, crossings(*vectors["pa0"], level), n),
        "sign_errors": sign_errors(errors, q, threshold),
        "power": power,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gelvane.measure", description="Figures of the transistor loop run from its wrdata file.")
    parser.add_argument("file", help="wrdata file of the loop deck")
    parser.add_argument("--n", type=int, required=True, help="division ratio")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the corner, V")
    parser.add_argument("--last", type=int, default=15, help="settled reference cycles at the end of the run")
    parser.add_argument("--threshold", type=float, default=5, help="sign errors count beyond this error, ps")
    parser.add_argument("--delay", type=float, help="decision sample after the reference edge, ns")
    parser.add_argument("--from", dest="t_from", type=float, default=0, help="ignore reference edges before, ns")
    parser.add_argument("--names", default=",".join(NAMES), help="vectors of the file in order, comma-separated")
    parser.add_argument("--supply", default="vdd_supply", help="supply source currents, comma-separated")
    args = parser.parse_args(argv)
    try:
        vectors = read_wrdata(args.file, args.names.split(","))
        figures = loop_figures(
            vectors, args.n, args.vdd, args.last, threshold=args.threshold * 1e-12,
            delay=None if args.delay is None else args.delay * 1e-9, t_from=args.t_from * 1e-9,
            supplies=args.supply.split(","))
    except (OSError, ValueError) as err:
        print(f"measure: {err}", file=sys.stderr)
        return 1
    print(f"phase_ps = {figures['phase'] * 1e12:.3f}")
    print(f"start_ps = {figures['start'] * 1e12:.3f}")
    print(f"count_errors = {figures['count_errors']}")
    print(f"sign_errors = {figures['sign_errors']}")
    print(f"power_mw = {figures['power'] * 1e3:.4f}")
    print(f"settled = {figures['settled']}")
    print(f"drift_ps = {figures['drift'] * 1e12:.3f}")
    print(f"ones_last = {figures['ones']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
