import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gelvane import measure

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
T_REF = 20e-9  # 50 MHz
PS = 1e-12


# SYNTHETIC WAVEFORMS

def clock(rises, falls, edge=150e-12):
    """Piecewise-linear logic signal crossing vdd/2 exactly at the given rise and fall times."""
    events = sorted([(t, 0.0, VDD) for t in rises] + [(t, VDD, 0.0) for t in falls])
    t = [0.0]
    v = [events[0][1]]
    for te, start, end in events:
        t += [te - edge / 2, te + edge / 2]
        v += [start, end]
    return np.array(t), np.array(v)


def write_wrdata(path, signals, t_end):
    """Signals {name: (t, v)} on one time axis, in ngspice's wrdata layout and number format."""
    grid = np.unique(np.concatenate([[0.0, t_end]] + [t for t, _ in signals.values()]))
    columns = []
    for t, v in signals.values():
        columns += [grid, np.interp(grid, t, v)]
    np.savetxt(path, np.column_stack(columns), fmt=" %.8e", delimiter=" ")


def ref_edges(cycles, t0=5e-9):
    return t0 + T_REF * np.arange(cycles)


# READING

def test_read_maps_each_pair_to_its_name(tmp_path):
    t = np.array([0.0, 1e-9, 2e-9])
    write_wrdata(tmp_path / "run.txt", {"a": (t, [0.0, 0.5, 1.0]), "b": (t, [-3e-3, -4e-3, -5e-3])}, 2e-9)
    vectors = measure.read_wrdata(tmp_path / "run.txt", ["a", "b"])
    assert list(vectors) == ["a", "b"]
    assert np.allclose(vectors["a"][0], t, rtol=0, atol=1e-18)
    assert np.allclose(vectors["a"][1], [0.0, 0.5, 1.0])
    assert np.allclose(vectors["b"][1], [-3e-3, -4e-3, -5e-3])


def test_read_keeps_the_later_of_two_rows_at_one_time(tmp_path):
    (tmp_path / "run.txt").write_text("0 0 0 5\n1e-9 1 1e-9 6\n1e-9 2 1e-9 7\n2e-9 3 2e-9 8\n")
    vectors = measure.read_wrdata(tmp_path / "run.txt", ["a", "b"])
    assert np.array_equal(vectors["a"][0], [0.0, 1e-9, 2e-9])
    assert np.array_equal(vectors["a"][1], [0.0, 2.0, 3.0])
    assert np.array_equal(vectors["b"][1], [5.0, 7.0, 8.0])


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("text, names", [
    ("0 0 0 1\n1e-9 0.5 1e-9 abc\n2e-9 1 2e-9 3\n", ["a", "b"]),  # garbled value
    ("0 0 0 1\n1e-9 0.5 1e-9 2\n2e-9 1 2e-9\n", ["a", "b"]),  # last line cut short
    ("0 0 0 1\n1e-9 0.5 1e-9 2\n", ["a", "b", "c"]),  # fewer vectors than names
    ("0 0 0 1\n1e-9 0.5 1e-9 2\n", ["a"]),  # more vectors than names
    ("0 0 0 1\n1e-9 0.5 1e-9 2\n1e-9 1 2e-9 3\n", ["a", "b"]),  # one vector's time repeats, the other's not
    ("0 0 0 1\n0 0.5 0 2\n", ["a", "b"]),  # one time point once the repeat is dropped
    ("0 0 0 1\n2e-9 0.5 2e-9 2\n1e-9 1 1e-9 3\n", ["a", "b"]),  # time goes back
    ("0 0 0 1\n1e-9 nan 1e-9 2\n", ["a", "b"]),  # not a number
    ("", ["a"]),  # empty
    ("0 0 0 1\n1e-9 0.5 1e-9 2\n", ["a", "a"]),  # name repeated
])
def test_read_bad_file_raises(tmp_path, text, names):
    (tmp_path / "run.txt").write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "run.txt", names)


# EDGES

def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1e-9, 3e-9, 4e-9, 7e-9])
    v = np.array([0.0, 0.4, 1.2, 0.8, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.6), [1.5e-9], rtol=1e-12)
    assert np.allclose(measure.crossings(t, v, 0.6, rising=False), [4.75e-9], rtol=1e-12)


def test_crossings_keep_rising_and_falling_apart():
    rises = ref_edges(4)
    t, v = clock(rises, rises + 6e-9)  # 30 % duty: a swapped edge is 6 ns off
    assert np.allclose(measure.crossings(t, v, VDD / 2), rises, rtol=0, atol=1e-16)
    assert np.allclose(measure.crossings(t, v, VDD / 2, rising=False), rises + 6e-9, rtol=0, atol=1e-16)


# PHASE ERROR

def test_phase_errors_are_fb_minus_ref():
    ref = ref_edges(6)
    offsets = np.array([42.0, -17.0, 3.0, -5.5, 0.25, -120.0]) * PS
    assert np.allclose(measure.phase_errors(ref, ref + offsets), offsets, rtol=0, atol=1e-18)


def test_phase_errors_pick_the_nearest_fb_edge():
    ref = ref_edges(3)
    fb = np.sort(np.concatenate([ref + 30 * PS, ref - 9e-9]))  # far edges on the early side
    assert np.allclose(measure.phase_errors(ref, fb), 30 * PS, rtol=0, atol=1e-18)


def test_phase_errors_raise_without_a_near_fb_edge():
    ref = ref_edges(5)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, np.delete(ref + 10 * PS, 2))
    with pytest.raises(ValueError):
        measure.phase_errors(ref, ref + 0.6 * T_REF)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, np.array([]))


# CYCLE COUNT

def oscillator(ref, n, lag):
    return (ref[0] + lag + np.arange(n * (len(ref) - 1)) * T_REF / n)


def test_count_all_periods_right():
    ref = ref_edges(21)
    assert measure.count_errors(ref, oscillator(ref, 12, -0.2e-9), 12) == 0


def test_count_one_period_missing_a_cycle():
    ref = ref_edges(21)
    osc = np.delete(oscillator(ref, 12, -0.2e-9), 12 * 7 + 5)
    assert measure.count_errors(ref, osc, 12) == 1


def test_count_wrong_ratio_in_every_period():
    ref = ref_edges(21)
    assert measure.count_errors(ref, oscillator(ref, 11, 0.3e-9), 12) == 20
    assert measure.count_errors(ref, oscillator(ref, 12, 0.3e-9), 10) == 20


def test_count_a_stopped_oscillator():
    ref = ref_edges(21)
    assert measure.count_errors(ref, oscillator(ref, 12, 0.3e-9)[:12 * 10], 12) == 10


def test_count_edges_jittering_on_the_reference_edges():
    ref = ref_edges(21)
    jitter = 2 * PS * (-1.0) ** np.arange(12 * 20)
    osc = oscillator(ref, 12, 0.0) + jitter
    assert measure.count_errors(ref, osc, 12) == 0
    assert measure.count_errors(ref, np.delete(osc, 12 * 3 + 11), 12) == 1


# DECISIONS AND SIGN

def test_decisions_sample_late_in_the_cycle():
    ref = ref_edges(4)
    # q settles 0.3 ns after each reference edge: 1, 0, 1, 1, from 0 before the first edge
    t, q = clock([ref[0] + 0.3e-9, ref[2] + 0.3e-9], [ref[1] + 0.3e-9])
    t, q = np.append(t, ref[-1] + T_REF), np.append(q, VDD)
    assert list(measure.decisions(ref, t, q, 10e-9, VDD)) == [1, 0, 1, 1]
    assert list(measure.decisions(ref, t, q, 0.0, VDD)) == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        measure.decisions(ref, t, q, 25e-9, VDD)


def test_sign_errors_follow_the_convention():
    errors = np.array([-20, -20, 20, 20, -3, 3, -8, 8]) * PS
    q = np.array([1, 0, 0, 1, 0, 1, 1, 0])  # wrong: cycles 1, 3 (counted) and 4, 5 (within 5 ps)
    assert measure.sign_errors(errors, q, 5 * PS) == 2
    assert measure.sign_errors(errors, 1 - q, 5 * PS) == 4
    assert measure.sign_errors(errors, q, 2 * PS) == 4
    with pytest.raises(ValueError):
        measure.sign_errors(errors, q[:-1], 5 * PS)


# POWER

def test_power_of_a_constant_current():
    t = np.linspace(0, 100e-9, 11)
    assert measure.supply_power(t, np.full(11, -5e-3), VDD, 0.0, 100e-9) == pytest.approx(6e-3, rel=1e-12)


def test_power_rejects_a_swapped_sign():
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(ValueError):
        measure.supply_power(t, np.full(11, 5e-3), VDD, 0.0, 100e-9)


def test_power_counts_current_flowing_back():
    t = np.linspace(0, 40e-9, 4001)
    i = -1e-3 + 3e-3 * np.sin(2 * np.pi * 100e6 * t)  # four whole periods, mean -1 mA
    assert measure.supply_power(t, i, VDD, 0.0, 40e-9) == pytest.approx(1.2e-3, rel=1e-6)


def test_power_window_between_samples():
    t = np.array([0.0, 10e-9, 10.001e-9, 30e-9])
    i = np.array([-2e-3, -2e-3, -8e-3, -8e-3])
    # from 5 to 25 ns: 5 ns at 2 mA, 1 ps ramp at 5 mA mean, the rest at 8 mA
    expected = VDD * (5e-9 * 2e-3 + 1e-12 * 5e-3 + (15e-9 - 1e-12) * 8e-3) / 20e-9
    assert measure.supply_power(t, i, VDD, 5e-9, 25e-9) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError):
        measure.supply_power(t, i, VDD, 5e-9, 31e-9)


# PEAK-TO-PEAK AND START

@pytest.mark.parametrize("values, expected", [
    ([3, -7, 1], 10), ([1, -7, 3], 10), ([-7, 3], 10), ([3, -7], 10), ([5, 2, 9], 7), ([9, 2, 5], 7), ([4], 0),
])
def test_peak_to_peak(values, expected):
    assert measure.peak_to_peak(values) == expected


def test_settled_start():
    assert measure.settled_start([42, 10, 1, 3, 2], 3) == pytest.approx(40)
    assert measure.settled_start([-43, -10, 0, -2, -1], 3) == pytest.approx(42)
    with pytest.raises(ValueError):
        measure.settled_start([42, 1, 3], 3)


# SETTLING

def settled_record(cycles=40):
    """Pulls in from +42 ps and dithers by +-3 ps around -1 ps; decisions follow the sign."""
    k = np.arange(cycles)
    errors = (42 * 0.7 ** k + 3 * (-1.0) ** k - 1) * PS
    return errors, (errors < 0).astype(int)


def test_a_settled_run_passes():
    errors, q = settled_record()
    steady, moved, ones = measure.settling(errors, q, 15)
    assert steady and moved == pytest.approx(np.mean(errors[-15:]) - np.mean(errors[-30:-15]), rel=1e-9)
    assert ones == np.count_nonzero(errors[-15:] < 0) == 8


@pytest.mark.parametrize("sign", [1, -1])
def test_a_slewing_run_fails(sign):
    # the ss_hot case: +32 ps growing to +107 ps, one decision only at the end; and its mirror
    errors = sign * np.linspace(32, 107, 60) * PS
    q = (errors < 0).astype(int)
    steady, moved, ones = measure.settling(errors, q, 15)
    assert not steady and moved == pytest.approx(sign * 15 * 75 / 59 * PS, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_dithering_run_whose_mean_moves_fails(sign):
    # both decisions in every cycle pair, but the mean walks 0.5 ps a cycle (7.5 ps between the windows)
    k = np.arange(40)
    errors = (3 * (-1.0) ** k + sign * 0.5 * k) * PS
    q = (k % 2).astype(int)
    steady, moved, _ = measure.settling(errors, q, 15)
    assert not steady and moved == pytest.approx(sign * 7.5 * PS, rel=1e-9)
    assert measure.settling(errors - sign * 0.5 * k * PS, q, 15)[0]


@pytest.mark.parametrize("ones", [0, 1, 2, 13, 14, 15])
def test_a_run_with_too_few_of_one_decision_fails(ones):
    errors = np.zeros(40)
    q = np.zeros(40, int)
    q[-ones or len(q):] = 1
    assert not measure.settling(errors, q, 15)[0]
    assert measure.settling(errors, q, 15)[2] == ones


def test_settling_needs_two_windows():
    errors, q = settled_record(29)
    assert not measure.settling(errors, q, 15)[0]
    with pytest.raises(ValueError):
        measure.settling(errors[:15], q[:15], 15)
    with pytest.raises(ValueError):
        measure.settling(errors, q[:-1], 15)


def held_then_dithering(sign, cycles=70, held=20):
    """+-40 ps for the first cycles, then +-3 ps about 0 (cycle k even: +3); decisions follow the sign."""
    k = np.arange(cycles)
    errors = np.where(k < held, sign * 40.0, 3 * (-1.0) ** k) * PS
    return errors, (errors < 0).astype(int)


@pytest.mark.parametrize("sign", [1, -1])
def test_first_settled_after_the_pull_in(sign):
    # 49 cycles: the earlier window holds one held cycle (cycle 19, 40 / 15 = 2.67 ps against 3); at 48 it holds two
    errors, q = held_then_dithering(sign)
    assert measure.first_settled(errors, q, 15) == 49
    assert measure.first_settled(*held_then_dithering(sign, held=25), 15) == 54


def test_first_settled_needs_the_end_settled():
    errors, q = held_then_dithering(1)
    assert measure.first_settled(errors[:48], q[:48], 15) is None
    # settled, then knocked 10 ps off for the last 10 cycles: not settled at the end
    late = errors.copy()
    late[-10:] += 10 * PS
    assert measure.first_settled(late, (late < 0).astype(int), 15) is None
    # a knock of two cycles in the middle (30 and 31) counts like the pull-in: 61, from one knocked cycle in the window
    middle = errors.copy()
    middle[30:32] = 40 * PS
    assert measure.first_settled(middle, (middle < 0).astype(int), 15) == 61
    with pytest.raises(ValueError):
        measure.first_settled(errors, q[:-1], 15)


def test_unsettled_start_against_the_largest_later_error():
    assert measure.unsettled_start(np.array([32, 40, 107, 90]) * PS) == pytest.approx(-75 * PS)
    assert measure.unsettled_start(np.array([-435, -300, -20]) * PS) == pytest.approx(135 * PS)
    assert measure.unsettled_start(np.array([42, -3, 8, -5]) * PS) == pytest.approx(34 * PS)
    assert measure.unsettled_start(np.array([-42, 8, -5, -3]) * PS) == pytest.approx(34 * PS)
    with pytest.raises(ValueError):
        measure.unsettled_start(np.array([42 * PS]))


# COMMAND LINE

def loop_run(path, cycles=36, wrong_sign_at=None, missing_cycle_at=None, slew=0.0):
    """A locked loop run with known figures: error sequence, decisions, N = 12 oscillator, supply current.
    slew (ps a cycle) makes the mean walk, as in a loop that has not settled."""
    ref = ref_edges(cycles)
    k = np.arange(cycles - 1)
    errors = (42 * 0.7 ** k + 3 * (-1.0) ** k - 1 + slew * k) * PS
    fb = ref[:-1] + errors
    decide = (errors < 0).astype(int)
    if wrong_sign_at is not None:
        decide[wrong_sign_at] ^= 1
    levels = np.concatenate([[0], decide])
    q_rise = [ref[c] + 0.3e-9 for c in range(cycles - 1) if levels[c + 1] > levels[c]]
    q_fall = [ref[c] + 0.3e-9 for c in range(cycles - 1) if levels[c + 1] < levels[c]]
    osc = oscillator(ref, 12, -0.2e-9)
    if missing_cycle_at is not None:
        osc = np.delete(osc, missing_cycle_at)
    t_end = ref[-1] + 5e-9
    supply_t = np.array([0.0, ref[4], ref[4] + 1e-12, t_end])
    supply_i = np.array([-9e-3, -9e-3, -5e-3, -5e-3])  # 6 mW once settled
    write_wrdata(path, {
        "ref_clk": clock(ref, ref + T_REF / 2),
        "fb": clock(fb, fb + 0.3 * T_REF, edge=400e-12),  # slower than ref_clk: only vdd/2 gives e
        "q": clock(q_rise, q_fall),
        "pa0": clock(osc, osc + T_REF / 24),
        "vdd_supply": (supply_t, supply_i),
    }, t_end)
    return errors


def run_main(path, *extra):
    return measure.main([str(path), "--n", "12", "--vdd", "1.2", "--last", "15", *extra])


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_command_prints_the_loop_figures(tmp_path, capsys):
    errors = loop_run(tmp_path / "loop.txt", wrong_sign_at=2, missing_cycle_at=12 * 9 + 4) / PS
    assert run_main(tmp_path / "loop.txt") == 0
    out = figures(capsys.readouterr().out)
    assert list(out) == ["phase_ps", "start_ps", "count_errors", "sign_errors", "power_mw", "settled", "drift_ps",
                         "ones_last"]
    assert out["settled"] == 1
    assert out["phase_ps"] == pytest.approx(max(errors[-15:]) - min(errors[-15:]), abs=0.01)
    assert out["start_ps"] == pytest.approx(abs(errors[0] - np.mean(errors[-15:])), abs=0.01)
    assert out["count_errors"] == 1
    assert out["sign_errors"] == 1
    assert out["power_mw"] == pytest.approx(6.0, rel=1e-6)


def test_command_on_a_clean_run(tmp_path, capsys):
    loop_run(tmp_path / "loop.txt")
    assert run_main(tmp_path / "loop.txt") == 0
    out = figures(capsys.readouterr().out)
    assert out["count_errors"] == 0 and out["sign_errors"] == 0


@pytest.mark.parametrize("slew", [0.25, -0.25])
def test_command_reports_an_unsettled_run_whole(tmp_path, capsys, slew):
    errors = loop_run(tmp_path / "loop.txt", slew=slew) / PS
    assert run_main(tmp_path / "loop.txt") == 0
    out = figures(capsys.readouterr().out)
    assert out["settled"] == 0
    assert out["drift_ps"] == pytest.approx(np.mean(errors[-15:]) - np.mean(errors[-30:-15]), abs=0.01)
    assert abs(out["drift_ps"]) > 2
    assert out["phase_ps"] == pytest.approx(max(errors) - min(errors), abs=0.01)
    assert out["phase_ps"] > 20
    assert out["start_ps"] == pytest.approx(abs(errors[0]) - max(abs(errors[1:])), abs=0.01)
    assert out["start_ps"] < 30


def test_command_fails_on_a_short_or_broken_run(tmp_path):
    loop_run(tmp_path / "short.txt", cycles=16)
    assert run_main(tmp_path / "short.txt") != 0
    assert run_main(tmp_path / "absent.txt") != 0
    assert run_main(tmp_path / "short.txt", "--names", "ref_clk,fb,q,osc,vdd_supply") != 0


def test_command_runs_as_a_module(tmp_path):
    loop_run(tmp_path / "loop.txt")
    ok = subprocess.run([sys.executable, "-m", "gelvane.measure", str(tmp_path / "loop.txt"), "--n", "12",
                         "--vdd", "1.2", "--last", "15"], cwd=ROOT, capture_output=True, text=True)
    assert ok.returncode == 0 and "power_mw = 6.0000" in ok.stdout
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    cut = subprocess.run([sys.executable, "-m", "gelvane.measure", str(tmp_path / "cut.txt"), "--n", "12",
                          "--vdd", "1.2"], cwd=ROOT, capture_output=True, text=True)
    assert cut.returncode != 0 and "columns" in cut.stderr


# LOOP SETTINGS FROM THE FINE GAIN

def loop_module():
    spec = importlib.util.spec_from_file_location("loop", ROOT / "bench" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("slope, step", [(1100, 1), (512, 2), (340, 4), (170, 7), (80, 15), (2, 255)])
def test_integral_step_follows_the_fine_gain(slope, step):
    assert loop_module().integral_step(slope) == step


@pytest.mark.parametrize("slope", [0.0, -340.0, float("nan")])
def test_integral_step_refuses_a_falling_gain(slope):
    with pytest.raises(ValueError):
        loop_module().integral_step(slope)


# DIVISION RATIO AND THE SWEEP'S RECORD

@pytest.mark.parametrize("text, n", [("8.0", 8), ("10", 10), ("12.0", 12)])
def test_ratio_reads_signoffs_float(text, n):
    assert loop_module().ratio(text) == n


@pytest.mark.parametrize("text", ["10.5", "ten", ""])
def test_ratio_refuses_a_broken_value(text):
    with pytest.raises(ValueError):
        loop_module().ratio(text)


@pytest.mark.parametrize("n, target", [(8, 400e6), (10, 500e6), (12, 600e6)])
def test_corner_targets_n_times_the_reference(tmp_path, n, target):
    assert loop_module().Corner(tmp_path, "h", "c", 1.2, 1, n).target_hz == target


def test_corner_refuses_a_ratio_the_divider_lacks(tmp_path):
    with pytest.raises(ValueError):
        loop_module().Corner(tmp_path, "h", "c", 1.2, 1, 9)


def test_render_sets_the_divider_select(tmp_path):
    loop = loop_module()
    text = loop.render(loop.DECK, {"n_div": 10}, "header.spice", "cells.spice", "x.data")
    assert ".param n_div=10\n" in text and text.count("n_div=") == 1
    with pytest.raises(RuntimeError):
        loop.render(loop.DECK, {"no_such": 1}, "header.spice", "cells.spice", "x.data")


def test_record_keeps_measured_and_failed_runs(tmp_path, monkeypatch):
    loop = loop_module()
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    path = tmp_path / "corners.csv"
    loop.record(path, 8, 4, {"phase_ps": 12.345, "settled": 1, "count_errors": 0}, "measured")
    loop.record(path, 10, 5, {}, "failed: RuntimeError: no band reaches 500 MHz, at DAC mid")
    lines = path.read_text().splitlines()
    assert lines[0] == ",".join(loop.RECORD) and len(lines) == 3
    rows = [dict(zip(loop.RECORD, line.split(","))) for line in lines[1:]]
    assert [r["n"] for r in rows] == ["8", "10"] and rows[0]["phase_ps"] == "12.35" and rows[0]["corner"] == "ss_hot"
    assert rows[1]["phase_ps"] == "" and rows[1]["result"].startswith("failed: RuntimeError: no band")
    assert all(len(line.split(",")) == len(loop.RECORD) for line in lines)


def test_record_keeps_the_crossings_supply_and_temperature(tmp_path, monkeypatch):
    loop = loop_module()
    for name, value in {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "-40.0"}.items():
        monkeypatch.setenv(name, value)
    path = tmp_path / "corners.csv"
    loop.record(path, 12, 6, {"settled_cycles": 52, "cycles": 70}, "measured")
    row = dict(zip(loop.RECORD, path.read_text().splitlines()[1].split(",")))
    assert (row["corner"], row["vdd"], row["temp"], row["cycles"], row["settled_cycles"]) == ("ss_hot", "1.14", "-40.0", "70", "52")


def test_record_refuses_a_file_of_other_columns(tmp_path):
    path = tmp_path / "corners.csv"
    path.write_text("date,corner,n,k,settled\n")
    with pytest.raises(RuntimeError):
        loop_module().record(path, 8, 4, {}, "measured")


def test_next_edge_inside_the_run():
    assert loop_module().next_edge(np.array([96.0, 116.0, 136.0, 156.0]) * 1e-9, 145e-9) == pytest.approx(156e-9)
    assert loop_module().next_edge(np.array([96.0, 116.0, 136.0]) * 1e-9, 116e-9) == pytest.approx(116e-9)


def test_next_edge_carried_past_the_run():
    # the run stops before the next fb edge: one period of the last two intervals (20.02 ns) later
    edges = np.array([96.45, 116.47, 136.49]) * 1e-9
    assert loop_module().next_edge(edges, 145.56e-9) == pytest.approx(156.51e-9, abs=1e-15)
    assert loop_module().next_edge(edges, 160e-9) == pytest.approx(176.53e-9, abs=1e-15)


@pytest.mark.parametrize("edges", [[], [136e-9], [96e-9, 116e-9], [136e-9, 116e-9, 96e-9]])
def test_next_edge_refuses_too_few_or_disordered_edges(edges):
    with pytest.raises(ValueError):
        loop_module().next_edge(edges, 145e-9)


# SETTLING OF THE DAC NODE IN THE OPEN RUNS

def exponential(final, step, tau, t_end=150e-9):
    t = np.linspace(0, t_end, 3001)
    return t, final + step * np.exp(-t / tau)


@pytest.mark.parametrize("step", [6e-3, -6e-3])
def test_settling_remainder_of_one_exponential(step):
    t, v = exponential(0.66, step, 60e-9)
    bounds = np.array([25, 65, 105, 145]) * 1e-9
    last = measure.window_mean(t, v, 105e-9, 145e-9)
    assert measure.settling_remainder(t, v, bounds) == pytest.approx(0.66 - last, rel=1e-3)
    assert np.sign(measure.settling_remainder(t, v, bounds)) == -np.sign(step)


def test_settling_remainder_of_a_settled_node_is_zero():
    t = np.linspace(0, 150e-9, 301)
    assert measure.settling_remainder(t, np.full_like(t, 0.66), np.array([25, 65, 105, 145]) * 1e-9) == 0


@pytest.mark.parametrize("v", [lambda t: 0.66 + 1e5 * t, lambda t: 0.66 + 1e-3 * np.sin(2 * np.pi * t / 80e-9)])
def test_settling_remainder_refuses_a_node_that_does_not_settle(v):
    t = np.linspace(0, 150e-9, 3001)
    with pytest.raises(ValueError):
        measure.settling_remainder(t, v(t), np.array([25, 65, 105, 145]) * 1e-9)


@pytest.mark.parametrize("bounds", [[25, 65, 105], [25, 65, 100, 145], [25, 105, 65, 145], [25, 65, 105, 160]])
def test_settling_remainder_refuses_bad_windows(bounds):
    t, v = exponential(0.66, 6e-3, 60e-9)
    with pytest.raises(ValueError):
        measure.settling_remainder(t, v, np.array(bounds) * 1e-9)


def test_window_mean():
    t = np.array([0.0, 1.0, 2.0])
    assert measure.window_mean(t, np.array([0.0, 2.0, 2.0]), 0.5, 1.5) == pytest.approx(1.75)
    with pytest.raises(ValueError):
        measure.window_mean(t, t, 1.5, 2.5)


def test_settled_hz_carries_vc_through_hz_per_volt():
    loop = loop_module()
    runs = {c: {"hz_open": 600e6 + 7e5 * (c - 70), "vc": 0.66 + 0.01 * (c - 70), "vc_shift": -1e-3} for c in (69, 70, 71)}
    hz = loop.settled_hz(runs)
    assert hz[70] == pytest.approx(600e6 - 7e4) and hz[71] - hz[69] == pytest.approx(1.4e6)
    assert loop.settled_hz({70: runs[70]})[70] == 600e6
    runs[71]["hz_open"] = 598e6
    with pytest.raises(RuntimeError):
        loop.settled_hz(runs)


class FakeCorner:
    """Open runs of a ring whose settled frequency rises 0.28 MHz a code and reaches 600 MHz at code 72.1."""
    target_hz = 600e6

    def __init__(self, offset_codes=0.0):
        self.runs, self.offset = [], offset_codes

    def word_run(self, band, code, t_align):
        self.runs.append(code)
        hz = 600e6 + 0.28e6 * (code - 72.1 - self.offset)
        return {"code": code, "hz_open": hz + 30e3, "vc": 0.6 + 0.01 * code, "vc_shift": -1e-3}

    def many(self, function, jobs):
        return [function(*job) for job in jobs]


# the search deck's curve: 0.5 % faster than the loop deck and 10 % flatter, as in the CI run of 09a3468
SEARCH_CURVE = np.polyfit([32, 64, 96], [1.005 * (600e6 + 0.252e6 * (c - 72.1)) for c in (32, 64, 96)], 2)


@pytest.mark.parametrize("first", [71, 61, 80, 44, 100])
def test_choose_word_brackets_the_target(first):
    corner = FakeCorner()
    words = loop_module().choose_word(corner, 202, first, SEARCH_CURVE)
    assert [w["code"] for w in words] == [72, 73]
    assert words[0]["hz"] < 600e6 <= words[1]["hz"] and len(corner.runs) == len(set(corner.runs)) <= 4


class FlatTop(FakeCorner):
    """The loop deck 40 % flatter than the search deck's curve near the target, which it reaches at code 118.2."""
    def word_run(self, band, code, t_align):
        run = super().word_run(band, code, t_align)
        return {**run, "hz_open": 600e6 + 0.6 * 0.28e6 * (code - 118.2) + 30e3}


@pytest.mark.parametrize("first", [105, 124])
def test_choose_word_follows_the_loop_decks_own_slope(first):
    corner = FlatTop()
    words = loop_module().choose_word(corner, 24, first, SEARCH_CURVE)
    assert [w["code"] for w in words] == [118, 119] and len(corner.runs) <= 4


class SlowerAtRetry(FakeCorner):
    """FakeCorner with edges, whose ring runs 1.5 codes slower at the retry step."""
    target_hz = 600e6
    n = 12

    def __init__(self, step):
        super().__init__(offset_codes=1.5)
        self.step = step

    def word_run(self, band, code, t_align):
        run = super().word_run(band, code, t_align)
        ref = 5e-9 + 20e-9 * np.arange(16)
        return {**run, "ref_clk": ref, "fb": ref[:-1] + 9e-9}


def test_replan_runs_the_held_codes_again_and_brackets_the_target_at_the_new_step():
    loop = loop_module()
    corner = SlowerAtRetry(loop.RETRY_STEP)
    plan = {"band": 202, "codes": [72, 73], "span_ppm": 0.0}
    new = loop.replan(corner, plan)
    assert corner.runs[:2] == [72, 73] and new["codes"] == [73, 74]
    assert new["hz"][0] < 600e6 <= new["hz"][1] and new["step_ps"] == pytest.approx(32)


@pytest.mark.parametrize("hz, expected", [({70: 599.72e6, 74: 600.84e6}, 71), ({74: 600.84e6, 70: 599.72e6}, 71),
                                          ({60: 596.64e6, 61: 596.92e6, 80: 602.24e6}, 72)])
def test_secant_code_through_the_two_nearest_runs(hz, expected):
    # 0.28 MHz a code, 600 MHz at code 71.0 (first two) and 72.0 (third, whose far run 60 stays out of the line)
    assert loop_module().secant_code(hz, 600e6) == expected


def test_secant_code_refuses_a_falling_pair():
    assert loop_module().secant_code({70: 600.3e6, 71: 599.9e6}, 600e6) is None


def test_choose_word_from_a_code_next_to_the_target():
    # a single run lacks vc's remaining move (no Hz a volt yet), so 72 first reads 2 kHz above the target
    corner = FakeCorner()
    assert [w["code"] for w in loop_module().choose_word(corner, 202, 73, SEARCH_CURVE)] == [72, 73]
    assert corner.runs == [73, 72]


def test_choose_word_spans_a_review_preset():
    corner = FakeCorner()
    words = loop_module().choose_word(corner, 202, 72, SEARCH_CURVE, span_ppm=1000)
    hz = [w["hz"] for w in words]
    assert hz[0] <= 600e6 * (1 - 1e-3) and hz[-1] >= 600e6 * (1 + 1e-3)
    assert [w["code"] for w in words] == list(range(words[0]["code"], words[-1]["code"] + 1))


@pytest.mark.parametrize("offset, direction", [(60.0, 1), (-80.0, -1)])
def test_choose_word_reports_a_band_that_misses_the_target(offset, direction):
    # the target sits beyond code 126 (or below code 1) of this band's loop deck: the next band up (down) is due
    loop = loop_module()
    with pytest.raises(loop.OutOfBand) as miss:
        loop.choose_word(FakeCorner(offset_codes=offset), 36, 100 if direction > 0 else 20, SEARCH_CURVE)
    assert miss.value.direction == direction


def test_choose_word_refuses_a_falling_ring():
    class Falling(FakeCorner):
        def word_run(self, band, code, t_align):
            run = super().word_run(band, code, t_align)
            return {**run, "hz_open": 1.2e9 - run["hz_open"], "vc": 1.2 - run["vc"]}
    with pytest.raises(RuntimeError):
        loop_module().choose_word(Falling(), 202, 60, SEARCH_CURVE)


@pytest.mark.parametrize("hz, code, expected", [(600e6 + 0.28e6 * (60 - 72.1), 60, 73), (600e6, 72, 72)])
def test_scaled_code_reaches_the_target(hz, code, expected):
    assert loop_module().scaled_code(SEARCH_CURVE, hz, code, 600e6) == expected


# PHASE KICK OF THE PROPORTIONAL UNIT

def kicked(step_ppm, kick_on, kick_off, on=120e-9, off=160e-9, period=1.6e-9, end=220e-9):
    """Ring crossings of a reference run and of a run slowed by step_ppm from on to off, kicked at each change."""
    ref = np.arange(2e-9, end, period)
    delay = np.where(ref < on, 0.0, np.where(ref < off, kick_on + step_ppm * 1e-6 * (ref - on),
                                               kick_on + step_ppm * 1e-6 * (off - on) + kick_off))
    return ref, ref + delay


def test_phase_kick_known_answer():
    step, on, off = measure.phase_kick(*kicked(180, 6 * PS, 1.5 * PS), 120e-9, 160e-9)
    assert step == pytest.approx(180, abs=0.5)
    assert on == pytest.approx(6 * PS, abs=0.05 * PS)
    assert off == pytest.approx(1.5 * PS, abs=0.05 * PS)


def test_phase_kick_signs_and_order():
    # a faster pulsed run and kicks toward early, the two kicks swapped
    step, on, off = measure.phase_kick(*kicked(-90, 1.5 * PS, -6 * PS), 120e-9, 160e-9)
    assert step == pytest.approx(-90, abs=0.5)
    assert on == pytest.approx(1.5 * PS, abs=0.05 * PS)
    assert off == pytest.approx(-6 * PS, abs=0.05 * PS)


def test_phase_kick_refuses_unpaired_or_short_runs():
    ref, pulsed = kicked(180, 0, 0)
    with pytest.raises(ValueError, match="not paired"):
        measure.phase_kick(ref, pulsed[1:], 120e-9, 160e-9)
    with pytest.raises(ValueError, match="after the pulse"):
        measure.phase_kick(ref[ref < 150e-9], pulsed[pulsed < 150e-9], 120e-9, 160e-9)


class DeckPair:
    """A ring whose loop deck gives 600 MHz at band 77, code code0 (0.75 % a band, 150 ppm a code), and whose search
    deck runs 1.3 % faster, as at tt in the CI run of 871bfe5."""
    target_hz = 600e6

    def __init__(self, search_level=1.013, code0=118):
        self.level, self.code0, self.word_runs = search_level, code0, []

    def loop_hz(self, band, code):
        return 600e6 * (1 + 0.0075 * (band - 77) + 150e-6 * (code - self.code0))

    def search_run(self, name, band, code):
        return {"band": band, "code": code, "hz": self.level * self.loop_hz(band, code)}

    def word_run(self, band, code, t_align):
        self.word_runs.append((band, code))
        return {"code": code, "hz_open": self.loop_hz(band, code), "vc": 0.6 + 0.01 * code, "vc_shift": 0.0}

    def many(self, function, jobs):
        return [function(*job) for job in jobs]


def test_loop_level_moves_the_band_when_the_decks_differ():
    loop = loop_module()
    corner = DeckPair()
    band_fit = np.polyfit([48, 128, 208], [corner.level * corner.loop_hz(b, 64) for b in (48, 128, 208)], 2)
    band, code, curve = loop.choose_code(corner, 77, band_fit)
    assert band == 77 and code < 40  # the search deck's code: far below the loop deck's 118
    band, centre, curve, done = loop.loop_level(corner, band, band_fit, code, curve)
    assert band == 78 and loop.CODES[0] <= centre <= loop.CODES[1] and done == {}
    assert abs(corner.loop_hz(band, centre) / 600e6 - 1) < 300e-6
    assert corner.word_runs == [(77, code)]


@pytest.mark.parametrize("level", [1.0, 1.0004, 0.9996])
def test_loop_level_keeps_a_band_whose_decks_agree(level):
    loop = loop_module()
    corner = DeckPair(level, code0=64)
    band_fit = np.polyfit([48, 128, 208], [corner.loop_hz(b, 64) for b in (48, 128, 208)], 2)
    band, code, curve = loop.choose_code(corner, 77, band_fit)
    band, centre, curve, done = loop.loop_level(corner, band, band_fit, code, curve)
    assert band == 77 and abs(corner.loop_hz(band, centre) / 600e6 - 1) < 100e-6 and list(done) == [code]


def test_a_loop_run_stopped_by_the_solver_keeps_its_files_and_says_so(tmp_path, monkeypatch):
    loop = loop_module()

    def simulate(folder, name, text):
        (folder / "loop.sp").write_text(text)
        raise RuntimeError("ngspice failed in loop.sp: doAnalyses: TRAN:  Timestep too small; time = 1.07836e-06")

    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(loop, "copy_logic", lambda folder: None)
    corner = loop.Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)
    with pytest.raises(loop.StepTooSmall):
        corner.loop_run("closed", {})
    assert (tmp_path / "closed" / "loop.step33ps.sp").exists() and "closed" not in corner.steps


def test_a_closed_run_stopped_by_the_solver_runs_again_on_open_runs_at_the_retry_step(tmp_path):
    loop = loop_module()
    corner = loop.Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)
    calls = []

    def attempt(plan):
        calls.append((corner.step, plan))
        if len(calls) == 1:
            raise loop.StepTooSmall("timestep too small")
        return "figures"

    def replan():
        calls.append((corner.step, "replanned"))
        return "new plan"

    assert loop.at_retry_step(corner, attempt, replan) == "figures"
    # the open runs first, at the new step, then the closed run on their plan
    assert calls == [(loop.MAX_STEP, None), (loop.RETRY_STEP, "replanned"), (loop.RETRY_STEP, "new plan")]


def test_a_second_stop_at_the_retry_step_fails(tmp_path):
    loop = loop_module()
    corner = loop.Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)

    def attempt(plan):
        raise loop.StepTooSmall("timestep too small")

    with pytest.raises(loop.StepTooSmall):
        loop.at_retry_step(corner, attempt, lambda: "new plan")


def test_a_loop_run_with_another_failure_stops(tmp_path, monkeypatch):
    loop = loop_module()

    def simulate(folder, name, text):
        raise RuntimeError("ngspice failed in loop.sp: Error: unknown subckt")

    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(loop, "copy_logic", lambda folder: None)
    corner = loop.Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)
    with pytest.raises(RuntimeError, match="unknown subckt"):
        corner.loop_run("closed", {})


class BendingBands(DeckPair):
    """A search deck whose fine curve bends over (596.4, 603.8, 609.4 MHz at codes 32, 64, 96 of band 72, as at tt in
    the CI run of 35b5885), 0.75 % a band."""

    def search_run(self, name, band, code):
        curve = np.polyfit([32, 64, 96], [596.39e6, 603.81e6, 609.42e6], 2)
        return {"band": band, "code": code, "hz": np.polyval(curve, code) * (1 + 0.0075 * (band - 72))}


@pytest.mark.parametrize("target, direction", [(618e6, 1), (585e6, -1)])
def test_choose_code_moves_on_from_a_band_whose_curve_does_not_reach_the_target(target, direction):
    loop = loop_module()
    band_fit = np.polyfit([48, 128, 208], [600e6 * (1 + 0.0075 * (b - 72)) for b in (48, 128, 208)], 2)
    band, code, curve = loop.choose_code(BendingBands(), 72, band_fit, target)
    assert np.sign(band - 72) == direction and loop.CODES[0] <= code <= loop.CODES[1]
    assert abs(np.polyval(curve, code) / target - 1) < 2e-3


# ONE-SHOT RELEASE (ref_watch)

def one_shot_run(last_edge_high=True):
    """Reference edges every 10 ns up to 600 ns (its last a rise when last_edge_high), hold high throughout but
    for 300 to 400 ns, out following hold and falling 42 ns after the last edge."""
    rises = [60e-9 + 20e-9 * k for k in range(28)]
    falls = [70e-9 + 20e-9 * k for k in range(27 if last_edge_high else 28)]
    ref = clock(rises, falls)
    last = max(rises[-1], falls[-1])
    hold = clock([400e-9], [300e-9])
    out = clock([400.1e-9], [300.1e-9, last + 42e-9])
    t = np.union1d(np.union1d(ref[0], hold[0]), out[0])
    t = np.append(t, 1e-6)
    return t, *(np.interp(t, *wave) for wave in (ref, hold, out)), last


@pytest.mark.parametrize("high", [True, False])
def test_release_width_known_answer(high):
    t, ref, hold, out, last = one_shot_run(high)
    widths = measure.release_widths(t, ref, hold, out, VDD)
    assert widths == [pytest.approx(42e-9, abs=1e-12)]
    assert last == pytest.approx(600e-9 if high else 610e-9)


def test_release_width_skips_hold_passed_through():
    t, ref, hold, out, _ = one_shot_run()
    assert len(measure.crossings(t, out, VDD / 2, rising=False)) == 2
    assert len(measure.release_widths(t, ref, hold, out, VDD)) == 1


def test_release_width_without_an_edge_fails():
    t, _, hold, out, _ = one_shot_run()
    with pytest.raises(ValueError, match="no reference edge"):
        measure.release_widths(t, np.zeros_like(t), hold, out, VDD)


PS = 1e-12


def test_step_error_known_answer():
    deck = np.array([42.0, 30.0, 20.0, 10.0]) * PS
    simulated = np.array([42.0, 31.0, 25.5, 9.0]) * PS
    assert measure.step_error_pct(deck, simulated) == pytest.approx(5.5 / 42 * 100)
    # the step is the deck's first error; the worst difference in either order of the records
    assert measure.step_error_pct(simulated, deck) == pytest.approx(5.5 / 42 * 100)


def test_step_error_of_a_negative_step():
    assert measure.step_error_pct(np.array([-40.0, -20.0]) * PS, np.array([-40.0, -30.0]) * PS) == pytest.approx(25.0)


@pytest.mark.parametrize("deck, simulated", [
    ([42.0, 30.0], [42.0]),
    ([0.2, 0.1], [0.2, 0.1]),
    ([42.0, float("nan")], [42.0, 1.0]),
    ([42.0], [42.0]),
])
def test_step_error_refuses_bad_records(deck, simulated):
    with pytest.raises(ValueError):
        measure.step_error_pct(np.array(deck) * PS, np.array(simulated) * PS)


def test_pull_in_rate_known_answer():
    errors = (42.0 - 2.5 * np.arange(15)) * PS
    assert measure.pull_in_rate(errors) == pytest.approx(2.5 * PS)
    # toward zero from either side: the same rate from a negative step
    assert measure.pull_in_rate(-errors) == pytest.approx(2.5 * PS)
    assert measure.pull_in_rate(errors, cycles=4) == pytest.approx(2.5 * PS)


def test_pull_in_rate_of_a_loop_running_away_is_negative():
    errors = (42.0 + 1.0 * np.arange(12)) * PS
    assert measure.pull_in_rate(errors) == pytest.approx(-1.0 * PS)


@pytest.mark.parametrize("errors", [[42.0] * 10, [0.1] * 12, [42.0, float("nan")] + [30.0] * 10])
def test_pull_in_rate_refuses_bad_records(errors):
    with pytest.raises(ValueError):
        measure.pull_in_rate(np.array(errors) * PS)
