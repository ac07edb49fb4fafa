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
    found = dctrim.measured(tmp_path, None)
    assert used == [3] and found["trim"] == 3 and found["cpu_seconds"] == 30.0
    assert found["vref_charge_spread_fc"] == pytest.approx(9.0)
    monkeypatch.setattr(dctrim.dcbench, "conversions", lambda table, skip: rows[:9])
    with pytest.raises(measure.MeasureError):
        dctrim.measured(tmp_path, None)


def test_main_fails_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert dctrim.main(["--folder", str(tmp_path)]) == 1
