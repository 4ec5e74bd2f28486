"""flow/power.tcl: the stated activity of the locked logic against a gate-level simulation of it, and its refusals."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "logic" / "gv_logic.v"
SCRIPT = ROOT / "flow" / "power.tcl"
FIGURE = re.compile(r"^logic_power_mw = (\S+)$", re.M)

# OpenSTA with the simulation's activity, under the script's own clocks and loads (its text before ACTIVITY)
SIMULATED = """
read_vcd -scope tb_power/dut {vcd}
report_activity_annotation
puts [format "logic_power_mw = %.4f" [expr {{[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3}}]]
exit
"""


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.exists():
        pytest.fail(f"no {NETLIST}: make power builds it")
    return NETLIST


def cell_models():
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.exists():
            pytest.fail(f"no kit cell model {model}")
    return models


def project(tmp_path, script_text, netlist_text=None):
    """A copy of the tree the script reads: flow/ and build/logic/gv_logic.v under tmp_path."""
    (tmp_path / "flow").mkdir(parents=True)
    script = tmp_path / "flow" / "power.tcl"
    script.write_text(script_text)
    if netlist_text is not None:
        (tmp_path / "build" / "logic").mkdir(parents=True)
        (tmp_path / "build" / "logic" / "gv_logic.v").write_text(netlist_text)
    return script


def sta(script):
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=600)


def figure(run):
    found = FIGURE.findall(run.stdout)
    assert run.returncode == 0 and len(found) == 1, run.stdout[-2000:] + run.stderr[-2000:]
    return float(found[0])


def port_connections(netlist_text):
    """.\\name[i] (name[i]) for each single-bit port of the netlist's module."""
    header = re.search(r"module gv_logic\s*\((.*?)\);", netlist_text, re.S)
    assert header, "no gv_logic module in the netlist"
    ports = [port.strip().lstrip("\\").strip() for port in header.group(1).split(",")]
    lines = [f".\\{port} ({port})" if "[" in port else f".{port} ({port})" for port in ports]
    assert len(lines) == 120, f"{len(lines)} ports"
    return ",\n".join(lines) + "\n"


def test_stated_power_is_the_simulated_lock(netlist, tmp_path):
    stated = figure(sta(SCRIPT))

    netlist_text = netlist.read_text()
    (tmp_path / "gv_logic_ports.svh").write_text(port_connections(netlist_text))
    build = subprocess.run(["iverilog", "-g2012", "-o", "tb_power.vvp", "-s", "tb_power", "-I", str(tmp_path),
                            str(ROOT / "tests" / "logic" / "tb_power.sv"), str(ROOT / "tests" / "rtl" / "tb_plant.sv"),
                            str(netlist), *map(str, cell_models())],
                           cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stderr[-2000:]
    run = subprocess.run(["vvp", "-n", "tb_power.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=900)
    assert run.returncode == 0 and "locked through 1024 reference cycles" in run.stdout, run.stdout[-2000:]

    head, marker, _ = SCRIPT.read_text().partition("# ACTIVITY")
    assert marker, "no ACTIVITY section in flow/power.tcl"
    simulated_run = sta(project(tmp_path / "simulated", head + SIMULATED.format(vcd=tmp_path / "locked.vcd"),
                                netlist_text))
    assert "unannotated     0" in simulated_run.stdout, simulated_run.stdout[-2000:]
    simulated = figure(simulated_run)

    # the stated activity bounds the gates from above (zero delay, no glitches); the simulation read 2.75 mW
    assert 2.0 < simulated < 4.0
    assert stated == pytest.approx(simulated, rel=0.15)


def test_a_register_without_a_statement_fails(netlist, tmp_path):
    spare = ("  wire \\spare.bit ;\n"
             "  sg13g2_dfrbpq_1 spare (.CLK(ref_clk), .D(q), .Q(\\spare.bit ), .RESET_B(rst_n));\nendmodule")
    netlist_text = netlist.read_text()
    assert netlist_text.rstrip().endswith("endmodule")
    garbled = netlist_text.rstrip()[:-len("endmodule")] + spare + "\n"
    run = sta(project(tmp_path, SCRIPT.read_text(), garbled))
    assert run.returncode != 0
    assert "spare.bit on ref_clk has no stated rate" in run.stdout + run.stderr
    assert not FIGURE.search(run.stdout)


def test_a_missing_netlist_fails(tmp_path):
    run = sta(project(tmp_path, SCRIPT.read_text()))
    assert run.returncode != 0
    assert not FIGURE.search(run.stdout)
