import numpy as np
import pytest

from sapquell import coarse, measure

PERIOD = 1e-8
VDD = 1.8
STEPS = 40
LEAD = 2
CYCLES = 12
APART = 0.055
MAIN_GAIN = 0.88
COARSE_GAIN = 0.9
# main and coarse zero crossings at -448, 256 and 448 LSB, and the coarse ones with the reservoir on the reference
MAIN = [-1.10, 0.63, 1.10]
COARSE = [-1.05, 0.60, 1.06]
COARSE_REF = [-1.06, 0.61, 1.07]
CENTRES = [-1.055, 0.60, 1.055]


def inputs(centres=CENTRES):
    return [centre + shift for centre in centres for shift in (APART, 0.0, -APART)]


def table(path, volts, main=MAIN, coarse_levels=COARSE, coarse_ref=COARSE_REF, steps=(3, 1, 3)):
    """A bench table: after LEAD cycles in hold, conversions of CYCLES cycles with trk high in c0 to c3.

    Each top-plate difference holds its known line only in the cycle where it is read, and an unrelated level in the
    other cycles, so that a read in the wrong cycle gives a wrong answer."""
    time = np.arange((LEAD + CYCLES * len(volts)) * STEPS + 1) * PERIOD / STEPS
    cycle = np.round(time / PERIOD, 9) - LEAD
    index = np.clip(np.floor(cycle / CYCLES).astype(int), 0, len(volts) - 1)
    within = np.where(cycle >= 0, np.floor(cycle) - CYCLES * index, -1)
    group = index // 3
    vin = np.array(volts)[index]
    step = np.array(steps)[group]
    main_diff = np.where(within == 10, MAIN_GAIN * (vin - np.array(main)[group]), -0.3)
    coarse_diff = np.where(within == 4 + step, COARSE_GAIN * (vin - np.array(coarse_levels)[group]), 0.3)
    coarse_diff = np.where(within == 10, COARSE_GAIN * (vin - np.array(coarse_ref)[group]), coarse_diff)
    columns = {
        "time": time,
        "v(trk)": np.where((within >= 0) & (within < 4), VDD, 0.0),
        "v(inp)": 0.6 + vin / 2,
        "v(inn)": 0.6 - vin / 2,
        "v(topp)": 0.6 + main_diff / 2,
        "v(topn)": 0.6 - main_diff / 2,
        "v(ctopp)": 0.6 + coarse_diff / 2,
        "v(ctopn)": 0.6 - coarse_diff / 2,
    }
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return path


STEPS_OF_DECK = [3, 3, 3, 1, 1, 1, 3, 3, 3]


def found_from(path):
    return coarse.thresholds(coarse.reads(measure.read_table(path), STEPS_OF_DECK))


def test_known_thresholds(tmp_path):
    found = found_from(table(tmp_path / "coarse.txt", inputs()))
    assert [each["main"] for each in found] == pytest.approx(MAIN, abs=1e-9)
    assert [each["coarse"] for each in found] == pytest.approx(COARSE, abs=1e-9)
    assert [each["coarse_ref"] for each in found] == pytest.approx(COARSE_REF, abs=1e-9)
    figures = coarse.figures(found)
    # coarse over main, less one: -4.55, -4.76 and -3.64%; the worst is at 256 LSB
    assert figures["ratio_error_pct"] == pytest.approx(100 * (1 - 0.60 / 0.63), rel=1e-6)
    assert figures["ratio_error_p448_pct"] == pytest.approx(100 * (1.06 / 1.10 - 1), rel=1e-6)
    # with the reservoir on the reference: -3.64, -3.17 and -2.73%; the worst is at -448 LSB
    assert figures["ratio_error_ref_pct"] == pytest.approx(100 * (1.06 / 1.10 - 1), rel=1e-6)
    # coarse less main in LSB of 2.34 mV: +21.3 at -448 is the worst, its sign kept
    assert figures["offset_lsb"] == pytest.approx(0.05 / (2.4 / 1024), rel=1e-6)
    assert figures["offset_p448_lsb"] == pytest.approx(-0.04 / (2.4 / 1024), rel=1e-6)
    assert figures["main_m448_mv"] == pytest.approx(-1100, rel=1e-9)
    assert figures["coarse_p256_mv"] == pytest.approx(600, rel=1e-9)
    assert figures["fit_residual_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_is_taken_in_either_order(tmp_path, worst_first):
    main = [-1.10, 0.63, 1.10]
    coarse_levels = [-1.045, 0.63, 1.09] if worst_first else [-1.09, 0.63, 1.045]
    figures = coarse.figures(found_from(table(tmp_path / "coarse.txt", inputs(), main, coarse_levels, coarse_levels)))
    assert figures["ratio_error_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures["ratio_error_ref_pct"] == pytest.approx(-5.0, rel=1e-6)
    assert figures["offset_lsb"] == pytest.approx((0.055 if worst_first else -0.055) / (2.4 / 1024), rel=1e-6)


def test_main_prints_figures(tmp_path, capsys):
    table(tmp_path / "coarse.txt", inputs())
    assert coarse.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("ratio_error_pct = 4.76")


def test_missing_table_fails(tmp_path, capsys):
    assert coarse.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("Error:")


def test_garbled_table_fails(tmp_path, capsys):
    path = table(tmp_path / "coarse.txt", inputs())
    lines = path.read_text().splitlines()
    words = lines[5].split()
    words[3] = "nan"
    lines[5] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    assert coarse.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("Error:")


def test_missing_column_fails(tmp_path):
    path = table(tmp_path / "coarse.txt", inputs())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(measure.MeasureError, match="ctopn"):
        found_from(path)


def test_missing_conversion_fails(tmp_path):
    path = table(tmp_path / "coarse.txt", inputs()[:-1])
    with pytest.raises(measure.MeasureError, match="conversions"):
        coarse.reads(measure.read_table(path), STEPS_OF_DECK)


def test_inputs_in_another_order_fail(tmp_path):
    volts = inputs([0.60, -1.055, 1.055])
    path = table(tmp_path / "coarse.txt", volts, [0.63, -1.10, 1.10], [0.60, -1.05, 1.06], [0.61, -1.06, 1.07])
    with pytest.raises(measure.MeasureError, match="not near"):
        found_from(path)


def test_swapped_top_plates_fail(tmp_path):
    path = table(tmp_path / "coarse.txt", inputs())
    lines = path.read_text().splitlines()
    names = lines[0].split()
    first, second = names.index("v(topp)"), names.index("v(topn)")
    names[first], names[second] = names[second], names[first]
    path.write_text(" ".join(names) + "\n" + "\n".join(lines[1:]) + "\n")
    with pytest.raises(measure.MeasureError, match="does not rise"):
        found_from(path)


def test_zero_crossing_and_residual_of_a_bent_line():
    # the middle point 3 mV high: the fit moves up by 1 mV and leaves 2 mV at the middle
    crossing, residual = coarse.zero_crossing([1.0, 1.05, 1.1], [-0.05, 0.003, 0.05])
    assert crossing == pytest.approx(1.05 - 0.001 / 1.0, rel=1e-9)
    assert residual == pytest.approx(0.002, rel=1e-9)


@pytest.mark.parametrize("residuals", [[1e-3, 2e-4, 5e-4], [5e-4, 2e-4, 1e-3]])
def test_largest_residual_is_taken_in_either_order(residuals):
    found = [{"threshold": threshold, "main": 1.0, "coarse": 1.0, "coarse_ref": 1.0, "residual": residual}
             for threshold, residual in zip((-448, 256, 448), residuals)]
    assert coarse.figures(found)["fit_residual_mv"] == pytest.approx(1.0)


@pytest.mark.parametrize("differences", [[0.5, 0.55, 0.6], [-0.11, -0.06, -0.01], [0.01, 0.06, 0.11]])
def test_crossing_outside_the_inputs_fails(differences):
    # far below, 10 mV above and 10 mV below inputs from 1.0 to 1.1 V
    with pytest.raises(measure.MeasureError, match="outside"):
        coarse.zero_crossing([1.0, 1.05, 1.1], differences)


def test_crossing_just_inside_the_inputs_is_kept():
    crossing, _ = coarse.zero_crossing([1.0, 1.05, 1.1], [-0.099, -0.049, 0.001])
    assert crossing == pytest.approx(1.099, rel=1e-9)


def test_track_phase_missing_at_the_start_fails(tmp_path):
    path = table(tmp_path / "coarse.txt", inputs())
    columns = measure.read_table(path)
    columns["v(trk)"][: (LEAD + 4) * STEPS] = VDD
    with pytest.raises(measure.MeasureError, match="track phase"):
        coarse.reads(columns, STEPS_OF_DECK)
