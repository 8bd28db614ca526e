import importlib.util
from pathlib import Path

import numpy as np
import pytest

from firsigma import model
from firsigma.bench import BenchError

spec = importlib.util.spec_from_file_location("model_sndr", Path(__file__).resolve().parents[1] / "benches" / "model_sndr.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_element_errors_are_exactly_half_a_percent_rms_with_no_mean():
    errors = model.element_errors()
    assert errors.shape == (8,)
    assert np.mean(errors) == pytest.approx(0.0, abs=1e-12)
    assert np.sqrt(np.mean(errors ** 2)) == pytest.approx(0.5, rel=1e-12)
    assert np.array_equal(errors, model.element_errors())


def test_offsets_have_the_design_sigma_and_seeds_differ_by_name():
    offsets = model.comparator_offsets()
    assert np.sqrt(np.mean(offsets ** 2)) == pytest.approx(1.2, rel=1e-12)
    assert model.named_seed("a") != model.named_seed("b")
    assert model.named_seed("a") == model.named_seed("a")


def test_signal_sits_in_band_on_an_odd_bin():
    assert bench.SIGNAL_BIN % 2 == 1
    assert 0 < bench.FREQUENCY * 20e6 < 625e3 / 3


def estimates_file(tmp_path, rows):
    path = tmp_path / "estimates.txt"
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def test_the_last_update_before_the_record_is_used(tmp_path):
    first = [4194400, 1, 0] + [655] * 8
    second = [8388700, 1, 0] + [-655] * 8
    skipped = [100, 0, 1] + [0] * 8
    rows = model.read_estimates(estimates_file(tmp_path, [skipped, first, second]))
    clock, estimate = model.last_estimate(rows, 5000000)
    assert clock == 4194400
    assert estimate == pytest.approx(np.full(8, 655 / 65536))
    clock, _ = model.last_estimate(rows, 9000000)
    assert clock == 8388700
    with pytest.raises(BenchError):
        model.last_estimate(rows, 1000)


def test_a_missing_or_garbled_estimates_file_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_estimates(tmp_path / "none.txt")
    with pytest.raises(BenchError):
        model.read_estimates(estimates_file(tmp_path, [[1, 1, 0, 5, 5]]))


def test_residual_is_injected_minus_estimate_without_means():
    injected = np.array([0.01, -0.01, 0.005, -0.005, 0.0, 0.0, 0.002, -0.002])
    estimate = injected + 0.001 + np.array([1, -1, 1, -1, 1, -1, 1, -1]) * 1e-4
    residual = model.estimate_residual(estimate, injected)
    assert residual == pytest.approx(-np.array([1, -1, 1, -1, 1, -1, 1, -1]) * 1e-4)
    assert np.sqrt(np.mean(model.estimate_residual(2 * injected, injected) ** 2)) == pytest.approx(
        np.sqrt(np.mean(injected ** 2)))
    with pytest.raises(BenchError):
        model.estimate_residual(estimate[:7], injected)
    estimate[3] = np.nan
    with pytest.raises(BenchError):
        model.estimate_residual(estimate, injected)
