import numpy as np
import pytest

from firsigma import budget

AMPLITUDE = 10 ** (-3 / 20)


def test_ideal_loop_has_a_second_order_ntf():
    z = np.exp(1j * np.array([0.01, 0.3, 2.0]))
    assert np.allclose(budget.ntf(z, budget.loop_coefficients()), (1 - 1 / z) ** 2)


def test_quantization_at_osr_16_matches_the_closed_form():
    band = np.pi / 16
    exact = 16 * (3 * band / 8 - np.sin(band) / 2 + np.sin(2 * band) / 16) / np.pi / 12
    assert budget.quantization_power() == pytest.approx(exact, rel=1e-4)
    # pi^4 / (5 OSR^5) / 12 is the usual small-band form, and 4 LSB^2 of carrier gives about -64 dBc
    assert budget.quantization_power() == pytest.approx(np.pi ** 4 / (5 * 16 ** 5) / 12, rel=0.02)
    assert budget.dbc(budget.quantization_power(), AMPLITUDE) == pytest.approx(-64.1, abs=0.1)


def test_carrier_and_dbc():
    assert budget.carrier_power(0.5) == pytest.approx(2.0)
    assert budget.dbc(2e-6, 0.5) == pytest.approx(-60.0)
    with pytest.raises(budget.BudgetError):
        budget.dbc(0.0, 0.5)
    with pytest.raises(budget.BudgetError):
        budget.carrier_power(1.5)


def test_leakage_follows_the_charge_equation():
    # A = 100, k = 0.5: (1 + 0.01) / (1 + 0.015) and 0.5 / 1.015
    assert budget.leakage(40.0, 0.5) == pytest.approx(1.01 / 1.015)
    assert budget.finite_gain(40.0, 0.5) == pytest.approx(0.5 / 1.015)
    assert budget.leakage(200.0, 2.0) == pytest.approx(1.0)


def linear_loop_inband(coefficients, seed_name, points=2 ** 16):
    """In-band power of v for u = 0 and white uniform q, by the model's own recursion."""
    a1, a2, k1, k2, p1, p2 = coefficients
    q = np.random.default_rng(int.from_bytes(seed_name.encode(), "little")).uniform(-0.5, 0.5, points)
    v = np.empty(points)
    x1 = x2 = 0.0
    for n in range(points):
        v[n] = a1 * x1 + a2 * x2 + q[n]
        x1, x2 = p1 * x1 - k1 * v[n], p2 * x2 + k2 * x1
    # Hann window, since a shaped spectrum leaks into the band through a plain one
    window = np.hanning(points + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(v * window)) ** 2 * 2 / (points * np.sum(window ** 2))
    return float(np.sum(spectrum[1:points // 32 + 1]))


def test_ntf_matches_the_recursion_with_leaky_integrators():
    for name, coefficients in (("ideal", budget.loop_coefficients()),
                               ("leaky", budget.loop_coefficients(ota1_gain_db=20.0, ota2_gain_db=25.0)),
                               ("adder", budget.loop_coefficients({"u": 0.1, "x1": 0.3, "x2": 0.12, "ref": 0.1}))):
        expected = budget.quantization_power(coefficients)
        assert linear_loop_inband(coefficients, name) == pytest.approx(expected, rel=0.08), name


def test_low_ota1_gain_adds_power_and_the_two_otas_differ():
    quantization = budget.quantization_power()
    high = budget.coefficient_power(budget.loop_coefficients(ota1_gain_db=60.0, ota2_gain_db=60.0))
    low = budget.coefficient_power(budget.loop_coefficients(ota1_gain_db=20.0))
    assert abs(high) < 1e-2 * quantization
    # the NTF zero moves to about 1 - 1.5/A = 0.85, which adds roughly a third of the ideal power
    assert low == pytest.approx(0.38 * quantization, rel=0.05)
    other = budget.coefficient_power(budget.loop_coefficients(ota2_gain_db=20.0))
    assert other == pytest.approx(0.61 * quantization, rel=0.05)


def test_settling_residue_scales_the_gain_and_the_pole():
    a1, a2, k1, k2, p1, p2 = budget.loop_coefficients(settle1_residue=0.1)
    assert (k1, p1, k2, p2) == pytest.approx((0.45, 1.0, 2.0, 1.0))
    a1, a2, k1, k2, p1, p2 = budget.loop_coefficients(ota1_gain_db=40.0, settle1_residue=0.1)
    assert p1 == pytest.approx(0.9 * 1.01 / 1.015 + 0.1)
    with pytest.raises(budget.BudgetError):
        budget.loop_coefficients(settle2_residue=1.0)


def test_adder_ratios_set_a1_and_a2():
    coefficients = budget.loop_coefficients({"u": 0.1, "x1": 0.3, "x2": 0.1, "ref": 0.1})
    assert coefficients[:2] == pytest.approx((3.0, 1.0))
    z = np.exp(0.2j)
    w = 1 / z
    assert budget.ntf(z, coefficients) == pytest.approx((1 - w) ** 2 / (1 - 0.5 * w + 0.5 * w * w))
    with pytest.raises(budget.BudgetError):
        budget.loop_coefficients({"u": 0.1, "x1": 0.3, "x2": 0.1, "ref": 0.0})


def test_noise_power_in_lsb():
    assert budget.noise_power(150e3) == pytest.approx(1.0)
    assert budget.noise_power(2 * 150e3) == pytest.approx(4.0)


def test_threshold_shifts_add_their_square_weighted_by_density():
    # a uniform input of density 1/8 per LSB over the range: the added variance is sum d^2 / 8
    shifts = np.array([0.1, -0.1, 0.0, 0.0, 0.2, 0.0, 0.0, -0.2])
    rng = np.random.default_rng(int.from_bytes(b"threshold shifts", "little"))
    y = rng.uniform(-4, 4, 400000)

    def error_variance(thresholds):
        codes = np.sum(y[:, None] > thresholds[None, :], axis=1) - 4
        return np.mean((codes - y) ** 2)

    measured = error_variance(budget.THRESHOLDS + shifts) - error_variance(budget.THRESHOLDS)
    assert measured == pytest.approx(np.sum(shifts ** 2) / 8, rel=0.05)
    # the budget's own weighting, with the same shifts, is of that size and a common shift adds nothing
    added = budget.offset_variance(shifts, 0.7)
    assert 0.3 * np.sum(shifts ** 2) / 8 < added < 3 * np.sum(shifts ** 2) / 8
    assert budget.offset_variance(np.full(8, 0.2), 0.7) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(budget.BudgetError):
        budget.offset_variance(shifts[:7], 0.7)


def test_offsets_in_lsb_use_the_tap_gain():
    assert budget.offsets_in_lsb([1.5], 0.1)[0] == pytest.approx(0.1)
    assert budget.offsets_in_lsb([1.5], 0.05)[0] == pytest.approx(0.2)


def test_code_probabilities_cover_the_codes():
    probability = budget.code_probabilities(AMPLITUDE)
    assert probability.sum() == pytest.approx(1.0)
    assert probability[4] > probability[0] and probability[4] > probability[8]
    assert probability[0] < 0.03 and probability[8] < 0.03
    assert probability[0] == pytest.approx(probability[8])


def test_selection_variance_of_random_subsets():
    # over uniform random subsets of c elements, var = c (M - c) / (M - 1) * mean(e^2);
    # the butterfly is no uniform shuffle but keeps each element's odds at c / M
    errors = np.array([1.0, -1.0, 0.5, -0.5, 0.25, -0.25, 0.0, 0.0])
    uniform = 4 * 4 / 7 * np.mean(errors ** 2)
    assert budget.selection_variance(errors, 4) == pytest.approx(uniform, rel=0.3)
    assert budget.selection_variance(errors, 0) == 0.0
    assert budget.selection_variance(errors, 8) == pytest.approx(0.0, abs=1e-24)


def test_half_percent_mismatch_gives_about_60_db_with_quantization():
    rng = np.random.default_rng(int.from_bytes(b"half percent", "little"))
    errors = rng.standard_normal(8)
    errors -= errors.mean()
    errors *= 0.005 / np.sqrt(np.mean(errors ** 2))
    total = budget.mismatch_power(errors, AMPLITUDE) + budget.quantization_power()
    assert -10 * np.log10(total / budget.carrier_power(AMPLITUDE)) == pytest.approx(60.0, abs=1.5)
    doubled = budget.mismatch_power(2 * errors, AMPLITUDE)
    assert doubled == pytest.approx(4 * budget.mismatch_power(errors, AMPLITUDE))


def test_estimate_error_falls_with_the_square_root_of_the_block():
    one = budget.estimate_error_rms(AMPLITUDE, 2 ** 22)
    four = budget.estimate_error_rms(AMPLITUDE, 2 ** 24)
    assert one == pytest.approx(2 * four)
    assert 2e-4 < one < 1e-3
    assert budget.residual_power(2 * one, AMPLITUDE) == pytest.approx(4 * budget.residual_power(one, AMPLITUDE))
