"""Tone figures of a long record: SNDR at any level, harmonics, spurs and dynamic range."""
import numpy as np

from firsigma.spectrum import (DC_BINS, SAMPLE_RATE, SIGNAL_BAND, SIGNAL_HALF_WIDTH, SpectrumError, band_bins,
                               band_noise, power_spectrum)

# bins beyond a tone's own, either side, whose mean gives the noise under it
LOCAL_BINS = 32
HARMONICS = 5
# Levels above -50 dBFS are left out of the dynamic range, because between -50 and -30 dBFS
# the loop makes tones in the upper half of the band that lift the floor by up to 6 dB.
DYNAMIC_RANGE_TOP_DBFS = -50.0
DYNAMIC_RANGE_POINTS = 3


def tone_slice(centre):
    return slice(centre - SIGNAL_HALF_WIDTH, centre + SIGNAL_HALF_WIDTH + 1)


def local_density(power, centre, top, excluded=()):
    """Mean noise power a bin next to a tone, from in-band bins that hold no tone."""
    usable = np.zeros(len(power), dtype=bool)
    low = max(DC_BINS, centre - SIGNAL_HALF_WIDTH - LOCAL_BINS)
    high = min(top, centre + SIGNAL_HALF_WIDTH + LOCAL_BINS)
    usable[low:high + 1] = True
    for tone in (centre, *excluded):
        usable[tone_slice(tone)] = False
    if np.count_nonzero(usable) < LOCAL_BINS:
        raise SpectrumError(f"too few noise bins beside bin {centre}")
    return float(np.mean(power[usable]))


def check_bin(centre, top, what):
    if not DC_BINS + SIGNAL_HALF_WIDTH <= centre <= top - SIGNAL_HALF_WIDTH:
        raise SpectrumError(f"{what} at bin {centre} is not inside the band (bins {DC_BINS} to {top})")


def level_sndr(record, signal_bin, sample_rate=SAMPLE_RATE, band=SIGNAL_BAND):
    """SNDR in dB of a tone at a known bin, negative too.

    The noise under the tone's own bins is taken out of its power, with the
    density of the bins beside it, so that a tone below the in-band noise
    still reads right. Noise and distortion are as in spectrum.sndr.
    """
    power = power_spectrum(record)
    top = band_bins(len(np.asarray(record)), sample_rate, band)
    check_bin(signal_bin, top, "the signal")
    own = tone_slice(signal_bin)
    width = own.stop - own.start
    signal_power = float(np.sum(power[own])) - width * local_density(power, signal_bin, top)
    if not signal_power > 0:
        raise SpectrumError(f"no tone stands above the noise at bin {signal_bin}")
    noise_power = band_noise(power, top, own)
    return {"sndr_db": float(10 * np.log10(signal_power / noise_power)), "signal_power": signal_power,
            "noise_power": noise_power}


def harmonic_bins(signal_bin, points, count=HARMONICS):
    """Bins of harmonics 2 to count + 1, folded about half the clock rate."""
    return [int(abs((k * signal_bin + points // 2) % points - points // 2)) for k in range(2, count + 2)]


def distortion(record, signal_bin, count=HARMONICS, sample_rate=SAMPLE_RATE, band=SIGNAL_BAND):
    """THD of harmonics 2 to count + 1 and SFDR of a tone at a known bin.

    Each harmonic's power is its bins less the local noise under them. When
    the harmonics together stand no higher above the noise than that noise
    itself, THD is not resolved and the noise level under the harmonics is
    returned as its upper bound. SFDR is the tone's peak bin over the highest
    other in-band bin, harmonic or noise.
    """
    record = np.asarray(record, dtype=float)
    power = power_spectrum(record)
    points = len(record)
    top = band_bins(points, sample_rate, band)
    check_bin(signal_bin, top, "the signal")
    bins = harmonic_bins(signal_bin, points, count)
    for k, centre in enumerate(bins, start=2):
        check_bin(centre, top, f"harmonic {k}")
        if abs(centre - signal_bin) <= 2 * SIGNAL_HALF_WIDTH:
            raise SpectrumError(f"harmonic {k} falls on the signal")

    signal_power = float(np.sum(power[tone_slice(signal_bin)]))
    tones = [signal_bin, *bins]
    width = 2 * SIGNAL_HALF_WIDTH + 1
    levels = [float(np.sum(power[tone_slice(centre)])) for centre in bins]
    noise = [width * local_density(power, centre, top, excluded=tones) for centre in bins]
    excess = sum(levels) - sum(noise)
    resolved = excess > sum(noise)
    thd = excess if resolved else sum(noise)

    others = np.zeros(len(power), dtype=bool)
    others[DC_BINS:top + 1] = True
    others[tone_slice(signal_bin)] = False
    spur = int(np.flatnonzero(others)[np.argmax(power[others])])
    return {"thd_db": float(10 * np.log10(thd / signal_power)), "thd_resolved": bool(resolved),
            "harmonic_dbc": [float(10 * np.log10(level / signal_power)) for level in levels],
            "harmonic_noise_dbc": [float(10 * np.log10(level / signal_power)) for level in noise],
            "harmonic_bins": bins, "sfdr_db": float(10 * np.log10(power[signal_bin] / power[spur])),
            "spur_bin": spur}


def dynamic_range(levels_dbfs, sndr_db, top_dbfs=DYNAMIC_RANGE_TOP_DBFS):
    """Level below full scale where SNDR reaches 0 dB, from a line of slope one through the low levels.

    Returns the dynamic range in dB and the largest distance of a fitted
    point from that line.
    """
    levels = np.asarray(levels_dbfs, dtype=float)
    sndr = np.asarray(sndr_db, dtype=float)
    if levels.shape != sndr.shape or levels.ndim != 1:
        raise SpectrumError("levels and SNDR do not pair up")
    low = levels <= top_dbfs
    if np.count_nonzero(low) < DYNAMIC_RANGE_POINTS:
        raise SpectrumError(f"{np.count_nonzero(low)} levels at or below {top_dbfs} dBFS, "
                            f"{DYNAMIC_RANGE_POINTS} are needed")
    if not np.all(np.isfinite(sndr[low])):
        raise SpectrumError("an SNDR of the fit is not a number")
    offsets = sndr[low] - levels[low]
    value = float(np.mean(offsets))
    return value, float(np.max(np.abs(offsets - value)))
