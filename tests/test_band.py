import sys
from pathlib import Path

import numpy as np
import pytest

from gelvane import band

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


def ring(f_hz, cycles, swing=0.4, growth=0.0, buffer_switches=True, steps=50):
    """Differential ring voltage and the phase buffer's output for a ring at f_hz; growth is the swing's
    relative rise a cycle."""
    t = np.arange(int(cycles * steps) + 1) / (steps * f_hz)
    envelope = swing / 2 * (1 + growth) ** (t * f_hz)
    diff = envelope * np.sin(2 * np.pi * f_hz * t)
    pa = np.where(diff > 0, VDD, 0.0) if buffer_switches else np.full_like(t, VDD)
    return t, diff, pa


# SEGMENT

def test_segment_frequency_and_swing():
    t, diff, pa = ring(500e6, 20)
    hz, swing = band.segment(t, diff, pa, VDD, 2e-9, t[-1], 8)
    assert hz == pytest.approx(500e6, rel=1e-4)
    assert swing == pytest.approx(0.4, rel=0.01)


def test_segment_uses_the_last_cycles():
    t1, d1, p1 = ring(400e6, 10)
    t2, d2, p2 = ring(600e6, 12)
    t = np.concatenate((t1, t1[-1] + t2[1:]))
    diff, pa = np.concatenate((d1, d2[1:])), np.concatenate((p1, p2[1:]))
    hz, _ = band.segment(t, diff, pa, VDD, 0.0, t[-1], 8)
    assert hz == pytest.approx(600e6, rel=1e-3)


def test_segment_fails_when_the_buffer_does_not_switch():
    t, diff, pa = ring(500e6, 20, buffer_switches=False)
    with pytest.raises(band.RingError, match="phase buffer"):
        band.segment(t, diff, pa, VDD, 0.0, t[-1], 8)


def test_segment_fails_on_a_growing_swing():
    t, diff, pa = ring(500e6, 20, swing=0.05, growth=0.05)
    with pytest.raises(band.RingError, match="swing moves"):
        band.segment(t, diff, pa, VDD, 0.0, t[-1], 8)


def test_segment_fails_on_a_stopped_ring():
    t, diff, pa = ring(500e6, 20)
    with pytest.raises(band.RingError, match="ring cycles"):
        band.segment(t, diff * 0 + 1e-3, pa, VDD, 0.0, t[-1], 8)
    with pytest.raises(band.RingError, match="ring cycles"):
        band.segment(t, diff, pa, VDD, 0.0, 5e-9, 8)


def test_segment_outside_the_record():
    t, diff, pa = ring(500e6, 20)
    with pytest.raises(ValueError, match="outside"):
        band.segment(t, diff, pa, VDD, 0.0, t[-1] + 1e-9, 8)


def test_cycle_frequencies():
    t, diff, _ = ring(450e6, 10)
    hz, middle = band.cycle_frequencies(t, diff, 0.0, t[-1])
    assert np.allclose(hz, 450e6, rtol=1e-4)
    assert np.all(np.diff(middle) > 0)


# BANDS

def bands(step=10.0, span=20.0, count=8):
    low = 100 + step * np.arange(count)
    return low, low + span


def test_overlap_known_answer():
    low, high = bands()
    assert band.overlap_pct(low, high) == (pytest.approx(50.0), 0)


@pytest.mark.parametrize("first, second", [(2, 5), (5, 2)])
def test_overlap_picks_the_worst_pair_in_either_order(first, second):
    low, high = bands()
    low[first + 1:] += 5  # pair (first, first + 1): (20 - 15) / 20 = 25 %
    high[first + 1:] += 5
    low[second + 1:] += 2  # pair (second, second + 1): (20 - 12) / 20 = 40 %
    high[second + 1:] += 2
    assert band.overlap_pct(low, high) == (pytest.approx(25.0), first)


def test_overlap_counts_a_gap_as_negative():
    low, high = bands()
    low[4:] += 15
    high[4:] += 15
    value, worst = band.overlap_pct(low, high)
    assert value == pytest.approx(-25.0) and worst == 3


def test_overlap_refuses_garbled_rows():
    low, high = bands()
    with pytest.raises(ValueError):
        band.overlap_pct(low, high[:-1])
    with pytest.raises(ValueError):
        band.overlap_pct(low[:1], high[:1])
    high[3] = np.nan
    with pytest.raises(ValueError):
        band.overlap_pct(low, high)
    with pytest.raises(ValueError, match="control range"):
        band.overlap_pct(*bands(span=-5.0))


def test_reversals():
    low, high = bands()
    assert band.reversals(low, high) == 0
    low[3] = low[2] - 1  # low falls from band 2 to 3, high rises
    high[6] = high[5]  # high flat from band 5 to 6
    assert band.reversals(low, high) == 2
    assert band.reversals(high * 0 + 1, high) == 7


# PROPORTIONAL STEP AND FINE SLOPE

@pytest.mark.parametrize("step", [200.0, -150.0])
def test_step_with_drift(step):
    states = [0, 1, 0, 1, 0]
    drift = 1 + 50e-6 * np.arange(5)
    hz = 600e6 * drift * np.where(np.array(states) == 1, 1 - step * 1e-6, 1.0)
    assert band.step_ppm(states, hz) == pytest.approx(step, abs=0.5)


def test_step_refuses_garbled_segments():
    with pytest.raises(ValueError):
        band.step_ppm([0, 0, 1], [1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        band.step_ppm([0, 1, 0], [1.0, 1.0])


def ramp(curve, vc_low=0.0, vc_high=1.19, points=1000):
    code = np.linspace(0, 127, points)
    return vc_low + code / 127 * (vc_high - vc_low), curve(code)


def test_slopes_of_a_straight_line():
    vc, hz = ramp(lambda code: 600e6 * (1 + 300e-6 * code))
    slopes = band.code_slopes(vc, hz, 0.0, 1.19)
    assert len(slopes) == 24
    assert np.allclose(slopes, 300 / (1 + 300e-6 * np.arange(18, 112, 4)), rtol=0.01)
    assert band.slope_ratio(slopes) == pytest.approx(1.03, abs=0.01)


def test_slope_ratio_of_a_steep_region():
    # 200 ppm a code, 600 ppm a code over codes 72..79
    vc, hz = ramp(lambda code: 600e6 * (1 + 200e-6 * code + 400e-6 * np.clip(code - 72, 0, 8)))
    slopes = band.code_slopes(vc, hz, 0.0, 1.19)
    assert slopes.argmax() in (14, 15)
    assert band.slope_ratio(slopes) == pytest.approx(3.0, rel=0.03)


def test_slope_ratio_of_a_falling_region():
    vc, hz = ramp(lambda code: 600e6 * (1 + 200e-6 * code - 400e-6 * np.clip(code - 40, 0, 4)))
    assert band.slope_ratio(band.code_slopes(vc, hz, 0.0, 1.19)) == float("inf")


def test_slopes_refuse_a_short_ramp():
    vc, hz = ramp(lambda code: 600e6 * (1 + 300e-6 * code))
    inside = vc < 1.19 * 100 / 127
    with pytest.raises(ValueError, match="codes"):
        band.code_slopes(vc[inside], hz[inside], 0.0, 1.19)
    with pytest.raises(ValueError, match="do not rise"):
        band.code_slopes(vc, hz, 1.19, 0.0)


# READINGS FROM BOTH SIDES

def test_combine_prefers_settled_readings():
    hz, residue = band.combine({0: [100.0, 102.0]}, {0: 90.0, 1: 109.0}, {0: 95.0, 1: 111.0})
    assert hz == {0: 101.0, 1: 110.0}
    assert residue == {0: 0.0, 1: 1.0}


def test_combine_refuses_a_band_from_one_side():
    with pytest.raises(ValueError, match="band 1"):
        band.combine({0: [100.0]}, {1: 109.0}, {})


def test_unsettled_bands():
    hz = np.array([100.0, 110.0, 120.0, 130.0])
    assert band.unsettled(hz, [0, 1, 2, 5], 0.35) == [3]
    assert band.unsettled(hz, [5, 2, 1, 0], 0.35) == [0]
    with pytest.raises(ValueError):
        band.unsettled(hz, [0, 1], 0.35)


# STAGE A OF THE PHASE BUFFER

def test_stage_a_of_the_phase_buffer():
    text = band.stage_a((ROOT / "ana" / "qbuf.sp").read_text())
    lines = text.split("\n")
    assert lines[0] == ".subckt qbuf_stage_a vddd vss r0 r90 r180 r270 pa0 pa90 pa180 pa270"
    assert len(lines) == 34
    body = " ".join(lines[1:-1])
    assert "catch" not in body and "ph0" not in body and " en " not in body


def test_stage_a_refuses_a_missing_or_broken_buffer():
    text = (ROOT / "ana" / "qbuf.sp").read_text()
    with pytest.raises(ValueError, match="definitions"):
        band.stage_a(text.replace(".subckt qbuf", ".subckt other"))
    with pytest.raises(ValueError, match="not driven"):
        band.stage_a(text.replace("XMN_clock90 pa90", "XMN_clock90 nowhere").replace("XMP_clock90 pa90", "XMP_clock90 nowhere"))


def test_expand_includes(tmp_path):
    (tmp_path / "qbuf.sp").write_text((ROOT / "ana" / "qbuf.sp").read_text())
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(f'* leaves\n.include "{tmp_path / "qbuf.sp"}"\n')
    assert band.stage_a(band.expand_includes(netlist)).startswith(".subckt qbuf_stage_a ")
    netlist.write_text(f".include {tmp_path / 'missing.sp'}\n")
    with pytest.raises(FileNotFoundError):
        band.expand_includes(netlist)


# THE BENCH ON A SYNTHETIC RING

def bench_module():
    import importlib.util

    spec = importlib.util.spec_from_file_location("band_bench", ROOT / "bench" / "band.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class SyntheticCorner:
    """A ring whose frequency follows the code lines at once: 300 MHz at band 0, x3 over the bands, +3 % over the
    DAC, +-100 ppm from q; the ring stops in `stopped` bands at DAC 0."""
    vdd = VDD

    def __init__(self, stopped=(), scale=None, dead=()):
        self.stopped = set(stopped)
        self.scale = scale or {}
        self.dead = set(dead)  # stopped at every code

    def simulate(self, name, schedule, t_stop, t_max):
        t = np.arange(0, t_stop + 2 * t_max, t_max)
        k = np.searchsorted([time for time, _ in schedule], t, side="right") - 1
        states = [state for _, state in schedule]
        f = np.array([300e6 * 3 ** (s["band"] / 255) * (1 + 0.03 * s["code"] / 127)
                      * (1 + (100e-6 if s["q"] == 0 else -100e-6) * s["en"]) * self.scale.get(s["band"], 1.0)
                      for s in states])[k]
        amplitude = np.array([0.01 if (s["band"] in self.stopped and s["code"] == 0) or s["band"] in self.dead
                              else 0.75 for s in states])[k]
        diff = amplitude * np.sin(2 * np.pi * np.cumsum(f) * t_max)
        code = np.array([s["code"] for s in states])[k]
        return {"diff": (t, diff), "pa0": (t, np.where(diff > 0.05, VDD, 0.0)), "vc": (t, code / 127 * 1.19)}


def run_bench(monkeypatch, tmp_path, corner, full=False):
    bench = bench_module()
    monkeypatch.setattr(bench, "Corner", lambda *args: corner)
    monkeypatch.setattr(bench, "WORKERS", 1)
    monkeypatch.setattr(sys, "argv", ["band.py", *(["--full"] if full else [])])
    for name, value in dict(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="-", SIGNOFF_NETLIST="-",
                            SIGNOFF_VDD="1.2").items():
        monkeypatch.setenv(name, value)
    bench.main()


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_bench_known_answers(monkeypatch, tmp_path, capsys):
    run_bench(monkeypatch, tmp_path, SyntheticCorner())
    figures = printed(capsys.readouterr().out)
    assert figures["low_mhz"] == pytest.approx(300.0, rel=1e-3) and figures["low_band"] == 0
    assert figures["high_mhz"] == pytest.approx(927.0, rel=1e-3) and figures["high_band"] == 255
    assert figures["short_dac0"] == 0 and figures["short_pairs"] == 0
    assert figures["overlap_pct"] == pytest.approx((1.03 - 3 ** (1 / 255)) / 0.03 * 100, abs=1.0)
    assert figures["reversals"] == 0
    assert figures["prop_ppm_min"] == pytest.approx(200, abs=5) and figures["prop_ppm_max"] == pytest.approx(200, abs=5)
    assert figures["slope_ratio"] < 1.3


def test_bench_judges_the_pairs_at_a_zone_end(monkeypatch, tmp_path, capsys):
    # band 128, the end of two zones, 1 % slow: pair (127, 128) falls, pair (128, 129) overlaps least
    run_bench(monkeypatch, tmp_path, SyntheticCorner(scale={128: 0.99}), full=True)
    figures = printed(capsys.readouterr().out)
    assert figures["reversals"] == 1
    assert figures["overlap_band"] == 128
    step = 3 ** (1 / 255)
    assert figures["overlap_pct"] == pytest.approx((0.99 * 1.03 - step) / (0.99 * 0.03) * 100, abs=1.0)


def test_bench_on_stopped_bands(monkeypatch, tmp_path, capsys):
    run_bench(monkeypatch, tmp_path, SyntheticCorner(stopped={0, 1, 2}), full=True)
    figures = printed(capsys.readouterr().out)
    assert figures["short_dac0"] == 3 and figures["short_dac0_top"] == 2 and figures["short_dac127"] == 0
    # band 0 is short, so no row figure; the lowest at full swing, from band 3, unjudged; pairs (0, 1) to (2, 3)
    # do not rise and have no overlap
    assert "low_mhz" not in figures
    assert figures["low_band"] == 3
    assert figures["low_running_mhz"] == pytest.approx(300.0 * 3 ** (3 / 255), rel=1e-3)
    assert figures["reversals"] == 3 and figures["short_pairs"] == 3
    assert "overlap_pct" not in figures
    assert figures["overlap_running_pct"] == pytest.approx((1.03 - 3 ** (1 / 255)) / 0.03 * 100, abs=1.0)
    assert figures["high_mhz"] == pytest.approx(927.0, rel=1e-3)


def test_pair_overlaps_and_reversals_of_a_short_band():
    low, high = bands()
    low[3] = np.nan  # band 3 short of full swing at DAC 0: pairs (2, 3) and (3, 4)
    overlaps = band.pair_overlaps(low, high)
    assert np.isnan(overlaps[2]) and np.isnan(overlaps[3])
    assert np.allclose(np.delete(overlaps, [2, 3]), 50.0)
    assert band.reversals(low, high) == 2
    high[7] = np.nan  # the top band short at DAC 127: pair (6, 7)
    assert band.reversals(low, high) == 3
    with pytest.raises(ValueError):
        band.pair_overlaps(low, high[:-1])


def test_bench_when_the_low_probes_do_not_run(monkeypatch, tmp_path, capsys):
    # bands 0 to 16 stopped at every code, so the probes at bands 0 and 16 fail: the plan's estimate below band 64
    # must not fall so far that a window opens before the run, and the bench reports the short bands
    run_bench(monkeypatch, tmp_path, SyntheticCorner(dead=range(17)), full=True)
    figures = printed(capsys.readouterr().out)
    assert figures["short_dac0"] == 17 and figures["short_dac127"] == 17
    assert figures["low_band"] == 17 and "low_mhz" not in figures
    assert figures["high_mhz"] == pytest.approx(927.0, rel=1e-3)


def test_bench_without_the_top_band(monkeypatch, tmp_path, capsys):
    run_bench(monkeypatch, tmp_path, SyntheticCorner(dead={255}), full=True)
    figures = printed(capsys.readouterr().out)
    assert "high_mhz" not in figures and figures["high_band"] == 254
    assert figures["high_running_mhz"] == pytest.approx(927.0 / 3 ** (1 / 255), rel=1e-3)
    assert figures["low_mhz"] == pytest.approx(300.0, rel=1e-3)


def test_proportional_run_opens_after_the_release_on_a_slow_band_0():
    # band 0 at 150 MHz (ss_hot): its neutral window of 12 cycles (104 ns) is longer than PROP_START, so the first
    # toggle moves later rather than the window opening before the run
    bench = bench_module()
    plan = bench.Plan({0: 150e6, 255: 900e6})
    assert plan.dwell(0, bench.START_CYCLES) > bench.PROP_START
    assert bench.prop_start(plan, 0) - plan.dwell(0, bench.START_CYCLES) >= 0
    assert bench.prop_start(plan, 255) == bench.PROP_START


# TABLE FROM THE BANK'S STRUCTURE

from model.fit import BIT_LEVELS, band_table  # noqa: E402

ZONES = [(0, 64), (64, 128), (128, 192), (192, 255)]
WEIGHTS = (1.1, 2.0, 3.9, 8.2)  # units of a segment's sixteenth; 15.2 in all, so a carry steps by 0.8


def line(units):
    return 300e6 + 2.5e6 * units


def units_of(band_code, weights=WEIGHTS):
    segment, bits = divmod(band_code, 16)
    return 16 * segment + sum(w for bit, w in enumerate(weights) if bits >> bit & 1)


def structure_readings(curve=line, weights=WEIGHTS, scales=(1.0, 1.0, 1.0, 1.0)):
    """The bands that each zone's structure run reads, on a bank whose band b runs at curve(units_of(b))."""
    return [{b: curve(units_of(b, weights)) * scale for b in band.structure_bands(first, last, BIT_LEVELS)}
            for (first, last), scale in zip(ZONES, scales)]


def test_structure_bands_of_a_zone():
    # each top between two readings of the next level; the bits of levels 3 and 13
    assert band.structure_bands(0, 64, BIT_LEVELS) == [0, 16, 15, 16, 32, 31, 32, 48, 47, 48, 49, 50, 52, 56, 64,
                                                       63, 64]
    assert band.structure_bands(192, 255, BIT_LEVELS) == [192, 208, 207, 208, 209, 210, 212, 216, 224, 223, 224,
                                                          240, 239, 240, 255]
    with pytest.raises(ValueError):
        band.structure_bands(8, 64, BIT_LEVELS)
    with pytest.raises(ValueError):
        band.structure_bands(0, 60, BIT_LEVELS)


def test_structure_table_known_answer():
    rows, figures = band.structure_table(structure_readings(), ZONES, BIT_LEVELS, band_table)
    assert [len(row) for row in rows] == [65, 65, 65, 64]
    # band 37: level 2 and bits 0 and 2, 32 + 1.1 + 3.9 units; band 30: level 1 and bits 1 to 3, 16 + 14.1 units
    assert rows[0][37] == pytest.approx(392.5e6, abs=1e3)
    assert rows[0][30] == pytest.approx(375.25e6, abs=1e3)
    assert rows[2][170 - 128] == pytest.approx(line(160 + 2.0 + 8.2), abs=1e3)
    assert rows[3][-1] == pytest.approx(line(240 + 15.2), abs=1e3)
    assert np.allclose(figures["weights"], WEIGHTS, atol=1e-3)
    # the carry from 16 s + 15 to 16 (s + 1): 0.8 units (2 MHz) against a local step of (2.75 + 2) / 2 MHz
    share, top = figures["carry"]
    assert share == pytest.approx(2.0 / 2.375, abs=1e-3) and top % 16 == 15
    assert figures["residue"][0] < 1e-3 and figures["top_residue"][0] < 1e-3


def test_structure_table_on_a_bent_curve_and_zones_apart():
    # a concave curve, and each zone's time step reading it 0.4 % below the zone under it
    def bent(units):
        return 270e6 * (1 + units / 60) ** 0.75
    scales = (1.0, 0.996, 0.992, 0.988)
    rows, figures = band.structure_table(structure_readings(bent, scales=scales), ZONES, BIT_LEVELS, band_table)
    for row, (first, last), scale in zip(rows, ZONES, scales):
        truth = np.array([bent(units_of(b)) * scale for b in range(first, last + 1)])
        steps = band.local_steps(truth)
        assert np.max(np.abs(row - truth) / steps) < 0.02
    assert figures["residue"][0] < 0.05


def test_structure_table_shows_a_carry_reversal():
    readings = structure_readings()
    readings[1][95] = line(96 + 0.3)  # units 15 of level 5 read above level 6 (96 units)
    rows, figures = band.structure_table(readings, ZONES, BIT_LEVELS, band_table)
    assert rows[1][95 - 64] > rows[1][96 - 64]
    high = [row * 1.03 for row in rows]
    assert sum(band.reversals(low, up) for low, up in zip(rows, high)) == 1
    share, top = figures["carry"]
    assert top == 95 and share < 0
    # the bare table puts band 95 at 95.2 units, 1.1 units (2.75 MHz) under its reading
    assert figures["top_residue"][1] == 95 and figures["top_residue"][0] > 0.5


@pytest.mark.parametrize("first, second", [(63, 150), (150, 63)])
def test_zone_rows_give_the_least_overlap_in_either_order(first, second):
    # 50 % at every pair, then pair (first, first + 1) at 25 % and pair (second, second + 1) at 40 %; pair 63
    # ends zone 0, whose band 64 opens zone 1
    low = 100e6 + 10e6 * np.arange(256)
    for pair, shift in ((first, 5e6), (second, 2e6)):
        low[pair + 1:] += shift
    high = low + 20e6
    rows = [(k, a, low[a:b + 1], high[a:b + 1]) for k, (a, b) in enumerate(ZONES)]
    figures = bench_module().range_figures(rows)
    assert figures["overlap_pct"] == pytest.approx(25.0) and figures["overlap_band"] == first
    assert figures["reversals"] == 0 and figures["short_pairs"] == 0
    assert figures["low_mhz"] == pytest.approx(100.0) and figures["high_mhz"] == pytest.approx(2677.0)


def test_structure_table_refuses_missing_or_garbled_readings():
    readings = structure_readings()
    del readings[0][32]
    with pytest.raises(ValueError, match="not read"):
        band.structure_table(readings, ZONES, BIT_LEVELS, band_table)
    for garbled in (-3e8, 0.0, float("inf")):
        readings = structure_readings()
        readings[2][136] = garbled
        with pytest.raises(ValueError, match="read as"):
            band.structure_table(readings, ZONES, BIT_LEVELS, band_table)
    with pytest.raises(ValueError, match="runs"):
        band.structure_table(structure_readings()[:3], ZONES, BIT_LEVELS, band_table)
    with pytest.raises(ValueError, match="end band"):
        band.structure_table(structure_readings(), [(0, 64), (80, 128), (128, 192), (192, 255)], BIT_LEVELS,
                             band_table)


def test_structure_table_of_a_short_level():
    readings = structure_readings()
    readings[1][80] = np.nan  # level 5 short of full swing: its segment has no frequency
    rows, _ = band.structure_table(readings, ZONES, BIT_LEVELS, band_table)
    assert np.all(np.isnan(rows[1][16:32])) and np.all(np.isfinite(rows[1][:16])) and np.isfinite(rows[1][32])


def test_bench_structure_known_answers_and_the_check_against_the_sweep(monkeypatch, tmp_path, capsys):
    run_bench(monkeypatch, tmp_path, SyntheticCorner(), full=True)
    figures = printed(capsys.readouterr().out)
    assert figures["low_mhz"] == pytest.approx(300.0, rel=1e-3)
    assert figures["high_mhz"] == pytest.approx(927.0, rel=1e-3)
    for code in (0, 127):
        assert figures[f"sweep_step_dac{code}"] < 0.2
        assert figures[f"structure_residue_dac{code}"] < 0.1
        assert figures[f"bit3_units_dac{code}"] == pytest.approx(8.0, abs=0.05)
    assert (tmp_path / "bands.csv").exists() and (tmp_path / "structure.csv").exists()


def test_bench_structure_of_a_short_band(monkeypatch, tmp_path, capsys):
    # band 0 does not swing at DAC 0: segment 0 has no frequency there, so no row figure for the lowest band
    run_bench(monkeypatch, tmp_path, SyntheticCorner(stopped={0}))
    figures = printed(capsys.readouterr().out)
    assert "low_mhz" not in figures and figures["low_band"] == 16
    assert figures["short_dac0"] == 16 and figures["short_dac127"] == 0
    assert "overlap_pct" not in figures and figures["reversals"] == 16
