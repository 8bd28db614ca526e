"""Seeded noise sources for transient runs, and the in-band noise of a sampled integrator output."""
import numpy as np

from firsigma.noisesum import OSR, SAMPLE_RATE, SIGNAL_BAND


class NoiseCheckError(ValueError):
    """A record or source that gives no noise figure."""


def seeded_pwl(density, step, stop, seed):
    """Times and values of a PWL noise source of a given one-sided density.

    Independent Gaussian values every step, joined by straight lines, have the
    one-sided density 2 sigma^2 step sinc^4(f step), so sigma is set for the
    density asked at low frequency.
    """
    if not density > 0 or not step > 0 or not stop > step:
        raise NoiseCheckError("density, step and length must be positive")
    count = int(np.ceil(stop / step)) + 1
    values = np.random.default_rng(seed).normal(0.0, density / np.sqrt(2 * step), count)
    return np.arange(count) * step, values


def pwl_shape(freq, step):
    """Power shape of a seeded PWL source, 1 at low frequency."""
    return np.sinc(np.asarray(freq, dtype=float) * step) ** 4


def inband_from_samples(samples, gain):
    """In-band noise power of the input-referred sequence that an integrator output holds.

    Each step of the output is gain times one input sample. Returns the power
    in the signal band from the periodogram and, beside it, the variance over
    OSR that a white sequence would give.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 * OSR + 1 or not np.all(np.isfinite(samples)):
        raise NoiseCheckError(f"{samples.size} samples, at least {2 * OSR + 1} finite ones are needed")
    if not gain > 0:
        raise NoiseCheckError("the integrator gain must be positive")
    sequence = np.diff(samples) / gain
    sequence = sequence - sequence.mean()
    count = len(sequence)
    density = 2 * np.abs(np.fft.rfft(sequence)) ** 2 / (count * SAMPLE_RATE)
    freq = np.fft.rfftfreq(count, 1 / SAMPLE_RATE)
    band = (freq > 0) & (freq <= SIGNAL_BAND)
    return float(np.sum(density[band]) * SAMPLE_RATE / count), float(np.var(sequence) / OSR)


def pwl_text(times, values):
    """PWL pairs for an ngspice source line, six to a continuation line."""
    pairs = [f"{t:.5e} {v:.5e}" for t, v in zip(times, values)]
    return "\n".join("+ " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))
