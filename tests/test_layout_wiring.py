import pytest

from layout import wiring

NETLIST = """* reservoir, extracted by Magic
.subckt reservoir vres vref vss
X0 xaux0_top vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 vres vss 1e-12
Cw1 vss vres 5e-13
Cw2 vref vres 2e-15
Cw3 xaux0_top vss 3e-15
.ends reservoir
"""


def test_sums_each_net_in_both_orders():
    totals = wiring.wiring(NETLIST)
    assert totals["vres"] == pytest.approx(1.502e-12)
    assert totals["vref"] == pytest.approx(2e-15)
    assert totals["vss"] == pytest.approx(1.503e-12)
    assert totals["xaux0_top"] == pytest.approx(3e-15)


def test_figures_in_femtofarads():
    totals = wiring.wiring(NETLIST)
    totals.update({f"x{bit}_top": 1e-15 for bit in wiring.BITS if bit != "aux0"})
    found = wiring.figures(totals)
    assert found["vres"] == pytest.approx(1502)
    assert found["aux0_top"] == pytest.approx(3)
    assert found["rst5_top"] == pytest.approx(1)


def test_a_missing_bit_fails():
    with pytest.raises(wiring.NetlistError, match="xaux1_top"):
        wiring.figures(wiring.wiring(NETLIST))


@pytest.mark.parametrize("line", ["Cw4 vres vss", "Cw4 vres vss 1f", "C9 vres vss 1e-15", "Cw4 vres vss -1e-15"])
def test_garbled_lines_fail(line):
    with pytest.raises(wiring.NetlistError):
        wiring.wiring(NETLIST + line + "\n")


def test_no_wiring_fails():
    with pytest.raises(wiring.NetlistError):
        wiring.wiring(".subckt reservoir vres\n.ends\n")


def test_missing_file_fails(tmp_path):
    assert wiring.main([str(tmp_path / "none.spice")]) == 1
