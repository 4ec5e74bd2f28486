from dataclasses import replace

import numpy as np
import pytest

from model import loop
from model.plant import Plant, Tables, nominal_tables

F0 = 600e6


def linear_tables(slope_ppm=300.0, prop_ppm=200.0, tau=50e-9, offset=0.0, sigma=0.0):
    codes = np.arange(128) - 64
    return Tables(np.full(256, F0), slope_ppm * codes, prop_ppm, tau, offset, sigma)


def loop_at(error_s, tables=None, n=12, k=2):
    """A loop at 600 MHz, code 64, with its fb edge error_s after the reference edge."""
    tables = tables or linear_tables()
    model = loop.Loop(Plant(tables), n, loop.Gains(k=k, share=0).fill(tables.fine_ppm))
    model.dac, model.vc = 64, 64.0
    model.phase = -error_s * F0
    return model


# OSCILLATOR STEP

def test_proportional_step_per_cycle():
    model = loop_at(10e-12)
    assert model.error() == pytest.approx(10e-12)
    model.advance(64, +1, 2)
    # 2 d2 cycles = 4 oscillator cycles at +100 ppm: 0.667 ps earlier
    assert model.error() == pytest.approx(10e-12 - 4 * 100e-6 / F0, abs=1e-16)
    model.advance(64, -1, 2)
    assert model.error() == pytest.approx(10e-12, abs=1e-16)


def test_window_past_next_fb_edge_acts_a_cycle_later():
    model = loop_at(0.0)
    # k = N/2 = 6 opens one d2 cycle after fb: five d2 cycles before the next fb edge, one after it
    model.advance(64, +1, 6)
    assert model.error() == pytest.approx(-10 * 100e-6 / F0, abs=1e-16)
    model.advance(64, 0, 0)
    assert model.error() == pytest.approx(-12 * 100e-6 / F0, abs=1e-16)


def test_dac_acts_half_a_cycle_late_through_its_pole():
    tau, slope = 50e-9, 300e-6
    model = loop_at(0.0, linear_tables(slope_ppm=slope * 1e6, tau=tau))
    model.advance(74, 0, 0)
    half = loop.T_REF / 2
    # vc steps by 10 codes at the falling edge, then rises with tau
    extra_cycles = F0 * slope * 10 * (half - tau * (1 - np.exp(-half / tau)))
    assert model.error() == pytest.approx(-extra_cycles / F0, rel=2e-3)
    assert model.vc == pytest.approx(74 - 10 * np.exp(-half / tau))


def test_slow_oscillator_walks_late():
    model = loop_at(0.0, Tables(np.full(256, F0 * (1 - 1e-4)), np.arange(128) - 64.0, 200.0, 50e-9, 0.0, 0.0))
    model.advance(64, 0, 0)
    assert model.error() == pytest.approx(12 / (F0 * (1 - 1e-4)) - loop.T_REF, rel=1e-3)
    assert model.error() > 0


# LOGIC

def test_bang_bang_signs():
    model = loop_at(-20e-12)          # fb early: oscillator fast
    word = model.word()
    model.bang_bang("NARROW")
    assert model.q == 1 and model.acc < word << loop.ACC_SHIFT
    model = loop_at(+20e-12)
    model.bang_bang("NARROW")
    assert model.q == 0 and model.acc > word << loop.ACC_SHIFT


def test_sigma_delta_mean():
    model = loop_at(0.0)
    codes = [model.sdm_step(70 * 8 + 3) for _ in range(64)]
    assert np.mean(codes) == pytest.approx(70 + 3 / 8)
    assert set(codes) == {70, 71}


def test_window_share_alternates():
    model = loop.Loop(Plant(linear_tables()), 12, loop.Gains(k=2, share=4).fill(linear_tables().fine_ppm))
    windows = [model.window_cycles() for _ in range(16)]
    assert windows.count(3) == 4 and windows.count(2) == 12


def test_gains_follow_the_slope():
    tables = linear_tables(slope_ppm=256.0)
    gains = loop.Gains(k=2, share=0, narrow_ppm=2.0).fill(tables.fine_ppm)
    # 256 ppm a code is 0.5 ppm an accumulator LSB: 2 ppm is 4 LSBs
    assert gains.steps(64)[0] == 4
    steeper = loop.Gains(k=2, share=0, narrow_ppm=2.0).fill(2 * tables.fine_ppm)
    assert steeper.steps(64)[0] == 2


# SEQUENCE

def test_cold_start_locks_on_the_stand_in_table():
    cycles = loop.Loop(Plant(nominal_tables(), 2), 12, loop.Gains(k=2, share=0).fill(nominal_tables().fine_ppm),
                       seed=2).cold_start(0.2e-9)
    assert cycles is not None and cycles * loop.T_REF < 40e-6


def test_cold_start_fails_out_of_range():
    tables = nominal_tables().shifted(-60)
    model = loop.Loop(Plant(tables, 2), 12, loop.Gains(k=2, share=0).fill(tables.fine_ppm), seed=2)
    assert model.cold_start(0.2e-9) is None


def test_no_lock_with_a_stuck_detector():
    tables = linear_tables(offset=1e-9)   # q = 1 whatever the error
    model = loop_at(0.0, tables)
    assert model.narrow_until_lock(512) is None


def gap_tables():
    """Bands 0.5 % apart with a 4 % step into band 48, wider than the +-1.9 % fine range; 600 MHz lies 1 %
    below band 48 at code 64 and out of band 47's reach."""
    bands = np.arange(256)
    band_hz = 606e6 * 1.005 ** (bands - 48) * np.where(bands >= 48, 1.0, 1 / 1.04)
    return Tables(band_hz, 300.0 * (np.arange(128) - 64), 200.0, 50e-9, 0.0, 0.0)


def test_railed_word_moves_the_band_once():
    tables = gap_tables()
    model = loop.Loop(Plant(tables, 2), 12, loop.Gains(k=2, share=0).fill(tables.fine_ppm), seed=2)
    assert model.search() == 47
    cycles = model.cold_start(0.2e-9)
    assert cycles is not None and model.band == 48 and model.failures == []
    # the model bench's coverage check reads the residual that SEARCH left, not the band that FREQ moved to
    assert model.search_bands == [47, 47]


class ScriptedLoop(loop.Loop):
    """NARROW with a detector that plays a given q sequence and an exact d2 count."""

    def __init__(self, qs):
        tables = linear_tables()
        super().__init__(Plant(tables), 12, loop.Gains(k=2, share=0).fill(tables.fine_ppm))
        self.script = iter(qs)

    def bang_bang(self, gear, pull=False):
        self.q = next(self.script)

    def d2_count(self):
        return self.n // 2


def window(ones):
    return [1] * ones + [0] * (loop.LOCK_WINDOW - ones)


def test_lock_judged_at_every_window_end():
    # one unbalanced window, then two good ones: lock at the third window, not at the end of the second frame
    model = ScriptedLoop(window(100) + window(60) + window(70) + window(64))
    assert model.narrow_until_lock(4 * loop.LOCK_WINDOW) == 3 * loop.LOCK_WINDOW


def test_lock_needs_two_good_windows_in_a_row():
    model = ScriptedLoop((window(64) + window(100)) * 4)
    assert model.narrow_until_lock(8 * loop.LOCK_WINDOW) is None


def test_pull_in_freezes_the_integral_and_takes_the_large_step():
    model = loop_at(1e-9)   # fb late: q = 0, raise
    acc = model.acc
    model.bang_bang("WIDE", pull=True)
    # 300 ppm a code: the wide proportional step saturates at 255 accumulator LSBs, the pull-in at 63 word LSBs
    assert model.q == 0 and model.acc == acc and model.dac == (loop.MID_WORD + 63) >> 3


def test_search_ends_near_the_target():
    tables = nominal_tables()
    model = loop.Loop(Plant(tables), 10, loop.Gains(k=2, share=0).fill(tables.fine_ppm))
    band = model.search()
    target = 500e6
    assert tables.band_hz[band] <= target * 1.01 and tables.band_hz[min(band + 1, 255)] >= target * 0.99


# MEASUREMENTS

def one_pole(x, f_c):
    a = 1 - np.exp(-2 * np.pi * f_c * loop.T_REF)
    y = np.zeros_like(x)
    for k in range(1, len(x)):
        y[k] = y[k - 1] + a * (x[k] - y[k - 1])
    return y


def exact_3db(f_c, poles):
    """-3 dB frequency of `poles` cascaded one_pole filters, from their z-domain response."""
    a = 1 - np.exp(-2 * np.pi * f_c * loop.T_REF)
    f = np.linspace(1e3, loop.F_REF / 2, 200001)
    z = np.exp(2j * np.pi * f * loop.T_REF)
    gain = np.abs(a / (1 - (1 - a) / z)) ** poles
    return f[np.argmax(gain < 2 ** -0.5)]


def probed(f_c, poles, seed=5, cycles=1 << 17, noise=1.0):
    """A white probe through `poles` one-pole low-passes, with independent noise at the output (noise times
    the probe's rms): the coherence that the model's runs meet is low."""
    rng = np.random.default_rng(seed)
    x = rng.normal(0, 1e-12, cycles)
    y = x
    for _ in range(poles):
        y = one_pole(y, f_c)
    return x, y + rng.normal(0, noise * 1e-12, cycles)


@pytest.mark.parametrize("f_c, poles", [(0.7e6, 1), (1.4e6, 1), (2.5e6, 1), (1.0e6, 2), (2.0e6, 2)])
def test_bandwidth_of_a_known_low_pass(f_c, poles):
    x, y = probed(f_c, poles)
    bw, _, _ = loop.bandwidth(x, y)
    assert bw == pytest.approx(exact_3db(f_c, poles), rel=0.10)


@pytest.mark.parametrize("poles", [1, 2])
def test_bandwidth_tells_a_factor_of_two(poles):
    x, y = probed(2.0e6, poles)
    bw, _, _ = loop.bandwidth(x, y)
    assert bw != pytest.approx(exact_3db(1.0e6, poles), rel=0.10)
    assert bw == pytest.approx(2 * exact_3db(1.0e6, poles), rel=0.25)


def test_bandwidth_agrees_across_seeds_at_low_coherence():
    readings = [loop.bandwidth(*probed(1.0e6, 1, seed, noise=3.0))[0] for seed in (1, 2, 3, 4)]
    assert max(readings) / min(readings) < 1.3


@pytest.mark.parametrize("scale", [1.0, 0.1])
def test_bandwidth_fails_without_a_fall_through_3db(scale):
    x = np.random.default_rng(5).normal(0, 1e-12, 1 << 14)
    with pytest.raises(ValueError):
        loop.bandwidth(x, scale * x)


@pytest.mark.parametrize("case", ["empty", "short", "lengths", "nan", "flat", "two-dimensional"])
def test_bandwidth_fails_on_garbled_runs(case):
    x = np.random.default_rng(5).normal(0, 1e-12, 1 << 14)
    y = one_pole(x, 1e6)
    runs = {"empty": (np.zeros(0), np.zeros(0)), "short": (x[:1000], y[:1000]), "lengths": (x, y[:-1]),
            "nan": (x, np.where(np.arange(len(y)) == 77, np.nan, y)), "flat": (np.zeros_like(x), y),
            "two-dimensional": (x.reshape(2, -1), y.reshape(2, -1))}
    with pytest.raises(ValueError):
        loop.bandwidth(*runs[case])


def test_rms_in_band_of_sines():
    k = np.arange(1 << 16)
    inside = 3e-12 * np.sin(2 * np.pi * 1e6 * k * loop.T_REF)
    outside = 3e-12 * np.sin(2 * np.pi * 2e3 * k * loop.T_REF)
    assert loop.rms_in_band(inside) == pytest.approx(3e-12 / np.sqrt(2), rel=0.05)
    assert loop.rms_in_band(outside) < 0.3e-12


def test_rms_in_band_too_short_fails():
    with pytest.raises(ValueError):
        loop.rms_in_band(np.zeros(100))


# BIAS BYPASS

def bias_start(open_ppm=0.0, delay=loop.BIAS_OPEN_CYCLES, tables=None, seed=2):
    """A noiseless cold start at N = 12 on the stand-in table with the shipped narrow integral of 5 ppm."""
    tables = replace(tables or nominal_tables(), bias_open_ppm=open_ppm, bbpd_sigma_s=0.0)
    model = loop.Loop(Plant(tables, seed), 12, loop.Gains(k=4, share=0, narrow_ppm=5.0).fill(tables.fine_ppm),
                      seed=seed, record=True, bias_delay=delay)
    return model, model.cold_start(0.2e-9)


def gear_at(model, cycle):
    return next(gear for c, gear, *_ in model.record if c > cycle)


@pytest.mark.parametrize("delay", [100, 300])
def test_bias_opens_in_wide_the_delay_after_release(delay):
    model, cycles = bias_start(delay=delay)
    assert cycles is not None and model.failures == []
    assert model.opening_cycle - model.release_cycle == delay
    assert gear_at(model, model.opening_cycle) == "WIDE" and not model.plant.bias_fast
    # WIDE hands over only after two windows of its exit rule past the opening
    narrow = next(c for c, gear, *_ in model.record if gear == "NARROW")
    assert narrow > model.opening_cycle + loop.WIDE_WINDOW * loop.WIDE_WINDOWS


def test_lock_time_counts_the_wait():
    short, short_cycles = bias_start(delay=100)
    long, long_cycles = bias_start(delay=400)
    # the bypass's wait is in the lock time, not beside it
    assert long_cycles - short_cycles >= 300 - 2 * loop.WIDE_WINDOW
    assert long_cycles > long.opening_cycle + 2 * loop.WIDE_WINDOW


def test_band_step_and_retry_close_the_bypass():
    tables = gap_tables()
    model = loop.Loop(Plant(tables, 2), 12, loop.Gains(k=2, share=0).fill(tables.fine_ppm), seed=2)
    model.search()
    model.align(0.0)
    model.plant.open_bias()
    model.bias_pending = True
    model.search()
    assert model.plant.bias_fast and not model.bias_pending
    assert model.cold_start(0.2e-9) is not None and model.band == 48 and not model.plant.bias_fast


@pytest.mark.parametrize("open_ppm", [1000.0, -1000.0])
def test_wide_pulls_in_a_large_opening_step(open_ppm):
    model, cycles = bias_start(open_ppm)
    assert cycles is not None and model.failures == []
    after = [(e, q) for c, gear, e, q, *_ in model.record if model.opening_cycle < c <= model.opening_cycle + 8]
    # a faster oscillator brings fb early (e < 0) and q = 1, a slower one the reverse
    fast = open_ppm > 0
    assert all((e < 0) == fast and q == int(fast) for e, q in after[2:])
    # the integral takes up the step: a lower word for a faster oscillator
    _, word_quiet = loop_word(0.0)
    _, word_moved = loop_word(open_ppm)
    assert (word_moved < word_quiet - 3) if fast else (word_moved > word_quiet + 3)


def loop_word(open_ppm):
    model, cycles = bias_start(open_ppm)
    assert cycles is not None
    return cycles, model.word()


def test_opening_step_past_the_gear_times_out_wide_then_fails():
    model, cycles = bias_start(20000.0)
    # WIDE's timeout, one retry from SEARCH, the same again: CAL_FAIL
    assert cycles is None and model.failures == ["WIDE", "WIDE"]


@pytest.mark.parametrize("sag_ppm", [-800.0, 800.0])
def test_settled_word_follows_the_bias_sag(sag_ppm):
    # the lock flag comes inside the filter's time constant; the settled word has taken up the whole sag
    tables = replace(nominal_tables(), bias_sag_ppm=sag_ppm, bias_tau_s=40e-6, bbpd_sigma_s=0.0)
    gains = loop.Gains(k=3, share=0, narrow_ppm=5.0).fill(tables.fine_ppm)
    band, word, bias_ppm = loop.lock_state(Plant(tables), 12, gains)
    # the flag came before the line settled
    assert abs(bias_ppm) < 0.9 * abs(sag_ppm)
    settled = loop.settled_word(Plant(tables), 12, gains, band, word, bias_ppm)
    # a slower line (sag < 0) needs a higher word, a faster one a lower word
    assert (settled > word) if sag_ppm < 0 else (settled < word)
    errors = loop.locked(Plant(tables), 12, gains, loop.Noise(), 2048, 1, band, settled, settle=0)[0]
    assert np.std(errors) < 5e-12


# DRIFT PATH

def held_decisions(model, q, cycles, gear="NARROW"):
    """cycles of the gear with every decision forced to q; the accumulator's change."""
    model.plant.decide = lambda error: q
    model.plant.open_bias(settled=True)
    before = model.acc
    for _ in range(cycles):
        model.bang_bang(gear)
    return model.acc - before


def test_drift_path_ramps_the_integral():
    model = loop_at(0.0)
    model.acc = 512 << loop.ACC_SHIFT
    beta = model.gains.steps(model.dac)[0]
    # 64 slow decisions: the rate climbs 1..64, and its sum over 32 (2080 / 32) joins the steps
    assert held_decisions(model, 0, 64) == 64 * beta + 2080 // 32
    assert model.rate == 64
    # fast decisions walk it back down with the opposite sign
    held_decisions(model, 1, 128)
    assert model.rate == -64


def test_drift_path_holds_and_leaks_in_lock():
    model = loop_at(0.0)
    model.acc = 512 << loop.ACC_SHIFT
    held_decisions(model, 0, 40)
    model.locked_state = True
    held_decisions(model, 0, 3 * loop.RATE_LEAK)
    assert model.rate == 40 - 3
    # idle while the bias path is bypassed in WIDE
    model = loop_at(0.0)
    model.plant.decide = lambda error: 0
    model.bang_bang("WIDE")
    assert model.rate == 0


# FREQ'S HAND-OVER WINDOWS

def scripted_freq(phases, n=8):
    """frequency_loop on a scripted counted phase (one entry a cycle); the cycles it ran, its result and the
    accumulator it handed over."""
    model = loop_at(0.0, n=n)
    model.acc = loop.MID_WORD << loop.ACC_SHIFT
    counts = iter(np.diff(np.concatenate([[0], phases])) + n // 2)
    ran = []
    model.d2_count = lambda: (ran.append(1), int(next(counts)))[1]
    model.step_dac = lambda dac: None
    settled = model.frequency_loop()
    return len(ran), settled, model.acc


def still_start(still, pattern, cycles=1024):
    """Phase 0 for `still` cycles, then the pattern over and over."""
    return np.array([0] * still + (pattern * cycles)[:cycles - still])


def test_still_start_hands_over_from_the_slewing_window():
    # a count that sits still for 150 cycles, then a dither with a third of the cycles one count down
    phases = still_start(150, [-1, -1, 0, 0, 0, 0])
    first, second = phases[:256].sum(), phases[256:512].sum()
    assert abs(second - first) > loop.FREQ_SLOPE * 8 // 2    # the steady window fails at its end
    ran, settled, acc = scripted_freq(phases)
    # the slewing window opens at the first step (cycle 151) and ends 512 cycles on
    assert settled and ran == 151 + loop.FREQ_WINDOW
    words = (loop.MID_WORD << loop.ACC_SHIFT) - phases[151:ran] * loop.FREQ_GAIN
    assert len(words) == loop.FREQ_WINDOW and acc == words.sum() // loop.FREQ_WINDOW
    assert acc >> loop.ACC_SHIFT == 512 + 256 // 3


def test_short_still_start_hands_over_from_the_steady_window():
    # still for 20 cycles: the steady window at the entry passes at its end with the still cycles in its mean
    phases = still_start(20, [-1, -1, 0, 0, 0, 0])
    ran, settled, acc = scripted_freq(phases)
    words = (loop.MID_WORD << loop.ACC_SHIFT) - phases[:loop.FREQ_WINDOW] * loop.FREQ_GAIN
    assert settled and ran == loop.FREQ_WINDOW and acc == words.sum() // loop.FREQ_WINDOW


def test_slewing_window_opens_again_on_a_step_onwards_only():
    # dither about 0 / -1 from cycle 11, then a step on to -2 at cycle 301 and a dither about -1 / -2: the
    # steady window wanders there and the slewing one opens there, so both end at 813; a reversing step opens
    # neither
    phases = np.concatenate([still_start(10, [-1, -1, 0, 0, 0, 0], 300), still_start(0, [-2, -1, -1, -1], 724)])
    ran, settled, _ = scripted_freq(phases)
    assert settled and ran == 300 + 1 + loop.FREQ_WINDOW
