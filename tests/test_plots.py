import json

import numpy as np
import pytest

from sapquell import measure, plots


def test_spectrum_of_a_full_scale_sine_is_zero_dbfs():
    count, place = 1024, 101
    codes = 512 + 511.5 * np.sin(2 * np.pi * place * np.arange(count) / count)
    power = plots.spectrum_db(codes)
    assert np.argmax(power) == place
    assert power[place] == pytest.approx(20 * np.log10(511.5 / 512), abs=1e-6)
    half = plots.spectrum_db(512 + 256 * np.sin(2 * np.pi * place * np.arange(count) / count))
    assert half[place] == pytest.approx(power[place] - 6.02, abs=0.01)


def test_short_or_garbled_records_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        plots.spectrum_db([1, 2, 3])
    with pytest.raises(measure.MeasureError):
        plots.spectrum_db([1.0] * 20 + [float("nan")])
    with pytest.raises(measure.MeasureError, match="make signoff"):
        plots.record(tmp_path, "dc", "tt", "conversions.json")
    (tmp_path / "dc" / "tt").mkdir(parents=True)
    (tmp_path / "dc" / "tt" / "conversions.json").write_text("{not json")
    with pytest.raises(measure.MeasureError):
        plots.record(tmp_path, "dc", "tt", "conversions.json")


def test_plots_from_run_folders(tmp_path):
    for corner in plots.CORNERS:
        (tmp_path / "dc" / corner).mkdir(parents=True)
        rows = [{"vin": volts, "code": int(512 + volts / 2.34e-3)} for volts in np.linspace(-1.1, 1.1, 8)]
        (tmp_path / "dc" / corner / "conversions.json").write_text(json.dumps({"dc": rows, "extra": [], "trim": 4}))
        (tmp_path / "reservoir" / corner).mkdir(parents=True)
        levels = {"4": list(1.17 + 1e-4 * np.arange(16)), "3": list(1.17 + 1e-5 * np.arange(16))}
        (tmp_path / "reservoir" / corner / "levels.json").write_text(json.dumps({"c8": levels, "trim": 3, "lsb_mv": 2.34}))
    (tmp_path / "model" / "tt").mkdir(parents=True)
    codes = [int(512 + 500 * np.sin(2 * np.pi * 31 * index / 256)) for index in range(256)]
    curves = {"codes": codes, "signal_bin": 31, "inl_lsb": [0.1] * 1023, "dnl_lsb": [0.0] * 1022}
    (tmp_path / "model" / "tt" / "curves.json").write_text(json.dumps(curves))
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(["--runs", str(tmp_path), "--out", str(out)]) == 0
    assert all((out / name).stat().st_size > 1000 for name in
               ("codes.png", "reservoir_trim.png", "model_linearity.png", "model_spectrum.png"))
    (tmp_path / "reservoir" / "ff_hot" / "levels.json").unlink()
    assert plots.main(["--runs", str(tmp_path), "--out", str(out)]) == 1
