import numpy as np
import pytest

from firsigma import spectrum, tones
from firsigma.spectrum import SpectrumError

POINTS = 2 ** 16
SIGNAL_BIN = spectrum.coherent_bin(100e3, POINTS)


def record(amplitude, sigma, seed_name, harmonics=None):
    rng = np.random.default_rng(int.from_bytes(seed_name.encode(), "little"))
    n = np.arange(POINTS)
    x = amplitude * np.sin(2 * np.pi * SIGNAL_BIN * n / POINTS + 0.3) + sigma * rng.standard_normal(POINTS)
    for k, dbc in (harmonics or {}).items():
        x += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * k * SIGNAL_BIN * n / POINTS + 0.1 * k)
    return x


def expected_snr_db(amplitude, sigma):
    top = spectrum.band_bins(POINTS)
    return 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * 2 * (top + 1 - spectrum.DC_BINS) / POINTS))


def test_a_tone_below_the_noise_reads_its_negative_sndr():
    low = tones.level_sndr(record(1e-3, 1e-2, "below the noise"), SIGNAL_BIN)["sndr_db"]
    assert expected_snr_db(1e-3, 1e-2) < -10
    assert low == pytest.approx(expected_snr_db(1e-3, 1e-2), abs=1.0)
    double = tones.level_sndr(record(2e-3, 1e-2, "below the noise"), SIGNAL_BIN)["sndr_db"]
    assert double - low == pytest.approx(6.02, abs=1.0)


def test_the_noise_under_a_small_tone_is_taken_out():
    # the noise in the tone's own bins is about 0.4 of its power, averaged over eight records
    powers = [tones.level_sndr(record(1e-3, 3e-2, f"noise under the tone {k}"), SIGNAL_BIN)["signal_power"]
              for k in range(8)]
    assert np.mean(powers) == pytest.approx(1e-6 / 2, rel=0.2)


def test_a_large_tone_agrees_with_the_plain_sndr():
    x = record(2.83, 2e-3, "large tone")
    assert tones.level_sndr(x, SIGNAL_BIN)["sndr_db"] == pytest.approx(spectrum.sndr(x)["sndr_db"], abs=0.05)


def test_a_tone_that_is_not_there_fails():
    with pytest.raises(SpectrumError):
        tones.level_sndr(record(0.0, 1e-3, "no tone"), SIGNAL_BIN)
    with pytest.raises(SpectrumError):
        tones.level_sndr(record(1.0, 1e-3, "out of band"), POINTS // 4)
    garbled = record(1.0, 1e-3, "garbled")
    garbled[100] = np.nan
    with pytest.raises(SpectrumError):
        tones.level_sndr(garbled, SIGNAL_BIN)


def test_harmonics_fold_about_half_the_clock_rate():
    assert tones.harmonic_bins(100, 1024, 3) == [200, 300, 400]
    assert tones.harmonic_bins(300, 1024, 2) == [424, 124]


@pytest.mark.parametrize("third, fifth, worst", [(-60, -70, 3), (-70, -60, 5)])
def test_thd_adds_the_harmonics_and_sfdr_takes_the_worst(third, fifth, worst):
    found = tones.distortion(record(2.0, 1e-4, "harmonics", {3: third, 5: fifth}), SIGNAL_BIN)
    assert found["thd_resolved"]
    assert found["thd_db"] == pytest.approx(10 * np.log10(10 ** (third / 10) + 10 ** (fifth / 10)), abs=0.1)
    assert found["harmonic_dbc"][1] == pytest.approx(third, abs=0.1)
    assert found["harmonic_dbc"][3] == pytest.approx(fifth, abs=0.1)
    assert found["sfdr_db"] == pytest.approx(60, abs=0.1)
    assert found["spur_bin"] == worst * SIGNAL_BIN


def test_harmonics_under_the_noise_give_an_unresolved_bound():
    found = tones.distortion(record(2.0, 1e-3, "clean tone"), SIGNAL_BIN)
    assert not found["thd_resolved"]
    noise = 10 * np.log10(sum(10 ** (level / 10) for level in found["harmonic_noise_dbc"]))
    assert found["thd_db"] == pytest.approx(noise)
    assert found["sfdr_db"] < 100


def test_a_harmonic_out_of_band_fails():
    high = spectrum.coherent_bin(200e3, POINTS)
    with pytest.raises(SpectrumError):
        tones.distortion(record(1.0, 1e-4, "high tone"), high)


def test_dynamic_range_is_the_slope_one_line_through_the_low_levels():
    levels = np.array([-80, -70, -60, -50, -40, -20, -3, 0], dtype=float)
    sndr = levels + np.array([70, 71, 69, 70, 64, 70, 70, 50], dtype=float)
    value, spread = tones.dynamic_range(levels, sndr)
    assert value == pytest.approx(70.0)
    assert spread == pytest.approx(1.0)
    with pytest.raises(SpectrumError):
        tones.dynamic_range(levels[3:], sndr[3:])
    sndr[0] = np.nan
    with pytest.raises(SpectrumError):
        tones.dynamic_range(levels, sndr)
    with pytest.raises(SpectrumError):
        tones.dynamic_range(levels, sndr[:-1])
