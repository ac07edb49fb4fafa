import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import cell_views  # noqa: E402
from cell_views import ViewError  # noqa: E402

KIT = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

MAGIC = """\
* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82
+ as=0.169 ps=1.82 w=0.65 l=0.15
C0 A Y 0
C1 Y VPWR 0.1f
C2 A VGND 0.2f
.ends
"""


def kit_cell():
    return cell_views.subckts(KIT)["sky130_fd_sc_hd__inv_1"]


def test_known_cell():
    lines = cell_views.clean("sky130_fd_sc_hd__inv_1", MAGIC, kit_cell())
    assert lines[0] == ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
    assert lines[2] == "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82  as=0.169 ps=1.82 w=0.65 l=0.15"
    assert [line.split()[0] for line in lines[1:-2]] == ["X0", "X1", "C1", "C2"]
    assert lines[-2] == ".ends sky130_fd_sc_hd__inv_1"


def test_port_order_follows_kit():
    reordered = MAGIC.replace(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",
                              ".subckt sky130_fd_sc_hd__inv_1 Y A VPWR VGND VNB VPB")
    assert cell_views.clean("sky130_fd_sc_hd__inv_1", reordered, kit_cell())[0] == \
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"


def test_widths_with_units_and_multipliers():
    assert cell_views.transistor_widths(kit_cell()[1]) == pytest.approx({"n": 0.65, "p": 1.0})
    doubled = ["X0 a b c d sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2", "C0 a b 1f"]
    assert cell_views.transistor_widths(doubled) == pytest.approx({"n": 2.0, "p": 0.0})


@pytest.mark.parametrize("garbled", [
    MAGIC.replace("w=0.65", "w=0.42"),
    MAGIC.replace("ad=0.26 ", ""),
    MAGIC.replace("VPWR Y\n", "VPWR Z\n"),
    MAGIC.replace("0.2f", "two"),
    MAGIC.replace("C2 A VGND 0.2f", "L0 A VGND 1n"),
    MAGIC.replace("sky130_fd_sc_hd__inv_1 A", "sky130_fd_sc_hd__inv_2 A"),
    "",
])
def test_garbled_extraction_fails(garbled):
    with pytest.raises(ViewError):
        cell_views.clean("sky130_fd_sc_hd__inv_1", garbled, kit_cell())


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(ViewError):
        cell_views.views(["sky130_fd_sc_hd__nokit_1"], cell_views.subckts(KIT), tmp_path)
    (tmp_path / "empty.sp").write_text("* no cells\n")
    with pytest.raises(ViewError):
        cell_views.used_cells([tmp_path / "empty.sp"])


def test_kit_layout_extracted(tmp_path):
    netlist = tmp_path / "logic.v"
    netlist.write_text("sky130_fd_sc_hd__dfrtp_1 a (); sky130_fd_sc_hd__conb_1 b ();\n")
    output = tmp_path / "views.spice"
    assert cell_views.main([str(netlist), "--output", str(output)]) == 0
    found = cell_views.subckts(output.read_text())
    assert sorted(found) == ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_1"]
    assert found["sky130_fd_sc_hd__dfrtp_1"][0] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    transistors = [line for line in found["sky130_fd_sc_hd__dfrtp_1"][1] if "fet" in line]
    assert len(transistors) == 28
    assert all(" ad=" in line and " ps=" in line for line in transistors)
    assert any(line.startswith("C") for line in found["sky130_fd_sc_hd__dfrtp_1"][1])
