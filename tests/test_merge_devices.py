import pytest

from tools import merge_devices
from tools.merge_devices import NetlistError, merge, number

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2
+ as=1.1 ps=8 w=5 l=0.15
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=2 l=0.15
X3 a vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 a vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X5 vss a sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X6 a vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=4
Cw0 a b 1e-15
.ends
.subckt other a vss
X0 a vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
.ends
"""


def lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_numbers_with_suffixes():
    assert number("1.02938k") == pytest.approx(1029.38)
    assert number("5") == 5
    assert number("2.5f") == pytest.approx(2.5e-15)
    with pytest.raises(NetlistError):
        number("wide")


def test_fingers_merge_with_their_diffusion_shared_in_the_first_ones_order():
    text, before, after = merge(NETLIST)
    fingers = [line for line in lines(text) if "w=5" in line]
    assert fingers == ["X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.64 as=0.5 ps=3.64 w=5 l=0.15 m=2 mult=2"]
    assert before == 7 and after == 5


def test_other_widths_plates_and_subcircuits_stay_apart():
    text, _, _ = merge(NETLIST)
    found = lines(text)
    assert any(line.startswith("X2 ") and "w=2" in line and "m=" not in line for line in found)
    assert "X3 a vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=2 mult=2" in found
    assert "X5 vss a sky130_fd_pr__cap_mim_m3_1 l=1 w=1" in found
    assert "X6 a vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=4" in found
    assert "X0 a vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1" in found
    assert "Cw0 a b 1e-15" in text


def test_a_garbled_instance_fails():
    with pytest.raises(NetlistError):
        merge(".subckt c a\nX0 a sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(NetlistError):
        merge(".subckt c a\nX0 a b w=1 c d sky130_fd_pr__pfet_01v8\n.ends\n")


def test_a_netlist_with_nothing_to_merge_fails(tmp_path):
    with pytest.raises(NetlistError):
        merge("* empty\n")
    assert merge_devices.main([str(tmp_path / "missing.spice"), "--output", str(tmp_path / "out.spice")]) == 1
