"""Floating-point reference of the DAC element-error calibration, and its bench records."""
import numpy as np

from firsigma.scrambler import ELEMENTS, LFSR_SEED, Scrambler, butterfly

THRESHOLDS = np.arange(ELEMENTS) - 3.5   # quantizer thresholds in LSB
K1, K2, A1, A2 = 0.5, 2.0, 4.0, 1.0       # loop coefficients
ESTIMATE_LIMIT = 0.04                     # clamp of every estimate, units of one element
SKIP_FRACTION = 1.25                      # a block with r(0) below 1.25 K keeps the old estimates
DOUT_SCALE = 4096                         # DOUT counts a code step
ESTIMATE_LSB = 2.0 ** -16                 # RTL estimate word, units of one element


class CalibrationError(ValueError):
    """A record that the estimator or a figure cannot use."""


def _record(codes, select):
    codes = np.asarray(codes)
    select = np.asarray(select)
    if codes.ndim != 1 or select.shape != (len(codes), ELEMENTS):
        raise CalibrationError(f"codes {codes.shape} and selections {select.shape} do not match")
    if len(codes) < 4:
        raise CalibrationError("record shorter than the filters")
    if not np.all((select == 0) | (select == 1)):
        raise CalibrationError("a selection bit is neither 0 nor 1")
    if np.any(select.sum(axis=1) != codes):
        raise CalibrationError("a selection does not carry its code's count of ones")
    return codes.astype(float), select.astype(float)


def select_bits(words) -> np.ndarray:
    """Selection words (bit i = element i) as a (clocks, 8) array of 0 and 1."""
    words = np.asarray(words, dtype=np.int64)
    return (words[:, None] >> np.arange(ELEMENTS)) & 1


def etf(x):
    """2 z^-1 - z^-2 along the first axis, from rest."""
    x = np.asarray(x, dtype=float)
    out = np.zeros_like(x)
    out[1:] += 2 * x[:-1]
    out[2:] -= x[:-2]
    return out


def hpf(x):
    """1 - z^-1 along the first axis, from rest."""
    x = np.asarray(x, dtype=float)
    out = x.copy()
    out[1:] -= x[:-1]
    return out


def walsh_hadamard(x):
    """8-point transform in natural order: X_w = sum_i x_i (-1)^popcount(w & i)."""
    x = np.asarray(x, dtype=float)
    if x.shape[-1] != ELEMENTS:
        raise CalibrationError("the transform takes 8 points")
    index = np.arange(ELEMENTS)
    parity = np.array([[bin(w & i).count("1") & 1 for i in index] for w in index])
    return x @ (1 - 2 * parity).T


def decorrelate(codes, select):
    """n_i = b_i - c/M."""
    return select - codes[:, None] / ELEMENTS


def xor_class_sums(filtered):
    """r(m) = sum over k and i of n_i'' n_(i xor m)'' / M."""
    index = np.arange(ELEMENTS)
    return np.array([np.sum(filtered * filtered[:, index ^ m]) / ELEMENTS for m in index])


def estimate(codes, select, start=0, stop=None, clocks=None):
    """Element errors from one block: dict of estimates, r, correlations and skipped.

    This goes element by element, as the architecture states it (decorrelated
    selections, ETF and the high-pass on both sides, eight correlations, the
    XOR-class sums and a Walsh-Hadamard solve), while the RTL accumulates in
    the Walsh domain, so the two agree only if that derivation is right.
    codes are the raw codes 0..8 and select the element bits of the same
    clocks, filtered from rest at the first. The block is clocks start to
    stop - 1; clocks, the block length of the skip rule, defaults to its size.
    A skipped block returns estimates of None.
    """
    codes, select = _record(codes, select)
    stop = len(codes) if stop is None else stop
    if not 0 <= start < stop <= len(codes):
        raise CalibrationError(f"block {start} to {stop} outside a record of {len(codes)}")
    clocks = stop - start if clocks is None else clocks
    v_high = hpf(codes - ELEMENTS / 2)[start:stop]
    filtered = hpf(etf(decorrelate(codes, select)))[start:stop]
    correlations = filtered.T @ v_high
    r = xor_class_sums(filtered)
    result = {"r": r, "correlations": correlations, "skipped": r[0] < SKIP_FRACTION * clocks}
    if result["skipped"]:
        result["estimates"] = None
        return result

    # The DAC error reaches v through -ETF, so C = -(e xor-convolved with r). A component
    # without energy has no correlation either and is left at zero.
    energy = walsh_hadamard(r)
    spectrum = np.zeros(ELEMENTS)
    spectrum[1:] = -np.divide(walsh_hadamard(correlations)[1:], energy[1:], out=np.zeros(ELEMENTS - 1),
                              where=energy[1:] > 0)
    errors = walsh_hadamard(spectrum) / ELEMENTS
    result["estimates"] = np.clip(errors, -ESTIMATE_LIMIT, ESTIMATE_LIMIT)
    return result


def corrected(codes, select, estimates):
    """v + ETF sum_i e^_i n_i, in codes; estimates is (8,) or one row a clock."""
    codes, select = _record(codes, select)
    estimates = np.broadcast_to(np.asarray(estimates, dtype=float), select.shape)
    error = np.sum(estimates * decorrelate(codes, select), axis=1)
    return codes - ELEMENTS / 2 + etf(error)


def dout_words(codes, select, estimate_words):
    """DOUT words, round half up of 2^12 (v + ETF sum_i e^_i n_i), from estimates in words of 2^-16."""
    codes, select = _record(codes, select)
    words = np.broadcast_to(np.asarray(estimate_words, dtype=np.int64), select.shape)
    decorrelated = ELEMENTS * select.astype(np.int64) - codes.astype(np.int64)[:, None]
    error = np.sum(words * decorrelated, axis=1)          # units of 2^-19
    filtered = np.zeros_like(error)
    filtered[1:] += 2 * error[:-1]
    filtered[2:] -= error[:-2]
    return DOUT_SCALE * (codes.astype(np.int64) - ELEMENTS // 2) + ((filtered + 64) >> 7)


def simulate_loop(u, errors, seed=LFSR_SEED):
    """The loop of the architecture with element errors; returns codes and selection words.

    u is in LSB (4 is full scale), errors one per element in units of an
    element, with their mean removed here because it is a gain error.
    """
    u = np.asarray(u, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (ELEMENTS,):
        raise CalibrationError("eight element errors")
    errors = errors - errors.mean()
    table = np.array([[butterfly((1 << c) - 1, control) for c in range(ELEMENTS + 1)]
                      for control in range(1 << 12)])
    weights = select_bits(np.arange(1 << ELEMENTS)) @ errors

    scrambler = Scrambler(seed)
    codes = np.empty(len(u), dtype=np.int64)
    words = np.empty(len(u), dtype=np.int64)
    x1 = x2 = 0.0
    for k, sample in enumerate(u):
        y = sample + A1 * x1 + A2 * x2
        code = int(np.count_nonzero(y > THRESHOLDS))
        scrambler.fall((1 << code) - 1)
        word = int(table[scrambler.state & 0xFFF, code])
        dac = code - ELEMENTS / 2 + weights[word]
        x1, x2 = x1 + K1 * (sample - dac), x2 + K2 * x1
        codes[k], words[k] = code, word
    return codes, words


def read_record(path):
    """A dac_cal bench record: one row a clock, estimates after each block's end, marks.

    A clock's line is "therm sel code dout update skip" (therm and sel in
    hex), for the conversion sampled at that clock's rising edge, so row n is
    conversion n after reset. After a row with update or skip come eight
    lines "E i value" read from the estimate port, and "# name" marks the
    row that follows it.
    """
    rows, estimates, marks = [], {}, {}
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split()
            try:
                if fields[0] == "#":
                    marks[fields[1]] = len(rows)
                elif fields[0] == "E":
                    index, value = int(fields[1]), int(fields[2])
                    row = len(rows) - 1
                    if len(fields) != 3 or row not in estimates or not 0 <= index < ELEMENTS:
                        raise ValueError
                    estimates[row][index] = value
                else:
                    if len(fields) != 6:
                        raise ValueError
                    rows.append([int(fields[0], 16), int(fields[1], 16)] + [int(f) for f in fields[2:]])
                    if rows[-1][4] or rows[-1][5]:
                        estimates[len(rows) - 1] = [None] * ELEMENTS
            except (ValueError, IndexError):
                raise CalibrationError(f"{path}, line {number}: {line.strip()!r}") from None
    if not rows:
        raise CalibrationError(f"{path} holds no clocks")
    if any(None in values for values in estimates.values()):
        raise CalibrationError(f"{path}: a block's end lacks some of its eight estimates")
    table = np.array(rows, dtype=np.int64)
    therm = table[:, 0]
    codes = np.array([bin(word).count("1") for word in therm])
    return {"therm": therm, "codes": codes, "select": select_bits(table[:, 1]),
            "code": table[:, 2], "dout": table[:, 3], "update": table[:, 4].astype(bool),
            "skip": table[:, 5].astype(bool),
            "estimates": {row: np.array(values) for row, values in estimates.items()}, "marks": marks}


def block_spans(end_rows, block_clocks):
    """Record rows of each block, (start, stop), given the rows that show each block's end.

    The first block takes the reset state as its first clock, so it holds
    one record row fewer; every later block starts at the row that showed
    the end of the one before, because the accumulators fill again from there.
    """
    starts = [0] + list(end_rows[:-1])
    spans = [(0, block_clocks - 1)] + [(row, row + block_clocks) for row in starts[1:]]
    for (start, stop), end in zip(spans, end_rows):
        if end < stop:
            raise CalibrationError(f"block ending at row {end} is shorter than its {block_clocks} clocks")
    return spans


def estimate_schedule(clocks, updates):
    """Estimate words in force for each row's correction, from {row: words} at each update."""
    schedule = np.zeros((clocks, ELEMENTS), dtype=np.int64)
    for row in sorted(updates):
        schedule[row:] = updates[row]
    return schedule
