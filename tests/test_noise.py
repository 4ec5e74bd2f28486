import numpy as np
import pytest

from model import noise

X = np.arange(64) / 64


def decibels(ratio):
    return 10 * np.log10(ratio)


# ISF AND HAJIMIRI ARITHMETIC

def test_sinusoidal_isf():
    rms, dc = noise.isf_stats(X, np.sin(2 * np.pi * X))
    assert rms == pytest.approx(1 / np.sqrt(2), rel=1e-9)
    assert dc == pytest.approx(0, abs=1e-12)


def test_isf_dc_and_uneven_grid():
    x = np.sort(np.concatenate([X, X[:20] + 0.3 / 64]))
    rms, dc = noise.isf_stats(x, 0.25 + np.cos(2 * np.pi * x))
    assert dc == pytest.approx(0.25, rel=1e-3)
    assert rms == pytest.approx(np.sqrt(0.25 ** 2 + 0.5), rel=1e-3)


def test_white_phase_noise_known_value():
    # 0.25 * 1e-22 / (2 * (100 fC)^2 * (2 pi 1 MHz)^2) = 3.1663e-11, -105.00 dBc/Hz
    value = decibels(noise.white_phase_noise(0.5, 1e-22, 100e-15, 1e6))
    assert value == pytest.approx(-104.994, abs=0.01)
    assert decibels(noise.white_phase_noise(0.5, 1e-22, 200e-15, 1e6)) == pytest.approx(value - 6.02, abs=0.01)
    assert decibels(noise.white_phase_noise(0.5, 1e-22, 100e-15, 2e6)) == pytest.approx(value - 6.02, abs=0.01)


def test_flicker_corner_from_gamma_dc():
    assert noise.flicker_corner(1e6, 0.1, 0.5) == pytest.approx(40e3)
    assert noise.flicker_corner(1e6, -0.1, 0.5) == pytest.approx(40e3)


def test_fom_textbook():
    # -100 dBc/Hz at 1 MHz from 1 GHz at 1 mW
    assert noise.fom(-100, 1e9, 1e6, 1e-3) == pytest.approx(160)
    assert noise.fom(-100, 1e9, 1e6, 10e-3) == pytest.approx(150)
    assert noise.fom(-94, 1e9, 2e6, 1e-3) == pytest.approx(147.98, abs=0.01)


def test_phase_per_charge_sign():
    # a kick that makes later edges come 2 ps late is a phase lag
    assert noise.phase_per_charge(2e-12, 1e-9, 1e-15) == pytest.approx(-2 * np.pi * 2e-3 / 1e-15)
    assert noise.phase_per_charge(-2e-12, 1e-9, 1e-15) > 0


# PHASE FIT

def synthetic_events(period, kicks, steps, cycles=200, drift=0.0):
    n = np.arange(2 * cycles)
    times = 1e-9 + n * period / 2 + drift * (n / n[-1]) ** 2 + np.where(n % 2, 3e-12, 0)
    for at, step in zip(kicks, steps):
        times = times + np.where(times > at, step, 0)
    return times, n % 2 == 0


@pytest.mark.parametrize("steps", [(1e-12, -2e-12, 0.5e-12), (-2e-12, 0.5e-12, 1e-12)])
def test_phase_fit_recovers_steps(steps):
    period = 1.6e-9
    kicks = [1e-9 + (40 + 50 * k + 0.3) * period for k in range(3)]
    found, residual = noise.phase_fit(synthetic_events(period, kicks, steps, drift=5e-12), kicks, period, 4)
    assert found == pytest.approx(steps, abs=1e-15)
    assert residual < 1e-15


def test_phase_fit_refuses_missing_crossing():
    period = 1.6e-9
    times, rising = synthetic_events(period, [1e-7], [1e-12])
    with pytest.raises(ValueError):
        noise.phase_fit((np.delete(times, 50), np.delete(rising, 50)), [1e-7], period, 4)


# OSCILLATOR FIGURES FROM SYNTHETIC RUNS

def ring_record(f0=600e6, lag=0.25, drift=0.0, cycles=200):
    t = np.arange(0, noise.SETTLE + 130e-9, 1 / f0 / 200)
    phase = f0 * t * (1 + drift * t / t[-1])
    v = {node: 0.6 + 0.25 * np.sin(2 * np.pi * (phase - shift))
         for node, shift in zip(noise.RING_NODES, (0, lag, 0.5, lag + 0.5))}
    return {"t": t, "v": v, "i_core": np.full(len(t), 1e-3), "i_kick": np.zeros(len(t))}


@pytest.mark.parametrize("lag", [0.2, 0.3])
def test_free_running(lag):
    ring = noise.free_running(ring_record(lag=lag), 1.2)
    assert ring["f_hz"] == pytest.approx(600e6, rel=1e-6)
    assert ring["lags"]["r90"] == pytest.approx(lag, abs=1e-4)
    assert ring["power_w"] == pytest.approx(1.2e-3, rel=1e-6)
    assert ring["swing_v"] == pytest.approx(0.5, rel=1e-3)


def test_free_running_refuses_unsettled_ring():
    with pytest.raises(RuntimeError):
        noise.free_running(ring_record(drift=2e-3), 1.2)


def test_free_running_refuses_stopped_ring():
    record = ring_record()
    record["v"] = {node: np.full(len(record["t"]), 0.6) for node in noise.RING_NODES}
    with pytest.raises(RuntimeError):
        noise.free_running(record, 1.2)


def ring_inputs(dc=0.0, white=1e-22, flicker=1e-16):
    ring = {"f_hz": 1e9, "power_w": 1e-3, "swing_v": 1.0, "phase_x": X,
            "lags": {"r0": 0.0, "r90": 0.25, "r180": 0.5, "r270": 0.75}}
    q_max = 100e-15
    sensitivity = (np.sin(2 * np.pi * X) + dc) / q_max
    nodes = {node: np.full(len(X), white) for node in noise.RING_NODES}
    flickers = {node: np.full(len(X), flicker) for node in noise.RING_NODES}
    capacitance = np.full(len(X), 2 * q_max)  # q_max = C * swing / 2
    return ring, X, sensitivity, 0.0, nodes, flickers, capacitance


def test_hajimiri_white_and_corner():
    osc = noise.hajimiri(*ring_inputs(dc=0.1))
    white = 4 * noise.white_phase_noise(np.sqrt(0.5 + 0.01), 1e-22, 100e-15, 1e6)
    assert osc["white_dbc_1mhz"] == pytest.approx(decibels(white), abs=0.01)
    assert osc["isf_rms"] == pytest.approx(np.sqrt(0.51), rel=1e-6)
    assert osc["isf_dc"] == pytest.approx(0.1, rel=1e-6)
    assert osc["flicker_corner_hz"] == pytest.approx(noise.flicker_corner(1e6, 0.1, np.sqrt(0.51)), rel=1e-6)
    assert osc["fom_dbc"] == pytest.approx(noise.fom(osc["white_dbc_1mhz"], 1e9, 1e6, 1e-3))


def test_hajimiri_odd_isf_has_no_flicker():
    assert noise.hajimiri(*ring_inputs(dc=0.0))["flicker_corner_hz"] == pytest.approx(0, abs=1e-3)


def test_hajimiri_refuses_silent_ring():
    with pytest.raises(RuntimeError):
        noise.hajimiri(*ring_inputs(white=0.0))


# PHASE NOISE, JITTER AND STEPS

OSC = {"f_hz": 600e6, "white_dbc_1mhz": -95.0, "flicker_corner_hz": 300e3}


def test_phase_noise_slopes():
    high = noise.phase_noise_dbc(OSC, [30e6, 300e6])
    low = noise.phase_noise_dbc(OSC, [30, 300])
    assert high[1] - high[0] == pytest.approx(-20, abs=0.1)
    assert low[1] - low[0] == pytest.approx(-30, abs=0.1)
    assert noise.phase_noise_dbc(OSC, [1e6])[0] == pytest.approx(-95 + decibels(1.3), abs=1e-6)


def test_phase_noise_refuses_zero_offset():
    with pytest.raises(ValueError):
        noise.phase_noise_dbc(OSC, [0.0, 1e6])


def test_rms_jitter_white():
    osc = dict(OSC, flicker_corner_hz=0.0)
    l0 = 10 ** (-95 / 10)
    expected = np.sqrt(2 * l0 * 1e12 * (1 / 10e3 - 1 / 25e6)) / (2 * np.pi * 600e6)
    assert noise.rms_jitter(osc, 10e3, 25e6) == pytest.approx(expected, rel=1e-3)
    assert noise.rms_jitter(osc, 10e3, 25e6, highpass_hz=1e6) < 0.2 * expected


def test_phase_steps_white_rms():
    osc = dict(OSC, flicker_corner_hz=0.0)
    steps = noise.oscillator_phase_steps(osc, 50e6, 1 << 16, seed=3)
    expected = 1e6 / 600e6 * np.sqrt(10 ** (-95 / 10) / 50e6)  # per-cycle step of white FM
    assert np.std(steps) == pytest.approx(expected, rel=0.03)
    assert abs(np.mean(steps)) < 0.05 * expected


def test_phase_steps_against_spectrum_with_flicker():
    cycles = 1 << 15
    steps = noise.oscillator_phase_steps(OSC, 50e6, cycles, seed=7)
    f = np.fft.rfftfreq(cycles, 1 / 50e6)[1:]
    expected = np.sqrt(np.sum(noise.step_spectrum(OSC, 50e6, f)) * f[0])
    assert np.std(steps) == pytest.approx(expected, rel=0.05)
    # steps accumulate to a phase whose wander follows the flicker: later halves are not a copy of the first
    assert np.corrcoef(steps[:-1], steps[1:])[0, 1] > 0.0


def test_phase_steps_seeded():
    first = noise.oscillator_phase_steps(OSC, 50e6, 1000, seed=1)
    assert np.array_equal(first, noise.oscillator_phase_steps(OSC, 50e6, 1000, seed=1))
    assert not np.array_equal(first, noise.oscillator_phase_steps(OSC, 50e6, 1000, seed=2))
    assert len(first) == 1000


# .NOISE SPECTRA AND NGSPICE OUTPUT

def test_split_spectrum():
    f = np.logspace(3, 9, 25)
    white, flicker = noise.split_spectrum(f, 1e-22 + 3e-16 / f)
    assert white == pytest.approx(1e-22 + 3e-16 / 1e9, rel=1e-9)
    assert flicker == pytest.approx(3e-16, rel=1e-3)


def test_split_spectrum_refuses_short_sweep():
    f = np.logspace(3, 7, 17)
    with pytest.raises(ValueError):
        noise.split_spectrum(f, 1e-22 + 3e-16 / f)


def test_read_table(tmp_path):
    path = tmp_path / "good.data"
    path.write_text(" frequency onoise\n 1e3 2e-12\n 1e4 1e-12\n")
    assert noise.read_table(path, 2)[1, 1] == pytest.approx(1e-12)
    with pytest.raises(FileNotFoundError):
        noise.read_table(tmp_path / "missing.data", 2)
    (tmp_path / "garbled.data").write_text(" frequency onoise\n 1e3 2e-12\n 1e4 nan\n")
    with pytest.raises(ValueError):
        noise.read_table(tmp_path / "garbled.data", 2)
    (tmp_path / "text.data").write_text(" frequency onoise\n 1e3 two\n")
    with pytest.raises(ValueError):
        noise.read_table(tmp_path / "text.data", 2)
    with pytest.raises(ValueError):
        noise.read_table(path, 3)
    (tmp_path / "empty.data").write_text(" frequency onoise\n")
    with pytest.raises(ValueError):
        noise.read_table(tmp_path / "empty.data", 2)


def test_simulate_fails_loudly(tmp_path):
    good = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho divider_done\n.endc\n.end\n"
    noise.simulate(tmp_path, "good", good, "divider_done")
    with pytest.raises(RuntimeError):
        noise.simulate(tmp_path, "marker", good, "other_marker")
    broken = good.replace("R2 b 0 1k", "R2 b 0 1k\nXbad b 0 nosuchcell")
    with pytest.raises(RuntimeError):
        noise.simulate(tmp_path, "broken", broken, "divider_done")
    # a node held only by capacitors and a current source: singular, and solved only by the transient fallback
    floating = "* floating\nV1 a 0 1\nC1 a b 1p\nC2 b c 1p\nR1 c 0 1k\nI1 b 0 1u\n.control\nop\necho divider_done\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="source stepping failed"):
        noise.simulate(tmp_path, "floating", floating, "divider_done")


def test_corner_lines_refuse_missing_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    assert str(header) in noise.corner_lines(header, [header])
    with pytest.raises(FileNotFoundError):
        noise.corner_lines(tmp_path / "nokit.spice", [header])


# NOISE BY SOURCE

GRID = np.logspace(2, 9, 29)


def write_raw(path, vectors, points=None):
    names = list(vectors)
    points = points or len(vectors[names[0]])
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[name], float) for name in names])[:points]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def noise_plot(devices, f=GRID):
    """A .noise plot with a device summary: each device's total and one generator of it."""
    vectors = {"frequency": f, "inoise_spectrum": np.ones(len(f))}
    total = np.sqrt(sum(np.asarray(v) ** 2 for v in devices.values()))
    for name, density in devices.items():
        vectors[f"onoise_{name}"] = density
        vectors[f"onoise_{name}_id"] = density
    vectors["onoise_spectrum"] = total
    return vectors


def slow_runs(s_bias, i_a, i_b, s_vc=1e-18):
    """Synthetic slow-noise runs: v(nbias_dco), v(vc) and the held tails, with made-up device densities."""
    root = lambda s: np.sqrt(np.broadcast_to(s, GRID.shape))
    ring = root(1e-30)
    return {
        "nbias": (GRID, {"xbias.xmna.nsg13_lv_nmos": root(s_bias), "xdco.xa.xmnn.nsg13_lv_nmos": ring}),
        "vc": (GRID, {"xdac.xr1.nr1": root(s_vc), "rd0": root(s_vc), "xbias.xmna.nsg13_lv_nmos": ring}),
        "tail_a": (GRID, {"xdco.xbank.xnba.nsg13_lv_nmos": root(i_a ** 2), "xdco.xbank.xs0.nsg13_lv_nmos": root(1e-26),
                          "xdco.xbank.xnbb.nsg13_lv_nmos": root(1e-40), "xdco.xa.xmnn.nsg13_lv_nmos": root(1e-20)}),
        "tail_b": (GRID, {"xdco.xbank.xnba.nsg13_lv_nmos": root(1e-40), "xdco.xbank.xs0.nsg13_lv_nmos": root(1e-26),
                          "xdco.xbank.xnbb.nsg13_lv_nmos": root(i_b ** 2), "xdco.xa.xmnn.nsg13_lv_nmos": root(1e-20)}),
    }


RING_OSC = {"white_dbc_1mhz": -100.0, "flicker_corner_hz": 1e6}
GAINS = {"nbias": 1.73e9, "tail_a": 5.7e11, "tail_b": 5.7e11, "vc": 2.2e7}


def test_bias_line_term_is_k_squared_s_over_2f2():
    s_bias = 4e-17 * (1 + 1e5 / GRID)      # V^2/Hz, made-up flicker and white
    sources = noise.oscillator_sources(RING_OSC, GAINS, slow_runs(s_bias, 1e-12, 1e-12))
    f = np.array([1e3, 1e5, 1e6, 3.3e6])
    expected = GAINS["nbias"] ** 2 * 4e-17 * (1 + 1e5 / f) / (2 * f ** 2)
    assert noise.source_l(sources["bias line"], f) == pytest.approx(expected, rel=1e-3)
    # -84.4 dBc/Hz at 1 MHz as R1 measured: 49 nV/sqrt(Hz) at 1.73 MHz/mV
    one = noise.oscillator_sources(RING_OSC, GAINS, slow_runs((49e-9) ** 2, 1e-12, 1e-12))
    assert decibels(noise.source_l(one["bias line"], [1e6])[0]) == pytest.approx(-84.45, abs=0.05)


def test_ring_sources_from_the_isf_figures():
    sources = noise.oscillator_sources(RING_OSC, GAINS, slow_runs(1e-20, 1e-12, 1e-12))
    assert decibels(noise.source_l(sources["ring thermal"], [1e6])[0]) == pytest.approx(-100, abs=1e-6)
    assert decibels(noise.source_l(sources["ring flicker"], [1e6])[0]) == pytest.approx(-100, abs=1e-3)
    assert decibels(noise.source_l(sources["ring flicker"], [1e5])[0]) == pytest.approx(-70, abs=1e-3)


@pytest.mark.parametrize("i_a, i_b", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_tails_each_device_once_and_the_shared_switch_in_amplitude(i_a, i_b):
    sources = noise.oscillator_sources(RING_OSC, GAINS, slow_runs(1e-20, i_a, i_b))
    k = GAINS["tail_a"]
    # own devices apart, the shared switch (1e-13 A/sqrt(Hz) into each tail) coherently in both
    expected = k ** 2 * (i_a ** 2 + i_b ** 2 + (2e-13) ** 2) / (2 * 1e6 ** 2)
    assert noise.source_l(sources["tails"], [1e6])[0] == pytest.approx(expected, rel=1e-3)


def test_total_is_the_sum_of_the_sources_as_powers():
    sources = noise.oscillator_sources(RING_OSC, GAINS, slow_runs(1e-16, 1e-12, 1e-12))
    osc = {"f_hz": 600e6, "sources": sources}
    f = np.array([1e4, 1e6])
    total = sum(noise.source_l(s, f) for s in sources.values())
    assert noise.phase_noise_dbc(osc, f) == pytest.approx(decibels(total), abs=1e-9)
    assert noise.phase_noise_dbc(dict(osc, l_scale=2.0), f) == pytest.approx(decibels(2 * total), abs=1e-9)
    with pytest.raises(ValueError):
        noise.phase_noise_dbc(dict(osc, sources={}), f)


def test_source_below_its_grid_falls_as_flicker():
    source = {"f_hz": GRID, "sf": np.full(len(GRID), 1e6)}
    low = noise.source_l(source, [10.0, 1.0])
    assert decibels(low[1] / low[0]) == pytest.approx(30, abs=1e-6)


def test_a_device_in_two_sources_fails():
    groups = dict(noise.GROUPS, vc=(*noise.GROUPS["vc"], r"xbias\.xmna"))
    with pytest.raises(ValueError):
        noise.group_of("xbias.xmna.nsg13_lv_nmos", groups)
    assert noise.group_of("xdco.xbank.xnba.nsg13_lv_nmos") == "tails"
    assert noise.group_of("xdco.xa.xmnn.nsg13_lv_nmos") == noise.RING
    assert noise.group_of("rbuf") == noise.RING      # the buffer's supply resistor, not a band line


def test_a_source_named_twice_fails():
    spectra = {"bias line": np.ones(3), "Bias  line": np.ones(3)}
    with pytest.raises(ValueError):
        noise.assemble(np.array([1.0, 2.0, 3.0]), spectra)
    with pytest.raises(ValueError):
        noise.assemble(np.array([1.0, 2.0, 3.0]), {"vc": np.array([1.0, np.nan, 1.0])})


def test_ring_node_run_that_holds_the_tails_noise_is_refused():
    f = np.logspace(4, 9, 6)
    # no device summary: the tails' devices cannot be told from the ring's
    plain = {"frequency": f, "onoise_spectrum": np.full(6, 1e-12)}
    with pytest.raises(ValueError):
        noise.device_noise(plain)
    # a summary in which the tails' devices are missing (held by stand-ins that were not asked for)
    _, devices = noise.device_noise(noise_plot({"xdco.xa.xmnn.nsg13_lv_nmos": np.full(6, 1e-12),
                                                "xbias.xmna.nsg13_lv_nmos": np.full(6, 1e-13),
                                                "xdac.xr1.nr1": np.full(6, 1e-13)}, f))
    with pytest.raises(ValueError):
        noise.ring_only(noise.group_spectra(devices))


def test_raw_round_trip_and_device_names(tmp_path):
    f = np.logspace(4, 9, 6)
    devices = {"n.xdco.xa.xmnn.nsg13_lv_nmos": np.full(6, 3e-12), "r.xsub.r2": np.full(6, 4e-12)}
    write_raw(tmp_path / "run.raw", noise_plot(devices, f))
    grid, found = noise.device_noise(noise.read_raw(tmp_path / "run.raw"))
    assert grid == pytest.approx(f)
    assert set(found) == {"xdco.xa.xmnn.nsg13_lv_nmos", "xsub.r2"}
    assert found["xsub.r2"] == pytest.approx(np.full(6, 4e-12))


def test_garbled_or_missing_noise_output_fails(tmp_path):
    f = np.logspace(4, 9, 6)
    with pytest.raises(FileNotFoundError):
        noise.read_raw(tmp_path / "none.raw")
    vectors = noise_plot({"n.xm1.nsg13_lv_nmos": np.full(6, 1e-12)}, f)
    write_raw(tmp_path / "short.raw", vectors)
    (tmp_path / "short.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-8])
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "text.raw")
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]   # devices that do not make up the output
    with pytest.raises(ValueError):
        noise.device_noise(vectors)


# STATIC STEPS

def stepped_ring(gains, f0=600e6, step=2e-12):
    """r0 - r180 of a ring whose frequency follows the stepped sources, and what reached each node."""
    windows = noise.step_windows()
    t = np.arange(0, windows[-1][3], step)
    applied = {source: np.zeros(len(t)) for source in noise.SLOW_SOURCES}
    amounts = {"nbias": 1e-3, "tail_a": 3e-6, "tail_b": 3e-6, "vc": 9.4e-3}
    for source, sign, start, stop in windows:
        applied[source][(t >= start) & (t < stop)] = sign * amounts[source]
    f = f0 + sum(gains[s] * applied[s] for s in noise.SLOW_SOURCES)
    phase = np.cumsum(f) * step
    return t, np.sin(2 * np.pi * phase), applied, windows


def test_static_step_gains_known_answer():
    gains = {"nbias": 1.73e9, "tail_a": 5.7e11, "tail_b": 4.0e11, "vc": -2.2e7}
    t, difference, applied, windows = stepped_ring(gains)
    found = noise.step_gains(t, difference, applied, windows)
    for source, gain in gains.items():
        assert found[source] == pytest.approx(gain, rel=2e-3), source


def test_static_step_without_a_step_fails():
    gains = {"nbias": 1.73e9, "tail_a": 5.7e11, "tail_b": 5.7e11, "vc": 2.2e7}
    t, difference, applied, windows = stepped_ring(gains)
    applied["vc"] = np.zeros(len(t))
    with pytest.raises(RuntimeError):
        noise.step_gains(t, difference, applied, windows)
    with pytest.raises(RuntimeError):
        noise.step_gains(t, np.zeros(len(t)), stepped_ring(gains)[2], windows)


def test_step_waves_follow_the_windows():
    windows = noise.step_windows()
    wave = noise.step_wave(windows, "tail_b", 3e-6)
    points = np.array([float(x) for x in wave[4:-1].split()]).reshape(-1, 2)
    start = next(w[2] for w in windows if w[0] == "tail_b")
    assert np.max(points[:, 1]) == pytest.approx(3e-6) and np.min(points[:, 1]) == pytest.approx(-3e-6)
    assert points[points[:, 1] != 0][0, 0] == pytest.approx(start + noise.STEP_RAMP)
    assert noise.step_wave(windows, "none", 1.0) == "PWL(0.000000e+00 0.000000e+00)"


def test_bias_network_puts_the_filter_between_the_generator_and_the_ring(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    deck = noise.fill("slow_noise.sp", {"CORNER": "", "NAME": "n", "SETTINGS": "", "TAIL_A": 0.3, "TAIL_B": 0.3,
                                        "R0": 0.3, "R90": 0.6, "R180": 0.9, "R270": 0.6})
    assert "Xfilter vaux 0 pd pbias fast nbias_q bias_filter" in deck
    assert "Xbias vaux 0 pd nbias pbias cgm_bias" in deck
    assert ".subckt dco_tails vdda vss nbias" in deck and "r270 tail_a tail_b" in deck


def test_dco_with_tails_refuses_a_changed_oscillator(tmp_path, monkeypatch):
    (tmp_path / "ana").mkdir()
    (tmp_path / "ana" / "dco.sp").write_text(".subckt dco_core a b\n.ends\n")
    monkeypatch.setattr(noise, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        noise.dco_with_tails()


# BIAS PATH AT THE OPENING

def test_bias_ppm_known_answer():
    # 1.645 MHz/mV at 600.2 MHz: -0.307 mV is -841.4 ppm
    assert noise.bias_ppm(-0.307, 1.645e9, 600.2e6) == pytest.approx(-841.41, abs=0.05)
    assert noise.bias_ppm(0.02, 1.645e9, 600.2e6) == pytest.approx(54.81, abs=0.01)
    assert noise.bias_ppm(-0.307, 1.645e9, 1200.4e6) == pytest.approx(-420.71, abs=0.05)


def test_bias_ppm_refuses_a_bad_sensitivity():
    for k, f0 in ((-1.645e9, 600e6), (0.0, 600e6), (1.645e9, 0.0), (np.nan, 600e6)):
        with pytest.raises(ValueError):
            noise.bias_ppm(-0.3, k, f0)


BIAS_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
closed_v = 6.026621e-01
sag_mv = -3.06802e-01
drive_offset_mv = -3.06893e-01
"""


def test_bias_printed_reads_each_figure():
    found = noise.bias_printed(BIAS_LOG)
    assert found == {"closed_v": 0.6026621, "sag_mv": -0.306802, "drive_offset_mv": -0.306893}


@pytest.mark.parametrize("log", [
    BIAS_LOG.replace("sag_mv = -3.06802e-01\n", ""),
    BIAS_LOG.replace("-3.06802e-01", "-3.06802e-01x"),
    BIAS_LOG.replace("-3.06802e-01", "nan"),
    BIAS_LOG + "sag_mv = -3.06802e-01\n",
    "",
])
def test_bias_printed_refuses_a_missing_or_garbled_line(log):
    with pytest.raises(ValueError):
        noise.bias_printed(log)


@pytest.mark.parametrize("tau", [46e-6, 4e-6])
def test_pole_time_constant_of_a_first_order_response(tau):
    f = np.logspace(1, 7, 121)
    transfer = 0.997 / np.sqrt(1 + (2 * np.pi * f * tau) ** 2)
    assert noise.pole_time_constant(f, transfer) == pytest.approx(tau, rel=0.01)


def test_pole_time_constant_refuses_a_sweep_that_misses_the_pole():
    f = np.logspace(1, 7, 121)
    with pytest.raises(ValueError):
        noise.pole_time_constant(f, 1 / np.sqrt(1 + (2 * np.pi * f * 1.0) ** 2))   # pole under the sweep
    with pytest.raises(ValueError):
        noise.pole_time_constant(f, 1 / np.sqrt(1 + (2 * np.pi * f * 1e-9) ** 2))  # pole above it
    with pytest.raises(ValueError):
        noise.pole_time_constant(f[::-1], 1 / np.sqrt(1 + (2 * np.pi * f[::-1] * 46e-6) ** 2))
    with pytest.raises(ValueError):
        noise.pole_time_constant(f[:2], [1.0, 0.5])


def opening_run(step, vdd=1.2, at=10e-9):
    t = np.arange(0, at + noise.BIAS_AFTER + 5e-9, 0.5e-9)
    fast = np.where(t < at, vdd, 0.0)
    line = 0.6 + np.where(t > at, step, 0.0) - 1e-3 * np.maximum(t - at, 0) / 40e-6
    return t, line, fast


@pytest.mark.parametrize("step", [-20e-6, 35e-6])
def test_opening_step_known_answer(step):
    t, line, fast = opening_run(step)
    drift = 1e-3 * (noise.BIAS_AFTER - 0.25e-9) / 40e-6  # the crossing sits a quarter step early
    assert noise.opening_step(t, line, fast, 1.2) == pytest.approx(step - drift, abs=0.01e-6)


def test_opening_step_refuses_a_run_without_one_opening():
    t, line, fast = opening_run(-20e-6)
    with pytest.raises(ValueError):
        noise.opening_step(t, line, np.full(len(t), 1.2), 1.2)
    with pytest.raises(ValueError):
        noise.opening_step(t, line, np.where((t > 20e-9) & (t < 30e-9), 1.2, fast), 1.2)
    short = t < 50e-9
    with pytest.raises(ValueError):
        noise.opening_step(t[short], line[short], fast[short], 1.2)


def test_frozen_noise_known_answer():
    # 10 nV/rtHz flat to 10 MHz beyond an open line of 6 nV/rtHz: sqrt((1e-16 - 3.6e-17) * 1e7) = 25.3 uV
    f = np.linspace(0, 1e7, 1001)
    closed, opened = np.full_like(f, 10e-9), np.full_like(f, 6e-9)
    assert noise.frozen_noise(f, closed, opened) == pytest.approx(25.30e-6, rel=1e-3)
    # the open line the noisier: nothing frozen, not a negative power
    assert noise.frozen_noise(f, opened, closed) == 0.0


@pytest.mark.parametrize("spectra", [
    (np.array([1.0, 2.0]), np.ones(2), np.ones(2)),                       # too short
    (np.array([3.0, 2.0, 1.0]), np.ones(3), np.ones(3)),                  # falling frequency
    (np.array([1.0, 2.0, 3.0]), np.array([1.0, np.nan, 1.0]), np.ones(3)),
    (np.array([1.0, 2.0, 3.0]), np.ones(3), np.array([1.0, -1.0, 1.0])),
])
def test_frozen_noise_refuses_bad_spectra(spectra):
    with pytest.raises(ValueError):
        noise.frozen_noise(*spectra)


def test_kick_plans_interleave_the_runs_phases():
    ring = {"f_hz": 500e6, "last_up": 300e-9}
    for runs in (1, 2):
        plans, t_stop = noise.kick_plans(ring, runs)
        assert len(plans) == runs
        phases = sorted(np.mod((t - ring["last_up"]) * ring["f_hz"], 1.0) for _, kicks, _ in plans for t, _ in kicks)
        assert np.allclose(phases, (np.arange(noise.KICKS) + 0.5) / noise.KICKS)
        tails = sorted(np.mod((t - ring["last_up"]) * ring["f_hz"], 1.0) for _, _, kicks in plans for t, _ in kicks)
        assert np.allclose(tails, (np.arange(noise.TAIL_KICKS) + 0.5) / noise.TAIL_KICKS)
        for _, kicks, tail_kicks in plans:
            times = [t for t, _ in kicks + tail_kicks]
            assert np.all(np.diff(times) > (noise.KICK_SPACING - 1) / ring["f_hz"])
            assert times[-1] + noise.KICK_SKIP / ring["f_hz"] < t_stop


def test_mirror_puts_each_stage_s_second_node_half_a_cycle_on():
    run = {"r0": np.arange(noise.BIAS_POINTS, dtype=float), "r90": 100 + np.arange(noise.BIAS_POINTS, dtype=float)}
    nodes = noise.mirrored(run)
    half = noise.BIAS_POINTS // 2
    assert set(nodes) == set(noise.RING_NODES)
    # r180 at point m is r0 at point m + half
    assert nodes["r180"][0] == half and nodes["r180"][half] == 0
    assert nodes["r270"][1] == 100 + half + 1
    with pytest.raises(ValueError):
        noise.mirrored({"r0": run["r0"]})


def test_a_continued_run_needs_the_state_it_continues(tmp_path):
    assert "PULSE" in noise.hold_lines(tmp_path, None)
    with pytest.raises(FileNotFoundError):
        noise.hold_lines(tmp_path, "ring_settle")
    (tmp_path / "ring_settle.ic").write_text("* Intermediate Transient Solution\n.ic v(vdda) = 1.2\n")
    with pytest.raises(FileNotFoundError):
        noise.hold_lines(tmp_path, "ring_settle")  # a state without the ring's nodes
    (tmp_path / "ring_settle.ic").write_text(".ic v(r0) = 0.41\n")
    lines = noise.hold_lines(tmp_path, "ring_settle")
    assert "VHOLD holds 0 0" in lines and str((tmp_path / "ring_settle.ic").resolve()) in lines


def test_static_step_windows_start_where_asked():
    windows = noise.step_windows(0.0)
    assert windows[0][2] == 0.0 and len(windows) == 2 * len(noise.SLOW_SOURCES)
    assert noise.step_windows()[0][2] == noise.SETTLE
