import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from sapquell import model, ngspice
from sapquell.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = (ROOT / "circuit" / "cdac_main.sp").read_text() + (ROOT / "circuit" / "cdac_coarse.sp").read_text()


def ideal(**changes):
    """The drawn arrays with no parasitic, mismatch, noise or distortion, at an LSB below 2.34 mV."""
    parameters = model.Parameters(
        unit=2.65e-15, unit_sigma=0.0, main=model.read_array(CIRCUITS, "cdac_main", ("topp", "topn")),
        coarse=model.read_array(CIRCUITS, "cdac_coarse", ("ctopp", "ctopn")), noise_main=0.0, noise_coarse=0.0,
        gate_main=0.0, gate_coarse=0.0, temperature=0.0, vref=1.1)
    return dataclasses.replace(parameters, **changes)


def scaled_msb(parameters, error):
    main, coarse, _ = model.arrays(parameters)
    for unit in range(model.MSB_UNITS):
        for name in (f"dn{unit}", f"up{unit}"):
            main.steps[name] = main.steps[name] * (1 + error)
    return main, coarse, model.msb_table(main)


# arrays as drawn

def test_arrays_read_from_the_circuits():
    main = model.read_array(CIRCUITS, "cdac_main", ("topp", "topn"))
    coarse = model.read_array(CIRCUITS, "cdac_coarse", ("ctopp", "ctopn"))
    assert main.units(1) == main.units(-1) == 15 * 32 + 47
    assert main.following(1) == main.following(-1) == 32
    assert coarse.units(1) == 64 + 32 + 16 + 18 and coarse.following(-1) == 8
    rails = {capacitor.rail for capacitor in main.capacitors if capacitor.control.startswith(("up", "dn"))}
    assert rails == {"vres"}


def test_unit_going_down_takes_charge_from_the_positive_plate():
    main, _, _ = model.arrays(ideal())
    assert main.steps["dn3"][0] == pytest.approx([-16 * 2.65e-15, 16 * 2.65e-15])
    assert main.steps["up3"][0] == pytest.approx([16 * 2.65e-15, -16 * 2.65e-15])
    assert main.steps["fdn5"][0] == pytest.approx([0.0, 2.65e-15])


def test_array_with_an_undriven_plate_or_none_at_all_is_refused():
    with pytest.raises(MeasureError):
        model.read_array(CIRCUITS.replace("xcpa0 topp pa0", "xcpa0 topp floating0"), "cdac_main", ("topp", "topn"))
    with pytest.raises(MeasureError):
        model.read_array(CIRCUITS, "cdac_nothing", ("topp", "topn"))
    with pytest.raises(MeasureError):
        model.read_array(CIRCUITS.replace("xcpa0 topp pa0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16",
                                          "xcpa0 topp pa0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1.5"),
                         "cdac_main", ("topp", "topn"))


# conversion

def test_code_formula_matches_the_signed_decisions():
    rng = np.random.default_rng(3)
    b1 = rng.integers(0, 16, 200)
    bits = [rng.integers(0, 2, 200) for _ in range(model.FINE_DECISIONS)]
    signed = [2 * bit - 1 for bit in bits]
    p6 = 16 * signed[0] + 16 * signed[1] + 8 * signed[2] + 4 * signed[3] + 2 * signed[4] + signed[5]
    expected = np.clip(64 * b1 + 32 + p6 + (signed[6] - 1) // 2, 0, 1023)
    assert np.array_equal(model.code(b1, bits), expected)


def test_ideal_converter_gives_every_code_at_its_place():
    parameters = ideal()
    lsb = model.nominal_lsb(parameters)
    assert lsb == pytest.approx(1.1 / (527 - 32))
    middles = (np.arange(1024) - 511.5) * lsb
    assert model.dc_codes(middles, parameters) == list(range(1024))


def test_sampler_gain_scales_the_top_plates_but_not_the_following_halves():
    parameters = ideal(sampler_gain=0.5)
    lsb = 1.1 / (0.5 * 527 - 32)
    assert model.nominal_lsb(parameters) == pytest.approx(lsb)
    assert model.dc_codes([100.5 * lsb, -100.5 * lsb], parameters) == [512 + 100, 511 - 100]


def test_ideal_converter_gives_the_ideal_sndr():
    parameters = ideal()
    lsb = model.nominal_lsb(parameters)
    amplitude = math.sqrt(2) * model.INPUT_RMS
    expected = 10 * math.log10((amplitude ** 2 / 2) / (lsb ** 2 / 12))
    nominal, spread = model.sndr(parameters, draws=2)
    assert nominal == pytest.approx(expected, abs=0.3)
    assert spread == pytest.approx([nominal, nominal], abs=1e-9)


def test_comparator_noise_takes_its_share_of_sndr():
    noise = 1e-3
    quiet, _ = model.sndr(ideal(), draws=0)
    noisy, _ = model.sndr(ideal(noise_main=noise), draws=0)
    quantization = model.nominal_lsb(ideal()) / math.sqrt(12)
    signal = model.INPUT_RMS
    # a top-plate noise of 1 mV is input-referred through the following halves' share
    referred = noise / (1 - 32 / 527)
    expected = 10 * math.log10(signal ** 2 / (quantization ** 2 + referred ** 2))
    assert quiet - noisy == pytest.approx(quiet - expected, abs=0.5)


def test_decision_follows_the_positive_plate_and_the_offset():
    main, _, _ = model.arrays(ideal())
    difference = np.array([[1e-3, -1e-3]])
    assert model.decide(difference, 0.0, 0.0, 0.0, main).tolist() == [[1, 0]]
    assert model.decide(difference, 2e-3, 0.0, 0.0, main).tolist() == [[1, 1]]
    assert model.decide(difference, -2e-3, 0.0, 0.0, main).tolist() == [[0, 0]]


# linearity

def test_larger_msb_weight_widens_a_code_at_the_coarse_boundaries():
    parameters = ideal()
    for error, sign in ((0.01, 1), (-0.01, -1)):
        levels = model.transitions(parameters, *scaled_msb(parameters, error))
        inl, dnl, _ = model.errors(levels)
        worst = dnl[0][np.argmax(np.abs(dnl[0]))]
        # 64 LSB a coarse step, against the slope that the whole staircase adds
        assert worst == pytest.approx(sign * 64 * 0.01 / (1 + error) - error / (1 + error), abs=0.03)
        assert np.max(np.abs(inl)) == pytest.approx(32 * 0.01, abs=0.03)


def test_ideal_transitions_have_no_error():
    peak_inl, peak_dnl, slope = model.linearity(model.transitions(ideal(), *model.arrays(ideal())))
    assert peak_inl[0] < 1e-3 and peak_dnl[0] < 1e-3
    assert slope[0] == pytest.approx(model.nominal_lsb(ideal()), rel=1e-6)


def test_linearity_takes_the_larger_error_of_either_sign_in_either_order():
    lsb = 1e-3
    steps = np.arange(200) * lsb
    for first, second in ((0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)):
        levels = steps.copy()
        levels[50] += first * lsb
        levels[150] += second * lsb
        peak_inl, peak_dnl, _ = model.linearity(levels)
        assert peak_inl[0] == pytest.approx(0.5, abs=0.01)
        assert peak_dnl[0] == pytest.approx(0.5, abs=0.01)


def test_lsb_above_the_limit_counts_in_the_limit():
    lsb = 2 * model.LSB_LIMIT
    levels = np.arange(200) * lsb
    levels[100] += 0.25 * lsb
    peak_inl, _, slope = model.linearity(levels)
    assert slope[0] == pytest.approx(lsb, rel=1e-3)
    assert peak_inl[0] == pytest.approx(0.5, abs=0.01)


def test_three_sigma_is_the_mean_plus_three_deviations():
    peaks = np.array([0.1, 0.3, 0.2, 0.4])
    assert model.three_sigma(peaks) == pytest.approx(0.25 + 3 * np.std(peaks, ddof=1))
    with pytest.raises(MeasureError):
        model.three_sigma([0.2])
    with pytest.raises(MeasureError):
        model.three_sigma([0.2, float("nan")])


def test_summary_takes_the_lowest_sndr_in_either_order():
    for spread in ([58.0, 61.0], [61.0, 58.0]):
        found = model.summary(60.0, spread, [0.1, 0.2], [0.3, 0.1], [2.3e-3, 2.3e-3])
        assert found["sndr_db"] == 58.0 and found["sndr_nominal_db"] == 60.0
        assert found["inl_worst_lsb"] == 0.2 and found["dnl_worst_lsb"] == 0.3
    with pytest.raises(MeasureError):
        model.summary(60.0, [], [0.1, 0.2], [0.1, 0.2], [2.3e-3])


def test_falling_or_garbled_levels_are_refused():
    with pytest.raises(MeasureError):
        model.linearity(np.arange(10.0)[::-1])
    with pytest.raises(MeasureError):
        model.linearity([0.0, 1.0, float("nan"), 3.0])
    with pytest.raises(MeasureError):
        model.linearity([0.0, 1.0])


# terms

def test_ktc_of_one_picofarad_at_300_kelvin():
    assert model.ktc(1e-12, 300.0) == pytest.approx(64.36e-6, rel=1e-3)


def test_reservoir_profile_alternates_by_a_quarter_lsb():
    assert model.reservoir_profile(np.array([0, 1, 14, 15]), True) == pytest.approx(
        [0.585e-3, -0.585e-3, 0.585e-3, -0.585e-3])
    assert not np.any(model.reservoir_profile(np.array([0, 1]), False))


def test_harmonic_profile_of_a_known_record():
    count, signal = model.SAMPLER_RECORD, model.SAMPLER_BIN
    theta = 2 * np.pi * signal * np.arange(count) / count + 0.4
    record = 0.98 * np.cos(theta) + 0.002 * np.cos(3 * theta - 0.7) - 0.001 * np.cos(2 * theta + 0.2)
    gain, profile = model.harmonic_profile(record, 1.0)
    assert gain == pytest.approx(0.98)
    orders = {order: (ratio, angle) for order, ratio, angle in profile}
    assert orders[3][0] == pytest.approx(0.002 / 0.98)
    assert math.cos(orders[3][1] + 0.7) == pytest.approx(1.0)
    assert math.cos(orders[2][1] - 0.2) == pytest.approx(-1.0)
    assert orders[5][0] == pytest.approx(0.0, abs=1e-12)

    # the model's sine carries the same harmonics at the same phase
    parameters = ideal(sampler_gain=gain, harmonics=profile)
    amplitude = math.sqrt(2) * model.INPUT_RMS
    held = model.sampled_difference(amplitude * np.cos(theta), parameters, theta)
    assert held == pytest.approx(amplitude * record, abs=1e-12)


def test_short_or_garbled_sampler_record_is_refused():
    with pytest.raises(MeasureError):
        model.harmonic_profile(np.ones(16), 1.0)
    record = np.cos(2 * np.pi * model.SAMPLER_BIN * np.arange(model.SAMPLER_RECORD) / model.SAMPLER_RECORD)
    record[4] = float("nan")
    with pytest.raises(MeasureError):
        model.harmonic_profile(record, 1.0)
    with pytest.raises(MeasureError):
        model.harmonic_profile(np.zeros(model.SAMPLER_RECORD), 1.0)


def test_unit_mismatch_of_known_draws():
    values = 2.65 * (1 + 0.004 * np.random.default_rng(9).standard_normal(4000))
    assert model.unit_mismatch(values) == pytest.approx(0.004, rel=0.05)
    with pytest.raises(MeasureError):
        model.unit_mismatch(values[:10])


# block simulations

def test_missing_or_garbled_figures_are_refused():
    with pytest.raises(MeasureError):
        model.wanted({"unit_ff": 2.6}, "unit_ff", "main_p_ff")


def test_deck_takes_the_corner_files_and_its_replacements():
    template = (ROOT / "benches" / "model_sampler.sp").read_text()
    text = model.prepare(template, "/corner/header.spice", "/corner/cells.spice", {"main_units": 540})
    lines = text.splitlines()
    assert ".include /corner/header.spice" in lines and lines.count(".include /corner/cells.spice") == 1
    assert not any(line.startswith(".lib") or "circuit/" in line for line in lines)
    assert ".param vcm=0.6" in lines and ".param main_units=540 coarse_units=133" in lines
    with pytest.raises(MeasureError):
        model.prepare("title\nv1 a 0 1\n.end\n", "/corner/header.spice", "/corner/cells.spice")


def test_every_block_deck_prints_its_cpu_time():
    for name in ("model_top_plates", "model_sampler", "model_handover", "comparator_noise"):
        template = (ROOT / "benches" / f"{name}.sp").read_text()
        text = model.prepare(template, "/corner/header.spice", "/corner/cells.spice")
        assert ngspice.CPU_LINE in text.splitlines()
    assert ngspice.CPU_LINE in model.mismatch_deck("/corner/header.spice").splitlines()


def test_header_values_must_be_set_once(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.9\n.param vref=1.2\n")
    assert model.header_value(header, r"^\.temp\s+(\S+)", "the temperature") == 85.0
    header.write_text(".param vdd=1.9\n")
    with pytest.raises(MeasureError):
        model.header_value(header, r"^\.temp\s+(\S+)", "the temperature")


def test_failing_or_silent_simulation_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed"):
        model.simulate(tmp_path, "broken", "broken deck\nv1 a 0 dc 1\nr1 a 0 nonsense\n.control\nop\n.endc\n.end\n")
    quiet = "quiet deck\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\necho held_0 = nan\nprint v(a)\n.endc\n.end\n"
    printed = model.simulate(tmp_path, "quiet", quiet.replace(".endc", f"{ngspice.CPU_LINE}\n.endc"))
    assert "held_0" not in printed and printed["cpu_seconds"] >= 0
    with pytest.raises(MeasureError):
        model.wanted(printed, "held_0")
    with pytest.raises(MeasureError, match="no CPU time"):
        model.simulate(tmp_path, "no_cpu_line", quiet)


def test_slow_simulation_is_stopped(tmp_path):
    slow = f"slow deck\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nshell sleep 5\n{ngspice.CPU_LINE}\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="ran past"):
        model.simulate(tmp_path, "slow", slow, timeout=0.5)


def test_figures_are_read_from_the_log():
    log = "unit_ff = 2.645e+00\nvres_0 = -2.7E-08\nleft                =  8.4e-08\nheld_1 = nan\nNote: done\n"
    assert model.printed_figures(log) == {"unit_ff": 2.645, "vres_0": -2.7e-08, "left": 8.4e-08}


def test_block_parameters_refuse_missing_files(tmp_path):
    with pytest.raises(MeasureError):
        model.block_parameters(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_curves_of_an_ideal_converter():
    parameters = ideal()
    found = model.curves(parameters)
    assert len(found["codes"]) == model.RECORD and found["signal_bin"] == model.RECORD_BIN
    assert len(found["inl_lsb"]) == 1023 and len(found["dnl_lsb"]) == 1022
    assert max(map(abs, found["inl_lsb"])) < 0.01 and max(map(abs, found["dnl_lsb"])) < 0.01
    assert min(found["codes"]) > 0 and max(found["codes"]) < 1023
