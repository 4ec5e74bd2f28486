import importlib.util
import json
import os
import sys
import traceback
from dataclasses import replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.handle import Deposit
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, Lock, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
from model.plant import Plant, load_tables, nominal_tables  # noqa: E402

T_REF = 20e-9
LOCK_LIMIT = 40e-6
LOCK_WINDOW = 256            # reference cycles of one lock-detector window
DECISION = 1e-9              # bbpd output settled after the reference edge
NEAR = 1e-9                  # fb edges nearer than this are decided by the detector model, farther by level
TICK = 5e-9                  # oscillator update while the codes stand still
ONE_SHOT = 40e-9             # the harness's release without a reference edge; lor_in_align runs at ref_watch's widths
LOR_LIMIT = 8                # reference periods, the specification's
LOR_CLEAR = 16               # good periods that clear lor
RESET_CYCLES = 16            # pd and hold follow rst_n through a 12-cycle stop delay
AFTER_LOCK = 64              # periods checked right after a lock
BIAS_DELAY = 25              # CTRL 15:8, bias bypass opening in steps of 4 periods after ALIGN's release (reset)
BIAS_DELAY_FLOOR = 25        # a smaller value written acts as this
GEAR_WINDOW = 32             # WIDE's exit rule: sign changes counted over two windows of 32 periods
GEAR_WINDOWS = 2
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))

# REGISTERS
CTRL, STATUS, BAND, WORD = 0x00, 0x04, 0x08, 0x0C
WIN8, WIN10, WIN12, COUNT = 0x10, 0x14, 0x18, 0x1C
GAIN0 = 0x20
ENABLE = 1
NSEL = {8: 0, 10: 1, 12: 2}
OFF, START, SEARCH, FREQ, ALIGN, WIDE, NARROW, LOCKED, RELOCK, CAL_FAIL = range(10)

WATCHED = ["lock", "lor", "cal_fail", "mux_sel", "qbuf_en", "pd", "hold", "div_rst", "sel", "a_dead", "prop_en",
           "bias_fast"]
OUTPUTS = ["prdata", "pready", "pslverr", "band_t", "band_b", "dac", "prop_en", "win", "hold", "div_rst", "sel",
           "qbuf_en", "mux_sel", "a_dead", "pd", "bias_fast", "lock", "lor", "cal_fail"]


def now():
    return get_sim_time("fs") * 1e-15


def ps(seconds):
    return Timer(round(seconds * 1e15), unit="fs")


class Case:
    """Expectations of one case and its figures, written as one JSON line."""

    def __init__(self, name):
        self.name = name
        self.expectations = []
        self.figures = {}

    def expect(self, label, ok, detail=""):
        self.expectations.append({"label": label, "ok": bool(ok), "detail": str(detail)})
        return bool(ok)

    @property
    def passed(self):
        return bool(self.expectations) and all(item["ok"] for item in self.expectations)

    def write(self, crashed=None):
        record = {"name": self.name, "passed": self.passed and crashed is None, "crashed": crashed,
                  "expectations": self.expectations, "figures": self.figures}
        with RESULTS.open("a") as stream:
            stream.write(json.dumps(record) + "\n")


class Bench:
    """gv_logic in its harness, the plant around it, and the APB master."""

    def __init__(self, dut, tables=None, seed=1):
        self.dut = dut
        self.tables = tables if tables is not None else nominal_tables()
        self.plant = Plant(self.tables, seed)
        self.vc = 64.0
        self.dac = 64
        self.band = 128
        self.armed = False
        self.periods = []            # one dict a reference rise
        self.changes = {name: [] for name in WATCHED}
        self.code_changes = []
        self.band_changes = []
        self.ref_edges = []
        self.faults = []
        self.status_log = []         # (time, state, retried)
        self.word_log = []           # (time, word, dac, lock)
        self.bus = Lock()
        self.n = None
        self.bias_delay = BIAS_DELAY
        self.states = []             # (time, sequencer state), from inside the logic

    # LEVELS
    def level(self, name):
        value = getattr(self.dut, name).value
        return int(value) if value.is_resolvable else None

    def fault(self, text):
        if len(self.faults) < 20:
            self.faults.append(f"{now() * 1e6:.3f} us: {text}")

    # START
    async def start(self, period=T_REF, one_shot=ONE_SHOT):
        dut = self.dut
        dut.ref_half_ps.value = period / 2 * 1e12
        dut.one_shot_ps.value = one_shot * 1e12
        self.set_periods()
        dut.rst_n.value = 0
        dut.ref_run.value = 1
        cocotb.start_soon(self.oscillator())
        cocotb.start_soon(self.detector())
        cocotb.start_soon(self.reference_edges())
        cocotb.start_soon(self.watch_state())
        for name in WATCHED:
            cocotb.start_soon(self.watch(name))

    async def reset(self):
        self.dut.rst_n.value = 0
        await self.cycles(RESET_CYCLES)
        self.armed = True
        self.dut.rst_n.value = 1
        await self.cycles(4)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    # PLANT
    def read_codes(self):
        """dac and band from the pins; True when either moved."""
        dac, thermometer, binary = self.level("dac"), self.level("band_t"), self.level("band_b")
        if None in (dac, thermometer, binary):
            if self.armed:
                self.fault("unknown bit on dac or band lines")
            return False
        try:
            band = figures.band_code(thermometer, binary)
        except ValueError as error:
            self.fault(str(error))
            return False
        moved = (dac, band) != (self.dac, self.band)
        if band != self.band:
            self.band_changes.append(now())
        self.dac, self.band = dac, band
        return moved

    def set_periods(self):
        middle = self.plant.filter_code(self.vc, self.dac, TICK / 2)
        for name, prop in (("fast_period_ps", 1), ("neutral_period_ps", 0), ("slow_period_ps", -1)):
            getattr(self.dut, name).value = 1e12 / self.plant.frequency_hz(self.band, middle, prop)

    async def oscillator(self):
        dut = self.dut
        last = now()
        self.read_codes()
        self.set_periods()
        while True:
            await First(dut.dac.value_change, dut.band_t.value_change, dut.band_b.value_change,
                        dut.bias_fast.value_change, ps(TICK))
            time = now()
            self.vc = self.plant.filter_code(self.vc, self.dac, time - last)
            self.plant.settle_bias(time - last)
            last = time
            if self.read_codes():
                self.code_changes.append(time)
            bias = self.level("bias_fast")
            if bias == 0:
                self.plant.open_bias()
            elif bias == 1:
                self.plant.close_bias()
            self.set_periods()

    async def detector(self):
        dut = self.dut
        previous = int(dut.d2_at_ref.value)
        while True:
            await RisingEdge(dut.ref_clk)
            reference = get_sim_time("fs")
            await ps(DECISION)
            error = figures.detector_error(reference, int(dut.fb_rise_fs.value), NEAR)
            q = self.plant.decide(error) if error is not None else int(dut.fb_at_ref.value)
            dut.q.value = q
            count = int(dut.d2_at_ref.value)
            record = {"t": reference * 1e-15, "error": error, "q": q, "d2": count - previous,
                      "phase": (int(dut.fb_rise_fs.value) - reference) * 1e-15}
            previous = count
            for name in ("lock", "lor", "cal_fail", "mux_sel", "qbuf_en", "pd", "hold", "a_dead", "sel", "bias_fast"):
                record[name] = self.level(name)
            record["dac"], record["band"] = self.dac, self.band
            self.periods.append(record)
            self.check(record)

    def check(self, record):
        if not self.armed:
            return
        for name in OUTPUTS:
            if not getattr(self.dut, name).value.is_resolvable:
                self.fault(f"unknown bit on {name}")
        if None in (record[name] for name in ("lock", "lor", "cal_fail", "mux_sel", "a_dead")):
            return
        if record["a_dead"] != (record["lor"] & record["mux_sel"]):
            self.fault(f"a_dead {record['a_dead']} with lor {record['lor']} and mux_sel {record['mux_sel']}")
        if record["lock"] and record["lor"]:
            self.fault("lock high with lor high")
        if record["lock"] and record["cal_fail"]:
            self.fault("lock high with cal_fail high")

    async def reference_edges(self):
        while True:
            await self.dut.ref_clk.value_change
            self.ref_edges.append((now(), self.level("ref_clk")))
            if len(self.ref_edges) > 256:
                del self.ref_edges[:128]

    async def watch_state(self):
        state = self.dut.logic_top.state
        while True:
            await state.value_change
            value = state.value
            self.states.append((now(), int(value) if value.is_resolvable else None))

    def state_at(self, time):
        before = [state for moment, state in self.states if moment <= time]
        return before[-1] if before else OFF

    def state_entries(self, state, start, end=float("inf")):
        return [time for time, value in self.states if value == state and start <= time <= end]

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            value = self.level(name)
            self.changes[name].append((now(), value))
            if name == "sel" and self.armed:
                if self.level("div_rst") != 1:
                    self.fault(f"sel moved to {value} with div_rst low")
                if self.level("lock") == 1:
                    self.fault(f"sel moved to {value} with lock high")

    # APB MASTER
    async def transfer(self, address, data=None):
        dut = self.dut
        async with self.bus:
            await FallingEdge(dut.ref_clk)
            dut.paddr.value = address
            dut.pwrite.value = int(data is not None)
            dut.pwdata.value = data if data is not None else 0
            dut.psel.value = 1
            dut.penable.value = 0
            await FallingEdge(dut.ref_clk)
            dut.penable.value = 1
            await ps(1e-9)
            ready, error, read = self.level("pready"), self.level("pslverr"), self.level("prdata")
            await RisingEdge(dut.ref_clk)
            await ps(1e-9)
            dut.psel.value = 0
            dut.penable.value = 0
        if ready != 1:
            self.fault(f"pready {ready} at address {address:#x}")
        if error is None:
            self.fault(f"unknown pslverr at address {address:#x}")
        return read, error

    async def write(self, address, data):
        _, error = await self.transfer(address, data)
        return error

    async def read(self, address):
        read, error = await self.transfer(address)
        if error:
            self.fault(f"pslverr on a read of {address:#x}")
        return read

    async def poll(self, words=False):
        """STATUS (and WORD) over and over, for the state history."""
        while True:
            status = await self.read(STATUS)
            if status is not None:
                self.status_log.append((now(), status >> 4 & 0xF, status >> 9 & 1))
            if words:
                word = await self.read(WORD)
                if word is not None:
                    self.word_log.append((now(), word & 0x3FF, word >> 16 & 0x7F, self.level("lock")))

    def states_between(self, start, end=float("inf")):
        return [state for time, state, _ in self.status_log if start <= time <= end]

    # WAITING
    async def wait_until(self, condition, limit):
        """Time at which condition() first holds, checked on every reference rise (or 20 ns without one)."""
        end = now() + limit
        while now() <= end:
            if condition():
                return now()
            await First(RisingEdge(self.dut.ref_clk), ps(T_REF))
        return None

    def change_times(self, name, value, start=0.0):
        return [time for time, level in self.changes[name] if level == value and time >= start]

    # SEQUENCES
    def control_word(self, enable, n):
        return int(enable) | NSEL[n] << 1 | self.bias_delay << 8

    async def enable(self, case, n):
        self.n = n
        error = await self.write(CTRL, self.control_word(True, n))
        case.expect(f"enable write for N = {n} accepted", error == 0, f"pslverr {error}")
        return now()

    async def lock_within(self, case, start, limit=LOCK_LIMIT, label="lock"):
        locked = await self.wait_until(lambda: self.level("lock") == 1, start + limit - now())
        locked = (self.change_times("lock", 1, start) or [None])[0] if locked is not None else None
        took = None if locked is None else locked - start
        case.expect(f"{label} within {limit * 1e6:.0f} us", locked is not None,
                    "never" if took is None else f"{took * 1e6:.2f} us")
        return locked

    async def after_lock(self, case, locked, label="after lock"):
        """The periods right after a lock: exactly N/2 d2 rises each, lock held, outputs on the loop."""
        start = len(self.periods)
        await self.cycles(AFTER_LOCK)
        window = self.periods[start:]
        counts = sorted({record["d2"] for record in window})
        case.expect(f"{label}: {self.n // 2} d2 rises in each of {AFTER_LOCK} periods",
                    counts == [self.n // 2], f"counts {counts}")
        case.expect(f"{label}: lock held", all(record["lock"] == 1 for record in window))
        case.expect(f"{label}: mux on the loop, phases on",
                    all(record["mux_sel"] == 1 and record["qbuf_en"] == 1 for record in window[8:]))
        case.expect(f"{label}: sel {NSEL[self.n]}", all(record["sel"] == NSEL[self.n] for record in window))
        case.expect(f"{label}: bias path open", all(record["bias_fast"] == 0 for record in window))
        return counts

    def bias_checks(self, case, start, locked, label, outage=0):
        """The bias bypass from start to the lock: closed at every band move, opened once, in WIDE, the set delay
        after ALIGN's release (plus `outage` periods without a reference), WIDE's exit rule met again after it."""
        bias = self.changes["bias_fast"]
        moves = [time for time in self.band_changes if start <= time <= locked]
        case.expect(f"{label}: bias bypassed at every band move", not figures.moves_while_open(moves, bias),
                    f"moves with the path filtered at {figures.moves_while_open(moves, bias)[:3]}")
        opened = figures.openings(bias, start, locked)
        case.expect(f"{label}: bias path opened once before lock", len(opened) == 1, f"openings at {opened[:3]}")
        case.expect(f"{label}: bias path open at lock", figures.level_at(bias, locked, 1) == 0)
        if len(opened) != 1:
            return None
        releases = [time for time, level in self.changes["hold"] if level == 0 and start < time < opened[0]]
        case.expect(f"{label}: ALIGN's release before the opening", bool(releases))
        if not releases:
            return None
        delay = 4 * max(self.bias_delay, BIAS_DELAY_FLOOR)
        periods = (opened[0] - releases[-1]) / T_REF - outage
        case.expect(f"{label}: opened {delay} to {delay + 2} periods after ALIGN's release",
                    delay <= periods <= delay + 2, f"{periods:.2f} periods")
        case.expect(f"{label}: opened in WIDE", self.state_at(opened[0]) == WIDE, f"state {self.state_at(opened[0])}")
        narrow = self.state_entries(NARROW, opened[0], locked)
        gear = GEAR_WINDOW * GEAR_WINDOWS
        case.expect(f"{label}: WIDE hands over {gear} periods or more after the opening",
                    narrow and narrow[0] - opened[0] >= gear * T_REF,
                    f"NARROW at {(narrow[0] - opened[0]) / T_REF:.1f} periods" if narrow else "no NARROW")
        return round(periods, 2)

    async def cold_start(self, case, n, limit=LOCK_LIMIT):
        await self.reset()
        start = await self.enable(case, n)
        locked = await self.lock_within(case, start, limit, f"cold start N = {n}: lock")
        if locked is not None:
            case.figures[f"lock_us_n{n}"] = round((locked - start) * 1e6, 3)
            before = [record for record in self.periods if start <= record["t"] < locked]
            case.expect(f"N = {n}: bypass until lock", all(record["mux_sel"] == 0 for record in before))
            opening = self.bias_checks(case, start, locked, f"N = {n}")
            if opening is not None:
                case.figures[f"bias_open_periods_n{n}"] = round(opening, 2)
        return locked

    async def stop_reference(self, high=None):
        """Stops the reference after its next rise (high) or fall (low), or at once (None); the time of the
        last edge."""
        if high is None:
            self.dut.ref_run.value = 0
            return self.ref_edges[-1][0]
        await (RisingEdge if high else FallingEdge)(self.dut.ref_clk)
        self.dut.ref_run.value = 0
        return now()

    async def restart_reference(self, last_edge, periods):
        """Restarts the reference in its old phase, `periods` after its last edge."""
        await ps(max(last_edge + periods * T_REF - now(), 1e-15))
        self.dut.ref_run.value = 1

    def finish(self, case):
        case.expect("harness invariants", not self.faults, "; ".join(self.faults))


def measured_one_shot(name):
    """A release width of ana/ref_watch.sp in seconds, from the environment: bench/logic.py runs its deck at
    three corners and sets the shortest and longest."""
    text = os.environ.get(name)
    if text is None:
        raise RuntimeError(f"{name} is not set: bench/logic.py measures ref_watch's widths")
    width = float(text)
    if not 0 < width < 1e-6:
        raise ValueError(f"{name} = {text}: not a width in seconds")
    return width


async def run(dut, name, body, tables=None, seed=1, one_shot=None):
    """one_shot: the name of a measured width in the environment, or None for the harness's ONE_SHOT."""
    case = Case(name)
    bench = Bench(dut, tables, seed)
    crashed = None
    try:
        width = ONE_SHOT
        if one_shot is not None:
            width = measured_one_shot(one_shot)
            case.figures["one_shot_ns"] = round(width * 1e9, 3)
        await bench.start(one_shot=width)
        await body(bench, case)
        bench.finish(case)
    except Exception:
        crashed = traceback.format_exc(limit=4)
    case.write(crashed)
    for item in case.expectations:
        dut._log.info("%s %s %s", "pass" if item["ok"] else "MISS", item["label"], item["detail"])
    if crashed:
        raise RuntimeError(f"{name} crashed:\n{crashed}")
    assert case.passed, f"{name}: " + "; ".join(item["label"] for item in case.expectations if not item["ok"])


# CASES

def target_tables(fraction):
    """Nominal tables moved so that band 255 at the top DAC code gives 600 MHz times (1 + fraction)."""
    nominal = nominal_tables()
    top = Plant(nominal).frequency_hz(255, 127, 0)
    return nominal.shifted((600e6 * (1 + fraction) / top - 1) * 100)


def searches(states):
    """Entries to SEARCH in a polled state history."""
    return sum(1 for before, after in zip([None] + states, states) if after == SEARCH and before != SEARCH)


def cold_start_body(n):
    async def body(bench, case):
        locked = await bench.cold_start(case, n)
        if locked is not None:
            case.figures["d2_per_period"] = await bench.after_lock(case, locked)
            status = await bench.read(STATUS)
            case.expect("state LOCKED", status is not None and status >> 4 & 0xF == LOCKED, f"STATUS {status}")
    return body


@cocotb.test()
async def cold_start_n8(dut):
    await run(dut, "cold_start_n8", cold_start_body(8), seed=8)


@cocotb.test()
async def cold_start_n10(dut):
    await run(dut, "cold_start_n10", cold_start_body(10), seed=10)


@cocotb.test()
async def cold_start_n12(dut):
    await run(dut, "cold_start_n12", cold_start_body(12), seed=12)


async def unreachable_body(bench, case):
    await bench.reset()
    cocotb.start_soon(bench.poll())
    start = await bench.enable(case, 12)
    failed = await bench.wait_until(lambda: bench.level("cal_fail") == 1, 200e-6)
    case.expect("cal_fail within 200 us", failed is not None)
    if failed is not None:
        case.figures["cal_fail_us"] = round((failed - start) * 1e6, 3)
    await bench.cycles(32)
    case.expect("lock never set", not bench.change_times("lock", 1, start))
    _, state, retried = bench.status_log[-1] if bench.status_log else (0, None, None)
    case.expect("state CAL_FAIL after one retry", state == CAL_FAIL and retried == 1,
                f"state {state}, retried {retried}")
    entries = searches(bench.states_between(start))
    case.expect("two band searches (one retry)", entries == 2, f"{entries} searches")
    after = [record for record in bench.periods if record["t"] > start]
    case.expect("bypass and phases gated throughout",
                all(record["mux_sel"] == 0 and record["qbuf_en"] == 0 for record in after))


@cocotb.test()
async def unreachable_target(dut):
    await run(dut, "unreachable_target", unreachable_body, target_tables(-0.005), seed=21)


async def end_band_body(bench, case):
    locked = await bench.cold_start(case, 12)
    if locked is not None:
        await bench.after_lock(case, locked)
        case.expect("locked in band 255", bench.band == 255, f"band {bench.band}")
    case.expect("no cal_fail", not bench.change_times("cal_fail", 1))


@cocotb.test()
async def end_band_reachable(dut):
    await run(dut, "end_band_reachable", end_band_body, target_tables(0.005), seed=22)


async def relock_body(bench, case):
    locked = await bench.cold_start(case, 12)
    if locked is None:
        return
    await bench.after_lock(case, locked)
    cocotb.start_soon(bench.poll())
    await bench.cycles(16)
    band = bench.band
    written = now()
    error = await bench.write(CTRL, bench.control_word(True, 8))
    case.expect("nsel write while enabled accepted", error == 0, f"pslverr {error}")
    dropped = await bench.wait_until(lambda: bench.level("lock") == 0, 8 * T_REF)
    case.expect("lock drops within 8 periods of the write", dropped is not None)
    bench.n = 8
    relocked = await bench.lock_within(case, written, LOCK_LIMIT, "relock at N = 8")
    states = bench.states_between(written, relocked or now())
    case.expect("through RELOCK then SEARCH", RELOCK in states and SEARCH in states
                and states.index(RELOCK) < states.index(SEARCH), f"states {sorted(set(states))}")
    moved = [time for time, value in bench.changes["sel"] if time > written]
    case.expect("sel moved once, to N = 8", [value for time, value in bench.changes["sel"] if time > written]
                == [NSEL[8]], f"sel changes {bench.changes['sel'][-3:]}")
    bypass = bench.change_times("mux_sel", 0, written)
    gated = bench.change_times("qbuf_en", 0, written)
    searching = [time for time in bench.band_changes if time > written]
    first = min(moved[:1] + searching[:1] + [float("inf")])
    case.expect("bypass and phases gated before sel or band move",
                bypass and gated and max(bypass[0], gated[0]) <= first,
                f"bypass {bypass[:1]}, gated {gated[:1]}, first move {first}, band was {band}")
    closed = bench.change_times("bias_fast", 1, written)
    case.expect("bias path bypassed in RELOCK, before sel or band move",
                closed and closed[0] <= first and bench.state_at(closed[0]) == RELOCK,
                f"bias_fast rises {closed[:1]}, first move {first}")
    if relocked is not None:
        bench.bias_checks(case, written, relocked, "relock")
        await bench.after_lock(case, relocked, "after relock")


@cocotb.test()
async def relock_divider_change(dut):
    await run(dut, "relock_divider_change", relock_body, seed=31)


OUTAGE = 40  # reference periods


async def outage_checks(bench, case, last, start_lock=True):
    """lor, frozen codes and holdover through an outage that ends OUTAGE periods after `last`; then the
    return: lor clears after 16 good periods, the codes stay frozen until then. The time lor cleared."""
    dut = bench.dut
    d2_before = int(dut.d2_rises.value)
    await bench.restart_reference(last, OUTAGE)
    back = now()
    d2_outage = int(dut.d2_rises.value) - d2_before
    await bench.wait_until(lambda: bench.level("lor") == 0, 2e-6)
    cleared = (bench.change_times("lor", 0, back) or [None])[0]
    first = next((time for time, _ in bench.ref_edges if time > back), None)
    rises = bench.change_times("lor", 1, last)
    rise = rises[0] if rises else None
    periods = figures.lor_periods(last, rise, cleared, bench.code_changes, T_REF)
    case.figures["lor_periods"] = None if periods == figures.NEVER else round(periods, 3)
    case.expect(f"lor with codes frozen within {LOR_LIMIT} periods", periods <= LOR_LIMIT,
                f"{periods:.2f} periods" if periods != figures.NEVER else "lor never rose, or codes moved under it")
    if rise is None:
        return cleared
    drops = bench.change_times("lock", 0, last)
    if start_lock:
        case.expect("lock low by the time lor rises", drops and drops[0] <= rise, f"lock falls {drops[:1]}")
    else:
        case.expect("lock stays low", not bench.change_times("lock", 1, last))
    expected = OUTAGE * bench.n // 2
    case.expect("ring runs through the outage", 0.85 * expected <= d2_outage <= 1.15 * expected,
                f"{d2_outage} d2 rises, {expected} at the locked rate")
    case.expect("a_dead follows lor and mux_sel", not [fault for fault in bench.faults if "a_dead" in fault])
    if cleared is None:
        case.expect("lor clears after the reference returns", False, "lor still high 2 us after return")
        return None
    good = (cleared - first) / T_REF if first is not None else None
    case.expect(f"lor clears after {LOR_CLEAR} good periods", good is not None and LOR_CLEAR <= good <= LOR_CLEAR + 6,
                f"{good:.1f} periods" if good is not None else "no returning edge")
    case.figures["clear_periods"] = None if good is None else round(good, 2)
    moved = [time for time in bench.code_changes if rise < time < cleared]
    case.expect("codes frozen until lor clears", not moved, f"{len(moved)} code moves")
    return cleared


def lor_body(high):
    async def body(bench, case):
        locked = await bench.cold_start(case, 12)
        if locked is None:
            return
        await bench.after_lock(case, locked)
        await bench.cycles(8)
        mux, phases, bias = bench.level("mux_sel"), bench.level("qbuf_en"), bench.level("bias_fast")
        last = await bench.stop_reference(high)
        cleared = await outage_checks(bench, case, last)
        outage = [time for name in ("mux_sel", "qbuf_en") for time, _ in bench.changes[name] if last < time]
        case.expect("holdover: mux and phases stay", mux == 1 and phases == 1 and not outage)
        if cleared is None:
            return
        cocotb.start_soon(bench.poll())
        relocked = await bench.lock_within(case, cleared, LOCK_LIMIT, "relock after return")
        states = bench.states_between(cleared, relocked or now())
        case.expect("relock without SEARCH or ALIGN", SEARCH not in states and ALIGN not in states
                    and not bench.change_times("hold", 1, last), f"states {sorted(set(states))}")
        if relocked is not None:
            await bench.after_lock(case, relocked, "after return")
        moved = [time for time, _ in bench.changes["bias_fast"] if time > last]
        case.expect("bias path left open through the loss and the return", bias == 0 and not moved,
                    f"bias_fast {bias} at the loss, changes at {moved[:3]}")
    return body


@cocotb.test()
async def lor_stopped_high(dut):
    await run(dut, "lor_stopped_high", lor_body(True), seed=41)


@cocotb.test()
async def lor_stopped_low(dut):
    await run(dut, "lor_stopped_low", lor_body(False), seed=42)


async def drift_body(bench, case):
    locked = await bench.cold_start(case, 12)
    if locked is None:
        return
    await bench.after_lock(case, locked)
    last = await bench.stop_reference(True)
    bench.dut.ref_half_ps.value = DRIFTED / 2 * 1e12
    await ps(OUTAGE * T_REF)
    bench.dut.ref_run.value = 1
    back = now()
    cocotb.start_soon(bench.poll())
    relocked = await bench.lock_within(case, back, 2 * LOCK_LIMIT, "relock at the drifted reference")
    states = bench.states_between(back, relocked or now())
    case.expect("retry from SEARCH", SEARCH in states, f"states {sorted(set(states))}")
    rises = bench.change_times("lor", 1, last)
    case.expect("lor during the outage", bool(rises))
    bypass = bench.change_times("mux_sel", 0, back)
    gated = bench.change_times("qbuf_en", 0, back)
    moved = [time for time in bench.band_changes if time > back]
    case.expect("bypass and phases gated before the search moves the band",
                bypass and gated and moved and max(bypass[0], gated[0]) <= moved[0],
                f"bypass {bypass[:1]}, gated {gated[:1]}, band moves {moved[:1]}")
    if relocked is not None:
        await bench.after_lock(case, relocked, "after relock")


DRIFTED = 1 / 47e6


@cocotb.test()
async def lor_return_after_drift(dut):
    await run(dut, "lor_return_after_drift", drift_body, seed=44)


async def lor_align_body(bench, case):
    await bench.reset()
    cocotb.start_soon(bench.poll())
    start = await bench.enable(case, 12)
    frequency = await bench.wait_until(lambda: FREQ in bench.states_between(start), LOCK_LIMIT)
    case.expect("FREQ reached", frequency is not None)
    if frequency is None:
        return
    if bench.level("hold") != 1:
        await First(RisingEdge(bench.dut.hold), ps(LOCK_LIMIT))
    case.expect("ALIGN holds the ring", bench.level("hold") == 1)
    if bench.level("hold") != 1:
        return
    last = await bench.stop_reference()
    case.expect("reference lost in ALIGN", bench.level("hold") == 1)
    cleared = await outage_checks(bench, case, last, start_lock=False)
    if cleared is not None:
        moved = [time for time, _ in bench.changes["bias_fast"] if last < time <= cleared]
        case.expect("bias path bypassed through the loss in ALIGN and the return",
                    bench.level("bias_fast") == 1 and not moved, f"changes at {moved[:3]}")
        locked = await bench.lock_within(case, cleared, LOCK_LIMIT, "lock after return")
        if locked is not None:
            case.expect("bias path open at lock", figures.level_at(bench.changes["bias_fast"], locked, 1) == 0)


@cocotb.test()
async def lor_in_align(dut):
    await run(dut, "lor_in_align", lor_align_body, seed=43, one_shot="ONE_SHOT_SHORTEST")


@cocotb.test()
async def lor_in_align_longest(dut):
    await run(dut, "lor_in_align_longest", lor_align_body, seed=43, one_shot="ONE_SHOT_LONGEST")


# BIAS BYPASS

def gap_tables():
    """Bands 0.5 % apart with a 4 % step into band 48, wider than the fine range; 600 MHz lies 1 % below band 48
    at code 64, out of band 47's reach: SEARCH keeps band 47 and FREQ's railed word moves the band."""
    bands = np.arange(256)
    return replace(nominal_tables(), band_hz=606e6 * 1.005 ** (bands - 48) * np.where(bands >= 48, 1.0, 1 / 1.04))


async def band_step_body(bench, case):
    await bench.reset()
    start = await bench.enable(case, 12)
    locked = await bench.lock_within(case, start, LOCK_LIMIT, "lock across the segment gap")
    # the thermometer and binary lines change in one time step, which the plant may see as two moves
    stepped = sorted({time for time in bench.band_changes if time > start and bench.state_at(time) == FREQ})
    case.expect("FREQ's railed word moved the band once", len(stepped) == 1, f"moves in FREQ at {stepped[:3]}")
    case.expect("bias path bypassed at FREQ's band move",
                stepped and figures.level_at(bench.changes["bias_fast"], stepped[0], 1) == 1)
    if locked is None:
        return
    case.expect("locked in band 48", bench.band == 48, f"band {bench.band}")
    case.expect("ALIGN after the band move", stepped and bench.state_entries(ALIGN, stepped[0], locked))
    case.figures["bias_open_periods"] = bench.bias_checks(case, start, locked, "N = 12")
    await bench.after_lock(case, locked)


@cocotb.test()
async def bias_band_step(dut):
    await run(dut, "bias_band_step", band_step_body, gap_tables(), seed=111)


async def opening_delay_body(bench, case):
    """A delay of 400 periods written to CTRL moves the opening past the point where the wide gear has settled;
    the plant's filtered node steps by 250 ppm at the opening (three sigma of the frozen bias noise) and sags
    50 ppm."""
    await bench.reset()
    status, control = await bench.read(STATUS), await bench.read(CTRL)
    case.expect("STATUS bit 10 shows the path bypassed after reset", status is not None and status >> 10 & 1 == 1,
                f"STATUS {status}")
    case.expect(f"CTRL resets to an opening {4 * BIAS_DELAY} periods after the release",
                control is not None and control >> 8 & 0xFF == BIAS_DELAY, f"CTRL {control}")
    bench.bias_delay = 100
    start = await bench.enable(case, 10)
    control = await bench.read(CTRL)
    case.expect("CTRL reads back the delay", control is not None and control >> 8 & 0xFF == 100, f"CTRL {control}")
    locked = await bench.lock_within(case, start, LOCK_LIMIT, "lock with the opening at 400 periods")
    if locked is None:
        return
    case.figures["lock_us"] = round((locked - start) * 1e6, 3)
    case.figures["bias_open_periods"] = bench.bias_checks(case, start, locked, "N = 10")
    await bench.after_lock(case, locked)
    status = await bench.read(STATUS)
    case.expect("STATUS bit 10 shows the path filtered in lock", status is not None and status >> 10 & 1 == 0
                and status >> 4 & 0xF == LOCKED, f"STATUS {status}")


@cocotb.test()
async def bias_opening_delay(dut):
    tables = replace(nominal_tables(), bias_open_ppm=250.0, bias_sag_ppm=-50.0, bias_tau_s=40e-6)
    await run(dut, "bias_opening_delay", opening_delay_body, tables, seed=112)


async def delay_floor_body(bench, case):
    """CTRL written with enable and N alone (opening field 0): the bypass still opens the floor's 100 periods
    after ALIGN's release, clear of the release's kick."""
    bench.bias_delay = 0
    locked = await bench.cold_start(case, 8)
    if locked is None:
        return
    control = await bench.read(CTRL)
    case.expect("CTRL reads back the field as written", control is not None and control >> 8 & 0xFF == 0,
                f"CTRL {control}")
    await bench.after_lock(case, locked)


@cocotb.test()
async def bias_delay_floor(dut):
    await run(dut, "bias_delay_floor", delay_floor_body, seed=114)


LONG_DELAY = 200             # 800 periods: a loss 40 periods after the release falls inside the wait


async def lor_before_opening_body(bench, case):
    bench.bias_delay = LONG_DELAY
    await bench.reset()
    cocotb.start_soon(bench.poll())
    start = await bench.enable(case, 12)
    wide = await bench.wait_until(lambda: bench.state_entries(WIDE, start), LOCK_LIMIT)
    case.expect("WIDE reached", wide is not None)
    if wide is None:
        return
    await bench.cycles(40)
    case.expect("bias path bypassed 40 periods into WIDE", bench.level("bias_fast") == 1)
    last = await bench.stop_reference(True)
    cleared = await outage_checks(bench, case, last, start_lock=False)
    if cleared is None:
        return
    locked = await bench.lock_within(case, cleared, LOCK_LIMIT, "lock after return")
    moved = [time for time, _ in bench.changes["bias_fast"] if last < time <= cleared]
    case.expect("bias path bypassed through the loss and the return", not moved, f"changes at {moved[:3]}")
    holdover = bench.state_entries(FREQ, last)
    case.expect("holdover through FREQ, without ALIGN", holdover and not bench.change_times("hold", 1, last))
    if locked is None:
        return
    opened = figures.openings(bench.changes["bias_fast"], last, locked)
    returned = bench.state_entries(WIDE, cleared, locked)
    case.expect("opened in the WIDE after the return", opened and returned and opened[0] > returned[0],
                f"opened {opened[:1]}, WIDE from {returned[:1]}")
    case.figures["bias_open_periods"] = bench.bias_checks(case, start, locked, "N = 12", outage=OUTAGE)
    await bench.after_lock(case, locked)


@cocotb.test()
async def bias_lor_before_opening(dut):
    await run(dut, "bias_lor_before_opening", lor_before_opening_body, seed=113)


async def slow_reference_body(bench, case):
    locked = await bench.cold_start(case, 12)
    if locked is None:
        return
    await bench.after_lock(case, locked)
    await RisingEdge(bench.dut.ref_clk)
    bench.dut.ref_half_ps.value = 12500.0
    changed = now()
    first = len(bench.periods)
    limit = 2 * LOCK_WINDOW * 25e-9
    dropped = await bench.wait_until(lambda: bench.level("lock") == 0, limit)
    case.expect("lock drops within two lock windows at 40 MHz", dropped is not None,
                "never" if dropped is None else f"{(dropped - changed) / 25e-9:.0f} periods")
    if dropped is not None:
        case.figures["drop_periods"] = round((dropped - changed) / 25e-9, 1)
    await ps(20e-6)
    case.expect("no lor from a running reference", not bench.change_times("lor", 1, changed))
    window = bench.periods[first:]
    slips = figures.unanswered_slips([r["d2"] for r in window], [r["lock"] for r in window], 6, 2 * LOCK_WINDOW)
    case.expect("no slips under a held lock", not slips, f"{len(slips)} periods")


@cocotb.test()
async def reference_40mhz(dut):
    await run(dut, "reference_40mhz", slow_reference_body, seed=51)


async def shift_body(bench, case):
    locked = await bench.cold_start(case, 12)
    if locked is None:
        return
    await bench.after_lock(case, locked)
    bench.plant = Plant(bench.tables.shifted(1.0), 62)
    shifted = now()
    first = len(bench.periods)
    cocotb.start_soon(bench.poll(words=True))
    await ps(60e-6)
    railed = [entry for entry in bench.word_log if entry[3] == 1 and not 4 <= entry[1] <= 1019]
    case.expect("no railed word with lock high", not railed, f"{len(railed)} samples, first {railed[:1]}")
    window = bench.periods[first:]
    slips = figures.unanswered_slips([r["d2"] for r in window], [r["lock"] for r in window], 6, 2 * LOCK_WINDOW)
    case.expect("no slips under a held lock", not slips, f"{len(slips)} periods")
    case.figures["lock_dropped"] = bool(bench.change_times("lock", 0, shifted))
    case.figures["lock_at_end"] = bench.level("lock")
    if bench.level("lock") == 1:
        await bench.after_lock(case, now(), "at the end")


@cocotb.test()
async def band_shift_after_lock(dut):
    await run(dut, "band_shift_after_lock", shift_body, seed=61)


async def wide_body(bench, case):
    """The sequencer is put into WIDE while locked, as a relock after a short loss would; the filter's integral
    word must then swing less than 100 ppm either way (relay of the wide gear)."""
    locked = await bench.cold_start(case, 12)
    if locked is None:
        return
    await bench.after_lock(case, locked)
    dut = bench.dut
    sequencer, integral = dut.logic_top.seq, dut.logic_top.filter.acc_state
    await RisingEdge(dut.ref_clk)
    sequencer.state.value = Deposit(WIDE)
    sequencer.cycles.value = Deposit(0)
    words, errors = [], []
    for _ in range(WIDE_CYCLES):
        await RisingEdge(dut.ref_clk)
        await ps(DECISION)
        if int(sequencer.state.value) != WIDE:
            break
        words.append(int(integral.value) / 64)
        errors.append(bench.periods[-1]["phase"])
    settled = words[WIDE_SKIP:]
    case.expect(f"WIDE held for more than {WIDE_SKIP} cycles", len(settled) > 0, f"{len(words)} cycles")
    if settled:
        swing = figures.swing_ppm(settled, bench.tables.fine_ppm) / 2
        case.figures["wide_swing_ppm"] = round(swing, 1)
        case.figures["wide_cycles"] = len(words)
        case.figures["wide_phase_ps"] = round((max(errors) - min(errors)) * 1e12, 1)
        case.expect(f"integral swing under {WIDE_SWING_PPM} ppm either way", swing < WIDE_SWING_PPM,
                    f"+-{swing:.1f} ppm over {len(settled)} cycles")
    relocked = await bench.wait_until(lambda: bench.level("lock") == 1 and int(sequencer.state.value) == LOCKED,
                                      NARROW_LIMIT)
    case.expect("back to LOCKED", relocked is not None)


WIDE_CYCLES = 600
WIDE_SKIP = 4                # the integral's first steps from the deposit
WIDE_SWING_PPM = 100
NARROW_LIMIT = 40e-6


@cocotb.test()
async def wide_in_lock(dut):
    await run(dut, "wide_in_lock", wide_body, seed=71)


async def disable_body(bench, case):
    locked = await bench.cold_start(case, 10)
    if locked is None:
        return
    await bench.after_lock(case, locked)
    written = now()
    error = await bench.write(CTRL, bench.control_word(False, 10))
    case.expect("disable write accepted", error == 0)
    down = await bench.wait_until(lambda: bench.level("pd") == 1, 64 * T_REF)
    case.expect("pd within 64 periods", down is not None)
    if down is None:
        return
    bypass = bench.change_times("mux_sel", 0, written)
    gated = bench.change_times("qbuf_en", 0, written)
    case.expect("mux to bypass, phases gated, then pd a period later",
                bypass and gated and max(bypass[0], gated[0]) <= down - T_REF,
                f"bypass {bypass[:1]}, gated {gated[:1]}, pd {down}")
    case.expect("lock low by pd", bench.level("lock") == 0 and not bench.change_times("lock", 1, written))
    await bench.cycles(4)
    before = int(bench.dut.d2_rises.value)
    await bench.cycles(8)
    case.expect("ring stopped", int(bench.dut.d2_rises.value) == before)
    start = await bench.enable(case, 10)
    relocked = await bench.lock_within(case, start, LOCK_LIMIT, "lock after enable again")
    if relocked is not None:
        await bench.after_lock(case, relocked, "after enable again")


@cocotb.test()
async def disable_sequence(dut):
    await run(dut, "disable_sequence", disable_body, seed=91)


async def bad_writes_body(bench, case):
    """Refused writes change nothing. They are made after lock, or 40 us after enable when there is none."""
    await bench.reset()
    enabled = await bench.enable(case, 12)
    locked = await bench.wait_until(lambda: bench.level("lock") == 1, LOCK_LIMIT)
    if locked is not None:
        await bench.after_lock(case, locked)
    writable = [CTRL, WIN8, WIN10, WIN12] + [GAIN0 + 4 * index for index in range(8)]
    before = {address: await bench.read(address) for address in writable}
    started = now()
    error = await bench.write(CTRL, ENABLE | 3 << 1)
    case.expect("nsel = 3 refused", error == 1, f"pslverr {error}")
    for address in (STATUS, BAND, WORD, COUNT):
        error = await bench.write(address, 0xFFFFFFFF)
        case.expect(f"write to read-only {address:#04x} refused", error == 1, f"pslverr {error}")
    error = await bench.write(WIN10, before[WIN10])
    case.expect("a good write is taken", error == 0, f"pslverr {error}")
    after = {address: await bench.read(address) for address in writable}
    changed = [f"{address:#04x}" for address in writable if after[address] != before[address]]
    case.expect("nothing changed", not changed, f"changed {changed}")
    await bench.cycles(64)
    case.expect("sel kept", not [time for time, _ in bench.changes["sel"] if time > started])
    if locked is not None:
        case.expect("lock held", not bench.change_times("lock", 0, started))
        status = await bench.read(STATUS)
        case.expect("still LOCKED", status is not None and status >> 4 & 0xF == LOCKED, f"STATUS {status}")
    case.figures["locked"] = locked is not None and round((locked - enabled) * 1e6, 3)


@cocotb.test()
async def bad_writes(dut):
    await run(dut, "bad_writes", bad_writes_body, seed=101)


# DRIFT PATH

SAG_PPM = 1500.0             # the filtered bias node settles this far above the bypassed one: a rising ring
SAG_TAU = 40e-6


def rate_of(bench):
    return bench.dut.logic_top.filter.rate.value.to_signed()


async def drift_path_body(bench, case):
    """The ring ramps up after the opening (the bias line's sag); the drift path learns a falling rate from the
    opening on, holds none before it, and in LOCKED stops learning and leaks one step each 64 periods."""
    rates = []

    async def watch_rate():
        while True:
            await FallingEdge(bench.dut.ref_clk)
            rates.append((now(), rate_of(bench)))

    cocotb.start_soon(watch_rate())
    locked = await bench.cold_start(case, 12)
    if locked is None:
        return
    opened = figures.openings(bench.changes["bias_fast"], 0.0, locked)
    before = [rate for time, rate in rates if opened and time < opened[0]]
    case.expect("drift path idle until the opening", before and not any(before), f"{sorted(set(before))[:5]}")
    at_lock = rate_of(bench)
    case.expect("a falling rate learned by the lock", at_lock < 0, f"rate {at_lock}")
    await bench.after_lock(case, locked)
    await bench.cycles(512 - AFTER_LOCK)
    later = rate_of(bench)
    case.expect("LOCKED: the rate leaks one step each 64 periods", at_lock < later <= 0 and later - at_lock in (7, 8, 9),
                f"rate {at_lock} at lock, {later} 512 periods on")
    case.figures["rate_at_lock"] = at_lock


@cocotb.test()
async def drift_tracked(dut):
    tables = replace(nominal_tables(), bias_sag_ppm=SAG_PPM, bias_tau_s=SAG_TAU)
    await run(dut, "drift_tracked", drift_path_body, tables, seed=121)


# LOSS OF REFERENCE BEFORE THE RING IS NEAR ITS TARGET
# The watchdog counts d2 cycles, and in START and SEARCH the ring runs at the bands that the search tries, far
# from N/2 d2 cycles a period: these cases lose the reference in START and in each search step for N = 8, on
# the band tables of the three corners, with that corner's widest one-shot.
CORNER_TABLES = ROOT / "tests" / "cases"
EARLY_N = 8
START_LOSS = 3               # reference cycles into START
COUNT_LOSS = 10              # reference cycles into a search step's count
EARLY_OUTAGE = 20            # reference periods
SEARCH_STEPS = 8


def corner_tables(corner):
    return load_tables(CORNER_TABLES / f"tables_{corner}.json")


def shipped_registers(n):
    """{address: word} of the window and gain registers as the model bench ships them for N = n."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    shipped = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(shipped)
    window = shipped.SHIPPED[n]
    words = {WIN8 + 4 * (n - 8) // 2: window["k"] | window["share"] << 4}
    for group, (narrow, wide, proportional) in enumerate(shipped.SHIPPED_GAIN[n]):
        words[GAIN0 + 4 * group] = proportional << 16 | wide << 8 | narrow
    return words


async def enable_as_shipped(bench, case, n, words):
    """The window and gain registers written as shipped (words from shipped_registers(n)), then enable; the
    writes outlast the reset's stop delay, as they do on a chip."""
    for address, word in words.items():
        error = await bench.write(address, word)
        case.expect(f"write of {address:#x} accepted", error == 0, f"pslverr {error}")
    await bench.enable(case, n)


def state_now(bench):
    value = bench.dut.logic_top.state.value
    return int(value) if value.is_resolvable else None


def search_step(bench):
    """(step, counting) of the band search."""
    search = bench.dut.logic_top.seq.search
    return int(search.step.value), int(search.counting.value)


async def early_loss(bench, case, label):
    """Stops the reference low, restarts it EARLY_OUTAGE periods later, waits for lor to clear; the periods from
    the last edge to lor with the codes frozen."""
    band = bench.band
    hz = bench.plant.frequency_hz(band, bench.dac, 0)
    last = await bench.stop_reference(high=False)
    await bench.restart_reference(last, EARLY_OUTAGE)
    back = now()
    await bench.wait_until(lambda: bench.level("lor") == 0, 2e-6)
    cleared = (bench.change_times("lor", 0, back) or [None])[0]
    rises = bench.change_times("lor", 1, last)
    periods = figures.lor_periods(last, rises[0] if rises else None, cleared, bench.code_changes, T_REF)
    case.expect(f"{label} (band {band}, {hz / 1e6:.1f} MHz): lor with codes frozen within {LOR_LIMIT} periods",
                periods <= LOR_LIMIT, f"{periods:.2f} periods" if periods != figures.NEVER else "lor never rose")
    case.expect(f"{label}: lor clears after the return", cleared is not None)
    case.figures[f"lor_periods_{label}"] = None if periods == figures.NEVER else round(periods, 3)
    return periods


def early_lor_body(corner):
    async def body(bench, case):
        worst = []
        words = shipped_registers(EARLY_N)

        async def lose(label):
            worst.append(await early_loss(bench, case, label))
            case.figures["lor_periods"] = None if max(worst) == figures.NEVER else round(max(worst), 3)

        await bench.reset()
        await enable_as_shipped(bench, case, EARLY_N, words)
        entered = await bench.wait_until(lambda: state_now(bench) == START, 2e-6)
        case.expect("START reached", entered is not None)
        if entered is None:
            return
        await bench.cycles(START_LOSS)
        await lose("start")
        for step in range(SEARCH_STEPS):
            await bench.reset()
            await enable_as_shipped(bench, case, EARLY_N, words)
            counting = await bench.wait_until(
                lambda: state_now(bench) == SEARCH and search_step(bench) == (step, 1), LOCK_LIMIT)
            case.expect(f"search step {step} counts", counting is not None)
            if counting is None:
                return
            await bench.cycles(COUNT_LOSS)
            case.expect(f"search step {step} still counting at the loss", search_step(bench) == (step, 1))
            await lose(f"step{step}")
    return body


@cocotb.test()
async def lor_early_tt(dut):
    await run(dut, "lor_early_tt", early_lor_body("tt"), corner_tables("tt"), seed=131, one_shot="ONE_SHOT_TT")


@cocotb.test()
async def lor_early_ss_hot(dut):
    await run(dut, "lor_early_ss_hot", early_lor_body("ss_hot"), corner_tables("ss_hot"), seed=132,
              one_shot="ONE_SHOT_SS_HOT")


@cocotb.test()
async def lor_early_ff_cold(dut):
    await run(dut, "lor_early_ff_cold", early_lor_body("ff_cold"), corner_tables("ff_cold"), seed=133,
              one_shot="ONE_SHOT_FF_COLD")
