"""Error budget of the modulator at -3 dBFS: each impairment's in-band power from its own equation.

Powers are in LSB squared of the output code and are quoted in dB against the
carrier. The loop and the leakage of a finite-gain integrator follow the
real-number model, so that each term can be set beside the model run with that
impairment alone.
"""
import numpy as np
from scipy.integrate import quad

from firsigma.scrambler import ELEMENTS, butterfly

LSB = 0.15                  # differential volts a code
FULL_SCALE_CODES = 4.0      # FS in codes
OSR = 16
K1, K2 = 0.5, 2.0
A1, A2 = 4.0, 1.0
THRESHOLDS = np.arange(ELEMENTS) - 3.5
QUANTIZATION_VARIANCE = 1.0 / 12.0
# shaped quantization noise at the quantizer input, (NTF - 1) q = (-2 z^-1 + z^-2) q
INPUT_NOISE_VARIANCE = 5.0 / 12.0
BLOCK = 2 ** 22


class BudgetError(ValueError):
    """Inputs that give no budget term."""


def carrier_power(amplitude_fs):
    """Power of a sine of the given amplitude (fraction of FS), LSB squared."""
    if not 0 < amplitude_fs <= 1:
        raise BudgetError(f"amplitude {amplitude_fs} FS is not a usable sine")
    return (amplitude_fs * FULL_SCALE_CODES) ** 2 / 2


def dbc(power, amplitude_fs):
    if not power > 0 or not np.isfinite(power):
        raise BudgetError(f"in-band power {power} has no level in dB")
    return float(10 * np.log10(power / carrier_power(amplitude_fs)))


def leakage(gain_db, k):
    """Pole of a delaying SC integrator whose OTA has a finite gain, as the model takes it."""
    a = 10.0 ** (gain_db / 20.0)
    return (1.0 + 1.0 / a) / (1.0 + (1.0 + k) / a)


def finite_gain(gain_db, k):
    a = 10.0 ** (gain_db / 20.0)
    return k / (1.0 + (1.0 + k) / a)


def loop_coefficients(adder=None, ota1_gain_db=None, ota2_gain_db=None, settle1_residue=0.0,
                      settle2_residue=0.0):
    """(a1, a2, k1, k2, p1, p2) of the loop as built.

    The adder gains scale x1 and x2 against the ladder tap, so a1 and a2 are
    their ratios to the tap's gain. A residue r leaves r of each update
    behind, which scales the integrator's gain and pulls its pole toward one.
    """
    if adder is None:
        a1, a2 = A1, A2
    else:
        if not adder.get("ref", 0) > 0:
            raise BudgetError("the adder's tap gain must be positive")
        a1, a2 = adder["x1"] / adder["ref"], adder["x2"] / adder["ref"]
    p1, k1 = (1.0, K1) if ota1_gain_db is None else (leakage(ota1_gain_db, K1), finite_gain(ota1_gain_db, K1))
    p2, k2 = (1.0, K2) if ota2_gain_db is None else (leakage(ota2_gain_db, K2), finite_gain(ota2_gain_db, K2))
    for residue in (settle1_residue, settle2_residue):
        if not 0 <= residue < 1:
            raise BudgetError(f"settling residue {residue} is not a share of a step")
    p1, k1 = (1 - settle1_residue) * p1 + settle1_residue, (1 - settle1_residue) * k1
    p2, k2 = (1 - settle2_residue) * p2 + settle2_residue, (1 - settle2_residue) * k2
    return a1, a2, k1, k2, p1, p2


def ntf(z, coefficients):
    """NTF of the feedforward loop: x1 += k1 (u - v), x2 += k2 x1, y = u + a1 x1 + a2 x2."""
    a1, a2, k1, k2, p1, p2 = coefficients
    w = 1 / np.asarray(z, dtype=complex)
    poles = (1 - p1 * w) * (1 - p2 * w)
    return poles / (poles + a1 * k1 * w * (1 - p2 * w) + a2 * k1 * k2 * w * w)


def inband_gain(transfer, osr=OSR):
    """Share of a white variance that lands in band through a transfer function of z."""
    integral, _ = quad(lambda omega: float(np.abs(transfer(np.exp(1j * omega))) ** 2), 0, np.pi / osr, limit=200)
    return float(integral / np.pi)


def quantization_power(coefficients=None, variance=QUANTIZATION_VARIANCE):
    coefficients = loop_coefficients() if coefficients is None else coefficients
    return variance * inband_gain(lambda z: ntf(z, coefficients))


def coefficient_power(coefficients):
    """In-band quantization power that a change of loop coefficients adds to the ideal loop."""
    return quantization_power(coefficients) - quantization_power()


def noise_power(uvrms):
    """An input-referred in-band noise, in LSB squared at the output (STF is one in band)."""
    if not uvrms >= 0:
        raise BudgetError(f"noise {uvrms} uVrms is not a level")
    return (uvrms * 1e-6 / LSB) ** 2


# code distribution and the quantizer input

def input_density(points, amplitude_fs):
    """Density of the quantizer input (LSB) for a sine plus the shaped quantization noise, Gaussian."""
    amplitude = amplitude_fs * FULL_SCALE_CODES
    phase = (np.arange(256) + 0.5) / 256 * 2 * np.pi
    centre = amplitude * np.sin(phase)
    sigma = np.sqrt(INPUT_NOISE_VARIANCE)
    x = np.asarray(points, dtype=float)[:, None]
    return np.mean(np.exp(-0.5 * ((x - centre) / sigma) ** 2), axis=1) / (sigma * np.sqrt(2 * np.pi))


def code_probabilities(amplitude_fs):
    """Probability of each count of ones, 0 to 8, from the quantizer input's density."""
    edges = np.concatenate([[-np.inf], THRESHOLDS, [np.inf]])
    grid = np.linspace(-12, 12, 24001)
    density = input_density(grid, amplitude_fs)
    cumulative = np.concatenate([[0], np.cumsum((density[1:] + density[:-1]) / 2 * np.diff(grid))])
    probability = np.diff(np.interp(np.clip(edges, grid[0], grid[-1]), grid, cumulative))
    return probability / probability.sum()


# comparator offsets

def offset_variance(offsets_lsb, amplitude_fs):
    """Variance that threshold shifts add to the quantization error.

    Moving a threshold by d changes the error from -1/2 - y to 1/2 - y over a
    strip d wide, so each adds d^2 times the input's density there. A shift
    common to all thresholds is an input offset and is taken out first.
    """
    offsets = np.asarray(offsets_lsb, dtype=float)
    if offsets.shape != (ELEMENTS,) or not np.all(np.isfinite(offsets)):
        raise BudgetError("eight finite offsets are needed")
    weight = input_density(THRESHOLDS, amplitude_fs)
    common = np.sum(weight * offsets) / np.sum(weight)
    return float(np.sum(weight * (offsets - common) ** 2))


def offsets_in_lsb(offsets_mv, adder_ref):
    """Offsets at the comparator input as threshold shifts in LSB at the quantizer's input."""
    if not adder_ref > 0:
        raise BudgetError("the adder's tap gain must be positive")
    return np.asarray(offsets_mv, dtype=float) * 1e-3 / (adder_ref * LSB)


def offset_power(offsets_mv, adder_ref, amplitude_fs, coefficients=None):
    coefficients = loop_coefficients() if coefficients is None else coefficients
    extra = offset_variance(offsets_in_lsb(offsets_mv, adder_ref), amplitude_fs)
    return extra * inband_gain(lambda z: ntf(z, coefficients))


# DAC element errors

def etf(z):
    return 2 / np.asarray(z, dtype=complex) - 1 / np.asarray(z, dtype=complex) ** 2


def selection_variance(errors, count):
    """Variance of sum e_i b_i over the 4096 butterfly settings for a thermometer of count ones."""
    errors = np.asarray(errors, dtype=float)
    therm = (1 << count) - 1
    sums = []
    for control in range(1 << 12):
        word = butterfly(therm, control)
        sums.append(sum(errors[i] for i in range(ELEMENTS) if word >> i & 1))
    return float(np.var(sums))


def mismatch_power(errors, amplitude_fs):
    """In-band power of the DAC error sum e_i n_i through ETF, e_i in units of one element.

    Fresh control bits each clock make the error white once the code is
    given, so its variance is averaged over the code distribution.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (ELEMENTS,) or not np.all(np.isfinite(errors)):
        raise BudgetError("eight finite element errors are needed")
    errors = errors - errors.mean()
    probability = code_probabilities(amplitude_fs)
    variance = sum(p * selection_variance(errors, count) for count, p in enumerate(probability) if p > 1e-12)
    return variance * inband_gain(etf)


def estimate_error_rms(amplitude_fs, block=BLOCK):
    """RMS error of each element's estimate after one block, limited by the quantization noise.

    The estimator correlates HPF(v), whose part (1 - z^-1)^3 q is noise, with
    n_i'' = (2 z^-1 - 3 z^-2 + z^-3) n_i. For white q and n_i the correlation's
    noise over a block is K var(q) var(n) sum over lags of the two filters'
    autocorrelations (20*14 + 2*15*9 + 2*6*2 = 574), and the signal is
    K 14 var(n) e_i, where var(n) = E[c(M - c)] / (M (M - 1)) for the
    decorrelated selections. The mean of the estimates is not estimated.
    """
    if not block > 0:
        raise BudgetError("the block must hold clocks")
    probability = code_probabilities(amplitude_fs)
    count = np.arange(ELEMENTS + 1)
    variance_n = float(np.sum(probability * count * (ELEMENTS - count))) / (ELEMENTS * (ELEMENTS - 1))
    variance = 574 * QUANTIZATION_VARIANCE / (14 ** 2 * block * variance_n) * (ELEMENTS - 1) / ELEMENTS
    return float(np.sqrt(variance))


def residual_power(residual_rms, amplitude_fs):
    """In-band power of estimate errors of a given RMS, spread like random mismatch."""
    if not residual_rms >= 0:
        raise BudgetError("the residual must be a level")
    probability = code_probabilities(amplitude_fs)
    count = np.arange(ELEMENTS + 1)
    variance = residual_rms ** 2 * float(np.sum(probability * count * (ELEMENTS - count))) / (ELEMENTS - 1)
    return variance * inband_gain(etf)
