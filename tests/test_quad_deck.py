import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "quad.sp"
PERIOD = 1 / 600e6
PS = 1e-12
DEG_PER_PS = 360 * PS / PERIOD  # 0.216 degrees at 600 MHz


def control_block():
    """The measuring part of the quad deck, as it stands."""
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(tmp_path, skews_ps, period=PERIOD, stuck=(), band=64, ring_hz=None):
    """The deck's control block on four ideal phases, each late by its skew against its ideal place.

    ring_hz, an expression in the parameter band, gives the phases a frequency that follows the band."""
    lines = ["quad measurement on known phases", f".param band={band} dac=64", ".csparam band_start={band}",
             "Vsupd supd 0 1.2"]
    if ring_hz:
        lines.append(f".param period={{1 / ({ring_hz})}}")
    for quarter, name in enumerate(["ph0", "ph90", "ph180", "ph270"]):
        skew = skews_ps.get(name, 0) * PS
        if name in stuck:
            lines.append(f"V{name} {name} 0 0")
        elif ring_hz:
            lines.append(f"V{name} {name} 0 pulse(0 1.2 {{1n + {quarter} * period / 4 + {skew}}} 50p 50p "
                         "{period / 2 - 50p} {period})")
        else:
            delay = 1e-9 + quarter * period / 4 + skew
            lines.append(f"V{name} {name} 0 pulse(0 1.2 {delay:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})")
    lines += [control_block(), ".end"]
    (tmp_path / "case.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    (tmp_path / "case.log").write_text(done.stdout)
    values = {name: float(value) for name, value in
              re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout)}
    return done.returncode, values


def test_known_skew_and_its_sign(tmp_path):
    code, values = run(tmp_path, {"ph90": 10})
    assert code == 0
    assert values["step_deg_0_90"] == pytest.approx(90 + 10 * DEG_PER_PS, abs=0.02)
    assert values["step_deg_90_180"] == pytest.approx(90 - 10 * DEG_PER_PS, abs=0.02)
    assert values["step_deg_180_270"] == pytest.approx(90, abs=0.02)
    assert values["error_deg"] == pytest.approx(10 * DEG_PER_PS, abs=0.02)
    assert values["f_mhz"] == pytest.approx(600, abs=0.1)


@pytest.mark.parametrize("skews", [{"ph90": 10, "ph270": -20}, {"ph90": -20, "ph270": 10}])
def test_worst_step_in_either_order(tmp_path, skews):
    code, values = run(tmp_path, skews)
    assert code == 0
    assert values["error_deg"] == pytest.approx(20 * DEG_PER_PS, abs=0.02)


def test_phases_out_of_order_fail(tmp_path):
    code, values = run(tmp_path, {"ph90": PERIOD / 2 / PS, "ph270": -PERIOD / 2 / PS})
    assert code != 0
    assert "error_deg" not in values


def test_ring_far_from_600_mhz_fails(tmp_path):
    code, values = run(tmp_path, {}, period=1 / 500e6)
    assert code != 0
    assert "error_deg" not in values


def test_stopped_phase_fails(tmp_path):
    code, values = run(tmp_path, {}, stuck=("ph180",))
    assert code != 0
    assert "error_deg" not in values


def test_search_lands_on_the_nearest_band(tmp_path):
    # 3.3 MHz a band: band 74 reads 598.68 MHz, band 75 601.98; the search starts ten bands low
    code, values = run(tmp_path, {"ph90": 10}, ring_hz="600e6 + (band - 74.4) * 3.3e6")
    assert code == 0
    assert values["band_code"] == 74
    assert values["f_mhz"] == pytest.approx(598.68, abs=0.05)
    assert values["error_deg"] == pytest.approx(10 * 360e-12 * 598.68e6, abs=0.02)


@pytest.mark.parametrize("start", [74, 75])
def test_search_takes_the_nearer_of_two_neighbours(tmp_path, start):
    # 4 MHz a band: band 74 reads 598.2 MHz and band 75 602.2, both beyond half the assumed band step
    code, values = run(tmp_path, {}, band=start, ring_hz="600e6 + (band - 74.45) * 4e6")
    assert code == 0
    assert values["band_code"] == 74
    assert values["f_mhz"] == pytest.approx(598.2, abs=0.05)
    # 74 (1.8 MHz low) steps up to 75, whose neighbour 74 is nearer and is run again; 75 steps down to 74
    runs = re.findall(r"(?m)^run \d+: band (\d+) (?:probed )?at", (tmp_path / "case.log").read_text())
    assert runs == (["74", "75", "74"] if start == 74 else ["75", "74"])


def test_search_from_above_moves_down(tmp_path):
    # 3.3 MHz a band: band 80 reads 601.32 MHz and band 79 598.02; the search starts ten bands high
    code, values = run(tmp_path, {}, band=90, ring_hz="600e6 + (band - 79.6) * 3.3e6")
    assert code == 0
    assert values["band_code"] == 80
    assert values["f_mhz"] == pytest.approx(601.32, abs=0.05)
