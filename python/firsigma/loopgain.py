"""Loop gain from Tian's two-injection probe, and its margins.

The probe breaks the loop with a voltage source whose + side faces the
feedback network's input (node x) and whose - side faces the amplifier's
output, plus a current source from ground into x. Run 1 drives the voltage
source (AC 1), run 2 the current source (AC 1); each records v(x) and the
voltage source's current (ngspice's sign, into its + side).
"""
import numpy as np


class LoopGainError(ValueError):
    """Sweeps that give no loop gain or no crossing."""


def tian(v_run1, i_run1, v_run2, i_run2):
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v_run1, i_run1, v_run2, i_run2))
    if not (v1.shape == i1.shape == v2.shape == i2.shape):
        raise LoopGainError("the two probe runs differ in length")
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def split_loops(dm_voltage_run, dm_current_run, cm_voltage_run, cm_current_run):
    """Differential and common-mode loop gains from probes on both sides.

    Each run is (v_p, v_n, i_p, i_n) at the two probes. The differential runs
    drive the sides with 0.5 and -0.5, so their differences are the response
    to a unit differential drive; the common-mode runs drive both sides with
    1, and their means are the response to a unit common-mode drive.
    """
    runs = [tuple(np.asarray(x, dtype=complex) for x in run)
            for run in (dm_voltage_run, dm_current_run, cm_voltage_run, cm_current_run)]
    if any(len(run) != 4 for run in runs):
        raise LoopGainError("each probe run needs v and i on both sides")
    (vp1, vn1, ip1, in1), (vp2, vn2, ip2, in2), (vp3, vn3, ip3, in3), (vp4, vn4, ip4, in4) = runs
    loop_dm = tian(vp1 - vn1, ip1 - in1, vp2 - vn2, ip2 - in2)
    loop_cm = tian((vp3 + vn3) / 2, (ip3 + in3) / 2, (vp4 + vn4) / 2, (ip4 + in4) / 2)
    return loop_dm, loop_cm


def margins(freq, loop):
    """DC gain in dB, unity-gain frequency and phase margin in degrees."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.shape != loop.shape or len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise LoopGainError("frequency axis is short or not increasing")
    if not np.all(np.isfinite(loop)):
        raise LoopGainError("the loop gain holds a non-number")
    magnitude_db = 20 * np.log10(np.abs(loop))
    if magnitude_db[0] <= 0:
        raise LoopGainError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude_db <= 0)[0]
    if len(below) == 0:
        raise LoopGainError("loop gain never falls to 1 in the sweep")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    share = magnitude_db[k - 1] / (magnitude_db[k - 1] - magnitude_db[k])
    log_f = np.log10(freq[k - 1]) + share * (np.log10(freq[k]) - np.log10(freq[k - 1]))
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(magnitude_db[0]), float(10 ** log_f), float(180.0 + crossing_phase)
