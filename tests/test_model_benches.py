import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = bench("model")


def test_worst_lock_time_both_orders():
    assert model.worst_lock_us([20e-6, 31e-6]) == pytest.approx(31)
    assert model.worst_lock_us([31e-6, 20e-6]) == pytest.approx(31)


def test_a_start_without_lock_fails_the_row():
    assert model.worst_lock_us([20e-6, np.inf]) > model.LOCK_LIMIT_US


@pytest.mark.parametrize("times", [[], [np.nan, 1e-5], [-1e-6]])
def test_worst_lock_time_refuses_garbage(times):
    with pytest.raises(ValueError):
        model.worst_lock_us(times)


def test_search_residual_follows_a_shift():
    from model.plant import nominal_tables
    tables = nominal_tables()
    base = model.search_residual_pct(tables, 12)
    band = int(np.argmin(abs(tables.band_hz - 600e6)))
    step = 100 * (tables.band_hz[band + 1] / tables.band_hz[band] - 1)
    assert abs(base) <= 1.5 * step
    # a small shift that keeps the band moves the residual by the shift, with its sign
    shift = 0.1 * step
    moved = model.search_residual_pct(tables.shifted(shift), 12)
    assert moved - base == pytest.approx(shift * (1 + base / 100), abs=0.02 * step)


def test_cold_starts_cover_the_measured_residual():
    from model import loop
    from model.plant import nominal_tables
    times, step, measured, met, _ = model.lock_times(nominal_tables(), 10, loop.Noise(), starts=3)
    assert len(times) == 3 and met >= abs(measured) and step > 0


def oscillator(thermal_dbc, flicker_corner=1e6):
    from model import noise
    f = np.logspace(2, 9, 29)
    white = 2 * 1e12 * 10 ** (thermal_dbc / 10)
    quiet = np.full(len(f), 1e-12)
    spectra = {"ring thermal": np.full(len(f), white), "ring flicker": white * flicker_corner / f,
               "tails": quiet, "bias line": quiet, "vc": quiet}
    return {"f_hz": 600e6, "l_scale": 1.0, "sources": noise.assemble(f, spectra)}


@pytest.mark.parametrize("thermal_dbc", [-90.0, -100.0])
def test_noise_by_source_puts_the_oscillator_where_it_was_added(monkeypatch, thermal_dbc):
    from model import loop
    from model.plant import Plant, nominal_tables
    # a window of 4 d2 cycles, whose loop tracks the oscillator well past its dither, whatever window ships
    monkeypatch.setitem(model.SHIPPED, 12, dict(k=4, share=0))
    tables = nominal_tables()
    band, word = loop.lock_point(Plant(tables), 12, model.shipped_gains(12))
    result = {"band": band, "word": word, "transfer_f_hz": [1e5, 1e7], "transfer_gain": [1.0, 0.1]}
    f, spectra, shares, rj = model.by_source(tables, 12, oscillator(thermal_dbc), 0.1e-12, result, cycles=1 << 15)
    assert shares["ring thermal"] > 3 * shares["sigma-delta and limit cycle"]
    assert shares["ring thermal"] > 10 * shares["reference and receiver"]
    assert shares["ring thermal"] > 10 * shares["bias line"]
    # the linear parts stay within the run's jitter, and the dither fills it up
    linear = sum(value ** 2 for name, value in shares.items() if name != "bang-bang dither")
    assert np.sqrt(linear) < rj
    assert np.sqrt(linear + shares["bang-bang dither"] ** 2) == pytest.approx(rj, rel=1e-9)
    assert np.hypot(shares["ring thermal"], shares["ring flicker"]) > 0.5 * rj


def test_reference_share_through_the_probe_transfer():
    from model import loop
    from model.plant import Plant, nominal_tables
    tables = nominal_tables()
    band, word = loop.lock_point(Plant(tables), 12, model.shipped_gains(12))
    flat = {"band": band, "word": word, "transfer_f_hz": [1e5, 1e7], "transfer_gain": [1.0, 1.0]}
    _, _, shares, _ = model.by_source(tables, 12, oscillator(-100.0), 1e-12, flat, cycles=1 << 15)
    # white edge jitter of 1 ps rms, all of it passed, over 10 kHz to 25 MHz of the 25 MHz band
    assert shares["reference and receiver"] == pytest.approx(1e-12 * np.sqrt((25e6 - 10e3) / 25e6), rel=0.01)
    assert shares["detector"] == pytest.approx(tables.bbpd_sigma_s * np.sqrt((25e6 - 10e3) / 25e6), rel=0.01)


@pytest.mark.parametrize("isf, step, expected", [(2e11, 1e11, 6.0206), (1e11, 2e11, -6.0206)])
def test_tail_isf_against_step(isf, step, expected):
    osc = {"tail_isf_hz_per_a": isf, "gains": {"tail_a": step}}
    assert model.tail_isf_vs_step_db(osc) == pytest.approx(expected, abs=1e-3)
    with pytest.raises(RuntimeError):
        model.tail_isf_vs_step_db({"tail_isf_hz_per_a": -isf, "gains": {"tail_a": step}})


def test_shipped_narrow_gains_follow_the_narrow_ppm():
    # GAIN0..7 come from one fine curve a N, so each group's narrow step stands to its wide step as the ppm do
    # (within a word LSB of rounding): a change of NARROW_PPM without a refit of the table fails here
    for n, table in model.SHIPPED_GAIN.items():
        for narrow, wide, _ in table:
            assert abs(narrow - wide * model.NARROW_PPM / model.WIDE_PPM) <= 1, (n, narrow, wide)


def test_bias_figures_in_ppm_of_the_noise_run():
    path = {"closed_v": 0.6027, "sag_mv": -0.307, "step_mv": 0.0174, "drive_offset_mv": -0.307, "tau_s": 46e-6,
            "frozen_mv": 0.0441}
    osc = {"gains": {"nbias": 1.645e9}, "f_hz": 600.2e6}
    figures = model.bias_figures(dict(path), osc, 77, 60, lambda text: None)
    assert figures["bias_sag_ppm"] == pytest.approx(-841.41, abs=0.05)
    assert figures["bias_open_ppm"] == pytest.approx(47.69, abs=0.01)
    assert figures["bias_tau_s"] == 46e-6
    assert figures["bias_frozen_ppm"] == pytest.approx(120.87, abs=0.01)
    osc["gains"]["nbias"] = -1.645e9
    with pytest.raises(ValueError):
        model.bias_figures(dict(path), osc, 77, 60, lambda text: None)


def test_cpu_by_part_sums_each_part_and_leaves_other_folders(tmp_path):
    runs = {str(tmp_path / "noise" / "detector" / "bbpd_kicks.sp"): 30.0,
            str(tmp_path / "noise" / "detector" / "bbpd_probe.sp"): 12.0,
            str(tmp_path / "bands_low.sp"): 7.0, str(tmp_path / "bands_high.sp"): 5.0,
            str(tmp_path / "detector_fb.sp"): 3.0, str(tmp_path / "detector_sweep.sp"): 1.0,
            str(tmp_path / "noise" / "reference" / "refrx_kicks.sp"): 2.0,
            str(tmp_path.parent / "elsewhere" / "fine77.sp"): 99.0}
    parts = model.cpu_by_part(tmp_path, runs)
    assert parts["detector noise"] == 42.0
    assert parts["bands"] == 12.0
    assert parts["detector threshold"] == 4.0
    assert parts["reference jitter"] == 2.0
    assert parts["fine runs"] == 0.0
    assert sum(parts.values()) == 60.0


def test_cpu_by_part_refuses_a_run_of_no_part(tmp_path):
    with pytest.raises(ValueError):
        model.cpu_by_part(tmp_path, {str(tmp_path / "loop.sp"): 1.0})
    with pytest.raises(ValueError):
        model.cpu_by_part(tmp_path, {str(tmp_path / "noise" / "ring_free.sp"): 1.0})
