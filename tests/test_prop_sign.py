import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def figures(text):
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", text))
    missing = [name for name in ("q_early", "q_late", "q_early_again", "step_ppm") if name not in found]
    assert not missing, f"bench printed no {missing}"
    return {name: float(value) for name, value in found.items() if re.fullmatch(r"[-+.\deE]+", value)}


def test_detector_steers_proportional_unit(tmp_path):
    done = subprocess.run([ROOT / "bench" / "hand" / "run.sh", "tt", ROOT / "bench" / "prop_sign.sp", tmp_path],
                          capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    vdd = 1.2

    # fb early (oscillator fast) gives q = 1, fb late q = 0
    assert values["q_early"] > vdd / 2 and values["q_early_again"] > vdd / 2
    assert values["q_late"] < vdd / 2

    # q = 0 runs the oscillator 0.02 % faster than q = 1: the sign, and the size within a factor well under 2
    assert 130 < values["step_ppm"] < 300
