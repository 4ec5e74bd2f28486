from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from gelvane.measure import crossings

# SI units inside (s, V, Hz); the band command prints MHz, ppm and %
LOW, HIGH = 0.1, 0.9  # share of vdd that the phase buffer's output must pass every ring cycle


class RingError(ValueError):
    """The ring did not run as the measurement needs: stopped, short of full swing or not settled."""


def ring_edges(t, diff):
    """Rising zero crossings of the differential ring voltage."""
    return crossings(t, diff, 0.0)


def segment(t, diff, pa, vdd, start, stop, cycles, spread=0.1):
    """Frequency of the last `cycles` whole ring cycles in [start, stop], and their mean differential swing
    (peak to peak). Every one of those cycles must switch the phase buffer's output pa below LOW and above
    HIGH of vdd, and the swing may not move by more than `spread` of its mean over them."""
    t, diff, pa = (np.asarray(x, float) for x in (t, diff, pa))
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"segment {start:.6g} to {stop:.6g} s lies outside the record")
    edges = ring_edges(t, diff)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < cycles + 1:
        raise RingError(f"{max(len(edges) - 1, 0)} ring cycles from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, "
                        f"need {cycles}")
    edges = edges[-cycles - 1:]
    bounds = np.searchsorted(t, edges)
    swings = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if pa[first:last].min() > LOW * vdd or pa[first:last].max() < HIGH * vdd:
            raise RingError(f"phase buffer not switched by the ring cycle at {t[first] * 1e9:.2f} ns "
                            f"(pa {pa[first:last].min():.3f} to {pa[first:last].max():.3f} V)")
        swings.append(np.ptp(diff[first:last]))
    swings = np.array(swings)
    if np.ptp(swings) > spread * swings.mean():
        raise RingError(f"ring swing moves from {swings[0]:.3f} to {swings[-1]:.3f} V by {edges[-1] * 1e9:.1f} ns")
    return cycles / (edges[-1] - edges[0]), float(swings.mean())


def cycle_frequencies(t, diff, start, stop):
    """Frequency of each whole ring cycle in [start, stop], with the cycle's middle time."""
    edges = ring_edges(t, diff)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise RingError(f"no whole ring cycle from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return 1 / np.diff(edges), (edges[1:] + edges[:-1]) / 2


def combine(settled, up, down):
    """One frequency a band from its measurements: the mean of the settled ones (a run's first band, after the
    ring's start) where there are any, else the mean of the two stepped ones. After a code step the bias line
    recovers for tens of ns and pulls the frequency against the step, so the band reached from below reads low
    and from above high by nearly the same amount; their mean cancels it. Also the half difference of the two
    stepped readings (0 where a settled one decides), which measures what the mean cancelled."""
    bands = sorted(set(settled) | set(up) | set(down))
    hz, residue = {}, {}
    for band in bands:
        if settled.get(band):
            hz[band], residue[band] = float(np.mean(settled[band])), 0.0
        elif band in up and band in down:
            hz[band] = (up[band] + down[band]) / 2
            residue[band] = abs(up[band] - down[band]) / 2
        else:
            raise ValueError(f"band {band} was not reached from both sides and has no settled reading")
    return hz, residue


def local_steps(hz):
    """Each band's mean distance to its neighbours' frequencies (one neighbour at the ends)."""
    hz = np.asarray(hz, float)
    if hz.ndim != 1 or len(hz) < 2:
        raise ValueError("need the frequencies of at least two bands")
    gaps = np.abs(np.diff(hz))
    steps = np.empty_like(hz)
    steps[0], steps[-1] = gaps[0], gaps[-1]
    steps[1:-1] = (gaps[:-1] + gaps[1:]) / 2
    return steps


def unsettled(hz, residue, share):
    """Bands whose stepped readings differ from their mean by more than `share` of the local band step."""
    hz, residue = np.asarray(hz, float), np.asarray(residue, float)
    if hz.shape != residue.shape:
        raise ValueError(f"{len(hz)} frequencies against {len(residue)} residues")
    return [int(band) for band in np.flatnonzero(residue > share * local_steps(hz))]


def paired_rows(low, high):
    """low and high as float rows of equal length, at least two bands; NaN allowed (a band short of full swing)."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.ndim != 1 or low.shape != high.shape or len(low) < 2:
        raise ValueError(f"need equal rows of at least two bands, got {low.shape} and {high.shape}")
    return low, high


def checked_pair(low, high):
    low, high = paired_rows(low, high)
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("frequency not finite")
    return low, high


def overlap_pct(low, high):
    """Least overlap of adjacent bands, (f_high(b) - f_low(b + 1)) / (f_high(b) - f_low(b)) in %, and the
    band b where it falls. low and high are each band's frequencies at the lowest and highest control code."""
    overlap = pair_overlaps(*checked_pair(low, high))
    worst = int(np.argmin(overlap))
    return float(overlap[worst]), worst


def pair_overlaps(low, high):
    """Overlap of each adjacent pair in %, as overlap_pct, NaN where a band of the pair has no frequency at a
    DAC end (short of full swing there)."""
    low, high = paired_rows(low, high)
    span = high - low
    bad = np.isfinite(span[:-1]) & (span[:-1] <= 0)
    if np.any(bad):
        raise ValueError(f"control range not positive at band {int(np.flatnonzero(bad)[0])}")
    with np.errstate(invalid="ignore"):
        return (high[:-1] - low[1:]) / span[:-1] * 100


def reversals(low, high):
    """Adjacent pairs whose lowest or highest frequency does not rise with the code; a pair with a band that
    has no frequency at a DAC end (NaN: short of full swing there) does not rise."""
    low, high = paired_rows(low, high)
    with np.errstate(invalid="ignore"):
        rises = (np.diff(low) > 0) & (np.diff(high) > 0)
    return int(np.count_nonzero(~rises))


# BAND TABLE FROM THE BANK'S STRUCTURE
# Band B switches on B // 16 thermometer segments and the binary bits of B % 16. A structure run reads, in one
# zone at one DAC code, each segment level (units 0) and its top (units 15), and at the bit levels each binary bit
# alone; every other band is computed from those. The ring still creeps for some ns after a long step, so a top is
# read between two readings of the next level, whose mean takes a steady creep out of the carry.

SEGMENT = 16
BITS = 4


def structure_bands(first, last, bit_levels):
    """Bands that a structure run reads in the zone (first, last), in rising order of the run: the zone's first
    level; at a bit level its four single bits; then the next level, the segment's top (units 15) and the next
    level again; band 255 last where the zone ends there. first is a level."""
    if first % SEGMENT:
        raise ValueError(f"zone starts at band {first}, not at a segment level")
    if last % SEGMENT not in (0, SEGMENT - 1):
        raise ValueError(f"zone ({first}, {last}) does not end at a segment level or a segment top")
    bands = [first]
    for base in range(first, last - SEGMENT + 2, SEGMENT):
        if base // SEGMENT in bit_levels:
            bands += [base + (1 << bit) for bit in range(BITS)]
        top = base + SEGMENT - 1
        bands += [top] if top == last else [top + 1, top, top + 1]
    return bands


def structure_table(readings, zones, bit_levels, table):
    """The bands of each zone at one DAC code from that zone's structure run. readings: one {band: Hz} a zone, NaN
    where the ring was short of full swing; zones: (first, last) each, neighbours sharing their end band; table:
    a function {band: Hz} -> (256 frequencies, bit weights in units), the bank's bare table (model.fit.band_table).

    The bit weights come from the bare table, read on the levels of all zones, each zone scaled onto its lower
    neighbour at their shared band (the zones' time steps differ, and trap reads a zone about 0.5 % apart from the
    next). The shape is a cubic spline through the same levels: band 16 s + u lies at 16 s + W(u) units, W(u) the
    weights of its bits. Inside each zone every segment is pinned to that run's own units 0 and units 15: band
    16 s + u is f(16 s) + (f(16 s + 15) - f(16 s)) times the shape's share of the way at W(u) against W(15). (The
    bare table's monotone cubic, with end slopes from its end intervals, bends segment 0 by up to 0.15 of a band
    step on a curve like tt's; the spline by 0.01.) Returns per zone the frequencies of bands first..last (NaN where a
    pin is missing), and the structure's figures: `residue` (bit bands read against their computed value) and
    `top_residue` (units 15 against the bare shape), each the largest as a share of the local band step, with
    the band; `carry` the least step from a segment's top to the next level, also as a share, with the band;
    and the bit weights."""
    if len(readings) != len(zones):
        raise ValueError(f"{len(readings)} runs for {len(zones)} zones")
    for k, (zone, (first, last)) in enumerate(zip(readings, zones)):
        wanted = structure_bands(first, last, bit_levels)
        missing = [band for band in wanted if band not in zone]
        if missing:
            raise ValueError(f"zone {k}: bands {missing} not read")
        garbled = [band for band in wanted if not (np.isnan(zone[band]) or np.isfinite(zone[band]) and zone[band] > 0)]
        if garbled:
            raise ValueError(f"zone {k}: bands {garbled} read as {[zone[band] for band in garbled]} Hz")
        if k and zones[k - 1][1] != first:
            raise ValueError(f"zone {k} does not start at the end band of zone {k - 1}")
    scale = [1.0]
    for k in range(1, len(zones)):
        shared = zones[k][0]
        ratio = readings[k - 1][shared] / readings[k][shared]
        scale.append(scale[-1] * (ratio if np.isfinite(ratio) else 1.0))

    # the shape: levels, bits and band 255 on one scale; a level short of full swing is dead (0 Hz) to the table
    shape = {}
    for zone, factor in zip(readings, scale):
        for band, hz in zone.items():
            units = band % SEGMENT
            if band not in shape and (units == 0 or band == 255 or units in (1, 2, 4, 8)):
                if units == 0 or band == 255 or np.isfinite(hz):
                    shape[band] = hz * factor if np.isfinite(hz) else 0.0
    top = 255
    if not shape.get(top):
        # band 255 short: a stand-in from the top levels, so that the shape below keeps its slope
        shape[top] = shape[240] + (shape[240] - shape[224]) * (SEGMENT - 1) / SEGMENT
    bare, weights = table(shape)
    levels = np.array([SEGMENT * s for s in range(SEGMENT) if shape[SEGMENT * s] > 0])
    curve = CubicSpline(levels, [shape[level] for level in levels])
    position = {units: sum(w for bit, w in enumerate(weights) if units >> bit & 1) for units in range(SEGMENT)}

    rows, residue, top_residue, carry = [], (0.0, None), (0.0, None), (np.inf, None)
    for zone, factor, (first, last) in zip(readings, scale, zones):
        bands = np.arange(first, last + 1)
        hz = np.full(len(bands), np.nan)
        for k, band in enumerate(bands):
            base = band - band % SEGMENT
            if band == last and band % SEGMENT == 0:
                hz[k] = zone[band]
                continue
            low, high = zone[base], zone[base + SEGMENT - 1]
            if shape[base] > 0:
                way = curve(base + position[band - base]) - curve(base)
                span = curve(base + position[SEGMENT - 1]) - curve(base)
                hz[k] = low + (high - low) * way / span if span > 0 else np.nan
        steps = np.full(len(bands), np.nan)
        running = np.isfinite(hz)
        if running.sum() >= 2:
            steps[running] = local_steps(hz[running])
        for band, measured in zone.items():
            k = band - first
            if not (np.isfinite(measured) and np.isfinite(hz[k]) and steps[k] > 0):
                continue
            units = band % SEGMENT
            if units in (1, 2, 4, 8):
                share = abs(hz[k] - measured) / steps[k]
                residue = max(residue, (share, band), key=lambda item: item[0])
            if units == SEGMENT - 1:
                share = abs(bare[band] / factor - measured) / steps[k]
                top_residue = max(top_residue, (share, band), key=lambda item: item[0])
                if band + 1 <= last and np.isfinite(hz[k + 1]):
                    carry = min(carry, ((hz[k + 1] - hz[k]) / steps[k], band), key=lambda item: item[0])
        rows.append(hz)
    figures = {"residue": residue, "top_residue": top_residue, "carry": carry, "weights": weights}
    return rows, figures


def step_ppm(states, hz):
    """Frequency step between the proportional unit's two states, f(q = 0) - f(q = 1), in ppm of their mean.
    states and hz are segments in time order; each q = 1 segment is compared with the mean of the q = 0
    segments on both sides of it, so a steady drift cancels. The mean over those comparisons."""
    states, hz = np.asarray(states), np.asarray(hz, float)
    if states.shape != hz.shape:
        raise ValueError(f"{len(states)} states against {len(hz)} frequencies")
    steps = [((hz[k - 1] + hz[k + 1]) / 2 - hz[k]) / hz[k - 1:k + 2].mean() * 1e6
             for k in range(1, len(hz) - 1) if states[k] == 1 and states[k - 1] == 0 and states[k + 1] == 0]
    if not steps:
        raise ValueError("no q = 1 segment between two q = 0 segments")
    return float(np.mean(steps))


def code_slopes(vc, hz, vc_low, vc_high, first=16, last=111, width=4, top=127):
    """Fine-tuning slope in ppm a DAC code over windows of `width` codes from `first` to `last`, from the
    frequency of each ring cycle against the control voltage while the DAC ramps. The code of a voltage comes
    from the DAC's two end voltages (the DAC's own steps are not part of the oscillator's slope)."""
    vc, hz = np.asarray(vc, float), np.asarray(hz, float)
    if vc.shape != hz.shape:
        raise ValueError(f"{len(vc)} voltages against {len(hz)} frequencies")
    if vc_high <= vc_low:
        raise ValueError(f"DAC end voltages {vc_low:.4f} and {vc_high:.4f} V do not rise")
    code = (vc - vc_low) / (vc_high - vc_low) * top
    slopes = []
    for start in range(first, last + 1, width):
        inside = (code >= start) & (code < start + width)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"fewer than 3 ring cycles at codes {start} to {start + width - 1}")
        if np.ptp(code[inside]) < width / 2:
            raise ValueError(f"the ramp covers only {np.ptp(code[inside]):.2f} of codes {start} to {start + width - 1}")
        slope = np.polyfit(code[inside], hz[inside], 1)[0]
        slopes.append(slope / hz[inside].mean() * 1e6)
    return np.array(slopes)


def slope_ratio(slopes):
    """Largest over smallest slope; infinite where the slope does not stay positive."""
    slopes = np.asarray(slopes, float)
    if slopes.size == 0 or not np.all(np.isfinite(slopes)):
        raise ValueError("no finite slopes")
    return float(slopes.max() / slopes.min()) if slopes.min() > 0 else float("inf")


def expand_includes(path):
    """Text of a netlist with its .include lines replaced by the files they name (one level)."""
    parts = []
    for line in Path(path).read_text().split("\n"):
        words = line.split(maxsplit=1)
        if words and words[0].lower() == ".include":
            parts.append(Path(words[1].strip().strip('"').strip("'")).read_text())
        else:
            parts.append(line)
    return "\n".join(parts)


def stage_a(text, name="qbuf", stage="qbuf_stage_a"):
    """The phase buffer's first stage as a subcircuit of its own (ports: both supplies, the four ring inputs
    and the four ungated outputs), taken from the buffer's netlist: every transistor reached from a ring input
    through gates, up to the outputs. What the outputs drive (the gated stage) is left out."""
    from gelvane.netlist import cards

    lines = cards(text)
    heads = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} definitions of subcircuit {name}")
    ports = lines[heads[0]].split()[2:]
    if len(ports) < 11:
        raise ValueError(f"{name} has {len(ports)} ports, expected supplies, 4 ring inputs, en and 4 outputs")
    body = []
    for line in lines[heads[0] + 1:]:
        if line.split()[0] == ".ends":
            break
        body.append(line)
    else:
        raise ValueError(f"{name} has no .ends")
    supplies, inputs, outputs = set(ports[0:2]), ports[2:6], ports[7:11]
    transistors = []
    for line in body:
        words = line.split()
        if line[0] == "x" and len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            transistors.append((line, words[1:5]))
    reached, taken = set(inputs), []
    grown = True
    while grown:
        grown = False
        for line, (drain, gate, source, _) in transistors:
            if line not in taken and gate in reached:
                taken.append(line)
                reached |= {drain, source} - supplies - set(outputs)
                grown = True
    driven = {words[0] for _, words in ((line, nets) for line, nets in transistors if line in taken)}
    if not set(outputs) <= driven:
        raise ValueError(f"outputs {sorted(set(outputs) - driven)} of {name} are not driven from the ring inputs")
    if any(gate in outputs for line, (_, gate, _, _) in transistors if line in taken):
        raise ValueError(f"the first stage of {name} is gated by its own outputs")
    header = f".subckt {stage} {ports[0]} {ports[1]} {' '.join(inputs)} {' '.join(outputs)}"
    return "\n".join([header, *taken, f".ends {stage}"])
