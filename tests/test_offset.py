import numpy as np
import pytest

from sapquell import measure, offset

SUPPLY = 1.9
HEADER = "trial supply main_mv main_q coarse_mv coarse_q"


def bisection(main_threshold, coarse_threshold, span=40.0, trials=8):
    """Trial rows as the deck writes them: both searches halve their interval on each decision."""
    bounds = {"main": [-span, span], "coarse": [-span, span]}
    thresholds = {"main": main_threshold, "coarse": coarse_threshold}
    rows = []
    for trial in range(trials):
        row = [trial, SUPPLY]
        for name in ("main", "coarse"):
            low, high = bounds[name]
            middle = (low + high) / 2
            decided_high = middle > thresholds[name]
            row += [middle, SUPPLY if decided_high else 1e-5]
            bounds[name] = [low, middle] if decided_high else [middle, high]
        rows.append(row)
    return rows


def write(path, rows, header=HEADER):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10g}" for value in row) for row in rows) + "\n")
    return path


def test_known_thresholds(tmp_path):
    figures = offset.figures(offset.read_trials(write(tmp_path / "offset.txt", bisection(2.3, -5.1))))
    assert figures["offset_main_mv"] == pytest.approx(2.3, abs=0.16)
    assert figures["offset_coarse_mv"] == pytest.approx(-5.1, abs=0.16)
    assert figures["offset_difference_mv"] == pytest.approx(-7.4, abs=0.32)


@pytest.mark.parametrize("main_threshold, coarse_threshold", [(6.0, -6.0), (-6.0, 6.0)])
def test_difference_keeps_its_sign(tmp_path, main_threshold, coarse_threshold):
    rows = bisection(main_threshold, coarse_threshold)
    figures = offset.figures(offset.read_trials(write(tmp_path / "offset.txt", rows)))
    assert figures["offset_difference_mv"] == pytest.approx(coarse_threshold - main_threshold, abs=0.32)


def test_order_of_trials_does_not_matter(tmp_path):
    rows = bisection(3.3, 1.7)
    forward = offset.figures(offset.read_trials(write(tmp_path / "forward.txt", rows)))
    backward = offset.figures(offset.read_trials(write(tmp_path / "backward.txt", rows[::-1])))
    assert forward == backward


def test_threshold_outside_the_search_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="outside"):
        offset.figures(offset.read_trials(write(tmp_path / "offset.txt", bisection(1.0, 55.0))))


def test_decisions_out_of_order_fail():
    with pytest.raises(measure.MeasureError, match="decided high"):
        offset.threshold([0.0, 0.3, 0.6], [SUPPLY, 0.0, SUPPLY], SUPPLY, "main")


def test_decision_between_rails_fails():
    with pytest.raises(measure.MeasureError, match="between the rails"):
        offset.threshold([0.0, 0.3, 0.6], [0.0, 0.95, SUPPLY], SUPPLY, "coarse")


def test_coarse_search_fails():
    with pytest.raises(measure.MeasureError, match="within"):
        offset.threshold([0.0, 5.0], [0.0, SUPPLY], SUPPLY, "main")


def test_wrong_header_fails(tmp_path):
    path = write(tmp_path / "offset.txt", bisection(0.0, 0.0), "trial supply coarse_mv coarse_q main_mv main_q")
    with pytest.raises(measure.MeasureError, match="header"):
        offset.read_trials(path)


def test_missing_table_fails(tmp_path, capsys):
    assert offset.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("Error:")


def test_garbled_table_fails(tmp_path, capsys):
    path = write(tmp_path / "offset.txt", bisection(0.0, 0.0))
    path.write_text(path.read_text().replace("1.9", "x", 1))
    assert offset.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("Error:")


def test_cut_table_fails(tmp_path, capsys):
    path = write(tmp_path / "offset.txt", bisection(0.0, 0.0))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 2)[0]]) + "\n")
    assert offset.main([str(tmp_path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path / "offset.txt", bisection(1.0, 2.0))
    assert offset.main([str(tmp_path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["offset_main_mv", "offset_coarse_mv", "offset_difference_mv"]
