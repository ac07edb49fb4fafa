import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import characteristics  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_least_typical_greatest_in_either_order(tmp_path):
    lines = ["dc,ss_cold,0.53,LSB,schematic", "dc,tt,0.42,LSB,schematic", "dc,ff_hot,0.81,LSB,schematic", "dc,tt/seed2,0.35,LSB,schematic"]
    for order in (lines, lines[::-1]):
        values = characteristics.read_values(write(tmp_path / "values.csv", order))
        assert characteristics.summary(values["dc"]) == (0.35, 0.42, 0.81, 4)


def test_table_names_limits_sources_and_the_run(tmp_path):
    values = characteristics.read_values(write(tmp_path / "values.csv", [
        "sndr,tt,60.5,dB,model", "sndr,ff_hot,59.0,dB,model", "full_scale,tt,1.215,V,extracted"]))
    rows = [{"name": "sndr", "figure": "model.sndr_db", "min": 57.0, "unit": "dB", "about": "SNDR"},
            {"name": "full_scale", "figure": "dc.full_scale_v", "min": 1.2, "max": 1.25, "unit": "V", "about": "Full scale"},
            {"name": "power", "figure": "power.total_uw", "max": 250.0, "unit": "uW", "about": "Power"}]
    benches = [{"name": "dc", "command": "python3 -m sapquell.dctrim", "cell": ["sampler", "reservoir"]}]
    text = characteristics.table(rows, benches, values, "abc1234")
    assert "sign-off run of abc1234" in text
    assert "at least 57" in text and "1.2 to 1.25" in text and "Power" not in text
    sndr = text.split("* - SNDR")[1].split("* -")[0]
    assert "- 59\n" in sndr and "- 60.5\n" in sndr and "- model" in sndr
    assert "extracted reservoir, schematic blocks" in text.split("* - Full scale")[1]


def test_sources_follow_the_bench():
    benches = [{"name": "noise", "deck": "benches/comparator_noise.sp"}, {"name": "test_read", "deck": "benches/test_read.sp"}]
    assert characteristics.source_of({"name": "a", "figure": "noise.noise_main_mv"}, benches) == "schematic"
    assert characteristics.source_of({"name": "b", "figure": "test_read.droop_mv"}, benches).startswith("extracted")
    assert characteristics.source_of({"name": "c", "figure": "flow.hold_slack_ns"}, benches) == "OpenROAD flow"
    with pytest.raises(characteristics.TableError):
        characteristics.source_of({"name": "d", "figure": "nowhere.x"}, benches)


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(tmp_path / "absent.csv")
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(write(tmp_path / "garbled.csv", ["dc,tt,x,LSB,schematic"]))
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(write(tmp_path / "empty.csv", []))
    (tmp_path / "columns.csv").write_text("row,value\ndc,1\n")
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(tmp_path / "columns.csv")
    assert characteristics.main(["--values", str(tmp_path / "absent.csv"), "--run", "x", "--output", str(tmp_path / "out.rst")]) == 1
