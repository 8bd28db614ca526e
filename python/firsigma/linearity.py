"""DC transfer of the modulator from long code records: sinc2 means, straight-line fit and overload."""
import numpy as np

from firsigma.decode import DecodeError, sinc2_weights
from firsigma.spectrum import DC_BINS, SIGNAL_BAND, band_bins, power_spectrum

FULL_SCALE_CODES = 4.0
FULL_SCALE_POWER = 8.0      # a full-scale sine, codes squared
OVERLOAD_RISE_DB = 3.0
REFERENCE_RANGE_FS = 0.5


class LinearityError(ValueError):
    """Records or sweeps that give no DC figure."""


def mean_fs(codes) -> float:
    """Sinc2-weighted mean of a whole record of codes (-4 to +4), as a fraction of full scale."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or not np.all(np.isfinite(codes)):
        raise LinearityError("a record is one column of finite codes")
    try:
        weights = sinc2_weights(len(codes))
    except DecodeError as error:
        raise LinearityError(str(error)) from error
    return float(np.dot(weights, codes) / weights.sum() / FULL_SCALE_CODES)


def inband_noise_dbfs(codes, band=SIGNAL_BAND) -> float:
    """In-band power of a DC record above the DC bins, in dB against a full-scale sine."""
    power = power_spectrum(codes)
    total = float(np.sum(power[DC_BINS:band_bins(len(np.asarray(codes)), band=band) + 1]))
    if not total > 0:
        raise LinearityError("the record has no in-band noise")
    return float(10 * np.log10(total / FULL_SCALE_POWER))


def overload_limits(inputs_fs, noise_dbfs, rise_db=OVERLOAD_RISE_DB):
    """Least and greatest inputs before the loop overloads, and the reference noise.

    The reference is the median in-band noise of the inputs within half of
    full scale. Walking out from zero on each side, the loop overloads at the
    first input whose noise is more than rise_db above it; the limits are the
    inputs just inside, or the ends of the sweep when no point overloads.
    """
    inputs = np.asarray(inputs_fs, dtype=float)
    noise = np.asarray(noise_dbfs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != noise.shape or not np.all(np.isfinite(noise)):
        raise LinearityError("inputs and noise do not pair up")
    if np.any(np.diff(inputs) <= 0):
        raise LinearityError("the inputs do not rise")
    middle = np.abs(inputs) <= REFERENCE_RANGE_FS
    if np.count_nonzero(middle) < 3 or np.count_nonzero(inputs < 0) == 0 or np.count_nonzero(inputs > 0) == 0:
        raise LinearityError("the sweep needs both signs and three inputs within half of full scale")
    reference = float(np.median(noise[middle]))
    over = noise > reference + rise_db

    high = inputs[-1]
    for k in np.flatnonzero(inputs >= 0):
        if over[k]:
            high = inputs[k - 1]
            break
    low = inputs[0]
    for k in np.flatnonzero(inputs <= 0)[::-1]:
        if over[k]:
            low = inputs[k + 1]
            break
    if not low < 0 < high:
        raise LinearityError("the loop overloads at its middle inputs")
    return float(low), float(high), reference


def line_fit(inputs_fs, means_fs):
    """Gain, offset (% FS) and deviations (% FS) of the means from their least-squares line."""
    inputs = np.asarray(inputs_fs, dtype=float)
    means = np.asarray(means_fs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != means.shape or len(inputs) < 3:
        raise LinearityError("at least three inputs with a mean each are needed")
    if not np.all(np.isfinite(means)):
        raise LinearityError("a mean is not a number")
    gain, offset = np.polyfit(inputs, means, 1)
    deviation = 100 * (means - (gain * inputs + offset))
    return float(gain), float(100 * offset), deviation


def worst_deviation(inputs_fs, deviation_pct):
    """Largest deviation by magnitude, with its sign, and the input where it sits."""
    deviation = np.asarray(deviation_pct, dtype=float)
    if deviation.shape != np.asarray(inputs_fs).shape or len(deviation) == 0:
        raise LinearityError("inputs and deviations do not pair up")
    k = int(np.argmax(np.abs(deviation)))
    return float(deviation[k]), float(np.asarray(inputs_fs, dtype=float)[k])
