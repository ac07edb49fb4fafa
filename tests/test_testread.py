import numpy as np
import pytest

from sapquell import measure, testread

PERIOD = testread.CLOCK
VDD = 1.8
GAIN = 0.997
OFFSET = 0.712


def synthetic(codes, drops, pin_errors, parked=True):
    """A bench table from the schedule: vres at 1.2 V in the idle and 1.2 V less the drop in each park, and a pin that
    follows with a fixed gain plus an error at each park reading."""
    _, reads, stop = testread.schedule(codes)
    time = np.linspace(0, stop, int(stop / PERIOD) * 20 + 1)
    phase = (time / PERIOD) % 1
    clock = np.where(phase < 0.5, 0.0, VDD)
    vres = np.full_like(time, 1.2)
    pin = GAIN * vres - OFFSET
    trk = np.full_like(time, VDD)
    for read, drop, error in zip(reads["park"], drops, pin_errors):
        inside = (time > read - 40 * PERIOD) & (time < read + 0.2 * PERIOD)
        vres[inside] = 1.2 - drop
        pin[inside] = GAIN * (1.2 - drop) - OFFSET + error
        if parked:
            trk[inside] = 0.0
    return {"time": time, "v(clk)": clock, "v(xdut.trk)": trk, "v(xdut.ref_on)": trk.copy(), "v(xdut.vres)": vres,
            "v(vres_test)": pin}, reads


def measured(codes, drops, errors, **options):
    table, reads = synthetic(codes, drops, errors, **options)
    return testread.figures(testread.readings(table, reads, codes))


def test_known_reading_error():
    # a pin that reads each drop 0.3% low, and 0.1 mV high in the park of the second code
    figures = measured([0, 15], [0.025, 0.030], [0.0, 1e-4])
    assert figures["drop_min_mv"] == pytest.approx(25.0)
    assert figures["drop_max_mv"] == pytest.approx(30.0)
    expected = 30.0 * (1 - GAIN) + 0.1
    assert figures["read_error_mv"] == pytest.approx(expected, rel=1e-6)
    assert figures["read_error_signed_mv"] == pytest.approx(-expected, rel=1e-6)
    assert figures["codes"] == 2


def test_worst_code_in_both_orders():
    # a pin 0.4 mV low in one park reads that drop 0.325 mV large, and 0.1 mV high in the other 0.175 mV small
    for errors in ([-4e-4, 1e-4], [1e-4, -4e-4]):
        figures = measured([0, 15], [0.025, 0.025], errors)
        assert figures["read_error_signed_mv"] == pytest.approx(0.4 - 25.0 * (1 - GAIN), rel=1e-6)


def test_refuses_a_park_that_did_not_happen():
    with pytest.raises(measure.MeasureError, match="trk"):
        measured([0, 15], [0.025, 0.025], [0.0, 0.0], parked=False)


def test_refuses_a_missing_drop():
    with pytest.raises(measure.MeasureError, match="dropped"):
        measured([0, 15], [0.025, 0.001], [0.0, 0.0])


def test_refuses_a_missing_column():
    table, reads = synthetic([0, 15], [0.025, 0.025], [0.0, 0.0])
    del table["v(vres_test)"]
    with pytest.raises(measure.MeasureError):
        testread.readings(table, reads, [0, 15])


def test_schedule_parks_each_code_and_ends_in_idle():
    codes = [3, 12, 7]
    pins, reads, stop = testread.schedule(codes)
    begin = testread.LEAD + 0.5 + testread.START_CYCLES
    length = 18 + testread.PARK_CYCLES
    falls = [time for (time, level), (_, before) in zip(pins["start"].points[1:], pins["start"].points) if level == 0 and before != 0]
    assert falls == pytest.approx([(begin + 8.5 + testread.PARK_CYCLES + index * length) * PERIOD + 1e-10 for index in range(3)])
    assert reads["park"] == pytest.approx([fall - (0.25 * PERIOD + 1e-10) for fall in falls])
    assert reads["idle"] == pytest.approx([(begin + 3 * length + testread.END_CYCLES - 0.25) * PERIOD])
    assert stop == pytest.approx((begin + 3 * length + testread.END_CYCLES + 0.5) * PERIOD)
    assert pins["start"].points[-1][1] == 0
    # the second code's pins change in the first park
    assert dict(pins["tc2"].points)[(begin + 9.5) * PERIOD + 1e-10] == "{vdd}"


def test_refuses_an_idle_reading_with_vres_off_vref():
    table, reads = synthetic([0, 15], [0.025, 0.025], [0.0, 0.0])
    table["v(xdut.ref_on)"][table["time"] > reads["idle"][0] - PERIOD] = 0.0
    with pytest.raises(measure.MeasureError, match="ref_on is low at the idle"):
        testread.readings(table, reads, [0, 15])


def test_parts_cover_every_code_once():
    assert testread.codes_of(None) == list(range(16))
    assert testread.codes_of("0") + testread.codes_of("1.0") + testread.codes_of("2") + testread.codes_of("3.0") == list(range(16))
    assert testread.codes_of("1") == [4, 5, 6, 7]
    for wrong in ("4", "-1", "half"):
        with pytest.raises(measure.MeasureError):
            testread.codes_of(wrong)


def test_main_fails_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert testread.main(["--folder", str(tmp_path)]) == 1
