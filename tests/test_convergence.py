import importlib.util
from pathlib import Path

import pytest

from sapquell import measure

spec = importlib.util.spec_from_file_location("convergence", Path(__file__).resolve().parent.parent / "tools" / "convergence.py")
convergence = importlib.util.module_from_spec(spec)
spec.loader.exec_module(convergence)


def folder(tmp_path, options=".option seed=1 klu xtrtol=7 bypass=1\n"):
    run = tmp_path / "tt_ramp_ns_10.0"
    run.mkdir()
    (run / "header.spice").write_text("* tt\n.param vdd=1.8\n" + options)
    (run / "run.sp").write_text(f"* deck\n.include {run}/header.spice\n.tran 1n 4.1u 0 4n uic\n.end\n")
    return run


def test_variant_changes_the_options_and_the_step(tmp_path):
    run = folder(tmp_path)
    target = convergence.variant(run, "xtrtol 1, bypass off, step a tenth", "xtrtol=1 bypass=0", 10)
    assert target != run
    assert ".option seed=1 klu xtrtol=1 bypass=0\n" in (target / "header.spice").read_text()
    deck = (target / "run.sp").read_text()
    assert f".include {target}/header.spice" in deck
    assert ".tran 1e-10 4.1u 0 4e-10 uic" in deck
    assert (run / "header.spice").read_text().endswith("xtrtol=7 bypass=1\n")


def test_variant_refuses_a_header_without_one_option_line(tmp_path):
    run = folder(tmp_path, options="")
    with pytest.raises(measure.MeasureError, match="option"):
        convergence.variant(run, "bypass off", "bypass=0", None)


def test_variant_of_runs_under_one_header(tmp_path):
    bench = tmp_path / "tt"
    for index in range(2):
        run = bench / f"run{index}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"* deck\n.include {bench}/header.spice\n.tran 1n 2u 0 4n\n.end\n")
        (run / "power.txt").write_text("time v(clk)\n0 0\n")
    (bench / "header.spice").write_text("* tt\n.option seed=1 klu xtrtol=7 bypass=1\n")
    target = convergence.variant(bench, "bypass off", "bypass=0", None)
    assert convergence.decks(target) == [target / "run0" / "run.sp", target / "run1" / "run.sp"]
    for deck in convergence.decks(target):
        assert f".include {target}/header.spice" in deck.read_text()
        assert (deck.parent / ".spiceinit").is_file() and not (deck.parent / "power.txt").exists()
    assert ".option seed=1 klu xtrtol=7 bypass=0\n" in (target / "header.spice").read_text()
    assert (bench / "run0" / "power.txt").is_file()
    with pytest.raises(measure.MeasureError, match="no run.sp"):
        convergence.decks(tmp_path / "empty")


def test_ngspice_values_with_a_scale():
    assert convergence.ngspice_value("4n") == pytest.approx(4e-9)
    assert convergence.ngspice_value("1.5u") == pytest.approx(1.5e-6)
    assert convergence.ngspice_value("2e-9") == pytest.approx(2e-9)
