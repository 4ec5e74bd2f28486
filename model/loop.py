from dataclasses import dataclass, field

import numpy as np

from model.plant import BANDS, CODES, Plant

F_REF = 50e6
T_REF = 1 / F_REF
WORD_BITS = 10
ACC_SHIFT = 6            # accumulator LSB = 1/64 word LSB
ACC_MAX = (1 << 16) - 1
WORD_MAX = (1 << WORD_BITS) - 1
MID_WORD = 512

# SEQUENCER CONSTANTS (reference cycles), as the logic's sequencer
START_CYCLES = 15       # 300 ns with the ring held, as the start bench releases it
SEARCH_START_BAND = 128
SEARCH_SETTLE = 4        # cycles after a band change before counting
SEARCH_COUNTS = (32, 32, 32, 32, 64, 64, 64, 64)
COUNT_LATENCY = 2        # the sampled d2 counter passes two flops
FREQ_TIMEOUT = 1024
FREQ_GAIN = 1 << 14      # accumulator LSBs of word a d2 count of phase (256 word LSBs)
FREQ_WINDOW = 512        # cycles averaged for the hand-over word: at 256 a d2 count in it was 1000 ppm at N = 8,
                         # and a word 1500 ppm off set WIDE ringing past its timeout at ss_hot (doc/failures.md)
FREQ_SPAN = 1            # d2 counts the phase may wander within a window
FREQ_SLOPE = 8           # half-window phase sums may differ by FREQ_SLOPE N/2
FREQ_RAIL = 64           # word on a rail this long: saturated
WIDE_TIMEOUT = 512
PULL_TIMEOUT = 1536      # proportional-only pull-in at the start of WIDE
PULL_STEPS = 16          # pull-in step, wide proportional steps
WIDE_WINDOW = 32         # decisions a window of sign changes
WIDE_CHANGES = 6         # sign changes a window that mark a settled relay
WIDE_WINDOWS = 2         # such windows in a row
NARROW_TIMEOUT = 1024
BIAS_OPEN_CYCLES = 100   # bias bypass opening after ALIGN's release, CTRL's reset value
LOCK_WINDOW = 128
LOCK_ONES = (48, 80)
DROP_ONES = (24, 104)
COUNT_WINDOW = 256
RAIL_MARGIN = 16
# DRIFT PATH, a third integrator: the bias line's sag after the opening ramps the ring (ss_hot +1150 ppm over
# 50.6 us: 0.45 ppm a cycle at NARROW's first windows), which the narrow integral alone follows with its ones off
# the middle by ramp / step x 64 a lock window. Each decision moves a rate by one; rate / 2^RATE_SHIFT accumulator
# LSBs join the integral every cycle, from the opening in WIDE through NARROW. In LOCKED the rate stops learning
# and leaks towards 0: learning on, the third integrator sets a bang-bang loop into a slow limit cycle of
# nanoseconds (ss_hot, N = 10, at 1/32) or spoils the bandwidth (ff_cold at 1/64 and 1/128), see doc/failures.md.
RATE_SHIFT = 5           # at 4 the rate overshoots and the ones spread grows window by window (ss_hot)
RATE_MAX = 255           # 9-bit signed: 8 accumulator LSBs a cycle, about ten times the sag's ramp
RATE_LEAK = 64           # LOCKED: the rate no longer learns and moves one towards 0 every RATE_LEAK cycles
STATES = ("OFF", "START", "SEARCH", "FREQ", "ALIGN", "WIDE", "NARROW", "LOCKED", "RELOCK", "CAL_FAIL")


@dataclass
class Gains:
    """Shipped gear settings of one N. Steps are set in ppm and turned into accumulator LSBs per DAC code
    from a fine-gain table, so that they stay the same in ppm at every code."""
    k: int                       # narrow proportional window, d2 cycles
    share: int                   # sixteenths of reference cycles that use k + 1
    narrow_ppm: float = 1.0      # narrow integral step
    wide_ppm: float = 12.0       # wide integral step
    wide_prop_ppm: float = 150.0  # wide digital proportional step
    freq_kp: float = 1.0         # FREQ: word LSBs a d2 count of error per cycle
    freq_ki: float = 1 / 16      # FREQ: word LSBs a d2 cycle of accumulated phase
    table: dict = field(default_factory=dict)  # {group: (narrow, wide, wide_prop) accumulator LSBs}

    def fill(self, fine_ppm):
        """GAIN0..7: each group of 16 DAC codes gets steps from the table's mean slope over the group."""
        slope = np.diff(fine_ppm)
        for group in range(8):
            codes = slice(16 * group, min(16 * group + 16, CODES - 1))
            per_acc = max(float(np.mean(slope[codes])), 1.0) / (8 << ACC_SHIFT)  # ppm per accumulator LSB
            self.table[group] = tuple(int(np.clip(round(ppm / per_acc), 1, 255))
                                      for ppm in (self.narrow_ppm, self.wide_ppm, self.wide_prop_ppm))
        return self

    def steps(self, dac):
        return self.table[min(dac // 16, 7)]


@dataclass
class Noise:
    """Noise of one corner, seconds: the oscillator's free-running phase steps per reference cycle (a seeded
    generator), the reference's rms edge jitter at ref_clk, and the detector's (in the plant's table)."""
    oscillator: object = None    # callable(cycles, seed) -> steps, s
    reference_s: float = 0.0
    label: str = "none"


class HandOver:
    """A hand-over window of FREQ: the mean word over FREQ_WINDOW cycles in which the counted phase stayed within
    FREQ_SPAN of the window's first count and the two half windows' phase sums differ by at most FREQ_SLOPE N/2.
    Where the target word lies near one of FREQ's levels (512 + 256 k at one count a level), the phase crosses
    the count of that level slowly, edge to edge, and sits still on it meanwhile: a window that holds part of
    that crossing and the dither after it fails the slope check, though the count never wandered. FREQ runs a
    second window that opens again at each step of the phase that does not reverse the step before it, so
    that one window starts where the dither starts (doc/failures.md, review T4)."""

    def __init__(self, n):
        self.n = n
        self.open(0)

    def open(self, phase):
        """A new window from this phase, nothing summed."""
        self.cycles, self.words, self.first, self.second, self.start = 0, 0, 0, 0, phase

    def cycle(self, phase, acc, restart=False):
        """One reference cycle at this phase and accumulator word; the averaged word when the window passes."""
        deviation = phase - self.start
        if restart or abs(deviation) > FREQ_SPAN:
            self.open(phase)
        elif self.cycles == FREQ_WINDOW - 1:
            if abs(self.second + deviation - self.first) <= FREQ_SLOPE * self.n // 2:
                return (self.words + acc) // FREQ_WINDOW
            self.open(phase)
        else:
            self.cycles += 1
            self.words += acc
            if self.cycles <= FREQ_WINDOW // 2:
                self.first += deviation
            else:
                self.second += deviation
        return None


class Loop:
    """One reference cycle per step. e = t(fb) - t(ref_clk) at the detector; the oscillator's phase is
    counted in its own cycles at each reference edge."""

    def __init__(self, plant, n, gains, noise=None, seed=1, record=False, bias_delay=BIAS_OPEN_CYCLES):
        if n not in (8, 10, 12):
            raise ValueError(f"N = {n}")
        self.plant, self.n, self.gains = plant, n, gains
        self.bias_delay = bias_delay
        self.bias_pending = False  # ALIGN released, bypass not yet opened
        self.release_cycle = None
        self.opening_cycle = None
        self.noise = noise or Noise()
        self.rng = np.random.default_rng(seed)
        self.seed = seed
        self.band = SEARCH_START_BAND
        self.search_bands = []  # the band that each SEARCH ended on, before FREQ moves it
        self.acc = MID_WORD << ACC_SHIFT
        self.sdm = 0
        self.dac = MID_WORD >> 3
        self.vc = float(self.dac)
        self.phase = 0.0          # oscillator cycles at the last reference edge
        self.fb_index = 0         # fb edge expected next, in N cycles
        self.ref_error = 0.0      # jitter of the last reference edge
        self.q = 0
        self.window_acc = 0
        self.carry_prop = 0.0     # proportional cycles of a window that ran past the next fb edge
        self.running = True
        self.cycle = 0
        self.osc_steps = np.zeros(0)
        self.record = [] if record else None
        self.probe = None
        self.samples = []
        self.failures = []
        self.railed = 0
        self.marks = []           # (state, cycle) at each state's entry in a cold start: the sequence record
        self.rate = 0             # drift path, 1 / 2^RATE_SHIFT accumulator LSB a cycle
        self.rate_frac = 0
        self.locked_state = False # LOCKED: the drift path holds and leaks
        self.leak = 0

    # OSCILLATOR

    def frequency(self, vc, prop=0):
        return self.plant.frequency_hz(self.band, vc, prop)

    def advance(self, new_dac, prop_dir, window):
        """Moves to the next reference edge. The DAC takes new_dac half a cycle in (the logic's falling edge);
        the proportional unit runs prop_dir for `window` d2 cycles from one d2 cycle after the fb edge."""
        tau = self.plant.tables.dac_tau_s
        half = T_REF / 2
        cycles = 0.0
        vc = self.vc
        for target in (self.dac, new_dac):
            # mean of the RC node over the half cycle, then its end value
            mean = target + (vc - target) * tau / half * (1 - np.exp(-half / tau))
            cycles += self.frequency(mean) * half
            vc = self.plant.filter_code(vc, target, half)
        self.vc, self.dac = vc, new_dac
        f = self.frequency(self.vc)
        step = 1e-6 * self.plant.prop_step(self.band)
        # window in oscillator cycles: 2 a d2 cycle; the part past the next fb edge acts in the next cycle
        inside = min(window, self.n // 2 - 1)
        extra = (step / 2) * 2 * (prop_dir * inside) + self.carry_prop
        self.carry_prop = (step / 2) * 2 * prop_dir * (window - inside)
        jitter = self.noise.reference_s * self.rng.standard_normal() if self.noise.reference_s else 0.0
        probe = self.probe[self.cycle] if self.probe is not None and self.cycle < len(self.probe) else 0.0
        new_ref_error = jitter + probe
        interval = T_REF + new_ref_error - self.ref_error
        self.ref_error = new_ref_error
        osc = self.osc_steps[self.cycle] if self.cycle < len(self.osc_steps) else 0.0
        # the oscillator's own phase noise: fb later by osc seconds is osc * f cycles fewer
        self.phase += cycles * interval / T_REF + extra - osc * f
        self.plant.settle_bias(interval)
        self.cycle += 1
        self.samples.append(int(np.floor(self.phase / 2)))
        del self.samples[:-COUNT_LATENCY - 2]

    def error(self):
        """t(fb) - t(ref) of the fb edge nearest this reference edge, s."""
        f = self.frequency(self.vc)
        nearest = round(self.phase / self.n)
        return (nearest * self.n - self.phase) / f

    def d2_count(self):
        """d2 cycles counted in one reference cycle by the sampled counter, COUNT_LATENCY cycles old."""
        if len(self.samples) < COUNT_LATENCY + 2:
            return self.n // 2
        return self.samples[-1 - COUNT_LATENCY] - self.samples[-2 - COUNT_LATENCY]

    # LOGIC

    def word(self):
        return self.acc >> ACC_SHIFT

    def sdm_step(self, word):
        total = self.sdm + (word & 7)
        self.sdm = total & 7
        return min((word >> 3) + (total >> 3), CODES - 1)

    def set_word(self, word):
        word = int(np.clip(word, 0, WORD_MAX))
        self.acc = (word << ACC_SHIFT) | (self.acc & ((1 << ACC_SHIFT) - 1))

    def window_cycles(self):
        self.window_acc += self.gains.share
        longer = self.window_acc >= 16
        self.window_acc &= 15
        return self.gains.k + int(longer)

    def bang_bang(self, gear, pull=False):
        """One cycle of WIDE or NARROW: decide, step the integral, the SDM and the DAC, run the oscillator.
        The pull-in of WIDE freezes the integral and takes PULL_STEPS wide proportional steps."""
        e = self.error()
        self.q = self.plant.decide(e)
        narrow, wide, wide_prop = self.gains.steps(self.dac)
        beta = 0 if pull else narrow if gear == "NARROW" else wide
        sign = -1 if self.q else 1
        drift = 0
        if gear == "NARROW" or not (pull or self.plant.bias_fast):
            if not self.locked_state:
                self.rate = min(max(self.rate + sign, -RATE_MAX), RATE_MAX)
            else:
                self.leak = (self.leak + 1) % RATE_LEAK
                if self.leak == 0:
                    self.rate -= int(np.sign(self.rate))
            total = self.rate_frac + self.rate
            drift, self.rate_frac = total >> RATE_SHIFT, total & ((1 << RATE_SHIFT) - 1)
        self.acc = min(max(self.acc + sign * beta + drift, 0), ACC_MAX)
        word = self.acc >> ACC_SHIFT
        if gear == "WIDE":
            # whole word LSBs, as the logic's filter adds them
            prop = min((PULL_STEPS * wide_prop + 32) >> ACC_SHIFT, 63) if pull else (wide_prop + 32) >> ACC_SHIFT
            word = min(max(word + sign * prop, 0), WORD_MAX)
        dac = self.sdm_step(word)
        window = self.window_cycles() if gear == "NARROW" else self.n // 2
        self.advance(dac, sign, window)
        if self.record is not None:
            self.record.append((self.cycle, gear, e, self.q, self.word(), dac, self.band))
        return e

    # SEQUENCER

    def search(self):
        """Binary search on the band at the mid word: each step counts d2 against N/2 a reference cycle."""
        self.close_bias()
        self.acc = MID_WORD << ACC_SHIFT
        self.step_dac(self.sdm_step(MID_WORD))
        self.band = SEARCH_START_BAND
        for step, cycles in enumerate(SEARCH_COUNTS):
            trial = 0x80 >> step
            for _ in range(SEARCH_SETTLE):
                self.step_dac(self.dac)
                self.d2_count()
            total = 0
            for _ in range(cycles):
                self.step_dac(self.dac)
                total += self.d2_count()
            if total > cycles * self.n // 2:
                self.band &= ~trial
            self.band |= trial >> 1
        self.search_bands.append(self.band)
        return self.band

    def step_dac(self, dac):
        self.advance(dac, 0, 0)

    def frequency_loop(self):
        """Proportional on the counted phase (integral on the frequency); the word handed over is the mean
        over a window in which the phase neither wandered nor drifted. Two windows run side by side: the steady
        one opens at the entry and after each restart, the slewing one also opens again at every step of the
        counted phase that does not reverse the step before it, and the first to pass hands over. False for a
        railed word or timeout; self.railed is then +1 for a word railed at the top (ring too slow), -1 at the
        bottom, else 0."""
        self.railed = 0
        self.rate, self.rate_frac, self.locked_state, self.leak = 0, 0, False, 0  # filter held until WIDE
        base = self.acc
        phase = 0
        steady, slewing = HandOver(self.n), HandOver(self.n)
        last_step = 0
        railed = 0
        for _ in range(FREQ_TIMEOUT):
            previous = phase
            phase = int(np.clip(phase + self.d2_count() - self.n // 2, -2048, 2047))
            acc = int(np.clip(base - phase * FREQ_GAIN, 0, ACC_MAX))
            self.acc = acc
            railed = railed + 1 if acc in (0, ACC_MAX) else 0
            if railed >= FREQ_RAIL:
                self.railed = 1 if acc == ACC_MAX else -1
                return False
            step = int(np.sign(phase - previous))
            onward = step != 0 and step != -last_step
            last_step = step or last_step
            handed = steady.cycle(phase, acc)
            slewed = slewing.cycle(phase, acc, restart=onward)
            if handed is not None or slewed is not None:
                self.acc = handed if handed is not None else slewed
                self.step_dac(self.sdm_step(self.word()))
                return True
            self.step_dac(self.sdm_step(self.word()))
        return False

    def align(self, start_error_s):
        """Ring and dividers held, released on a reference edge: the next fb edge lands start_error_s late."""
        self.advance(self.dac, 0, 0)
        f = self.frequency(self.vc)
        self.phase = round(self.phase / self.n) * self.n - start_error_s * f
        self.carry_prop = 0.0
        self.samples = [int(np.floor(self.phase / 2))] * (COUNT_LATENCY + 2)
        self.release_cycle = self.cycle
        self.bias_pending = True

    # BIAS BYPASS: closed for every band change, opened once in WIDE bias_delay cycles after ALIGN's release

    def close_bias(self):
        self.plant.close_bias()
        self.bias_pending = False

    def open_when_due(self):
        """Opens the bypass when its delay after the release has passed; True on the cycle it opens."""
        if not self.bias_pending or self.cycle - self.release_cycle < self.bias_delay:
            return False
        self.plant.open_bias()
        self.bias_pending = False
        self.opening_cycle = self.cycle
        self.marks.append(("OPEN", self.cycle))  # an event inside WIDE, not a state
        return True

    def wide(self):
        """Pull-in until the first sign change, then WIDE until WIDE_WINDOWS windows in a row hold WIDE_CHANGES
        sign changes. The gear's windows and its timeout wait for the bypass to open and start again there."""
        for cycle in range(PULL_TIMEOUT):
            self.open_when_due()
            last = self.q
            self.bang_bang("WIDE", pull=True)
            if cycle >= 1 and self.q != last:
                break
        else:
            return False
        self.marks.append(("GEAR", self.cycle))  # pull-in ended: the wide gear proper
        last, changes, good, cycle = self.q, 0, 0, 0
        while cycle < WIDE_TIMEOUT:
            if self.open_when_due():
                changes, good, cycle = 0, 0, 0
            self.bang_bang("WIDE")
            if self.bias_pending:
                last = self.q
                continue
            cycle += 1
            changes += self.q != last
            last = self.q
            if cycle % WIDE_WINDOW == 0:
                good = good + 1 if changes >= WIDE_CHANGES else 0
                changes = 0
                if good >= WIDE_WINDOWS:
                    return True
        return False

    def narrow_until_lock(self, timeout=NARROW_TIMEOUT):
        """NARROW until two ones windows in a row pass whole: ones, word away from the rails, and the d2 count
        over both. Every window end judges the last two, so a bad window costs one window, not a frame.
        Returns the cycles taken, or None."""
        ones, count, word_good = 0, 0, True
        last_good, last_count = False, 0
        for cycle in range(1, timeout + 1):
            self.bang_bang("NARROW")
            ones += self.q
            count += self.d2_count()
            word_good &= RAIL_MARGIN <= self.word() <= WORD_MAX - RAIL_MARGIN
            if cycle % LOCK_WINDOW == 0:
                good = word_good and LOCK_ONES[0] <= ones <= LOCK_ONES[1]
                if good and last_good and abs(last_count + count - COUNT_WINDOW * self.n // 2) <= 1:
                    self.locked_state = True
                    return cycle
                last_good, last_count = good, count
                ones, count, word_good = 0, 0, True
        return None

    def mark(self, state):
        self.marks.append((state, self.cycle))

    def cold_start(self, start_error_s):
        """START to LOCKED; the reference cycles taken, or None for CAL_FAIL (one retry from SEARCH). Each
        state's entry is marked in self.marks."""
        self.marks = []
        self.mark("START")
        for _ in range(START_CYCLES):
            self.step_dac(self.dac)
        self.failures = []
        for attempt in range(2):
            self.mark("SEARCH")
            self.search()
            self.mark("FREQ")
            settled = self.frequency_loop()
            if not settled and self.railed and 0 <= self.band + self.railed < BANDS:
                # a railed word moves the band once towards the rail: SEARCH keeps the highest band whose mid
                # code lies below the target, and where a band step is wider than the fine range (thermometer
                # segment boundaries) only the band above reaches it
                self.band += self.railed
                self.close_bias()
                self.acc = MID_WORD << ACC_SHIFT
                self.mark("FREQ")
                settled = self.frequency_loop()
            if not settled:
                self.failures.append("FREQ")
                continue
            self.mark("ALIGN")
            self.align(start_error_s)
            self.mark("WIDE")
            if not self.wide():
                self.failures.append("WIDE")
                continue
            self.mark("NARROW")
            if self.narrow_until_lock() is not None:
                self.mark("LOCKED")
                return self.cycle
            self.failures.append("NARROW")
        self.mark("CAL_FAIL")
        return None


# LOCKED RUNS: jitter, bandwidth and limit cycle

def locked(plant, n, gains, noise, cycles, seed, band, word, probe=None, settle=2000):
    """NARROW from lock at a given band and word; per cycle e, the reference's edge error and the word."""
    loop = Loop(plant, n, gains, noise, seed)
    loop.locked_state = True
    loop.band = band
    plant.open_bias(settled=True)
    loop.set_word(word)
    loop.dac = loop.sdm_step(word)
    loop.vc = float(loop.dac)
    total = settle + cycles
    if noise.oscillator is not None:
        loop.osc_steps = noise.oscillator(total + 1, seed)
    if probe is not None:
        loop.probe = np.concatenate([np.zeros(settle), probe])
    errors, reference, words = np.empty(total), np.empty(total), np.empty(total)
    for k in range(total):
        reference[k] = loop.ref_error
        errors[k] = loop.bang_bang("NARROW")
        words[k] = loop.word()
    return errors[settle:], reference[settle:], words[settle:]


def quiet_plant(plant):
    """The plant without its random parts: no detector noise and no frozen bias noise at the opening."""
    from dataclasses import replace
    return Plant(replace(plant.tables, bbpd_sigma_s=0.0, bias_frozen_ppm=0.0))


def handover_point(plant, n, gains=None):
    """Band and word that a noiseless SEARCH and FREQ hand to the bang-bang gears."""
    quiet = quiet_plant(plant)
    gains = gains or Gains(k=n // 2, share=0).fill(plant.tables.fine_ppm)
    model = Loop(quiet, n, gains)
    model.search()
    if not model.frequency_loop():
        raise RuntimeError(f"N = {n}: FREQ does not settle after SEARCH (band {model.band})")
    return model.band, model.word()


def lock_state(plant, n, gains=None):
    """Band, word and the bias path's offset (ppm) at the lock flag of a noiseless cold start."""
    quiet = quiet_plant(plant)
    gains = gains or Gains(k=n // 2, share=0).fill(plant.tables.fine_ppm)
    model = Loop(quiet, n, gains)
    if model.cold_start(0.0) is None:
        raise RuntimeError(f"N = {n}: a noiseless cold start ends without lock ({', '.join(model.failures)},"
                           f" band {model.band})")
    return model.band, model.word(), quiet.bias_ppm


def lock_point(plant, n, gains=None):
    """Band and word at the lock flag of a noiseless cold start: the chip's lock code. FREQ alone hands over
    a word some hundreds of ppm off, which NARROW's small steps would take thousands of cycles to pull in."""
    return lock_state(plant, n, gains)[:2]


SETTLED_TAUS = 6          # the bias path's time constants that the settled word waits


def settled_word(plant, n, gains, band, word, bias_ppm):
    """The word of a noiseless locked run once the bias path has settled to its sag: the chip's code long after
    the lock flag, which comes inside the filter's time constant. The run starts from the lock flag's band,
    word and bias offset (lock_state) and lets the line drift on as the chip's does, which the narrow integral
    tracks; a step of the whole sag at once would set the loop ringing instead. Raises unless the word holds
    within 2 LSB over the last 1024 cycles."""
    quiet = quiet_plant(plant)
    # opened here at the flag's offset, so that locked()'s settled opening leaves it as it is
    quiet.open_bias()
    quiet.bias_ppm = bias_ppm
    cycles = max(int(np.ceil(SETTLED_TAUS * plant.tables.bias_tau_s / T_REF)), 8192)
    tail = locked(quiet, n, gains, Noise(), cycles, 1, band, word, settle=0)[2][-1024:]
    if tail.max() - tail.min() > 2:
        raise RuntimeError(f"N = {n}: the noiseless locked word still moves {tail.min():.0f} to {tail.max():.0f}"
                           f" after {cycles} cycles")
    return int(round(float(np.median(tail))))


def spectrum(x, y, segment=2048):
    """Welch cross spectrum of two sequences (one sample a reference cycle), Hann window, half overlap."""
    window = np.hanning(segment)
    starts = range(0, len(x) - segment + 1, segment // 2)
    if len(starts) < 2:
        raise ValueError(f"{len(x)} samples are too few for segments of {segment}")
    total = 0
    for s in starts:
        a = np.fft.rfft(window * (x[s:s + segment] - np.mean(x[s:s + segment])))
        b = np.fft.rfft(window * (y[s:s + segment] - np.mean(y[s:s + segment])))
        total = total + np.conj(a) * b
    scale = 2 / (F_REF * np.sum(window ** 2) * len(starts))
    return np.fft.rfftfreq(segment, T_REF), total * scale


def rms_in_band(x, f_low=10e3, f_high=25e6, segment=None):
    """rms of x (s) from f_low to f_high, from its one-sided PSD; the segment resolves f_low."""
    segment = segment or int(2 ** np.ceil(np.log2(2 * F_REF / f_low)))
    f, psd = spectrum(x, x, segment)
    band = (f >= f_low) & (f <= f_high)
    df = f[1] - f[0]
    return float(np.sqrt(np.sum(psd.real[band]) * df))


BAND_FRACTION = 3        # bands of the jitter transfer, per octave
BAND_BINS = 4            # bins a band at least: below 1 MHz a third of an octave holds fewer at segments of 1024
BAND_LOW_HZ = 100e3      # lowest band edge
FIT_OCTAVES = 1.0        # bands each side of the -3 dB crossing that its fit takes


def _checked(reference, output, segment):
    reference, output = np.asarray(reference, float), np.asarray(output, float)
    if reference.ndim != 1 or reference.shape != output.shape:
        raise ValueError(f"reference {reference.shape} and output {output.shape} are not two runs of one length")
    if len(reference) < 4 * segment:
        raise ValueError(f"{len(reference)} samples are too few for segments of {segment}")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(output))):
        raise ValueError("the runs hold a NaN or an infinity")
    if np.std(reference) == 0:
        raise ValueError("the reference run is flat: no probe to follow")
    return reference, output


def bands(reference, output, segment=1024, fraction=BAND_FRACTION):
    """Jitter transfer from the reference's edges to the output's in 1/fraction-octave bands of at least
    BAND_BINS bins: the cross and the auto spectra are each summed over a band before their ratio,
    |sum S_xy| / sum S_xx. The probe is small against the loop's own noise (coherence 0.01 to 0.06 in the
    model's runs), so one bin's ratio scatters by tens of %; the band's sum averages bins times segments.
    Returns each band's geometric mean frequency, its gain and the inverse variance of its log gain,
    2 n g / (1 - g) for n bins times segments at coherence g."""
    reference, output = _checked(reference, output, segment)
    f, sxy = spectrum(reference, output, segment)
    _, sxx = spectrum(reference, reference, segment)
    _, syy = spectrum(output, output, segment)
    segments = (len(reference) - segment) // (segment // 2) + 1
    edges = BAND_LOW_HZ * 2 ** (np.arange(0, np.ceil(fraction * np.log2(f[-1] / BAND_LOW_HZ)) + 1) / fraction)
    centres, gains, weights = [], [], []
    first = np.searchsorted(f, BAND_LOW_HZ)
    for edge in edges[1:]:
        last = np.searchsorted(f, edge)
        if last - first >= BAND_BINS:
            cross, auto, out = np.sum(sxy[first:last]), np.sum(sxx.real[first:last]), np.sum(syy.real[first:last])
            coherence = min(abs(cross) ** 2 / (auto * out), 1 - 1e-9) if out > 0 else 1 - 1e-9
            centres.append(float(np.exp(np.mean(np.log(f[first:last])))))
            gains.append(abs(cross) / auto)
            weights.append(2 * (last - first) * segments * coherence / (1 - coherence))
            first = last
    return np.array(centres), np.array(gains), np.array(weights)


def transfer(reference, output, segment=1024, fraction=BAND_FRACTION):
    """Banded jitter transfer (bands() above): band frequencies and gains."""
    return bands(reference, output, segment, fraction)[:2]


def bandwidth(reference, output, segment=1024, fraction=BAND_FRACTION, span=FIT_OCTAVES):
    """-3 dB frequency of the jitter transfer from the reference's edges to the output's. The bands (above)
    decide that the transfer starts above 1/sqrt(2) and falls through it; the figure is the crossing of a
    quadratic in log gain against log frequency, fitted (inverse-variance weights) to the bands within `span`
    octaves of the first band crossing: near -3 dB the transfer of the bang-bang loop falls only 2 to 3 dB an
    octave, so 5 % of scatter in one band would move a crossing read between two bands by 10 to 15 %. Raises
    ValueError if the transfer never falls through -3 dB or the fit leaves the span."""
    f, gain, weight = bands(reference, output, segment, fraction)
    level = np.log(2 ** -0.5)
    log_gain = np.log(np.maximum(gain, 1e-30))
    below = np.flatnonzero((log_gain[:-1] >= level) & (log_gain[1:] < level))
    if len(below) == 0 or log_gain[0] < level:
        raise ValueError("the jitter transfer never falls through -3 dB")
    i = below[0]
    a, b = log_gain[i], log_gain[i + 1]
    rough = np.log(f[i]) + (a - level) / (a - b) * (np.log(f[i + 1]) - np.log(f[i]))
    u = np.log(f) - rough
    near = np.abs(u) <= span * np.log(2)
    if np.count_nonzero(near) < 4:
        return float(np.exp(rough)), f, gain
    fit = np.polynomial.Polynomial.fit(u[near], log_gain[near] - level, 2, w=np.sqrt(weight[near]))
    roots = [r.real for r in fit.roots() if abs(r.imag) < 1e-12 and abs(r.real) <= span * np.log(2)
             and fit.deriv()(r.real) < 0]
    if not roots:
        raise ValueError("the fit of the jitter transfer does not fall through -3 dB near the bands' crossing")
    return float(np.exp(rough + min(roots, key=abs))), f, gain
