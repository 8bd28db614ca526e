import numpy as np
import pytest

from firsigma import modelparams
from firsigma.bench import BenchError
from firsigma.settle import SettleError

GAINS = {"u": 0.0866, "x1": 0.3465, "x2": 0.0866, "ref": 0.0866}


def readings_for(gains, offset=2e-4):
    steps = modelparams.ADDER_STEPS
    return steps @ np.array([gains[name] for name in modelparams.ADDER_INPUTS]) + offset


def test_adder_fit_returns_each_gain():
    gains, residual = modelparams.fit_gains(modelparams.ADDER_STEPS, readings_for(GAINS))
    assert gains == pytest.approx(GAINS, rel=1e-9)
    assert residual < 1e-12


def test_adder_fit_tells_u_from_the_tap_and_x1_from_x2():
    swapped = dict(GAINS, u=0.05, ref=0.0866, x1=0.0866, x2=0.3465)
    gains, _ = modelparams.fit_gains(modelparams.ADDER_STEPS, readings_for(swapped))
    assert gains["u"] == pytest.approx(0.05) and gains["ref"] == pytest.approx(0.0866)
    assert gains["x1"] == pytest.approx(0.0866) and gains["x2"] == pytest.approx(0.3465)


def test_adder_fit_reports_a_nonlinear_reading():
    readings = readings_for(GAINS)
    readings[5] += 1e-3
    _, residual = modelparams.fit_gains(modelparams.ADDER_STEPS, readings)
    assert residual > 1.5e-4


def test_adder_fit_rejects_garbled_input():
    with pytest.raises(BenchError):
        modelparams.fit_gains(modelparams.ADDER_STEPS, readings_for(GAINS)[:-1])
    readings = readings_for(GAINS)
    readings[2] = np.nan
    with pytest.raises(BenchError):
        modelparams.fit_gains(modelparams.ADDER_STEPS, readings)
    with pytest.raises(BenchError):
        modelparams.fit_gains(np.zeros((8, 4)), readings_for(GAINS))


def exponential_step(tau, window=21e-9, height=0.3):
    time = np.linspace(0, window, 21001)
    return time, height * (1 - np.exp(-time / tau))


def test_tail_residue_of_a_single_pole():
    for tau in (2e-9, 3e-9):
        time, trace = exponential_step(tau)
        expected = np.exp(-21e-9 / tau)
        assert modelparams.tail_residue(time, trace, [(0.0, 21e-9)]) == pytest.approx(expected, rel=0.02)


def test_tail_residue_takes_the_slower_of_two_steps_in_either_order():
    time, fast = exponential_step(2e-9)
    _, slow = exponential_step(3e-9)
    joined_time = np.concatenate([time, time + 30e-9])
    for first, second in ((fast, slow), (slow, fast)):
        trace = np.concatenate([first, first[-1] - second])
        worst = modelparams.tail_residue(joined_time, trace, [(0.0, 21e-9), (30e-9, joined_time[-1])])
        assert worst == pytest.approx(np.exp(-21e-9 / 3e-9), rel=0.02)


def test_tail_residue_rejects_a_flat_phase():
    time = np.linspace(0, 21e-9, 101)
    with pytest.raises(SettleError):
        modelparams.tail_residue(time, np.zeros(101), [(0.0, 21e-9)])


def test_linear_residue_from_the_unity_frequency():
    assert modelparams.linear_residue(100e6, 20e-9) == pytest.approx(np.exp(-4 * np.pi))
    assert modelparams.linear_residue(50e6, 20e-9) == pytest.approx(np.exp(-2 * np.pi))
    with pytest.raises(BenchError):
        modelparams.linear_residue(0.0, 20e-9)


def test_block_runs_need_the_signoff_inputs(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(BenchError):
        modelparams.model_parameters(tmp_path)
