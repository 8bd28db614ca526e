"""Input-referred noise of the modulator, each kind of noise referred by its own path."""
import numpy as np

BOLTZMANN = 1.380649e-23
OSR = 16
SAMPLE_RATE = 20e6
SIGNAL_BAND = 625e3
# the band is integrated from here, a little below the bin width of a 2^14 point record
F_LOW = 1e3

# noise sources of a PSP device and of a resistor, as ngspice names them after the instance
THERMAL = ("idid", "ididedge", "rbulk", "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell")
CURRENT = ("igs", "igd", "igig", "igb", "ibd", "ibs")
FLICKER = ("flicker",)


class NoiseError(ValueError):
    """Spectra that cannot be integrated or sorted."""


def integrate_density(freq, density, f_low, f_high):
    """Integral of a noise density (V/sqrt(Hz)) squared between two frequencies."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise NoiseError("spectrum does not match an increasing frequency axis")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a noise density is negative or not a number")
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise NoiseError(f"{f_low:.3g} to {f_high:.3g} Hz is not inside the sweep")
    grid = np.geomspace(f_low, f_high, 4000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(np.trapezoid(power, grid))


def read_raw(text):
    """Names and columns of an ngspice ASCII raw file with one real plot."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"not an ASCII raw file: {error}") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = " ".join(lines[values_at:]).split()
    if len(names) != count or len(numbers) != points * (count + 1):
        raise NoiseError(f"raw file holds {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise NoiseError(f"raw file value unreadable: {error}") from None
    return names, [table[:, k] for k in range(count)]


def kind_of(name):
    """'thermal', 'current' or 'flicker' for one contribution, None for a total.

    ngspice writes a MOS device's total as onoise_<instance> and each of its
    sources as onoise_<instance>_<source>; a resistor has only its total, which
    is thermal noise. Instances inside subcircuits read <type>.<path>.<name>.
    """
    if not name.startswith("onoise_") or name == "onoise_spectrum":
        return None
    path = name[len("onoise_"):].split(".")
    leaf = path[-1]
    for kind, sources in (("thermal", THERMAL), ("current", CURRENT), ("flicker", FLICKER)):
        if any(leaf.endswith("_" + source) for source in sources):
            return kind
    resistor = path[0] == "r" if len(path) > 1 else leaf.startswith("r")
    return "thermal" if resistor else None


def owner_of(name):
    """Top-level instance that a contribution belongs to, such as xcore."""
    path = name[len("onoise_"):].split(".")
    return path[1] if len(path) > 1 else path[0]


def combined(names, columns, kinds, owners=None):
    """Density of the contributions of the given kinds (and owners), added in power."""
    total = None
    found = 0
    for name, column in zip(names, columns):
        if kind_of(name) not in kinds:
            continue
        if owners is not None and owner_of(name) not in owners:
            continue
        if not np.all(np.isfinite(column)) or np.any(column < 0):
            raise NoiseError(f"{name} holds a negative or undefined density")
        total = column ** 2 if total is None else total + column ** 2
        found += 1
    if found == 0:
        raise NoiseError(f"no {'/'.join(kinds)} contribution" + (f" of {', '.join(owners)}" if owners else ""))
    return np.sqrt(total)


def ktc_variance(sampling_caps, temp_k):
    """kT/C of both phases and both sides of the sampling caps, in band."""
    if not sampling_caps > 0 or not temp_k > 0:
        raise NoiseError("capacitance and temperature must be positive")
    return 4 * BOLTZMANN * temp_k / (sampling_caps * OSR)


def sampled_variance(freq, summing_density):
    """In-band share of the variance that a wide-band noise leaves on the summing node.

    The integrator keeps the summing node's value at the end of phase 2 with
    gain 1 to the input, so this variance is sampled, folds flat over half the
    clock rate and lands in band divided by OSR.
    """
    return integrate_density(freq, summing_density, freq[0], freq[-1]) / OSR


def inband_variance(freq, input_density, f_low=F_LOW):
    """Input-referred density integrated over the signal band."""
    return integrate_density(freq, input_density, f_low, SIGNAL_BAND)


def equivalent_resistor(sampling_caps):
    """Resistor that a capacitor switched at the clock rate stands for, one side."""
    if not sampling_caps > 0:
        raise NoiseError("capacitance must be positive")
    return 1 / (sampling_caps * SAMPLE_RATE)


def total_noise(parts):
    """RMS of each variance and of their sum, in volts."""
    if any(not np.isfinite(value) or value < 0 for value in parts.values()):
        raise NoiseError("a noise part is negative or not a number")
    rms = {name: float(np.sqrt(value)) for name, value in parts.items()}
    rms["total"] = float(np.sqrt(sum(parts.values())))
    return rms
