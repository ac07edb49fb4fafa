import math

import numpy as np
import pytest

from sapquell import spectrum

COUNT = 1024
CYCLES = 31


def sine(amplitude=1.0, order=1, phase=0.0, cycles=CYCLES):
    index = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * order * cycles * index / COUNT + phase)


@pytest.mark.parametrize("level_db", [-40.0, -71.0])
def test_third_harmonic_level(level_db):
    data = sine() + sine(10 ** (level_db / 20), order=3, phase=0.7)
    found = spectrum.analyze(data)
    assert found["signal_bin"] == CYCLES
    assert found["thd_db"] == pytest.approx(level_db, abs=0.2)
    assert found["sfdr_db"] == pytest.approx(-level_db, abs=0.2)
    assert found["sndr_db"] == pytest.approx(-level_db, abs=0.2)


def test_harmonic_above_nyquist_is_folded():
    data = sine(cycles=401) + sine(0.01, order=3, cycles=401)
    found = spectrum.analyze(data)
    assert found["signal_bin"] == 401
    assert found["thd_db"] == pytest.approx(-40.0, abs=0.2)


def test_white_noise_gives_its_sndr():
    amplitude = 1.0
    noise_rms = 1e-3
    noise = np.random.default_rng(5).normal(0.0, noise_rms, COUNT)
    expected = 10 * math.log10((amplitude**2 / 2) / np.mean((noise - noise.mean()) ** 2))
    found = spectrum.analyze(sine(amplitude) + noise)
    assert found["sndr_db"] == pytest.approx(expected, abs=0.3)
    assert found["sndr_db"] == pytest.approx(57.0, abs=0.5)


def test_window_for_a_record_that_is_not_coherent():
    index = np.arange(COUNT)
    tone = 2 * np.pi * 31.37 * index / COUNT
    data = np.sin(tone) + 10 ** (-60 / 20) * np.sin(3 * tone)
    found = spectrum.analyze(data, window="blackmanharris")
    assert found["thd_db"] == pytest.approx(-60.0, abs=0.5)


@pytest.mark.parametrize("bad", [None, [], [1.0, "volt", 2.0] * 4, np.full(16, np.nan)])
def test_bad_input_is_refused(bad):
    with pytest.raises(ValueError):
        spectrum.analyze(bad)


def test_file_reader(tmp_path):
    table = tmp_path / "samples.txt"
    table.write_text("".join(f"{k} {v:.9e}\n" for k, v in enumerate(sine())))
    assert spectrum.analyze(spectrum.read_samples(table))["sndr_db"] > 200

    missing = tmp_path / "none.txt"
    with pytest.raises(FileNotFoundError):
        spectrum.read_samples(missing)

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        spectrum.read_samples(empty)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1 abc\n")
    with pytest.raises(ValueError):
        spectrum.read_samples(garbled)
