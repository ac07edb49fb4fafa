import pytest

from sapquell import local
from sapquell.measure import MeasureError


def test_sources_carry_the_signoff_options(tmp_path):
    header, netlist, compiled = local.sources(tmp_path, tmp_path / "logic.vvp")
    text = header.read_text()
    assert f".option {local.spice_options()}\n" in text
    assert "klu" in local.spice_options().split()
    assert "comparator.sp" in netlist.read_text()
    assert compiled == tmp_path / "logic.vvp"


def test_drawn_cell_takes_its_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(local, "configuration", lambda: {"cell": [{"name": "reservoir", "layout": "build/layout/reservoir.gds"}]})
    monkeypatch.setattr(local, "EXTRACTED", tmp_path)
    (tmp_path / "reservoir.spice").write_text("* extracted\n")
    header, netlist, _ = local.sources(tmp_path, tmp_path / "logic.vvp")
    text = netlist.read_text()
    assert str(tmp_path / "reservoir.spice") in text
    assert "circuit/reservoir.sp" not in text
    assert "circuit/sampler.sp" in text


def test_drawn_cell_without_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(local, "configuration", lambda: {"cell": [{"name": "reservoir", "layout": "build/layout/reservoir.gds"}]})
    monkeypatch.setattr(local, "EXTRACTED", tmp_path / "none")
    with pytest.raises(MeasureError):
        local.sources(tmp_path, tmp_path / "logic.vvp")


def test_drawn_cell_takes_the_extracted_netlist_that_the_configuration_names(tmp_path, monkeypatch):
    named = tmp_path / "merged.spice"
    named.write_text("* merged\n")
    monkeypatch.setattr(local, "configuration", lambda: {"cell": [{"name": "reservoir", "layout": "x.gds", "extracted": str(named)}]})
    monkeypatch.setattr(local, "EXTRACTED", tmp_path / "none")
    _, netlist, _ = local.sources(tmp_path, tmp_path / "logic.vvp")
    assert str(named) in netlist.read_text()


def test_extracted_path_takes_the_entries_of_vars(tmp_path, monkeypatch):
    named = tmp_path / "merged.spice"
    named.write_text("* merged\n")
    config = {"vars": {"merged": str(named)}, "cell": [{"name": "reservoir", "layout": "x.gds", "extracted": "$merged"}]}
    monkeypatch.setattr(local, "configuration", lambda: config)
    _, netlist, _ = local.sources(tmp_path, tmp_path / "logic.vvp")
    assert str(named) in netlist.read_text()
    config["cell"][0]["extracted"] = "$other"
    with pytest.raises(MeasureError):
        local.sources(tmp_path, tmp_path / "logic.vvp")
