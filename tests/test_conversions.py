import pytest

from sapquell import conversions, reservoir
from sapquell.measure import MeasureError


def test_inputs_step_between_samples():
    points = conversions.input_points([0.0, 0.5, -0.25])
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((9 * reservoir.CLOCK, 0.0))
    assert points[2][1] == 0.5
    assert points[3] == pytest.approx((27 * reservoir.CLOCK, 0.5))
    assert points[4][1] == -0.25
    # each step falls after the sample of the conversion before (c4 at 7.5 and 25.5 cycles) and before its own
    assert 7.5 * reservoir.CLOCK < points[1][0] < 21.5 * reservoir.CLOCK


def test_deck_refuses_no_inputs_and_a_wide_trim(tmp_path):
    with pytest.raises(MeasureError):
        conversions.deck(tmp_path, [], ("h", "n", "c"))
    with pytest.raises(MeasureError):
        conversions.deck(tmp_path, [0.0], ("h", "n", "c"), trim=8)
