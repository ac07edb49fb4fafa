import numpy as np
import pytest

from sapquell import measure, powerup

PERIOD = powerup.CLOCK
VDD = 1.8


def rows(codes, samples, held=None):
    held = held or [0.3] * len(codes)
    return [{"code": code, "sample": sample, "held": level} for code, sample, level in zip(codes, samples, held)]


def events():
    return {"power-up": 1e-7, "idle": 3e-6, "reset": 4e-6}


def test_known_first_code_errors():
    found = powerup.figures(rows([609, 637, 638, 638, 640, 638], [2e-7, 7e-7, 1.2e-6, 3.2e-6, 3.7e-6, 4.2e-6]), events())
    assert found["settled_code"] == 638
    assert found["powerup_code"] == 609
    assert found["idle_code"] == 638
    assert found["reset_code"] == 638
    assert found["first_code_error_lsb"] == 29
    assert found["first_code_error_signed_lsb"] == -29


def test_known_held_error():
    samples = [2e-7, 7e-7, 1.2e-6, 3.2e-6, 3.7e-6, 4.2e-6]
    held = [0.2640, 0.2820, 0.2822, 0.2817, 0.3, 0.2823]
    found = powerup.figures(rows([609, 637, 638, 638, 640, 638], samples, held), events())
    assert found["first_held_error_mv"] == pytest.approx(-18.2)


def test_worst_error_in_both_orders():
    samples = [2e-7, 7e-7, 1.2e-6, 3.2e-6, 4.2e-6]
    for first, after_idle, worst in ((635, 640, -3), (640, 635, -3), (641, 636, 3), (636, 641, 3)):
        found = powerup.figures(rows([first, 638, 638, after_idle, 638], samples), events())
        assert found["first_code_error_signed_lsb"] == worst
        assert found["first_code_error_lsb"] == 3


def test_refuses_too_few_settled_conversions_and_a_missing_first():
    with pytest.raises(measure.MeasureError, match="after power-up"):
        powerup.figures(rows([638, 638], [2e-7, 3.2e-6]), events())
    with pytest.raises(measure.MeasureError, match="after the reset"):
        powerup.figures(rows([638, 638, 638, 638], [2e-7, 7e-7, 1.2e-6, 3.2e-6]), events())


def test_schedule_moves_pins_between_clock_edges():
    pins, found, stop = powerup.schedule(10e-9)
    for points in pins.values():
        for time, _ in points[1:]:
            assert abs((time / PERIOD) % 1 - 0.5) > 0.2
    assert found["power-up"] < found["idle"] < found["reset"] < stop
    # start falls in c17 of the third conversion, which begins at the third rising edge after the release
    first = np.ceil(found["power-up"] / PERIOD - 0.5) + 2.5
    fall = pins["start"][1][0] / PERIOD
    assert fall - first == pytest.approx(18 * powerup.SETTLING - 0.5)
    assert pins["start"][2][0] / PERIOD - fall == pytest.approx(powerup.IDLE_CYCLES)


def test_a_slow_ramp_runs_the_power_up_alone():
    pins, found, stop = powerup.schedule(1e-6)
    assert list(found) == ["power-up"]
    assert len(pins["start"]) == 1 and len(pins["rst_n"]) == 2
    first = np.ceil(found["power-up"] / PERIOD - 0.5) + 2.5
    assert stop / PERIOD == pytest.approx(first + 18 * powerup.SETTLING + 1)
    codes = powerup.figures(rows([628, 638, 638], [1.3e-6, 1.8e-6, 2.3e-6]), found)
    assert codes["first_code_error_signed_lsb"] == -10


def test_supplies_ramp_from_zero():
    fixture = "vdd vdd 0 {vdd}\nvss vss 0 0\nvref_source vref_far 0 {vref}\n"
    text = powerup.supplies(fixture, 1e-6)
    assert "vdd vdd 0 pwl(0 0 1e-06 {vdd})\n" in text
    assert "vref_source vref_far 0 pwl(0 0 1e-06 {vref})\n" in text
    with pytest.raises(measure.MeasureError, match="vref_source"):
        powerup.supplies("vdd vdd 0 {vdd}\n", 1e-6)


def test_ramp_parameter():
    assert powerup.ramp_of(None) == powerup.RAMP
    assert powerup.ramp_of("1000") == pytest.approx(1e-6)
    for text in ("fast", "0", "20000"):
        with pytest.raises(measure.MeasureError):
            powerup.ramp_of(text)


def test_conversions_pair_codes_with_their_samples():
    steps = 20
    cycle = np.arange((3 * 18 + 1) * steps) / steps
    time = cycle * PERIOD
    within = np.floor(cycle) % 18
    index = np.minimum(cycle // 18, 2).astype(int)
    codes = np.array([609, 638, 1023])[index]
    table = {"time": time, "v(clk)": np.where(cycle % 1 < 0.5, 0.0, VDD),
             "v(xdut.trk)": np.where(within < 4, VDD, 0.0), "v(dvalid)": np.where((within == 17) & (cycle < 54), VDD, 0.0)}
    for bit in range(10):
        table[f"v(dout{bit})"] = np.where((codes >> bit) & 1, VDD, 0.0)
    # held difference of each conversion from its c4 on, moving in track
    held = np.array([0.25, 0.28, 0.3])[index]
    table["v(xdut.topp)"] = 0.6 + np.where(within >= 4, held, 0.1 * np.sin(cycle)) / 2
    table["v(xdut.topn)"] = 0.6 - np.where(within >= 4, held, 0.1 * np.sin(cycle)) / 2
    found = powerup.conversions(table)
    assert [row["code"] for row in found] == [609, 638, 1023]
    assert [row["held"] for row in found] == pytest.approx([0.25, 0.28, 0.3])
    assert [row["sample"] for row in found] == pytest.approx([(4 + 18 * k) * PERIOD for k in range(3)], abs=PERIOD / steps)
    table["v(dvalid)"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="dvalid"):
        powerup.conversions(table)
