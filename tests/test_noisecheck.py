import numpy as np
import pytest

from firsigma.noisecheck import NoiseCheckError, inband_from_samples, pwl_shape, pwl_text, seeded_pwl


def integrated(sequence, gain):
    return np.concatenate([[0.3], 0.3 + gain * np.cumsum(sequence)])


def test_a_tone_in_band_gives_half_its_amplitude_squared():
    count = 1024
    n = np.arange(count)
    # bin 16 of 1024 at 20 MS/s is 312.5 kHz, inside the 625 kHz band
    tone = 2e-3 * np.cos(2 * np.pi * 16 * n / count)
    inband, _ = inband_from_samples(integrated(tone, 0.5), 0.5)
    assert inband == pytest.approx(2e-6, rel=1e-9)
    # bin 64 is 1.25 MHz, outside the band
    outside, flat = inband_from_samples(integrated(2e-3 * np.cos(2 * np.pi * 64 * n / count), 0.5), 0.5)
    assert outside < 1e-12
    assert flat == pytest.approx(2e-6 / 16, rel=1e-9)


def test_white_sequence_lands_in_band_divided_by_osr():
    sequence = np.random.default_rng(3).normal(0, 1e-3, 16384)
    inband, flat = inband_from_samples(integrated(sequence, 0.5), 0.5)
    assert flat == pytest.approx(1e-6 / 16, rel=0.03)
    assert inband == pytest.approx(1e-6 / 16, rel=0.1)
    # the gain is taken out once: reading the same record with gain 1 gives a quarter
    assert inband_from_samples(integrated(sequence, 0.5), 1.0)[0] == pytest.approx(inband / 4, rel=1e-9)


def test_seeded_pwl_has_the_density_asked_for():
    # resample the PWL finely and average periodograms; below a tenth of 1/step sinc^4 is within 3 %
    step = 1e-9
    times, values = seeded_pwl(100e-9, step, 2 ** 15 * step, seed=11)
    fine = np.arange(0, times[-1], step / 4)
    wave = np.interp(fine, times, values)
    segment = 4096
    pieces = wave[: len(wave) // segment * segment].reshape(-1, segment)
    spectra = 2 * np.abs(np.fft.rfft(pieces, axis=1)) ** 2 / (segment / (step / 4))
    freq = np.fft.rfftfreq(segment, step / 4)
    low = (freq > 0) & (freq < 0.1 / step)
    assert np.mean(spectra.mean(axis=0)[low] / pwl_shape(freq[low], step)) == pytest.approx(1e-14, rel=0.05)
    again = seeded_pwl(100e-9, step, 2 ** 15 * step, seed=11)[1]
    assert np.array_equal(values, again)


def test_pwl_text_keeps_every_pair():
    times, values = seeded_pwl(1e-9, 1e-9, 20e-9, seed=1)
    text = pwl_text(times, values)
    assert len(text.split()) == 2 * len(times) + len(text.splitlines())
    assert text.splitlines()[0].startswith("+ 0.00000e+00 ")


def test_short_or_broken_records_fail():
    with pytest.raises(NoiseCheckError):
        inband_from_samples(np.zeros(10), 0.5)
    with pytest.raises(NoiseCheckError):
        inband_from_samples(np.full(100, np.nan), 0.5)
    with pytest.raises(NoiseCheckError):
        inband_from_samples(np.zeros(100), 0.0)
    with pytest.raises(NoiseCheckError):
        seeded_pwl(-1e-9, 1e-9, 1e-6, seed=1)
