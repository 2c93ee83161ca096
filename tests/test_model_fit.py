import math

import pytest

from analysis import calibration_errors, model_fit


def spectrum(white, flicker):
    frequency = [1e3 * 10 ** (i / 10) for i in range(31)]
    return frequency, [math.sqrt(white + flicker / f) for f in frequency]


def test_noise_fit_recovers_white_and_flicker():
    white, flicker = model_fit.noise_fit(*spectrum(6e-15, 7e-10))
    assert white == pytest.approx(6e-15, rel=1e-6)
    assert flicker == pytest.approx(7e-10, rel=1e-6)


def test_noise_fit_follows_a_doubled_density():
    frequency, density = spectrum(6e-15, 7e-10)
    white, flicker = model_fit.noise_fit(frequency, [2 * value for value in density])
    assert white == pytest.approx(24e-15, rel=1e-6)
    assert flicker == pytest.approx(28e-10, rel=1e-6)


def test_noise_rising_with_frequency_fails():
    frequency, density = spectrum(6e-15, 7e-10)
    with pytest.raises(ValueError):
        model_fit.noise_fit(frequency, list(reversed(density)))


def test_noise_fit_needs_points():
    with pytest.raises(ValueError):
        model_fit.noise_fit([1e3, 1e4], [1e-7, 1e-8])
    with pytest.raises(ValueError):
        model_fit.noise_fit(*spectrum(6e-15, 7e-10)[:1], [0.0] * 31)


def test_white_pole_gives_the_band_integral():
    white, flicker = 6e-15, 7e-10
    total = 110e-6
    pole = model_fit.white_pole(white, flicker, total)
    assert white * math.pi * pole / 2 + flicker * math.log(1e3) == pytest.approx(total ** 2, rel=1e-9)
    with pytest.raises(ValueError):
        model_fit.white_pole(white, 1e-7, total)


def test_band_noise_of_white_alone():
    assert model_fit.band_noise(1e-14, 0.0) == pytest.approx(math.sqrt(1e-14 * 999e3))


def test_polynomial_fit_recovers_gain_and_curvature():
    drop = [0.06 * i / 200 for i in range(201)]
    output = [0.3 + 10 * (x + 0.5 * x ** 2 - 3 * x ** 3) for x in drop]
    gain, a2, a3 = model_fit.polynomial_fit(drop, output)
    assert gain == pytest.approx(10, rel=1e-6)
    assert a2 == pytest.approx(0.5, rel=1e-4)
    assert a3 == pytest.approx(-3, rel=1e-3)
    gain, a2, a3 = model_fit.polynomial_fit(drop, [-value for value in output])
    assert gain == pytest.approx(-10, rel=1e-6)
    assert a2 == pytest.approx(0.5, rel=1e-4)


def test_polynomial_fit_needs_a_sweep():
    with pytest.raises(ValueError):
        model_fit.polynomial_fit([0.01] * 20, [0.1] * 20)
    with pytest.raises(ValueError):
        model_fit.polynomial_fit([0.0, 0.01], [0.0, 0.1])


def segments(base=230e3, lsb=1.85e3):
    return {code: base + lsb * code for code in range(64)}


def test_load_segments_split_the_codes():
    base, bits, half, worst = model_fit.load_segments(segments(), 230e3 + 0.92e3)
    assert base == pytest.approx(230e3)
    assert bits == pytest.approx([1.85e3 * 2 ** bit for bit in range(6)])
    assert half == pytest.approx(0.92e3)
    assert worst == pytest.approx(0, abs=1e-12)


def test_load_segments_report_the_worst_code_either_way():
    for offset in (+500.0, -500.0):
        resistance = segments()
        resistance[37] += offset
        _, _, _, worst = model_fit.load_segments(resistance, 231e3)
        assert worst == pytest.approx(500 / resistance[37], rel=1e-9)


def test_load_segments_refuse_a_short_or_inverted_run():
    resistance = segments()
    del resistance[5]
    with pytest.raises(ValueError):
        model_fit.load_segments(resistance, 231e3)
    with pytest.raises(ValueError):
        model_fit.load_segments(segments(lsb=-1.85e3), 231e3)


SAMPLE_SUB = """.subckt sample_sub out_cg out_cs line_s ref inp inn az azb gain_hi gain_hib vdda vss
XC1 inp out_cs cap_cmim w=16.3u l=16.3u m=1
XC2 inp ref cap_cmim w=16.3u l=16.3u m=1
XC3 inn selected cap_cmim w=10u l=10u m=1
XC4 inn vss cap_cmim w=10u l=10u m=1
.ends
"""


def test_sampling_capacitance_and_its_noise():
    capacitance = model_fit.sampling_capacitance(SAMPLE_SUB)
    assert capacitance["inp"] == pytest.approx(2 * 1.5e-3 * 16.3e-6 ** 2)
    assert capacitance["inn"] == pytest.approx(2 * 1.5e-3 * 100e-12)
    noise = model_fit.sampled_noise({"inp": 1e-12}, 27, 0.5, 10)
    assert noise == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-12) / 5)


def test_sampling_capacitance_needs_its_cell():
    with pytest.raises(ValueError):
        model_fit.sampling_capacitance(SAMPLE_SUB.replace("sample_sub", "other"))
    with pytest.raises(ValueError):
        model_fit.sampling_capacitance(SAMPLE_SUB.replace("inn", "inx"))


def test_figures_must_be_present_and_numbers(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("gain_ac = 9.5\ni_cs = 2e-5\n")
    assert model_fit.read_figures(path, ["gain_ac"])["i_cs"] == 2e-5
    with pytest.raises(ValueError):
        model_fit.read_figures(path, ["z_side"])
    path.write_text("gain_ac = nine\n")
    with pytest.raises(ValueError):
        model_fit.read_figures(path, ["gain_ac"])


def record(seed, draw, error, failed=0):
    return (f"calibration seed {seed} draw {draw} code 33 half 1 fail {failed} verify 1 "
            f"error_pct {error:.4f} chord_error_pct {error - 0.2:.4f}\n")


def test_calibration_summary_takes_the_worst_either_order(tmp_path):
    errors = [0.1 * i for i in range(100)] + [-12.0]
    for ordered in (errors, list(reversed(errors))):
        path = tmp_path / "calibration.log"
        path.write_text("".join(record(seed, 1, error) for seed, error in enumerate(ordered)))
        summary = calibration_errors.summary(calibration_errors.read(path, 101))
        assert summary["cal_error_worst_pct"] == pytest.approx(12.0)
        assert summary["cal_error_p99_pct"] == pytest.approx(9.9)
        assert summary["cal_beyond_2pct"] == 80


def test_calibration_log_must_be_whole(tmp_path):
    path = tmp_path / "calibration.log"
    path.write_text(record(1, 1, 0.2) + record(2, 1, 0.3))
    with pytest.raises(ValueError):
        calibration_errors.read(path, 3)
    path.write_text(record(1, 1, 0.2) + record(1, 1, 0.3))
    with pytest.raises(ValueError):
        calibration_errors.read(path, 2)
    path.write_text(record(1, 1, 0.2) + "calibration seed 2 draw 1 code 33 half 1 fail 0\n")
    with pytest.raises(ValueError):
        calibration_errors.read(path, 2)


def noise_logs(tmp_path, noisy_chords, quiet_chords):
    noisy, quiet = tmp_path / "votes.log", tmp_path / "quiet.log"
    noisy.write_text("".join(record(seed, draw, chord + 0.2) for seed, draw, chord in noisy_chords))
    quiet.write_text("".join(record(1, draw, chord + 0.2) for draw, chord in quiet_chords))
    return (calibration_errors.read(noisy, len(noisy_chords)),
            calibration_errors.read(quiet, len(quiet_chords)))


def test_noise_effect_against_the_same_draw_either_order(tmp_path):
    chords = [(1, 1, 0.1), (2, 1, 0.5), (1, 2, -0.3), (2, 2, -0.3)]
    for ordered in (chords, list(reversed(chords))):
        results, quiet = noise_logs(tmp_path, ordered, [(1, 0.1), (2, -0.3)])
        effect = calibration_errors.noise_effect(results, quiet, 0.25)
        # changes 0, 0.4, 0, 0: rms 0.2; the magnitude grew by 0.4 on one column only
        assert effect["noise_rms_pct"] == pytest.approx(0.2)
        assert effect["noise_p99_pct"] == pytest.approx(0.4)
        assert effect["holds"] == 1
        assert calibration_errors.noise_effect(results, quiet, 0.15)["holds"] == 0


def test_noise_effect_sign_and_missing_draw(tmp_path):
    # a chord that crosses zero changes by 0.4 but its error's magnitude does not grow
    results, quiet = noise_logs(tmp_path, [(1, 1, -0.2)], [(1, 0.2)])
    effect = calibration_errors.noise_effect(results, quiet, 1.0)
    assert effect["noise_rms_pct"] == pytest.approx(0.4)
    assert effect["noise_p99_pct"] == pytest.approx(0.0)
    results, quiet = noise_logs(tmp_path, [(1, 3, 0.1)], [(1, 0.1)])
    with pytest.raises(ValueError):
        calibration_errors.noise_effect(results, quiet, 1.0)


MISMATCH = """* ngspice mismatch parameters
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
"""

COMPARATOR = """.subckt preamp_oos inp inn outp outn azb vbn vdda vss
XM1 drain_n inp tail vss sg13_hv_nmos w=20u l=1u ng=4 m=1
XC1 outn drain_n cap_cmim w=8u l=8u m=1
XC2 outp drain_p cap_cmim w=8u l=8u m=1
XM3 outn azb level vdda sg13_hv_pmos w=1u l=0.4u ng=1 m=1
.ends
.subckt latch inp inn clk q qb vdda vss
XM2 dp inp tail vss sg13_hv_nmos w=8u l=1u ng=4 m=1
.ends
"""


def test_mismatch_coefficients_of_the_kit():
    coefficients = model_fit.mismatch_coefficients(MISMATCH)
    assert coefficients[("sg13_hv_nmos", "delvto")] == 0.007
    assert coefficients[("sg13_hv_pmos", "factuo")] == 0.004
    with pytest.raises(ValueError):
        model_fit.mismatch_coefficients(MISMATCH.replace("pmos_factuo", "pmos_other"))


def test_comparator_offset_adds_each_pair_twice():
    coefficients = model_fit.mismatch_coefficients(MISMATCH)
    # the latch's input pair: 1 V per V at its threshold, 7 mV / sqrt(8) a device
    sigma, parts = model_fit.comparator_offset([("latch", "xm2", "delvto", 0.01, 0.01)], COMPARATOR, coefficients)
    assert sigma == pytest.approx(math.sqrt(2) * 0.007 / math.sqrt(8))
    # a switch's injection of 20 uV for 10 mV, beside it; the sign of a change does not count
    rows = [("latch", "xm2", "delvto", 0.01, 0.01), ("preamp_oos", "xm3", "delvto", -20e-6, 0.01)]
    sigma, parts = model_fit.comparator_offset(rows, COMPARATOR, coefficients)
    switch = math.sqrt(2) * 2e-3 * 0.0045 / math.sqrt(0.4)
    assert parts["preamp_oos_xm3_delvto"] == pytest.approx(switch)
    assert sigma == pytest.approx(math.hypot(math.sqrt(2) * 0.007 / math.sqrt(8), switch))


def test_comparator_offset_needs_its_devices():
    coefficients = model_fit.mismatch_coefficients(MISMATCH)
    with pytest.raises(ValueError):
        model_fit.comparator_offset([("latch", "xm9", "delvto", 0.01, 0.01)], COMPARATOR, coefficients)
    with pytest.raises(ValueError):
        model_fit.comparator_offset([("preamp", "xm1", "delvto", 0.01, 0.01)], COMPARATOR, coefficients)


def test_sensitivities_must_be_whole(tmp_path):
    path = tmp_path / "sensitivities.txt"
    path.write_text("latch xm2 delvto 0.0098 0.01\npreamp_oos xm3 delvto -2e-05 0.01\n")
    assert model_fit.read_sensitivities(path)[1] == ("preamp_oos", "xm3", "delvto", -2e-05, 0.01)
    path.write_text("latch xm2 delvto 0.0098\n")
    with pytest.raises(ValueError):
        model_fit.read_sensitivities(path)
    path.write_text("latch xm2 vth 0.0098 0.01\n")
    with pytest.raises(ValueError):
        model_fit.read_sensitivities(path)
    path.write_text("")
    with pytest.raises(ValueError):
        model_fit.read_sensitivities(path)


def test_comparator_noise_is_what_the_latch_adds():
    frequency = [1e4 * 10 ** (i / 10) for i in range(41)]
    chain = [250 / math.sqrt(1 + (f / 5e6) ** 2) for f in frequency]
    source = [3e-7] * len(frequency)
    own = 8e-6
    latch = [math.sqrt((g * s) ** 2 + own ** 2) for g, s in zip(chain, source)]
    band = math.sqrt(own ** 2 * (frequency[-1] - frequency[0]))
    assert model_fit.comparator_noise(frequency, latch, source, frequency, chain) == pytest.approx(band, rel=1e-3)
    # the ac sweep's points lie a little off the noise run's, and its response is interpolated
    shifted = [0.99 * frequency[0]] + [1.003 * f for f in frequency[1:]]
    response = [250 / math.sqrt(1 + (f / 5e6) ** 2) for f in shifted]
    assert model_fit.comparator_noise(frequency, latch, source, shifted, response) == pytest.approx(band, rel=0.02)


def test_comparator_noise_refuses_a_latch_quieter_than_its_inputs():
    frequency = [1e4 * 10 ** (i / 10) for i in range(41)]
    chain = [250.0] * len(frequency)
    with pytest.raises(ValueError):
        model_fit.comparator_noise(frequency, [1e-5] * 41, [1e-7] * 41, frequency, chain)
    with pytest.raises(ValueError):
        model_fit.comparator_noise(frequency, [1e-5] * 40, [1e-8] * 41, frequency, chain)
    with pytest.raises(ValueError):
        model_fit.comparator_noise(frequency, [1e-5] * 41, [1e-8] * 41, frequency[5:], chain[5:])


def test_decision_noise_counts_the_band_twice_beside_the_frozen_ktc():
    capacitance = model_fit.coupling_capacitance(COMPARATOR)
    assert capacitance["outp"] == pytest.approx(1.5e-3 * 64e-12)
    frozen = 2 * 1.380649e-23 * 300.15 / (1.5e-3 * 64e-12)
    assert model_fit.decision_noise(50e-6, capacitance, 27) == pytest.approx(math.sqrt(2 * 50e-6 ** 2 + frozen))
    with pytest.raises(ValueError):
        model_fit.coupling_capacitance(COMPARATOR.replace("XC2 outp", "XC2 other"))


def test_temperature_coefficient_is_a_least_squares_slope():
    temperatures = [-40.0, 27.0, 105.0]
    gains = [10 * (1 - 3.1e-4 * (t - 27)) for t in temperatures]
    assert model_fit.temperature_coefficient(temperatures, gains) == pytest.approx(-3.1e-4)
    # a middle point off the line moves the slope only through the mean
    bent = [gains[0], gains[1] + 0.03, gains[2]]
    slope = model_fit.temperature_coefficient(temperatures, bent)
    assert slope == pytest.approx(-3.1e-4 * 10 / 10.03, rel=0.02)
    assert model_fit.temperature_coefficient(temperatures[::-1], gains[::-1]) == pytest.approx(-3.1e-4)
    with pytest.raises(ValueError):
        model_fit.temperature_coefficient([-40.0, 105.0], gains[::2])
    with pytest.raises(ValueError):
        model_fit.temperature_coefficient([27.0, 27.0], gains[:2])


def bootstrap_logs(tmp_path, moved_draws, draws=64, seeds=20, change=0.4):
    # every seed of a moved draw changes its chord by change, the others not at all
    chords = [(seed, draw, change if draw in moved_draws else 0.0)
              for draw in range(1, draws + 1) for seed in range(1, seeds + 1)]
    return noise_logs(tmp_path, chords, [(draw, 0.0) for draw in range(1, draws + 1)])


def test_standard_errors_vanish_for_equal_draws(tmp_path):
    results, quiet = bootstrap_logs(tmp_path, moved_draws=range(1, 65))
    errors = calibration_errors.standard_errors(results, quiet, resamples=200)
    assert errors["noise_rms_se_pct"] == pytest.approx(0.0, abs=1e-12)
    assert errors["cal_error_p99_se_pct"] == pytest.approx(0.0, abs=1e-12)


def test_standard_error_of_the_rms_over_draws(tmp_path):
    # half the draws moved: rms = 0.4 sqrt(p) with p the moved share, whose standard error
    # over 64 draws is sqrt(p (1 - p) / 64), so the rms's is 0.4 sqrt(0.25 / 64) / (2 sqrt(0.5))
    expected = 0.4 * math.sqrt(0.25 / 64) / (2 * math.sqrt(0.5))
    for moved in (range(1, 33), range(33, 65)):
        results, quiet = bootstrap_logs(tmp_path, moved_draws=moved)
        errors = calibration_errors.standard_errors(results, quiet, resamples=2000)
        assert errors["noise_rms_se_pct"] == pytest.approx(expected, rel=0.1)
        assert calibration_errors.standard_errors(results, quiet, resamples=2000) == errors


def test_holding_needs_two_standard_errors_of_margin(tmp_path):
    results, quiet = bootstrap_logs(tmp_path, moved_draws=range(1, 33))
    figures = calibration_errors.judged(results, quiet, 0.3)
    rms, error = figures["noise_rms_pct"], figures["noise_rms_se_pct"]
    assert rms == pytest.approx(0.4 * math.sqrt(0.5))
    assert figures["holds"] == 0
    assert calibration_errors.judged(results, quiet, rms + 1.9 * error)["holds"] == 0
    assert calibration_errors.judged(results, quiet, rms + 2.1 * error)["holds"] == 1


def test_bootstrap_needs_draws_with_a_reference(tmp_path):
    results, quiet = noise_logs(tmp_path, [(1, 1, 0.1), (2, 1, 0.2)], [(1, 0.1)])
    with pytest.raises(ValueError):
        calibration_errors.standard_errors(results, quiet)
    results, quiet = noise_logs(tmp_path, [(1, 1, 0.1), (1, 2, 0.2)], [(1, 0.1)])
    with pytest.raises(ValueError):
        calibration_errors.standard_errors(results, quiet)
