"""Seeded noise sources for transient runs, and the in-band noise of a sampled integrator output."""
import numpy as np

from firsigma.noisesum import OSR, SAMPLE_RATE, SIGNAL_BAND


class NoiseCheckError(ValueError):
    """A record or source that gives no noise figure."""


def _sigma(density, step):
    # Independent values every step have the one-sided density 2 sigma^2 step at low frequency,
    # whether they are joined by straight lines or held.
    if not density > 0 or not step > 0:
        raise NoiseCheckError("density and step must be positive")
    return density / np.sqrt(2 * step)


def seeded_windows(density, step, windows, seed):
    """A PWL noise source that is on inside each (start, stop) window and zero elsewhere.

    Inside a window, values drawn every step and joined by straight lines
    have the density asked for and the power shape pwl_shape. Each window
    starts and ends on a zero knot, so the source is continuous.
    """
    sigma = _sigma(density, step)
    generator = np.random.default_rng(seed)
    times, values = [np.zeros(1)], [np.zeros(1)]
    last = 0.0
    for start, stop in windows:
        if not start > last or not stop - start >= 2 * step:
            raise NoiseCheckError("windows must be in order, after zero and at least two steps long")
        knots = start + np.arange(int(round((stop - start) / step)) + 1) * step
        draw = generator.normal(0.0, sigma, len(knots))
        draw[0] = draw[-1] = 0.0
        times.append(knots)
        values.append(draw)
        last = knots[-1]
    return np.concatenate(times), np.concatenate(values)


def seeded_steps(density, period, edges, seed, rise=0.1e-9):
    """A noise source held for one period after each edge, zero before the first.

    Each value is held from one edge to the next, so the charge a current
    source of this kind brings between two edges is one independent draw.
    The change at an edge takes `rise`, centred on it.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 1 or not edges[0] > rise or np.any(np.diff(edges) <= rise):
        raise NoiseCheckError("edges must increase and lie apart by more than the rise time")
    draw = np.random.default_rng(seed).normal(0.0, _sigma(density, period), len(edges))
    before = np.concatenate([[0.0], draw[:-1]])
    times = np.concatenate([[0.0], np.column_stack([edges - rise / 2, edges + rise / 2]).ravel()])
    values = np.concatenate([[0.0], np.column_stack([before, draw]).ravel()])
    return times, values


def pwl_shape(freq, step):
    """Power shape of a seeded PWL source, 1 at low frequency."""
    return np.sinc(np.asarray(freq, dtype=float) * step) ** 4


def hold_shape(freq, period):
    """Power shape of a source held for one period, 1 at low frequency."""
    return np.sinc(np.asarray(freq, dtype=float) * period) ** 2


def _sequence(samples, gain):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 * OSR + 1 or not np.all(np.isfinite(samples)):
        raise NoiseCheckError(f"{samples.size} samples, at least {2 * OSR + 1} finite ones are needed")
    if not gain > 0:
        raise NoiseCheckError("the integrator gain must be positive")
    sequence = np.diff(samples) / gain
    return sequence - sequence.mean()


def _periodogram_inband(sequence):
    count = len(sequence)
    density = 2 * np.abs(np.fft.rfft(sequence)) ** 2 / (count * SAMPLE_RATE)
    freq = np.fft.rfftfreq(count, 1 / SAMPLE_RATE)
    band = (freq > 0) & (freq <= SIGNAL_BAND)
    return float(np.sum(density[band]) * SAMPLE_RATE / count), int(np.count_nonzero(band))


def inband_from_records(records, gain):
    """In-band noise of several independent records of one integrator output.

    The main figure is the pooled variance of the input-referred sequences
    over OSR, which is their in-band power when they are white. Beside it are
    the mean in-band periodogram, the pooled lag-1 correlation (near zero for
    a white sequence) and the degrees of freedom and in-band bins behind each.
    """
    if len(records) < 1:
        raise NoiseCheckError("no records")
    sequences = [_sequence(samples, gain) for samples in records]
    squares = sum(float(np.sum(sequence ** 2)) for sequence in sequences)
    freedom = sum(len(sequence) - 1 for sequence in sequences)
    neighbours = sum(float(np.sum(sequence[1:] * sequence[:-1])) for sequence in sequences)
    periodograms = [_periodogram_inband(sequence) for sequence in sequences]
    bins = sum(count for _, count in periodograms)
    inband = sum(power * count for power, count in periodograms) / bins
    return {"white": squares / freedom / OSR, "periodogram": inband, "lag1": neighbours / squares,
            "freedom": freedom, "bins": bins}


def step_gain(samples, draws):
    """Least-squares gain from held source values to the steps of an integrator output.

    Returns the gain and the rms of what the gain leaves unexplained.
    """
    steps = np.diff(np.asarray(samples, dtype=float))
    draws = np.asarray(draws, dtype=float)
    if steps.shape != draws.shape or len(steps) < 3 or not np.all(np.isfinite(steps)):
        raise NoiseCheckError(f"{steps.size} finite steps for {draws.size} source values")
    if not np.std(draws) > 0:
        raise NoiseCheckError("the source values do not vary")
    design = np.column_stack([draws, np.ones_like(draws)])
    fit = np.linalg.lstsq(design, steps, rcond=None)[0]
    return float(fit[0]), float(np.std(steps - design @ fit))


def power_tolerance(freedom, sigmas=3.0):
    """Relative tolerance on a measured noise power from a Gaussian white sequence.

    A variance from that many degrees of freedom scatters by sqrt(2 / freedom).
    """
    if not freedom >= 1:
        raise NoiseCheckError("no degrees of freedom")
    return sigmas * np.sqrt(2.0 / freedom)


def agrees(measured, estimated, tolerance):
    """Whether a measured power lies within the relative tolerance of the estimate."""
    if not (np.isfinite(measured) and np.isfinite(estimated)) or not measured > 0 or not estimated > 0:
        raise NoiseCheckError("powers must be positive numbers")
    if not 0 < tolerance < 0.5:
        raise NoiseCheckError(f"a tolerance of {tolerance:.2f} would let a factor of 2 in power pass")
    return abs(measured / estimated - 1) <= tolerance


def pwl_text(times, values):
    """PWL pairs for an ngspice source line, six to a continuation line."""
    pairs = [f"{t:.6e} {v:.5e}" for t, v in zip(times, values)]
    return "\n".join("+ " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))
