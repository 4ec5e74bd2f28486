import os
import stat

import pytest

from gelvane import spice

FAKE = """#!/bin/sh
case "$(cat "$2")" in
  *quiet*) echo "OSDI(debug): no error here"; echo "done = 1" ;;
  *fails*) echo "Error: unknown model"; exit 0 ;;
  *stops*) echo "doAnalyses: TRAN:  Timestep too small" ;;
  *crashes*) exit 3 ;;
esac
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(FAKE)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_a_clean_run_returns_its_log_and_keeps_deck_and_log(fake_ngspice):
    log = spice.run_batch(fake_ngspice, "clean", "* quiet\n", marker="done = ")
    assert "done = 1" in log
    assert (fake_ngspice / "clean.sp").read_text() == "* quiet\n"
    assert "done = 1" in (fake_ngspice / "clean.log").read_text()


@pytest.mark.parametrize("text", ["* fails\n", "* stops\n", "* crashes\n"])
def test_an_error_line_or_an_exit_code_fails(fake_ngspice, text):
    with pytest.raises(RuntimeError):
        spice.run_batch(fake_ngspice, "bad", text)


def test_a_missing_marker_fails(fake_ngspice):
    with pytest.raises(RuntimeError, match="no 'figure = '"):
        spice.run_batch(fake_ngspice, "short", "* quiet\n", marker="figure = ")


def test_an_extra_fatal_word_fails(fake_ngspice):
    with pytest.raises(RuntimeError, match="done = 1"):
        spice.run_batch(fake_ngspice, "extra", "* quiet\n", fatal=("done",))
