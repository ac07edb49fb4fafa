from sapquell import local


def test_sources_carry_the_signoff_options(tmp_path):
    header, netlist, compiled = local.sources(tmp_path, tmp_path / "logic.vvp")
    text = header.read_text()
    assert f".option {local.spice_options()}\n" in text
    assert "klu" in local.spice_options().split()
    assert "comparator.sp" in netlist.read_text()
    assert compiled == tmp_path / "logic.vvp"
