import numpy as np
import pytest

from firsigma.noisecheck import (NoiseCheckError, agrees, inband_from_records, power_tolerance, pwl_shape, pwl_text,
                                 seeded_steps, seeded_windows, step_gain)


def integrated(sequence, gain):
    return np.concatenate([[0.3], 0.3 + gain * np.cumsum(sequence)])


def one_record(sequence, gain):
    return inband_from_records([integrated(sequence, gain)], gain)


def test_a_tone_in_band_gives_half_its_amplitude_squared():
    count = 1024
    n = np.arange(count)
    # bin 16 of 1024 at 20 MS/s is 312.5 kHz, inside the 625 kHz band
    tone = 2e-3 * np.cos(2 * np.pi * 16 * n / count)
    assert one_record(tone, 0.5)["periodogram"] == pytest.approx(2e-6, rel=1e-9)
    # bin 64 is 1.25 MHz, outside the band, and the variance over OSR does not see the difference
    outside = one_record(2e-3 * np.cos(2 * np.pi * 64 * n / count), 0.5)
    assert outside["periodogram"] < 1e-12
    assert outside["white"] == pytest.approx(2e-6 / 16, rel=2e-3)


def test_white_sequence_lands_in_band_divided_by_osr():
    sequence = np.random.default_rng(3).normal(0, 1e-3, 16384)
    found = one_record(sequence, 0.5)
    assert found["white"] == pytest.approx(1e-6 / 16, rel=0.03)
    assert found["periodogram"] == pytest.approx(1e-6 / 16, rel=0.1)
    # the gain is taken out once: reading the same record with gain 1 gives a quarter
    again = inband_from_records([integrated(sequence, 0.5)], 1.0)
    assert again["periodogram"] == pytest.approx(found["periodogram"] / 4, rel=1e-9)


def test_a_long_window_has_the_density_asked_for():
    # resample the PWL finely and average periodograms; below a tenth of 1/step sinc^4 is within 3 %
    step = 1e-9
    window = [(step, (2 ** 15 + 1) * step)]
    times, values = seeded_windows(100e-9, step, window, seed=11)
    fine = np.arange(0, times[-1], step / 4)
    wave = np.interp(fine, times, values)
    segment = 4096
    pieces = wave[: len(wave) // segment * segment].reshape(-1, segment)
    spectra = 2 * np.abs(np.fft.rfft(pieces, axis=1)) ** 2 / (segment / (step / 4))
    freq = np.fft.rfftfreq(segment, step / 4)
    low = (freq > 0) & (freq < 0.1 / step)
    assert np.mean(spectra.mean(axis=0)[low] / pwl_shape(freq[low], step)) == pytest.approx(1e-14, rel=0.05)
    again = seeded_windows(100e-9, step, window, seed=11)[1]
    assert np.array_equal(values, again)


def test_pwl_text_keeps_every_pair():
    times, values = seeded_windows(1e-9, 1e-9, [(1e-9, 21e-9)], seed=1)
    text = pwl_text(times, values)
    assert len(text.split()) == 2 * len(times) + len(text.splitlines())
    assert text.splitlines()[0].startswith("+ 0.000000e+00 ")


def test_short_or_broken_records_fail():
    with pytest.raises(NoiseCheckError):
        inband_from_records([np.zeros(10)], 0.5)
    with pytest.raises(NoiseCheckError):
        inband_from_records([np.full(100, np.nan)], 0.5)
    with pytest.raises(NoiseCheckError):
        inband_from_records([np.zeros(100)], 0.0)
    with pytest.raises(NoiseCheckError):
        seeded_windows(-1e-9, 1e-9, [(1e-9, 1e-6)], seed=1)


def records_of(variance, seeds, steps=64, gain=0.5):
    return [integrated(np.random.default_rng(seed).normal(0, np.sqrt(variance), steps), gain) for seed in seeds]


def test_pooled_records_give_the_white_variance_over_osr():
    found = inband_from_records(records_of(4e-6, range(8), steps=2048), 0.5)
    assert found["freedom"] == 8 * 2047
    assert found["bins"] == 8 * 64
    assert found["white"] == pytest.approx(4e-6 / 16, rel=0.03)
    assert found["periodogram"] == pytest.approx(4e-6 / 16, rel=0.15)
    assert abs(found["lag1"]) < 0.02


def test_records_of_the_bench_size_catch_a_factor_of_2():
    # four records of 64 steps, as the bench runs each source
    found = inband_from_records(records_of(1e-6, (11, 12, 13, 14)), 0.5)
    tolerance = power_tolerance(found["freedom"])
    assert tolerance == pytest.approx(3 * np.sqrt(2 / 252))
    assert agrees(found["white"], 1e-6 / 16, tolerance)
    assert not agrees(found["white"], 2e-6 / 16, tolerance)
    assert not agrees(found["white"], 0.5e-6 / 16, tolerance)
    assert not agrees(2 * found["white"], 1e-6 / 16, tolerance)


def test_neighbour_correlation_is_seen():
    white = np.random.default_rng(5).normal(0, 1e-3, 8193)
    smeared = white[1:] + white[:-1]
    found = inband_from_records([integrated(smeared, 1.0)], 1.0)
    assert found["lag1"] == pytest.approx(0.5, abs=0.03)
    # its in-band power is four times the white draw's, twice what the variance says
    assert found["periodogram"] == pytest.approx(4e-6 / 16, rel=0.15)
    assert found["white"] == pytest.approx(2e-6 / 16, rel=0.05)


def test_held_steps_integrate_to_one_draw_per_period():
    period = 50e-9
    edges = (2 + np.arange(400)) * period + 23e-9
    times, values = seeded_steps(20e-12, period, edges, seed=21)
    assert times[0] == 0 and values[0] == 0 and values[1] == 0
    assert np.all(np.diff(times) > 0)
    # charge between consecutive edges is the period times one held value
    held = values[2::2][:399]
    charge = [np.trapezoid(np.interp(fine, times, values), fine)
              for fine in (np.linspace(edges[k], edges[k + 1], 5001) for k in range(399))]
    # the ramps at the edges leave about rise / 8 of a step, well under 1 % of the charge
    assert charge == pytest.approx(period * held, abs=0.01 * period * np.std(held))
    # 2 sigma^2 T is the density squared
    assert 2 * np.var(held) * period == pytest.approx((20e-12) ** 2, rel=0.15)
    assert np.array_equal(values, seeded_steps(20e-12, period, edges, seed=21)[1])


def test_windows_are_zero_outside_and_noisy_inside():
    step = 0.25e-9
    windows = [(n * 50e-9 + 27e-9, n * 50e-9 + 51e-9) for n in range(2, 200)]
    times, values = seeded_windows(300e-9, step, windows, seed=11)
    assert np.all(np.diff(times) > 0)
    outside = np.interp([(n * 50e-9 + 24e-9) for n in range(3, 200)], times, values)
    assert np.all(outside == 0)
    inside = np.concatenate([values[(times > start + step / 2) & (times < stop - step / 2)] for start, stop in windows])
    assert 2 * np.var(inside) * step == pytest.approx((300e-9) ** 2, rel=0.03)


def test_bad_records_sources_and_tolerances_fail():
    good = records_of(1e-6, (1,))
    with pytest.raises(NoiseCheckError):
        inband_from_records([], 0.5)
    with pytest.raises(NoiseCheckError):
        inband_from_records(good + [np.zeros(8)], 0.5)
    with pytest.raises(NoiseCheckError):
        inband_from_records(good + [np.concatenate([good[0][:-1], [np.nan]])], 0.5)
    with pytest.raises(NoiseCheckError):
        inband_from_records(good, -0.5)
    with pytest.raises(NoiseCheckError):
        seeded_steps(20e-12, 50e-9, [3e-8, 2e-8], seed=1)
    with pytest.raises(NoiseCheckError):
        seeded_windows(300e-9, 0.25e-9, [(30e-9, 50e-9), (40e-9, 60e-9)], seed=1)
    with pytest.raises(NoiseCheckError):
        agrees(1.0, 1.0, 0.5)
    with pytest.raises(NoiseCheckError):
        agrees(float("nan"), 1.0, 0.2)
    with pytest.raises(NoiseCheckError):
        power_tolerance(0)


def test_step_gain_finds_the_transimpedance_of_held_currents():
    draws = np.random.default_rng(21).normal(0, 63e-9, 64)
    # x1 falls by 24.7 kohm times each held current, with 20 uV of other noise
    steps = -24.7e3 * draws + np.random.default_rng(22).normal(0, 20e-6, 64)
    samples = np.concatenate([[0.6], 0.6 + np.cumsum(steps)])
    gain, rest = step_gain(samples, draws)
    assert gain == pytest.approx(-24.7e3, rel=0.01)
    assert rest == pytest.approx(20e-6, rel=0.3)
    assert step_gain(samples, 2 * draws)[0] == pytest.approx(gain / 2, rel=1e-9)


def test_step_gain_needs_one_varying_value_per_step():
    samples = np.cumsum(np.ones(65))
    with pytest.raises(NoiseCheckError):
        step_gain(samples, np.ones(63))
    with pytest.raises(NoiseCheckError):
        step_gain(samples, np.full(64, 3e-9))
    with pytest.raises(NoiseCheckError):
        step_gain(np.concatenate([samples[:-1], [np.inf]]), np.arange(64.0))
