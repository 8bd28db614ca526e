"""SNDR and in-band spectra of an output record."""
import numpy as np

SAMPLE_RATE = 20e6
SIGNAL_BAND = 625e3
MIN_POINTS = 1024
# Hann leakage of a coherent tone reaches one bin either side; two more are set aside for
# a tone that is a little off its bin
SIGNAL_HALF_WIDTH = 3
DC_BINS = 3


class SpectrumError(ValueError):
    """A record that gives no spectrum or no SNDR."""


def coherent_bin(frequency_hz, points, sample_rate=SAMPLE_RATE):
    """Odd bin nearest a frequency, so that the tone has whole cycles in the record and visits many codes."""
    if points < MIN_POINTS:
        raise SpectrumError(f"{points} points is too short a record")
    target = frequency_hz / sample_rate * points
    odd = int(2 * np.floor(target / 2) + 1)
    if odd <= DC_BINS + SIGNAL_HALF_WIDTH:
        raise SpectrumError(f"{frequency_hz:.4g} Hz is too close to DC for {points} points")
    return odd


def band_bins(points, sample_rate=SAMPLE_RATE, band=SIGNAL_BAND):
    """Highest bin inside the signal band."""
    return int(np.floor(band / sample_rate * points))


def power_spectrum(record):
    """One-sided power in each bin of a Hann-windowed record, scaled so that bins add to power."""
    x = np.asarray(record, dtype=float)
    if x.ndim != 1:
        raise SpectrumError("a record is one column of samples")
    if len(x) < MIN_POINTS:
        raise SpectrumError(f"{len(x)} samples is too short a record; at least {MIN_POINTS} are needed")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("the record holds a non-number")
    window = np.hanning(len(x) + 1)[:-1]
    spectrum = np.fft.rfft((x - x.mean()) * window)
    power = np.abs(spectrum) ** 2 / (np.sum(window ** 2) * len(x))
    power[1:] *= 2
    return power


def band_noise(power, top, signal_slice):
    """In-band power outside the DC and signal bins, with the signal's bins filled in at the mean density."""
    noise_mask = np.zeros(len(power), dtype=bool)
    noise_mask[DC_BINS:top + 1] = True
    noise_mask[signal_slice] = False
    noise_power = float(np.sum(power[noise_mask])) * (top + 1 - DC_BINS) / np.count_nonzero(noise_mask)
    if not noise_power > 0:
        raise SpectrumError("the record has no noise in band, so its SNDR is unbounded")
    return noise_power


def sndr(record, signal_bin=None, sample_rate=SAMPLE_RATE, band=SIGNAL_BAND):
    """SNDR in dB over the band, the signal bin and the powers of signal and noise (units of record squared).

    The signal is the largest bin in band unless given. Noise and distortion
    are every other in-band bin above the DC bins, and the few bins set aside
    around the signal are filled in at the mean noise density.
    """
    power = power_spectrum(record)
    points = len(np.asarray(record))
    top = band_bins(points, sample_rate, band)
    if top <= DC_BINS + 2 * SIGNAL_HALF_WIDTH + 1:
        raise SpectrumError(f"{points} points leave too few bins in the band")
    if signal_bin is None:
        signal_bin = DC_BINS + int(np.argmax(power[DC_BINS:top + 1]))
    if not DC_BINS + SIGNAL_HALF_WIDTH <= signal_bin <= top - SIGNAL_HALF_WIDTH:
        raise SpectrumError(f"signal bin {signal_bin} is not inside the band (bins {DC_BINS} to {top})")
    signal_slice = slice(signal_bin - SIGNAL_HALF_WIDTH, signal_bin + SIGNAL_HALF_WIDTH + 1)
    signal_power = float(np.sum(power[signal_slice]))
    noise_power = band_noise(power, top, signal_slice)
    if not signal_power > noise_power:
        raise SpectrumError("no signal stands above the in-band noise")
    return {"sndr_db": 10 * np.log10(signal_power / noise_power), "signal_bin": int(signal_bin),
            "signal_power": signal_power, "noise_power": noise_power}


def spectrum_db(record, full_scale_power, sample_rate=SAMPLE_RATE):
    """Frequencies and the power of each bin in dB relative to a full-scale power, for plots."""
    power = power_spectrum(record)
    freq = np.arange(len(power)) * sample_rate / len(np.asarray(record))
    return freq, 10 * np.log10(np.maximum(power, 1e-30) / full_scale_power)
