import numpy as np
import pytest

from firsigma.settle import SettleError, phase_window, settling_time


def test_first_order_step_settles_in_tau_ln_1000():
    tau = 2e-9
    time = np.linspace(0, 40e-9, 40001)
    for sign in (1.0, -1.0):
        trace = 0.6 + sign * 0.3 * (1 - np.exp(-np.clip(time - 5e-9, 0, None) / tau))
        settle = settling_time(time, trace, 5e-9, 40e-9)
        assert settle == pytest.approx(tau * np.log(1000), rel=2e-3)


def test_ringing_counts_the_last_exit_from_the_band():
    time = np.linspace(0, 30e-9, 30001)
    trace = 1 - np.exp(-time / 1e-9) * np.cos(2 * np.pi * time / 2e-9)
    trace[time > 20e-9] = 1.0
    trace[(time > 12e-9) & (time < 12.5e-9)] = 1.01
    assert settling_time(time, trace, 0.0, 30e-9) == pytest.approx(12.5e-9, abs=2e-12)


def test_settling_rejects_a_flat_trace_or_a_phase_outside_the_record():
    time = np.linspace(0, 1e-8, 11)
    with pytest.raises(SettleError):
        settling_time(time, np.ones(11), 0, 1e-8)
    with pytest.raises(SettleError):
        settling_time(time, time, 0, 2e-8)
    with pytest.raises(SettleError):
        settling_time(time[::-1], time, 0, 1e-8)


def test_worst_settling_takes_the_slower_phase_in_either_order():
    time = np.linspace(0, 100e-9, 100001)
    fast = np.where(time < 50e-9, 1 - np.exp(-time / 1e-9), 0.0)
    slow_part = -np.exp(-np.clip(time - 50e-9, 0, None) / 3e-9)
    trace = np.where(time < 50e-9, fast, 1 + slow_part)
    first, second = (0.0, 49e-9), (50e-9, 99e-9)
    expected = 3e-9 * np.log(1000)
    from firsigma.settle import worst_settling
    assert worst_settling(time, trace, [first, second]) == pytest.approx(expected, rel=5e-3)
    assert worst_settling(time, trace, [second, first]) == pytest.approx(expected, rel=5e-3)
    with pytest.raises(SettleError):
        worst_settling(time, trace, [])


def clocked_phase(kick):
    """p2 high from 25 to 45 ns with 1 ns edges, x1 settling with tau 2 ns, then a kick on the falling edge."""
    time = np.linspace(0, 50e-9, 50001)
    p2 = np.interp(time, [0, 24.5e-9, 25.5e-9, 45e-9, 46e-9, 50e-9], [0, 0, 1.2, 1.2, 0, 0])
    x1 = 0.3 * (1 - np.exp(-np.clip(time - 25e-9, 0, None) / 2e-9))
    # feedthrough of the falling edge, once p2 is below 95 % of its high level
    x1 = x1 + kick * np.clip((1.14 - p2) / 1.14, 0, 1) * (time > 45e-9)
    return time, p2, x1


def test_phase_ends_at_the_99_percent_point_of_the_falling_clock():
    time, p2, _ = clocked_phase(0.0)
    start, end = phase_window(time, p2, 1.2, 0.0)
    assert start == pytest.approx(25e-9, abs=1e-12)
    assert end == pytest.approx(45.01e-9, abs=1e-12)


def test_kick_on_the_falling_edge_is_left_out_of_the_settled_value():
    # 8 mV at the bottom of the edge, 0.42 mV at its 90 % point: more than the 0.3 mV band
    time, p2, x1 = clocked_phase(8e-3)
    start, end = phase_window(time, p2, 1.2, 0.0)
    # the exponential's own remainder at the end of the window moves the final value a little
    left = np.exp(-(end - 25e-9) / 2e-9)
    expected = -2e-9 * np.log(left + 1e-3 * (1 - left))
    assert settling_time(time, x1, start, end) == pytest.approx(expected, rel=1e-3)
    # read at the 90 % point, as before, the kick is taken for the final value
    late_end = 45.1e-9
    assert settling_time(time, x1, start, late_end) > 19e-9


def test_a_clock_kicked_up_before_it_falls_ends_the_phase_at_the_kick():
    # the driver lifts p2 by 2 % from 44.8 ns before pulling it down, and x1 takes 0.4 mV from 44.9 ns on
    time, p2, _ = clocked_phase(0.0)
    p2 = p2 + np.interp(time, [0, 44.8e-9, 45e-9, 45.1e-9, 50e-9], [0, 0, 0.024, 0, 0])
    kick = 0.4e-3 * np.clip((time - 44.9e-9) / 0.2e-9, 0, 1)
    x1 = 0.3 * (1 - np.exp(-np.clip(time - 25e-9, 0, None) / 2e-9)) - kick
    start, end = phase_window(time, p2, 1.2, 0.0)
    assert end == pytest.approx(44.9e-9, abs=1e-12)
    left = np.exp(-(end - 25e-9) / 2e-9)
    assert settling_time(time, x1, start, end) == pytest.approx(-2e-9 * np.log(left + 1e-3 * (1 - left)), rel=1e-3)
    # the 99 % point of the fall itself comes after the kick has moved x1 by 0.4 mV
    late = end + 0.25e-9
    assert settling_time(time, x1, start, late) > 19e-9


def test_phase_window_fails_on_a_clock_that_never_rises_or_never_settles_high():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(SettleError):
        phase_window(time, np.zeros(501), 1.2, 0.0)
    low_top = np.interp(time, [0, 25e-9, 26e-9, 45e-9, 46e-9, 50e-9], [0, 0, 1.1, 1.1, 0, 0])
    with pytest.raises(SettleError):
        phase_window(time, low_top, 1.2, 0.0)
    still_high = np.interp(time, [0, 25e-9, 26e-9, 50e-9], [0, 0, 1.2, 1.2])
    with pytest.raises(SettleError):
        phase_window(time, still_high, 1.2, 0.0)
    with pytest.raises(SettleError):
        phase_window(time, np.full(501, np.nan), 1.2, 0.0)
