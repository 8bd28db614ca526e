import numpy as np
import pytest

from firsigma import spectrum

POINTS = 2 ** 16


def tone_with_noise(amplitude, sigma, signal_bin, seed_name):
    rng = np.random.default_rng(int.from_bytes(seed_name.encode(), "little"))
    n = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / POINTS + 0.3) + sigma * rng.standard_normal(POINTS)


def expected_snr_db(amplitude, sigma):
    top = spectrum.band_bins(POINTS)
    inband_noise = sigma ** 2 * 2 * (top + 1 - spectrum.DC_BINS) / POINTS
    return 10 * np.log10(amplitude ** 2 / 2 / inband_noise)


def test_sine_in_white_noise_gives_its_snr():
    signal_bin = spectrum.coherent_bin(150e3, POINTS)
    record = tone_with_noise(2.83, 2e-3, signal_bin, "spectrum known answer")
    result = spectrum.sndr(record)
    assert result["signal_bin"] == signal_bin
    assert result["signal_power"] == pytest.approx(2.83 ** 2 / 2, rel=1e-3)
    assert result["sndr_db"] == pytest.approx(expected_snr_db(2.83, 2e-3), abs=0.5)


def test_twice_the_noise_power_reads_3_db_lower():
    signal_bin = spectrum.coherent_bin(150e3, POINTS)
    quiet = spectrum.sndr(tone_with_noise(1.0, 1e-3, signal_bin, "quiet"))["sndr_db"]
    loud = spectrum.sndr(tone_with_noise(1.0, 1e-3 * np.sqrt(2), signal_bin, "loud"))["sndr_db"]
    assert quiet - loud == pytest.approx(3.01, abs=0.5)
    assert loud == pytest.approx(expected_snr_db(1.0, 1e-3 * np.sqrt(2)), abs=0.5)


def test_noise_out_of_band_does_not_count():
    signal_bin = spectrum.coherent_bin(100e3, POINTS)
    n = np.arange(POINTS)
    record = tone_with_noise(1.0, 1e-3, signal_bin, "out of band")
    clean = spectrum.sndr(record)["sndr_db"]
    record += 0.1 * np.sin(2 * np.pi * 5001 * n / POINTS)
    assert spectrum.sndr(record)["sndr_db"] == pytest.approx(clean, abs=0.05)


def test_a_harmonic_in_band_counts_as_distortion():
    signal_bin = spectrum.coherent_bin(100e3, POINTS)
    n = np.arange(POINTS)
    record = np.sin(2 * np.pi * signal_bin * n / POINTS) + 1e-3 * np.sin(2 * np.pi * 3 * signal_bin * n / POINTS)
    record += 1e-6 * np.random.default_rng(3).standard_normal(POINTS)
    assert spectrum.sndr(record)["sndr_db"] == pytest.approx(60.0, abs=0.1)


def test_short_garbled_or_empty_records_fail():
    signal_bin = spectrum.coherent_bin(150e3, POINTS)
    record = tone_with_noise(1.0, 1e-3, signal_bin, "garbled")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(record[:512])
    record[100] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(record)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(np.zeros(POINTS))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(np.ones((POINTS, 2)))


def test_a_signal_bin_out_of_band_fails():
    record = tone_with_noise(1.0, 1e-3, 301, "bin")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(record, signal_bin=3000)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_bin(10.0, POINTS)
