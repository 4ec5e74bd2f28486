import pytest

from gelvane import netlist

LIBRARY = """* two cells
.subckt inverter a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u
XMP y a vdd vdd sg13_lv_pmos w=2u
+ l=0.13u $ continued card
.ends
.subckt pair a y vdd vss
X1 a mid vdd vss inverter
X2 mid y vdd vss inverter
XR1 y vss vss rppd w=0.5u l=2u
C1 y vss 1f
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "library.sp"
    path.write_text(text)
    return [path]


def test_counts_through_levels(tmp_path):
    top = "title\nV1 vdd 0 1.2\nXa in out vdd 0 pair\nXb in out2 vdd 0 inverter\n.end\n"
    # pair: 2 x 2 MOS + rppd + C = 6; inverter 2; the source 1
    assert netlist.count_devices(write(tmp_path, LIBRARY), top) == 9


def test_unequal_instances_in_both_orders(tmp_path):
    one = "t\nXa a b vdd 0 pair\nXb a c vdd 0 inverter\n"
    other = "t\nXb a c vdd 0 inverter\nXa a b vdd 0 pair\n"
    paths = write(tmp_path, LIBRARY)
    assert netlist.count_devices(paths, one) == netlist.count_devices(paths, other) == 8


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.count_devices(write(tmp_path, LIBRARY), "t\nX1 a b missing\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        netlist.count_devices([tmp_path / "none.sp"], "t\nX1 a b vdd 0 inverter\n")


def test_self_call_fails(tmp_path):
    text = ".subckt loop a\nX1 a loop\n.ends\n"
    with pytest.raises(ValueError, match="calls itself"):
        netlist.count_devices(write(tmp_path, text), "t\nX1 a loop\n")
