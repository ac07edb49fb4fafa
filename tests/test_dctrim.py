import pytest

from sapquell import dctrim, measure


def sources(tmp_path):
    (tmp_path / "built").mkdir(exist_ok=True)
    compiled = tmp_path / "built" / "logic.vvp"
    compiled.write_text("")
    return ("/corner/header.spice", "/corner/cells.spice", compiled)


def test_deck_sets_the_trim_pins_and_the_corner_files(tmp_path):
    text = dctrim.deck(tmp_path, sources(tmp_path), 5)
    lines = text.splitlines()
    assert ".include /corner/header.spice" in lines and ".include /corner/cells.spice" in lines
    assert "vtrim0 trim0 0 {vdd}" in lines and "vtrim1 trim1 0 0" in lines and "vtrim2 trim2 0 {vdd}" in lines
    assert not any(line.startswith(".lib") for line in lines)
    assert ".param vcm=0.6" in lines and not any("vdd=1.8" in line for line in lines)
    assert "$ROOT" not in text and "set num_threads=1" in lines
    assert "vtrim0 trim0 0 0" in dctrim.deck(tmp_path, sources(tmp_path), 2).splitlines()


def test_deck_refuses_a_template_without_its_trim_pins(tmp_path):
    template = dctrim.DECK.read_text().replace("vtrim1 trim1 0 0\n", "")
    with pytest.raises(measure.MeasureError):
        dctrim.deck(tmp_path, sources(tmp_path), 4, template)
    doubled = dctrim.DECK.read_text().replace("vtrim1 trim1 0 0\n", "vtrim1 trim1 0 0\nvtrim1 trim1 0 0\n")
    with pytest.raises(measure.MeasureError):
        dctrim.deck(tmp_path, sources(tmp_path), 4, doubled)


def test_measured_converts_at_the_solved_trim(tmp_path, monkeypatch):
    used = []
    monkeypatch.setattr(dctrim.reservoir, "solve_trim", lambda folder, sources, table: (3, {}, 10.0))
    monkeypatch.setattr(dctrim, "convert", lambda run, sources, trim: (used.append(trim), ("table", 20.0))[1])
    rows = [{"code": 100 * index, "vin": 0.24 * index - 1.2, "residue": 1e-5, "charge": 1e-12 + index * 1e-15, "sample": 0.0}
            for index in range(11)]
    monkeypatch.setattr(dctrim.dcbench, "conversions", lambda table, skip: rows)
    found = dctrim.measured(tmp_path, None, corner=False)
    assert "model_difference_lsb" not in found
    assert used == [3] and found["trim"] == 3 and found["cpu_seconds"] == 30.0
    assert found["vref_charge_spread_fc"] == pytest.approx(9.0)
    monkeypatch.setattr(dctrim.dcbench, "conversions", lambda table, skip: rows[:9])
    with pytest.raises(measure.MeasureError):
        dctrim.measured(tmp_path, None, corner=False)


def test_main_fails_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert dctrim.main(["--folder", str(tmp_path)]) == 1


def test_model_difference_is_the_largest_code_difference_of_either_sign(tmp_path, monkeypatch):
    rows = [{"vin": -0.5, "code": 300}, {"vin": 0.1, "code": 555}, {"vin": 0.9, "code": 900}]
    monkeypatch.setattr(dctrim.model, "block_parameters", lambda folder, header, netlist: "parameters")
    for predicted, worst in (([301, 553, 900], -2), ([302, 554, 900], 2), ([300, 555, 900], 0)):
        monkeypatch.setattr(dctrim.model, "dc_codes", lambda volts, parameters, predicted=predicted: predicted)
        found = dctrim.model_difference(tmp_path, ("h", "n", "c"), rows)
        assert found["model_difference_lsb"] == abs(worst) and found["model_difference_signed_lsb"] == worst
    monkeypatch.setattr(dctrim.model, "dc_codes", lambda volts, parameters: [300, 555])
    with pytest.raises(measure.MeasureError):
        dctrim.model_difference(tmp_path, ("h", "n", "c"), rows)


def test_measured_at_a_corner_adds_the_model_difference(tmp_path, monkeypatch):
    monkeypatch.setattr(dctrim.reservoir, "solve_trim", lambda folder, sources, table: (4, {}, 10.0))
    monkeypatch.setattr(dctrim, "convert", lambda run, sources, trim: ("table", 20.0))
    rows = [{"code": 100 * index, "vin": 0.24 * index - 1.2, "residue": 1e-5, "charge": 1e-12, "sample": 0.0}
            for index in range(11)]
    monkeypatch.setattr(dctrim.dcbench, "conversions", lambda table, skip: rows)
    seen = []
    monkeypatch.setattr(dctrim, "model_difference",
                        lambda folder, sources, dc: (seen.append(len(dc)), {"model_difference_lsb": 1, "model_cpu_seconds": 5.0})[1])
    found = dctrim.measured(tmp_path, ("h", "n", "c"))
    assert seen == [dctrim.DC_INPUTS] and found["model_difference_lsb"] == 1 and found["cpu_seconds"] == 35.0
