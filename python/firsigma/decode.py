"""Figures of the whole-modulator run: codes, start-up, sinc2 mean, power."""
import numpy as np

LSB_V = 0.15            # one code step, differential volts
FULL_SCALE_V = 0.6      # differential full-scale amplitude
WINDOW = 128            # codes in the sinc2 mean
SETTLE_CLOCKS = 8       # clocks from start-up to the window
CM_TOLERANCE_V = 0.030


class DecodeError(ValueError):
    """A record that cannot give the figure it was asked for."""


def sinc2_weights(length: int = WINDOW) -> np.ndarray:
    """Triangle 1, 2, ..., n/2, n/2, ..., 2, 1: two cascaded boxcars."""
    if length < 2 or length % 2:
        raise DecodeError(f"sinc2 window of {length} codes")
    k = np.arange(length)
    return np.minimum(k + 1, length - k).astype(float)


def sinc2_mean(codes) -> float:
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) != WINDOW:
        raise DecodeError(f"{codes.size} codes where the window takes {WINDOW}")
    if not np.all(np.isfinite(codes)):
        raise DecodeError("a code is not a number")
    weights = sinc2_weights(WINDOW)
    return float(np.dot(weights, codes) / weights.sum())


def error_pct(mean_code: float, vin_fs: float) -> float:
    """Signed error of the decoded input, in percent of full scale."""
    return 100.0 * (mean_code * LSB_V / FULL_SCALE_V - vin_fs)


def _check_trace(time, *traces):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise DecodeError("time axis is empty or not increasing")
    out = []
    for trace in traces:
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace)):
            raise DecodeError("a trace is missing points or holds a non-number")
        out.append(trace)
    return time, out


def _crossings(time, level, threshold, direction=0):
    """Times where level crosses threshold, linearly interpolated: upwards for direction 1,
    downwards for -1, either way for 0."""
    above = level > threshold
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = level[index], level[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, clock, threshold):
    """Times where clock crosses threshold upwards, linearly interpolated."""
    time, (clock,) = _check_trace(time, clock)
    return _crossings(time, clock, threshold, 1)


def state_at_release(time, reset_n, plus, minus, threshold, before_s):
    """plus - minus at before_s ahead of reset_n's first rise through threshold."""
    time, (reset_n, plus, minus) = _check_trace(time, reset_n, plus, minus)
    edges = _crossings(time, reset_n, threshold, 1)
    if len(edges) == 0:
        raise DecodeError("the reset line never rises through its threshold")
    at = edges[0] - before_s
    if at < time[0]:
        raise DecodeError("the reset line is released before the record has its first point")
    return float(np.interp(at, time, plus) - np.interp(at, time, minus))


def codes_at(time, sample_times, thermometer, threshold):
    """Code -4..+4 at each sample time from the eight comparator outputs."""
    time, levels = _check_trace(time, *thermometer)
    if len(levels) != 8:
        raise DecodeError(f"{len(levels)} comparator outputs where the quantizer has 8")
    sample_times = np.asarray(sample_times, dtype=float)
    if np.any(sample_times < time[0]) or np.any(sample_times > time[-1]):
        raise DecodeError("a sample time lies outside the record")
    ones = sum((np.interp(sample_times, time, level) > threshold).astype(int) for level in levels)
    return ones - 4


def startup_time(sample_times, cm_traces, vcm, tolerance=CM_TOLERANCE_V):
    """First sample from which every common mode stays within tolerance of vcm.

    Returns None when some common mode is still out at the last sample.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    worst = np.zeros(len(sample_times))
    for trace in cm_traces:
        trace = np.asarray(trace, dtype=float)
        if trace.shape != sample_times.shape or not np.all(np.isfinite(trace)):
            raise DecodeError("a common-mode trace does not match its sample times")
        worst = np.maximum(worst, np.abs(trace - vcm))
    outside = np.nonzero(worst > tolerance)[0]
    if len(outside) == 0:
        return float(sample_times[0])
    if outside[-1] == len(sample_times) - 1:
        return None
    return float(sample_times[outside[-1] + 1])


def window_start(code_times, startup_s, clock_period_s):
    """Index of the first code of the window: the first at least 8 clocks after start-up."""
    code_times = np.asarray(code_times, dtype=float)
    first = np.searchsorted(code_times, startup_s + (SETTLE_CLOCKS - 0.5) * clock_period_s)
    if first + WINDOW > len(code_times):
        raise DecodeError(f"only {len(code_times) - first} codes follow start-up, the window needs {WINDOW}")
    return int(first)


def mean_power_w(time, t_start, t_stop, supplies):
    """Mean power delivered into the IP over [t_start, t_stop].

    supplies: (volts trace, current trace) pairs with the current in ngspice's
    sign for a source, which is negative when the source delivers power.
    """
    if not t_start < t_stop:
        raise DecodeError("empty power window")
    time = np.asarray(time, dtype=float)
    if t_start < time[0] or t_stop > time[-1]:
        raise DecodeError("the power window lies outside the record")
    grid = np.linspace(t_start, t_stop, 20001)
    total = 0.0
    for volts, amps in supplies:
        _, (volts, amps) = _check_trace(time, volts, amps)
        power = -np.interp(grid, time, volts) * np.interp(grid, time, amps)
        total += np.trapezoid(power, grid) / (t_stop - t_start)
    return float(total)


def high_intervals(time, clock, threshold):
    """(start, stop) of every complete high pulse of clock, linearly interpolated."""
    time, (clock,) = _check_trace(time, clock)
    starts, stops = _crossings(time, clock, threshold, 1), _crossings(time, clock, threshold, -1)
    pulses = []
    for start in starts:
        later = stops[stops > start]
        if len(later):
            pulses.append((float(start), float(later[0])))
    return pulses


# points of each phase 2 where the selected count is compared, as fractions of the phase
SELECT_CHECK_POINTS = (0.25, 0.5, 0.9)


def select_mismatches(time, phase2, selects, thermometer, threshold, after_s):
    """Phase 2 pulses that start after after_s, and those among them in which the
    count of selected DAC elements differs from the thermometer count at any check point.

    Returns (checked start times, failing start times).
    """
    time, levels = _check_trace(time, *selects, *thermometer)
    if len(selects) != 8 or len(thermometer) != 8:
        raise DecodeError(f"{len(selects)} select and {len(thermometer)} thermometer lines where the DAC has 8")
    checked, failing = [], []
    for start, stop in high_intervals(time, phase2, threshold):
        if start < after_s:
            continue
        points = [start + fraction * (stop - start) for fraction in SELECT_CHECK_POINTS]
        selected = sum((np.interp(points, time, level) > threshold).astype(int) for level in levels[:8])
        wanted = sum((np.interp(points, time, level) > threshold).astype(int) for level in levels[8:])
        checked.append(start)
        if np.any(selected != wanted):
            failing.append(start)
    return checked, failing


def edges_within(time, clock, lines, threshold, after_s):
    """Times where any line crosses threshold while clock is high, in pulses that start after after_s."""
    time, levels = _check_trace(time, *lines)
    if not levels:
        raise DecodeError("no lines to watch")
    pulses = [(start, stop) for start, stop in high_intervals(time, clock, threshold) if start >= after_s]
    found = []
    for level in levels:
        for crossing in _crossings(time, level, threshold):
            if any(start < crossing < stop for start, stop in pulses):
                found.append(float(crossing))
    return sorted(found)


def select_lead(time, clock, lines, threshold, after_s, window_s):
    """Shortest time from the last crossing of any line to the rise of clock, over the pulses
    that start after after_s, looking back window_s before each rise.

    A pulse with no crossing in its window leads by the whole window.
    """
    time, levels = _check_trace(time, *lines)
    if not levels:
        raise DecodeError("no lines to watch")
    crossings = []
    for level in levels:
        crossings.extend(_crossings(time, level, threshold))
    crossings = np.array(sorted(crossings))
    starts = [start for start, _ in high_intervals(time, clock, threshold) if start >= after_s]
    if not starts:
        raise DecodeError("no pulse after start-up")
    leads = []
    for start in starts:
        before = crossings[(crossings <= start) & (crossings > start - window_s)]
        leads.append(start - before[-1] if len(before) else window_s)
    return float(min(leads))


def select_words(time, phase2, selects, thermometer, threshold, after_s):
    """Scrambling seen at the DAC: at the middle of each phase 2 that starts after after_s,
    the thermometer count and the select word (sel7 first).

    Picks the commonest inner count, 1 to 7 ones, for which more than one word exists; of
    counts met equally often, the one with the fewest words. Returns (count, conversions at
    that count, distinct select words among them). A stuck scrambler gives one word.
    """
    time, levels = _check_trace(time, *selects, *thermometer)
    if len(selects) != 8 or len(thermometer) != 8:
        raise DecodeError(f"{len(selects)} select and {len(thermometer)} thermometer lines where the DAC has 8")
    middles = [(start + stop) / 2 for start, stop in high_intervals(time, phase2, threshold) if start >= after_s]
    if not middles:
        raise DecodeError("no phase 2 after start-up")
    bits = np.array([np.interp(middles, time, level) > threshold for level in levels]).astype(int)
    words = np.dot(1 << np.arange(7, -1, -1), bits[:8])
    counts = bits[8:].sum(axis=0)
    seen = {}
    for count, word in zip(counts, words):
        if 0 < count < 8:
            seen.setdefault(int(count), []).append(int(word))
    if not seen:
        raise DecodeError("no phase 2 after start-up held an inner code")
    count = min(seen, key=lambda c: (-len(seen[c]), len(set(seen[c]))))
    return count, len(seen[count]), len(set(seen[count]))
