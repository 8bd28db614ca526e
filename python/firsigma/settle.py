"""Settling time of a step within one phase."""
import numpy as np


class SettleError(ValueError):
    """A record with no step to settle."""


def phase_window(time, clock, high, after):
    """(start, end) of the first phase whose clock rises after a given time.

    The phase starts where the clock rises through half of high. It ends where
    the clock first leaves 1 % of high after the middle of the phase, which is
    the 99 % point of a clean falling edge. A driver that kicks
    the clock up before pulling it down leaves that band upwards first, and the
    phase then ends there, so no feedthrough of the edge enters the settled value.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.shape != clock.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise SettleError("clock does not match an increasing time axis")
    if not np.all(np.isfinite(clock)) or not high > 0:
        raise SettleError("clock holds a non-number or the high level is not positive")

    def crossings(level, upward):
        above = clock > level
        index = np.nonzero((~above[:-1] & above[1:]) if upward else (above[:-1] & ~above[1:]))[0]
        t0, t1 = time[index], time[index + 1]
        v0, v1 = clock[index], clock[index + 1]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    rises = crossings(0.5 * high, True)
    rises = rises[rises > after]
    if len(rises) == 0:
        raise SettleError(f"the clock does not rise after {after:.4g} s")
    start = rises[0]
    falls = crossings(0.5 * high, False)
    falls = falls[falls > start]
    if len(falls) == 0:
        raise SettleError("the phase does not end in the record")
    middle = np.searchsorted(time, (start + falls[0]) / 2)
    outside = np.abs(clock - high) > 0.01 * high
    if outside[middle]:
        raise SettleError("the clock is not within 1 % of its high level in the middle of the phase")
    k = middle + np.argmax(outside[middle:]) - 1
    level = 1.01 * high if clock[k + 1] > high else 0.99 * high
    end = time[k] + (level - clock[k]) * (time[k + 1] - time[k]) / (clock[k + 1] - clock[k])
    return float(start), float(end)


def settling_time(time, trace, t_start, t_end, tolerance=1e-3):
    """Time from t_start until trace stays within tolerance of its value at t_end.

    The step is the change from t_start to t_end; tolerance is a share of it.
    """
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if time.shape != trace.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise SettleError("trace does not match an increasing time axis")
    if not time[0] <= t_start < t_end <= time[-1]:
        raise SettleError("the phase lies outside the record")
    inside = (time > t_start) & (time < t_end)
    t = np.concatenate([[t_start], time[inside], [t_end]])
    x = np.interp(t, time, trace)
    final = x[-1]
    step = final - x[0]
    if step == 0 or not np.isfinite(step):
        raise SettleError("no step in the phase")
    error = np.abs(x - final) - tolerance * abs(step)
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    # interpolate the last exit from the band
    share = error[k] / (error[k] - error[k + 1])
    return float(t[k] + share * (t[k + 1] - t[k]) - t_start)


def worst_settling(time, trace, phases, tolerance=1e-3):
    """Longest settling time over several (start, end) phases."""
    if len(phases) == 0:
        raise SettleError("no phase to measure")
    return max(settling_time(time, trace, start, end, tolerance) for start, end in phases)
