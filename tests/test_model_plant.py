import json
from dataclasses import replace

import numpy as np
import pytest

from model import fit
from model import blocks
from model.blocks import periodic_edges, threshold
from model.plant import Plant, Tables, load_tables, nominal_tables


def linear_tables(slope_ppm=300.0, prop_ppm=200.0, tau=50e-9, offset=0.0, sigma=0.0):
    """600 MHz in every band, fine curve linear in the code."""
    codes = np.arange(128) - 64
    return Tables(np.full(256, 600e6), slope_ppm * codes, prop_ppm, tau, offset, sigma)


# TABLES

def test_nominal_table_loads():
    tables = nominal_tables()
    assert tables.band_hz.shape == (256,) and tables.fine_ppm[64] == 0
    assert 300e6 < tables.band_hz[-1] < 2e9


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_tables(tmp_path / "none.json")


@pytest.mark.parametrize("change", [
    lambda d: d.pop("prop_ppm"),
    lambda d: d.update(band_hz=d["band_hz"][:-1]),
    lambda d: d.update(fine_ppm=d["fine_ppm"][:127] + ["nan"]),
    lambda d: d.update(dac_tau_s=-1e-9),
    lambda d: d.update(fine_ppm=[p + 5 for p in d["fine_ppm"]]),
])
def test_garbled_table_fails(tmp_path, change):
    data = json.loads(nominal_tables().to_json())
    change(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        load_tables(path)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "cut.json"
    path.write_text(nominal_tables().to_json()[:500])
    with pytest.raises(ValueError):
        load_tables(path)


def test_round_trip_keeps_band_curves():
    tables = linear_tables()
    curves = Tables(tables.band_hz, tables.fine_ppm, 200.0, 50e-9, 0.0, 0.0, {}, {10: tables.fine_ppm * 2}, {10: 150.0})
    again = Tables.from_json(curves.to_json())
    assert again.prop_step(12) == 150.0 and again.fine_curve(200)[0] == pytest.approx(2 * tables.fine_ppm[0])


def test_shifted_moves_every_band():
    tables = nominal_tables()
    assert np.allclose(tables.shifted(1.0).band_hz, tables.band_hz * 1.01)


# PLANT

def test_frequency_and_proportional_sign():
    plant = Plant(linear_tables())
    assert plant.frequency_hz(5, 64, 0) == pytest.approx(600e6)
    assert plant.frequency_hz(5, 65, 0) == pytest.approx(600e6 * (1 + 300e-6))
    # q = 0 in the window (+1) is faster, by half the step each way
    assert plant.frequency_hz(5, 64, +1) == pytest.approx(600e6 * (1 + 100e-6))
    assert plant.frequency_hz(5, 64, -1) == pytest.approx(600e6 * (1 - 100e-6))


def test_filter_code_one_time_constant():
    plant = Plant(linear_tables(tau=50e-9))
    assert plant.filter_code(0.0, 100, 50e-9) == pytest.approx(100 * (1 - np.exp(-1)))
    assert plant.filter_code(100.0, 0, 25e-9) == pytest.approx(100 * np.exp(-0.5))


def test_decide_sign_and_threshold():
    plant = Plant(linear_tables(offset=-5e-12))
    assert plant.decide(-6e-12) == 1   # fb early: oscillator fast
    assert plant.decide(-4e-12) == 0
    assert plant.decide(+30e-12) == 0


def test_decide_noise_width():
    plant = Plant(linear_tables(sigma=2e-12), seed=3)
    ones = np.mean([plant.decide(2e-12) for _ in range(4000)])
    # P(noise < -2 ps) at sigma 2 ps is 15.9 %; at 1 ps or 4 ps it would be 2.3 % or 30.9 %
    assert ones == pytest.approx(0.159, abs=0.03)


# FIT ON SYNTHETIC TABLES

def linear_units_curve(units):
    return 300e6 + 2.5e6 * units


def test_band_table_recovers_bit_weights():
    weights = [1.1, 2.0, 3.9, 8.2]
    low, high = fit.band_plan()
    measured = {}
    for band in low + high:
        segment, bits = divmod(band, 16)
        measured[band] = linear_units_curve(16 * segment + sum(w for b, w in enumerate(weights) if bits >> b & 1))
    table, found = fit.band_table(measured)
    assert np.allclose(found, weights, atol=1e-3)
    assert table[37] == pytest.approx(linear_units_curve(32 + weights[0] + weights[2]), rel=1e-6)
    assert table[255] == pytest.approx(measured[255], rel=1e-9)


def test_band_table_keeps_dead_band():
    low, high = fit.band_plan()
    measured = {band: linear_units_curve(band) for band in low + high}
    measured[0] = 0.0
    table, _ = fit.band_table(measured)
    assert table[0] == 0.0 and table[5] == 0.0 and table[16] == pytest.approx(linear_units_curve(16))


def test_band_table_fails_without_rise():
    low, high = fit.band_plan()
    measured = {band: 5e8 for band in low + high}
    with pytest.raises(ValueError):
        fit.band_table(measured)


def test_fine_table_slope_per_code():
    vc_of_code = np.linspace(0, 1.2, 128)
    vc = vc_of_code[fit.FINE_CODES]
    hz = 600e6 * (1 + 0.02 * vc + 0.01 * vc ** 2)
    curve = fit.fine_table(vc_of_code, vc, hz)
    exact = 1e6 * ((1 + 0.02 * vc_of_code + 0.01 * vc_of_code ** 2) / (1 + 0.02 * vc_of_code[64] + 0.01 * vc_of_code[64] ** 2) - 1)
    assert curve[64] == 0
    assert np.max(abs(curve - exact)) < 20  # of a 37000 ppm range
    # slope rises with the code: the fit is per code, not one average
    slope = np.diff(curve)
    assert slope[120] > 1.5 * slope[5]


def test_detector_threshold_both_orders():
    errors = np.array([-8, 8, -3, 3, -1, 1]) * 1e-12
    decisions = (errors < -2e-12).astype(int)
    assert threshold(errors, decisions) == pytest.approx(-2e-12)
    assert threshold(errors[::-1], decisions[::-1]) == pytest.approx(-2e-12)


def test_detector_threshold_wrong_sign_fails():
    errors = np.array([-8, 8]) * 1e-12
    with pytest.raises(ValueError):
        threshold(errors, np.array([0, 1]))


def test_fb_edges_continue_at_the_run_period():
    period = 20e-9 + 4e-15
    edges = 40e-9 + period * np.arange(3)
    found = periodic_edges(edges, 3, 13, 20e-9)
    assert len(found) == 13
    assert found[12] == pytest.approx(40e-9 + 12 * period, abs=1e-16)
    assert found[0] == edges[0]


def test_fb_edges_too_few_or_irregular_fail():
    with pytest.raises(ValueError):
        periodic_edges(np.array([40e-9, 60e-9]), 3, 13, 20e-9)
    with pytest.raises(ValueError):
        periodic_edges(np.array([40e-9, 60e-9, 80.002e-9]), 3, 13, 20e-9)
    with pytest.raises(ValueError):
        periodic_edges(np.array([40e-9]), 1, 13, 20e-9)


def test_proportional_step_under_drift():
    states = (1, 0, 1, 0, 1, 0, 1, 0)
    hz = [600e6 * (1 + 200e-6 * (1 - q)) + 30e3 * k for k, q in enumerate(states)]
    assert fit.proportional_step(hz, states) == pytest.approx(200, rel=0.01)
    # q states swapped: the sign follows
    assert fit.proportional_step(hz, [1 - q for q in states]) == pytest.approx(-200, rel=0.01)


def test_band_runs_take_the_creep_out():
    low, high = fit.band_plan()
    creep = 1e5  # Hz a step
    weights = [1.0, 2.0, 4.0, 8.0]

    def units(band):
        segment, bits = divmod(band, 16)
        return 16 * segment + sum(w for b, w in enumerate(weights) if bits >> b & 1)
    hz = [linear_units_curve(units(band)) + creep * k for k, band in enumerate(high)]
    measured = fit.reduce_band_runs(high, hz)
    level = measured[128]
    assert measured[130] - level == pytest.approx(2 * 2.5e6, rel=1e-6)
    assert measured[136] - level == pytest.approx(8 * 2.5e6, rel=1e-6)


def test_lowest_segment_levels_hold_three_edges_at_190_mhz():
    # a step's window (after its settle) must hold three rising edges of the slowest band, or it reads 0 Hz
    low, _ = fit.band_plan()
    for band in (0, 16, 32):
        assert band in low
    assert (fit.SLOW_STEP - fit.BAND_SETTLE) * 190e6 >= 3
    assert (fit.BAND_STEP - fit.BAND_SETTLE) * 270e6 < 3  # the short step alone would drop band 0 at tt


def test_swapped_proportional_sign_is_kept_and_zero_refused():
    tables = linear_tables()
    swapped = Tables(tables.band_hz, tables.fine_ppm, -200.0, 50e-9, 0.0, 0.0)
    assert Plant(swapped).frequency_hz(10, 64, 1) < Plant(swapped).frequency_hz(10, 64, -1)
    with pytest.raises(ValueError):
        Tables(tables.band_hz, tables.fine_ppm, 0.0, 50e-9, 0.0, 0.0)


# BIAS PATH

def bias_tables(open_ppm, sag_ppm, tau=40e-6):
    return replace(linear_tables(), bias_open_ppm=open_ppm, bias_sag_ppm=sag_ppm, bias_tau_s=tau)


@pytest.mark.parametrize("open_ppm, sag_ppm", [(500.0, -100.0), (-300.0, 50.0)])
def test_bias_opening_steps_then_settles_to_the_sag(open_ppm, sag_ppm):
    plant = Plant(bias_tables(open_ppm, sag_ppm, tau=40e-6))
    plant.settle_bias(1e-3)
    assert plant.frequency_hz(5, 64, 0) == pytest.approx(600e6)   # bypassed: no step, no sag
    plant.open_bias()
    assert plant.frequency_hz(5, 64, 0) == pytest.approx(600e6 * (1 + 1e-6 * open_ppm))
    plant.settle_bias(40e-6)
    # one time constant: sag + (open - sag) / e, e.g. -100 + 600 / e = +120.7 ppm
    expected = sag_ppm + (open_ppm - sag_ppm) * np.exp(-1)
    assert plant.bias_ppm == pytest.approx(expected, rel=1e-9)
    assert plant.frequency_hz(5, 64, 0) == pytest.approx(600e6 * (1 + 1e-6 * expected), rel=1e-12)
    for _ in range(200):
        plant.settle_bias(1e-6)
    # six time constants in all
    assert plant.bias_ppm == pytest.approx(sag_ppm + (open_ppm - sag_ppm) * np.exp(-6), rel=1e-9)
    plant.close_bias()
    assert plant.frequency_hz(5, 64, 0) == pytest.approx(600e6)


def test_bias_opens_once_and_settled_starts_at_the_sag():
    plant = Plant(bias_tables(500.0, -100.0))
    plant.open_bias()
    plant.settle_bias(40e-6)
    moved = plant.bias_ppm
    plant.open_bias()          # already open: no second step
    assert plant.bias_ppm == moved
    locked = Plant(bias_tables(500.0, -100.0))
    locked.open_bias(settled=True)
    assert locked.bias_ppm == -100.0


def test_frozen_bias_noise_is_drawn_at_each_opening_about_the_step():
    tables = replace(bias_tables(100.0, -50.0), bias_frozen_ppm=120.0)
    steps = []
    for seed in range(400):
        plant = Plant(tables, seed)
        plant.open_bias()
        steps.append(plant.bias_ppm)
    assert np.mean(steps) == pytest.approx(100.0, abs=20.0)
    assert np.std(steps) == pytest.approx(120.0, rel=0.12)
    # settled, as a locked run starts, the frozen part has gone
    plant = Plant(tables, 1)
    plant.open_bias(settled=True)
    assert plant.bias_ppm == -50.0


def test_bias_fields_round_trip_and_default():
    again = Tables.from_json(replace(bias_tables(250.0, -20.0, 60e-6), bias_frozen_ppm=80.0).to_json())
    assert (again.bias_open_ppm, again.bias_sag_ppm, again.bias_tau_s, again.bias_frozen_ppm) == (250.0, -20.0, 60e-6, 80.0)
    data = json.loads(nominal_tables().to_json())
    for key in ("bias_open_ppm", "bias_sag_ppm", "bias_tau_s", "bias_frozen_ppm"):
        data.pop(key)
    old = Tables.from_json(json.dumps(data))
    assert (old.bias_open_ppm, old.bias_sag_ppm, old.bias_tau_s, old.bias_frozen_ppm) == (0.0, 0.0, 40e-6, 0.0)


@pytest.mark.parametrize("change", [dict(bias_tau_s=0.0), dict(bias_tau_s=-1e-6), dict(bias_open_ppm=np.nan),
                                    dict(bias_sag_ppm=np.inf), dict(bias_frozen_ppm=-1.0)])
def test_bad_bias_figures_fail(change):
    with pytest.raises(ValueError):
        replace(linear_tables(), **change)


class SyntheticDetector:
    """Stands in for the detector deck's runs: ref_clk rises LAG after each 50 % point of the reference source,
    fb rises every reference period from the dividers' reset on, and q decides 1 where t(fb) - t(ref) lies
    below the given offset, 0 above (or sits at mid-level, for a detector that has not decided)."""
    LAG = 180e-12

    def __init__(self, offset_s, undecided=False):
        self.vdd, self.offset, self.undecided = 1.2, offset_s, undecided
        self.period = 20e-9
        self.fb = self.period * (blocks.RESET_AT / blocks.RING_PERIODS + 0.3 + np.arange(40))

    def run(self, name, body, control, vectors):
        import re
        stop = float(re.search(r"tran \S+ (\S+)", control)[1])
        source = re.search(r"Vref ref_src 0 (PWL\(([^)]*)\)|0|PULSE)", body)
        values = np.array(source[2].split(), float).reshape(-1, 2) if source[2] else np.zeros((0, 2))
        rises = [(a[0] + b[0]) / 2 for a, b in zip(values[:-1], values[1:]) if a[1] == 0 and b[1] > 0]
        ref = np.array(rises) + self.LAG
        fb = self.fb[self.fb < stop - 1e-9]
        q_levels = []
        for edge in ref:
            error = fb[np.argmin(abs(fb - edge))] - edge if len(fb) else 0.0
            q_levels.append(self.vdd / 2 if self.undecided else self.vdd * (error < self.offset))
        grid = {0.0, stop}
        waves = {}
        for key, edges in (("v(ref_clk)", ref), ("v(fb)", fb)):
            points = [(0.0, 0.0)]
            for edge in edges:
                points += [(edge - 10e-12, 0.0), (edge + 10e-12, self.vdd), (edge + 5e-9, self.vdd), (edge + 5.02e-9, 0.0)]
            waves[key] = points
        points = [(0.0, 0.0)]
        for edge, level in zip(ref, q_levels):
            points += [(edge + 0.1e-9, points[-1][1]), (edge + 0.2e-9, level)]
        waves["v(q)"] = points
        for points in waves.values():
            grid.update(t for t, _ in points)
        t = np.array(sorted(grid))
        signals = {"time": t}
        for key, points in waves.items():
            times, levels = np.array(points).T
            signals[key] = np.interp(t, times, levels)
        return {"time": t, **{v: signals[v] for v in vectors}}


SWEEP = len(blocks.SWEEP_ENDS_PS) + len(blocks.SWEEP_STEPS_PS)


# 1.3 ps lies between sweep decisions 0.75 ps apart; -3.1 ps between two 39 ps apart, which takes the even steps
# across them and then the fine sweep
FINE = len(blocks.FINE_ERRORS_PS)
@pytest.mark.parametrize("offset_ps, decisions", [(1.3, SWEEP), (-3.1, SWEEP + 11 + FINE)])
def test_detector_threshold_from_a_synthetic_run(offset_ps, decisions):
    found, errors, decided = blocks.detector_threshold(SyntheticDetector(offset_ps * 1e-12))
    assert found == pytest.approx(offset_ps * 1e-12, abs=0.4e-12)
    assert len(errors) == len(decided) == decisions
    assert blocks.gap(errors, decided) <= blocks.FINE_GAP


def test_fb_run_reads_the_lag_on_its_own_loads():
    edges, lag = blocks.fb_run(SyntheticDetector(0.0), 13)
    assert lag == pytest.approx(SyntheticDetector.LAG, abs=1e-15)
    assert len(edges) == 13 and np.allclose(np.diff(edges), 20e-9)


def test_detector_threshold_refuses_an_undecided_detector():
    with pytest.raises(ValueError, match="undecided"):
        blocks.detector_threshold(SyntheticDetector(0.0, undecided=True))


def test_fine_table_about_a_code_is_flat_beyond_the_codes_run():
    vc_of_code = np.linspace(0.0, 1.2, 128)
    codes = sorted({int(np.clip(70 + near, 0, 127)) for near in fit.NEAR_CODES})
    hz = [600e6 * (1 + 400e-6 * (c - 70)) for c in codes]
    curve = fit.fine_table(vc_of_code, [vc_of_code[c] for c in codes], hz)
    assert curve[64] == 0
    slope = np.diff(curve)
    assert slope[codes[0]:codes[-1]] == pytest.approx(400 / (1 + 400e-6 * (64 - 70)), rel=1e-3)
    assert np.all(slope[:codes[0]] == 0) and np.all(slope[codes[-1]:] == 0)
