import json
import math
import re
import xml.etree.ElementTree as ElementTree

import numpy as np

SEGMENTS = 15
SEGMENT_SIZE = 16
WORD_RAIL = 1023
NEVER = math.inf


class Garbled(ValueError):
    pass


def band_code(thermometer, binary):
    """Band code from the bank's lines: t[i] = (i < B/16), b = B % 16."""
    if not 0 <= thermometer < 1 << SEGMENTS or not 0 <= binary < SEGMENT_SIZE:
        raise ValueError(f"band lines out of range: t={thermometer:#x} b={binary:#x}")
    segments = bin(thermometer).count("1")
    if thermometer != (1 << segments) - 1:
        raise ValueError(f"band segments not a thermometer code: {thermometer:015b}")
    return SEGMENT_SIZE * segments + binary


def detector_error(ref_fs, fb_rise_fs, near_s):
    """t(fb rise) - t(ref rise) in s when that fb rise lies within near_s of the reference edge, else None."""
    if fb_rise_fs is None:
        return None
    error = (fb_rise_fs - ref_fs) * 1e-15
    return error if abs(error) <= near_s else None


def lor_periods(last_edge_s, lor_rise_s, lor_clear_s, code_changes_s, period_s):
    """Reference periods from the last reference edge to lor high with the codes frozen.

    Codes count as frozen from the later of the lor rise and the last code change after the last edge; a code
    that moves while lor is high means they were never frozen. A lor that never rose gives NEVER."""
    if period_s <= 0 or last_edge_s is None:
        raise ValueError("lor_periods needs the last reference edge and a positive period")
    if lor_rise_s is None or lor_rise_s < last_edge_s:
        return NEVER
    end = math.inf if lor_clear_s is None else lor_clear_s
    after = [t for t in code_changes_s if t > last_edge_s]
    if any(lor_rise_s < t < end for t in after):
        return NEVER
    frozen = max([lor_rise_s] + [t for t in after if t <= lor_rise_s])
    return (frozen - last_edge_s) / period_s


def word_ppm(words, fine_ppm):
    """Frequency of integral words (10 b, 8 a DAC code) against DAC code 64, from the fine table."""
    codes = np.asarray(words, float) / 8.0
    return np.interp(codes, np.arange(len(fine_ppm)), fine_ppm)


def swing_ppm(words, fine_ppm):
    """Peak-to-peak frequency swing of a run of integral words, ppm."""
    if len(words) == 0:
        raise ValueError("no words to measure a swing on")
    ppm = word_ppm(words, fine_ppm)
    return float(ppm.max() - ppm.min())


def unanswered_slips(counts, locks, expected, window):
    """Reference periods whose d2 count was not `expected` while lock was high and lock did not fall within
    `window` periods after. Indices into the per-period records."""
    misses = []
    for index, (count, lock) in enumerate(zip(counts, locks)):
        if lock and count != expected:
            later = locks[index + 1:index + 1 + window]
            if len(later) == window and all(later):
                misses.append(index)
    return misses


def first_time(times, values, predicate, start=0.0):
    """First time at or after start whose value meets predicate, or None."""
    for time, value in zip(times, values):
        if time >= start and predicate(value):
            return time
    return None


# BIAS BYPASS

def level_at(changes, time, initial):
    """Level of a line at `time` from its (time, level) changes in time order; `initial` before the first. A
    change at `time` itself counts."""
    times = [moment for moment, _ in changes]
    if times != sorted(times) or any(level not in (0, 1) for _, level in changes) or initial not in (0, 1):
        raise ValueError(f"changes are not a line's levels in time order: initial {initial}, {changes[:4]}")
    level = initial
    for moment, value in changes:
        if moment > time:
            break
        level = value
    return level


def moves_while_open(move_times, bias_changes, initial=1):
    """Band moves made while the bias path was filtered (bias_fast 0): their times."""
    return [time for time in move_times if level_at(bias_changes, time, initial) == 0]


def openings(bias_changes, start, end=math.inf):
    """Times at which bias_fast fell, after start and up to end."""
    return [time for time, level in bias_changes if level == 0 and start < time <= end]


# RESULTS

def read_cases(path):
    """One JSON record a line, written by each case: name, passed, expectations, figures."""
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise Garbled(f"{path}:{number}: {error}") from None
        if not isinstance(record, dict) or not {"name", "passed", "expectations", "figures"} <= set(record):
            raise Garbled(f"{path}:{number}: not a case record")
        records.append(record)
    return records


def read_xml_tests(path):
    """Test names of a cocotb results file with whether each passed."""
    tests = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        tests[case.get("name")] = not failed
    if not tests:
        raise Garbled(f"{path}: no test cases")
    return tests


def summary(records, xml_tests, names):
    """failures, cases, the worst lor_periods (None when no case measured it) and the cases that left no
    record. A case without a record counts as a failure; a record that the simulator did not run, or whose
    verdict disagrees with the simulator's, is garbled."""
    recorded = [record["name"] for record in records]
    if len(set(recorded)) != len(recorded):
        raise Garbled(f"a case wrote two records: {recorded}")
    for record in records:
        if record["name"] not in names or record["name"] not in xml_tests:
            raise Garbled(f"record of a case that was not run: {record['name']}")
        if bool(record["passed"]) != xml_tests[record["name"]]:
            raise Garbled(f"{record['name']}: record and simulator disagree")
    missing = [name for name in names if name not in recorded]
    lor = [record["figures"]["lor_periods"] for record in records if "lor_periods" in record["figures"]]
    return {
        "failures": sum(not record["passed"] for record in records) + len(missing),
        "cases": len(records),
        "lor_periods": max(NEVER if value is None else float(value) for value in lor) if lor else None,
        "missing": missing,
    }


def reset_unknowns(text):
    """The reset test's figure: exactly one `reset_unknowns = N` line."""
    found = re.findall(r"^reset_unknowns\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise Garbled(f"reset test printed {len(found)} reset_unknowns lines")
    if not re.fullmatch(r"\d+", found[0]):
        raise Garbled(f"reset_unknowns is not a count: {found[0]}")
    return int(found[0])
