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
  *midrun*) echo "doAnalyses: TRAN:  Timestep too small; time = 1.07836e-06, timestep = 4.125e-23: cause unrecorded." ;;
  *klu*) echo "Warning: singular matrix:  check node n.xr.nr1#i2"; echo "Error: Transient op failed, timestep too small" ;;
  *sparse*) echo "done = 2" ;;
  *busy*) i=0; while [ $i -lt 300000 ]; do i=$((i + 1)); done; echo "done = 3" ;;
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


@pytest.mark.parametrize("options", [".options method=trap klu", ".option method=trap reltol=1e-4 klu"])
def test_a_klu_deck_that_stops_runs_again_with_sparse(fake_ngspice, options):
    log = spice.run_batch(fake_ngspice, "solver", f"* deck\n{options}\n.end\n", marker="done = ")
    assert "done = 2" in log
    assert options.replace("klu", "sparse") in (fake_ngspice / "solver.sp").read_text()
    assert "timestep too small" in (fake_ngspice / "solver.klu.log").read_text()
    assert options in (fake_ngspice / "solver.klu.sp").read_text()


def test_a_klu_deck_failing_on_a_singular_matrix_warning_runs_again(fake_ngspice):
    log = spice.run_batch(fake_ngspice, "held", "* deck\n.option method=trap klu\n", fatal=("singular matrix",),
                          marker="done = ")
    assert "done = 2" in log and "singular matrix" in (fake_ngspice / "held.klu.log").read_text()


def test_a_sparse_deck_that_stops_is_not_run_again(fake_ngspice):
    with pytest.raises(RuntimeError):
        spice.run_batch(fake_ngspice, "stops", "* stops\n.options method=trap\n")
    assert not (fake_ngspice / "stops.klu.log").exists()


def test_a_klu_transient_stopped_after_its_start_is_not_run_again(fake_ngspice):
    with pytest.raises(RuntimeError, match="1.07836e-06"):
        spice.run_batch(fake_ngspice, "late", "* midrun\n.options method=trap klu\n", marker="done = ")
    assert not (fake_ngspice / "late.klu.log").exists()


def test_each_run_records_its_cpu_under_its_folder(fake_ngspice):
    inner = fake_ngspice / "inner"
    inner.mkdir()
    before = os.times()
    spice.run_batch(inner, "busy", "* busy\n", marker="done = 3")
    after = os.times()
    deck = str((inner / "busy.sp").resolve())
    assert 0.05 < spice.CPU_S[deck] <= after.elapsed - before.elapsed + 0.01
    spice.run_batch(fake_ngspice, "clean", "* quiet\n", marker="done = ")
    outer = spice.CPU_S[str((fake_ngspice / "clean.sp").resolve())]
    assert spice.cpu_under(fake_ngspice) == pytest.approx(spice.CPU_S[deck] + outer)
    assert spice.cpu_under(inner) == pytest.approx(spice.CPU_S[deck])
    assert spice.cpu_under(fake_ngspice / "tools") == 0


def test_a_process_runs_one_ngspice_on_its_own_core_and_more_only_on_tokens(tmp_path):
    import threading
    pool = tmp_path / "pool"
    pool.mkdir()
    (pool / "token0").touch()
    own = spice.take_core(pool)
    token = spice.take_core(pool)  # the own core is taken: the one token
    third = []
    waiter = threading.Thread(target=lambda: third.append(spice.take_core(pool)))
    waiter.start()
    waiter.join(1.0)
    assert waiter.is_alive() and not third  # no core and no token left: it waits
    token()
    waiter.join(2.0)
    assert third and not waiter.is_alive()
    third[0]()
    own()
    assert spice._own_core.acquire(blocking=False)
    spice._own_core.release()


def test_an_empty_pool_runs_one_at_a_time_and_a_missing_one_fails(tmp_path):
    import threading
    (tmp_path / "pool").mkdir()
    own = spice.take_core(tmp_path / "pool")
    second = []
    waiter = threading.Thread(target=lambda: second.append(spice.take_core(tmp_path / "pool")))
    waiter.start()
    waiter.join(0.6)
    assert not second
    own()
    waiter.join(2.0)
    assert second
    second[0]()
    with pytest.raises(RuntimeError, match="not a folder"):
        spice.take_core(tmp_path / "none")
