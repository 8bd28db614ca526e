import numpy as np
import pytest

from firsigma import linearity, spectrum
from firsigma.linearity import LinearityError

POINTS = 2 ** 14


def test_sinc2_mean_weights_the_middle_of_the_record():
    assert linearity.mean_fs(np.full(POINTS, 2.0)) == pytest.approx(0.5)
    assert linearity.mean_fs(np.full(POINTS, -3.0)) == pytest.approx(-0.75)
    middle = np.zeros(POINTS)
    middle[POINTS // 2 - 1] = 4.0
    end = np.zeros(POINTS)
    end[0] = 4.0
    # the triangle's peak weight is POINTS / 2 against 1 at its ends, over a sum of (POINTS / 2)(POINTS / 2 + 1)
    assert linearity.mean_fs(middle) == pytest.approx(1 / (POINTS / 2 + 1))
    assert linearity.mean_fs(end) == pytest.approx(2 / POINTS / (POINTS / 2 + 1))


def test_a_garbled_record_gives_no_mean():
    with pytest.raises(LinearityError):
        linearity.mean_fs(np.zeros(POINTS - 1))
    codes = np.zeros(POINTS)
    codes[7] = np.nan
    with pytest.raises(LinearityError):
        linearity.mean_fs(codes)


def test_inband_noise_of_white_codes():
    rng = np.random.default_rng(int.from_bytes(b"white codes", "little"))
    sigma = 0.1
    codes = 1.0 + sigma * rng.standard_normal(POINTS)
    top = spectrum.band_bins(POINTS)
    expected = 10 * np.log10(sigma ** 2 * 2 * (top + 1 - spectrum.DC_BINS) / POINTS / linearity.FULL_SCALE_POWER)
    assert linearity.inband_noise_dbfs(codes) == pytest.approx(expected, abs=0.3)
    assert linearity.inband_noise_dbfs(2 * codes) == pytest.approx(expected + 6.02, abs=0.3)
    with pytest.raises(LinearityError):
        linearity.inband_noise_dbfs(np.full(POINTS, 2.0))


def test_line_fit_gives_gain_offset_and_deviations():
    inputs = np.linspace(-1, 1, 41)
    bump = np.where(inputs == 0.5, 0.001, 0.0)
    gain, offset, deviation = linearity.line_fit(inputs, 1.01 * inputs + 0.002 + bump)
    assert gain == pytest.approx(1.01, abs=1e-4)
    assert offset == pytest.approx(0.2 + 0.1 / 41, abs=1e-4)
    assert deviation[inputs == 0.5][0] == pytest.approx(0.1 - 0.1 / 41, abs=2e-3)
    with pytest.raises(LinearityError):
        linearity.line_fit(inputs[:2], inputs[:2])
    with pytest.raises(LinearityError):
        linearity.line_fit(inputs, np.where(inputs == 0, np.nan, inputs))


@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.2], (-0.3, 0.0)), ([0.1, 0.3, -0.2], (0.3, 0.0))])
def test_the_worst_deviation_keeps_its_sign(values, expected):
    assert linearity.worst_deviation([-0.5, 0.0, 0.5], values) == pytest.approx(expected)


def sweep_noise(inputs, low_from, high_from):
    noise = np.full(len(inputs), -62.0)
    noise[inputs >= high_from - 1e-9] = -55.0
    noise[inputs <= low_from + 1e-9] = -55.0
    return noise


@pytest.mark.parametrize("low_from, high_from, expected", [(-0.95, 0.85, (-0.9, 0.8)), (-0.85, 0.95, (-0.8, 0.9))])
def test_overload_starts_where_the_noise_rises(low_from, high_from, expected):
    inputs = np.round(np.linspace(-1, 1, 41), 6)
    low, high, reference = linearity.overload_limits(inputs, sweep_noise(inputs, low_from, high_from))
    assert (low, high) == pytest.approx(expected)
    assert reference == pytest.approx(-62.0)


def test_no_overload_keeps_the_whole_sweep_and_a_noisy_middle_fails():
    inputs = np.round(np.linspace(-1, 1, 41), 6)
    assert linearity.overload_limits(inputs, np.full(41, -62.0))[:2] == (-1.0, 1.0)
    noise = np.full(41, -62.0)
    noise[20] = -50.0
    with pytest.raises(LinearityError):
        linearity.overload_limits(inputs, noise)
    with pytest.raises(LinearityError):
        linearity.overload_limits(inputs[::-1], noise)
    with pytest.raises(LinearityError):
        linearity.overload_limits(inputs, noise[:-1])
