import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_figures", ROOT / "tests" / "logic" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

NS = 1e-9
T_REF = 20 * NS


# BAND LINES

@pytest.mark.parametrize("code", [0, 15, 16, 37, 128, 200, 255])
def test_band_code_round_trip(code):
    thermometer = (1 << code // 16) - 1
    assert figures.band_code(thermometer, code % 16) == code


def test_band_code_counts_segments_not_their_value():
    assert figures.band_code(0b11, 5) == 37
    assert figures.band_code(0b111, 0) == 48


@pytest.mark.parametrize("thermometer, binary", [(0b101, 0), (0b10, 3), (1 << 15, 0), (0, 16), (-1, 0)])
def test_band_code_refuses_bad_lines(thermometer, binary):
    with pytest.raises(ValueError):
        figures.band_code(thermometer, binary)


# DETECTOR

def test_detector_error_sign_and_size():
    assert figures.detector_error(1_000_000, 1_005_000, NS) == pytest.approx(5e-12)
    assert figures.detector_error(1_005_000, 1_000_000, NS) == pytest.approx(-5e-12)


def test_detector_error_far_edges_are_left_to_the_level():
    assert figures.detector_error(0, 2_000_000, NS) is None
    assert figures.detector_error(2_000_000, 0, NS) is None
    assert figures.detector_error(0, None, NS) is None


# LOSS OF REFERENCE

def test_lor_periods_known_answer():
    assert figures.lor_periods(100 * NS, 170 * NS, 900 * NS, [], T_REF) == pytest.approx(3.5)


def test_lor_periods_waits_for_a_late_code_move_before_the_flag():
    assert figures.lor_periods(100 * NS, 170 * NS, 900 * NS, [150 * NS], T_REF) == pytest.approx(3.5)
    assert figures.lor_periods(100 * NS, 130 * NS, 900 * NS, [90 * NS, 170 * NS], T_REF) == figures.NEVER


def test_lor_periods_ignores_moves_after_the_clear():
    assert figures.lor_periods(100 * NS, 170 * NS, 900 * NS, [950 * NS], T_REF) == pytest.approx(3.5)


def test_lor_periods_fails_without_a_flag():
    assert figures.lor_periods(100 * NS, None, None, [], T_REF) == figures.NEVER
    assert figures.lor_periods(100 * NS, 80 * NS, 90 * NS, [], T_REF) == figures.NEVER


def test_lor_periods_needs_its_inputs():
    with pytest.raises(ValueError):
        figures.lor_periods(None, 170 * NS, None, [], T_REF)
    with pytest.raises(ValueError):
        figures.lor_periods(100 * NS, 170 * NS, None, [], 0.0)


# WORD SWING

FINE = 100.0 * (np.arange(128) - 64)  # 100 ppm a DAC code


def test_word_ppm_is_a_dac_code_per_eight_words():
    assert figures.word_ppm([512, 520, 516], FINE) == pytest.approx([0.0, 100.0, 50.0])


def test_swing_is_peak_to_peak_in_either_order():
    assert figures.swing_ppm([512, 520, 504], FINE) == pytest.approx(200.0)
    assert figures.swing_ppm([504, 520, 512], FINE) == pytest.approx(200.0)


def test_swing_needs_words():
    with pytest.raises(ValueError):
        figures.swing_ppm([], FINE)


# SLIPS UNDER LOCK

def test_slip_with_lock_held_is_a_miss():
    assert figures.unanswered_slips([6, 6, 7, 6, 6], [1, 1, 1, 1, 1], 6, 2) == [2]


def test_slip_answered_by_a_drop_is_no_miss():
    assert figures.unanswered_slips([6, 6, 7, 6, 6], [1, 1, 1, 1, 0], 6, 2) == []
    assert figures.unanswered_slips([6, 5, 6, 6], [0, 0, 1, 1], 6, 2) == []


# BIAS BYPASS

BIAS = [(1.0, 0), (2.0, 1), (3.0, 0)]   # opens at 1, closes at 2, opens again at 3


def test_level_at_a_line_known_answer():
    assert [figures.level_at(BIAS, time, 1) for time in (0.5, 1.0, 1.5, 2.5, 9.0)] == [1, 0, 0, 1, 0]
    assert figures.level_at([], 4.0, 0) == 0


@pytest.mark.parametrize("changes, initial", [(BIAS[::-1], 1), ([(1.0, None)], 1), ([(1.0, 2)], 1), (BIAS, None)])
def test_level_at_refuses_garbled_changes(changes, initial):
    with pytest.raises(ValueError):
        figures.level_at(changes, 2.5, initial)


def test_moves_while_open_in_either_order_of_moves():
    moves = [0.5, 1.5, 2.5, 3.5]
    assert figures.moves_while_open(moves, BIAS) == [1.5, 3.5]
    assert figures.moves_while_open(moves[::-1], BIAS) == [3.5, 1.5]
    assert figures.moves_while_open(moves, BIAS, initial=0) == [0.5, 1.5, 3.5]
    assert figures.moves_while_open(moves, []) == []


def test_openings_between():
    assert figures.openings(BIAS, 0.0) == [1.0, 3.0]
    assert figures.openings(BIAS, 1.0, 3.0) == [3.0]
    assert figures.openings(BIAS, 3.0) == []


# RESULTS

MEASURED_NOTHING = object()


def record(name, passed, lor=MEASURED_NOTHING):
    measured = {} if lor is MEASURED_NOTHING else {"lor_periods": lor}
    return {"name": name, "passed": passed, "crashed": None, "expectations": [], "figures": measured}


def test_read_cases(tmp_path):
    path = tmp_path / "record.jsonl"
    path.write_text(json.dumps(record("one", True)) + "\n\n" + json.dumps(record("two", False)) + "\n")
    assert [item["name"] for item in figures.read_cases(path)] == ["one", "two"]


@pytest.mark.parametrize("text", ['{"name": "one", "passed": tr', '["one"]', '{"name": "one"}'])
def test_read_cases_refuses_garbled_lines(tmp_path, text):
    path = tmp_path / "record.jsonl"
    path.write_text(text + "\n")
    with pytest.raises(figures.Garbled):
        figures.read_cases(path)


def test_read_cases_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.read_cases(tmp_path / "record.jsonl")


XML = """<testsuites><testsuite name="all">
<testcase name="one" classname="logic_cases"/>
<testcase name="two" classname="logic_cases"><failure message="miss"/></testcase>
</testsuite></testsuites>"""


def test_read_xml_tests(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(XML)
    assert figures.read_xml_tests(path) == {"one": True, "two": False}
    path.write_text("<testsuites></testsuites>")
    with pytest.raises(figures.Garbled):
        figures.read_xml_tests(path)


def test_summary_counts_and_worst_lor_in_both_orders():
    tests = {"one": True, "two": False, "three": True}
    records = [record("one", True, 3.5), record("two", False), record("three", True, 5.25)]
    for ordered in (records, records[::-1]):
        result = figures.summary(ordered, tests, ["one", "two", "three"])
        assert (result["failures"], result["cases"], result["lor_periods"]) == (1, 3, 5.25)
        assert result["missing"] == []


def test_summary_missing_case_is_a_failure():
    result = figures.summary([record("one", True, 3.0)], {"one": True}, ["one", "two"])
    assert result["failures"] == 1 and result["missing"] == ["two"] and result["cases"] == 1


def test_summary_lor_never_risen_fails_and_none_measured_is_none():
    tests = {"one": True, "two": False}
    result = figures.summary([record("one", True, 3.0), record("two", False, None)], tests, ["one", "two"])
    assert result["lor_periods"] == math.inf
    assert figures.summary([record("one", True)], {"one": True}, ["one"])["lor_periods"] is None


def test_summary_refuses_disagreement_and_strays():
    with pytest.raises(figures.Garbled):
        figures.summary([record("one", True)], {"one": False}, ["one"])
    with pytest.raises(figures.Garbled):
        figures.summary([record("one", True)], {"one": True}, ["two"])
    with pytest.raises(figures.Garbled):
        figures.summary([record("one", True), record("one", True)], {"one": True}, ["one"])


def test_reset_unknowns():
    assert figures.reset_unknowns("reset released\nreset_unknowns = 0\n") == 0
    assert figures.reset_unknowns("reset_unknowns = 17\n") == 17


@pytest.mark.parametrize("text", ["", "reset_unknowns = x\n", "reset_unknowns = 0\nreset_unknowns = 0\n",
                                  "reset_unknowns = -1\n"])
def test_reset_unknowns_refuses_missing_or_garbled(text):
    with pytest.raises(figures.Garbled):
        figures.reset_unknowns(text)


# ONE-SHOT WIDTHS (ref_watch)

def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_width_range_in_both_orders():
    bench = load("logic_bench", ROOT / "bench" / "logic.py")
    assert bench.width_range({"tt": [42e-9, 41e-9], "ss_hot": [53e-9], "ff_cold": [34e-9]}) == (34e-9, 53e-9)
    assert bench.width_range({"ff_cold": [34e-9], "ss_hot": [53e-9], "tt": [41e-9, 42e-9]}) == (34e-9, 53e-9)


@pytest.mark.parametrize("widths", [{}, {"tt": [42e-9], "ss_hot": []}])
def test_width_range_refuses_a_corner_without_width(widths):
    bench = load("logic_bench", ROOT / "bench" / "logic.py")
    with pytest.raises(ValueError):
        bench.width_range(widths)


def test_measured_one_shot_reads_seconds_and_refuses_missing_or_garbled(monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT / "tests" / "logic"))
    cases = load("logic_cases_module", ROOT / "tests" / "logic" / "logic_cases.py")
    monkeypatch.setenv("ONE_SHOT_TEST", "3.3557e-08")
    assert cases.measured_one_shot("ONE_SHOT_TEST") == pytest.approx(33.557e-9)
    monkeypatch.delenv("ONE_SHOT_TEST")
    with pytest.raises(RuntimeError):
        cases.measured_one_shot("ONE_SHOT_TEST")
    for text in ("33.6", "-3e-8", "x"):
        monkeypatch.setenv("ONE_SHOT_TEST", text)
        with pytest.raises(ValueError):
            cases.measured_one_shot("ONE_SHOT_TEST")
