import numpy as np
import pytest

from firsigma import decode
from firsigma.decode import DecodeError


def test_sinc2_weights_are_a_triangle():
    weights = decode.sinc2_weights(8)
    assert list(weights) == [1, 2, 3, 4, 4, 3, 2, 1]
    assert decode.sinc2_weights().sum() == 64 * 65


def test_sinc2_mean_known_answers():
    assert decode.sinc2_mean(np.full(128, 2.0)) == pytest.approx(2.0)
    # one code of +4 at the window's edge weighs 1, at its centre 64
    edge = np.zeros(128)
    edge[0] = 4
    centre = np.zeros(128)
    centre[64] = 4
    assert decode.sinc2_mean(edge) == pytest.approx(4 / 4160)
    assert decode.sinc2_mean(centre) == pytest.approx(4 * 64 / 4160)


def test_sinc2_mean_of_alternating_codes_cancels():
    codes = np.tile([1.0, 0.0], 64)
    assert decode.sinc2_mean(codes) == pytest.approx(0.5, abs=1e-12)


def test_error_pct_sign_and_scale():
    # code mean 2 is 0.3 V, half of full scale
    assert decode.error_pct(2.0, 0.5) == pytest.approx(0.0)
    assert decode.error_pct(2.0 + 0.02, 0.5) == pytest.approx(0.5)
    assert decode.error_pct(-2.0, 0.5) == pytest.approx(-100.0)
    assert decode.error_pct(-2.0, -0.5) == pytest.approx(0.0)


def test_sinc2_mean_rejects_a_short_or_garbled_window():
    with pytest.raises(DecodeError):
        decode.sinc2_mean(np.zeros(127))
    codes = np.zeros(128)
    codes[5] = np.nan
    with pytest.raises(DecodeError):
        decode.sinc2_mean(codes)


def test_rising_edges_interpolate_and_ignore_falling_ones():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    clock = np.array([0.0, 1.2, 1.2, 0.0, 1.2])
    edges = decode.rising_edges(time, clock, 0.6)
    assert edges == pytest.approx([0.5, 3.5])


def test_state_at_release_takes_the_difference_just_before_the_rise():
    time = np.linspace(0.0, 10.0, 101)
    reset_n = np.where(time < 6.0, 0.0, 1.2)
    plus = 0.6 + 0.01 * time
    minus = np.full_like(time, 0.6)
    # released between 5.9 and 6.0; 1.0 earlier the difference is near 0.049
    assert decode.state_at_release(time, reset_n, plus, minus, 0.6, 1.0) == pytest.approx(0.0495, abs=1e-4)
    assert decode.state_at_release(time, reset_n, minus, plus, 0.6, 1.0) == pytest.approx(-0.0495, abs=1e-4)
    assert decode.state_at_release(time, reset_n, plus, minus, 0.6, 3.0) == pytest.approx(0.0295, abs=1e-4)


def test_state_at_release_takes_the_first_rise_only():
    time = np.linspace(0.0, 10.0, 101)
    reset_n = np.where((time >= 3.0) & (time < 4.0) | (time >= 8.0), 1.2, 0.0)
    plus = 0.1 * time
    minus = np.zeros_like(time)
    assert decode.state_at_release(time, reset_n, plus, minus, 0.6, 0.5) == pytest.approx(0.245, abs=1e-3)


def test_state_at_release_rejects_no_release_and_garbled_traces():
    time = np.linspace(0.0, 10.0, 101)
    held = np.zeros_like(time)
    with pytest.raises(DecodeError):
        decode.state_at_release(time, held, held, held, 0.6, 1.0)
    reset_n = np.where(time < 0.5, 0.0, 1.2)
    with pytest.raises(DecodeError):
        decode.state_at_release(time, reset_n, held, held, 0.6, 1.0)
    garbled = held.copy()
    garbled[40] = np.nan
    with pytest.raises(DecodeError):
        decode.state_at_release(time, np.where(time < 6.0, 0.0, 1.2), garbled, held, 0.6, 1.0)
    with pytest.raises(DecodeError):
        decode.state_at_release(time, np.where(time < 6.0, 0.0, 1.2), held[:-1], held, 0.6, 1.0)


def test_codes_at_counts_comparators():
    time = np.array([0.0, 1.0, 2.0])
    high, low = np.full(3, 1.2), np.zeros(3)
    thermometer = [high] * 6 + [low] * 2
    assert list(decode.codes_at(time, [0.5, 1.5], thermometer, 0.6)) == [2, 2]
    rising = [np.array([0.0, 0.0, 1.2])] * 8
    assert list(decode.codes_at(time, [0.5, 1.9], rising, 0.6)) == [-4, 4]


def test_codes_at_rejects_missing_outputs_and_outside_samples():
    time = np.array([0.0, 1.0])
    with pytest.raises(DecodeError):
        decode.codes_at(time, [0.5], [np.zeros(2)] * 7, 0.6)
    with pytest.raises(DecodeError):
        decode.codes_at(time, [1.5], [np.zeros(2)] * 8, 0.6)


def test_startup_takes_the_later_of_two_common_modes_in_either_order():
    times = np.arange(10) * 1e-6
    index = np.arange(10)
    early = np.where(index < 2, 0.0, 0.6)
    late = np.where(index < 5, 0.5, 0.61)
    assert decode.startup_time(times, [early, late], 0.6) == pytest.approx(5e-6)
    assert decode.startup_time(times, [late, early], 0.6) == pytest.approx(5e-6)


def test_startup_counts_a_late_excursion_and_reports_never():
    times = np.arange(10) * 1e-6
    trace = np.full(10, 0.6)
    trace[7] = 0.64
    assert decode.startup_time(times, [trace], 0.6) == pytest.approx(8e-6)
    trace[9] = 0.4
    assert decode.startup_time(times, [trace], 0.6) is None


def test_window_start_needs_128_codes_after_start_up():
    period = 50e-9
    code_times = np.arange(200) * period
    assert decode.window_start(code_times, 10 * period, period) == 18
    with pytest.raises(DecodeError):
        decode.window_start(code_times, 70 * period, period)


def test_mean_power_sign_and_scale():
    time = np.linspace(0, 1e-6, 101)
    vdda = np.full(101, 1.2)
    draw = np.full(101, -1e-3)      # source delivers 1 mA
    sink = np.full(101, +0.5e-3)    # source absorbs 0.5 mA
    vref = np.full(101, 0.3)
    power = decode.mean_power_w(time, 0.2e-6, 0.8e-6, [(vdda, draw), (vref, sink)])
    assert power == pytest.approx(1.2e-3 - 0.15e-3)


def test_mean_power_rejects_a_window_outside_the_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(DecodeError):
        decode.mean_power_w(time, 0.5e-6, 2e-6, [(np.ones(11), np.ones(11))])
    with pytest.raises(DecodeError):
        decode.mean_power_w(time, 0.5e-6, 0.5e-6, [(np.ones(11), np.ones(11))])


def _select_record():
    """Three phase-2 pulses of 20 ns in a 150 ns record; thermometer code 3 ones.

    SEL carries 3 ones in the first and last pulse, and 2 in the middle one.
    """
    time = np.linspace(0.0, 150e-9, 1501)
    phase2 = np.where((time % 50e-9 > 25e-9) & (time % 50e-9 < 45e-9), 1.2, 0.0)
    high, low = np.full(time.shape, 1.2), np.zeros(time.shape)
    thermometer = [high] * 3 + [low] * 5
    dropped = np.where((time > 60e-9) & (time < 100e-9), 0.0, 1.2)
    selects = [low, high, low, dropped, low, high, low, low]
    return time, phase2, selects, thermometer


def test_high_intervals_pairs_each_rise_with_its_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    clock = np.array([1.2, 0.0, 1.2, 1.2, 0.0, 1.2])
    pulses = decode.high_intervals(time, clock, 0.6)
    assert len(pulses) == 1
    assert pulses[0] == pytest.approx((1.5, 3.5))


def test_select_mismatches_finds_the_pulse_with_a_lost_element():
    time, phase2, selects, thermometer = _select_record()
    checked, failing = decode.select_mismatches(time, phase2, selects, thermometer, 0.6, 0.0)
    assert checked == pytest.approx([25e-9, 75e-9, 125e-9], abs=0.2e-9)
    assert failing == pytest.approx([75e-9], abs=0.2e-9)


def test_select_mismatches_flags_an_extra_element_too():
    time, phase2, selects, thermometer = _select_record()
    extra = list(selects)
    extra[7] = np.where(time > 110e-9, 1.2, 0.0)
    checked, failing = decode.select_mismatches(time, phase2, extra, thermometer, 0.6, 0.0)
    assert failing == pytest.approx([75e-9, 125e-9], abs=0.2e-9)


def test_select_mismatches_skips_pulses_before_start_up():
    time, phase2, selects, thermometer = _select_record()
    checked, failing = decode.select_mismatches(time, phase2, selects, thermometer, 0.6, 100e-9)
    assert checked == pytest.approx([125e-9], abs=0.2e-9)
    assert failing == []


def test_select_mismatches_rejects_missing_lines_and_garbled_traces():
    time, phase2, selects, thermometer = _select_record()
    with pytest.raises(DecodeError):
        decode.select_mismatches(time, phase2, selects[:7], thermometer, 0.6, 0.0)
    garbled = list(thermometer)
    garbled[2] = garbled[2].copy()
    garbled[2][10] = np.nan
    with pytest.raises(DecodeError):
        decode.select_mismatches(time, phase2, selects, garbled, 0.6, 0.0)


def test_edges_within_finds_a_line_that_moves_inside_the_pulse_only():
    time = np.linspace(0.0, 100e-9, 1001)
    clock = np.where((time > 20e-9) & (time < 40e-9), 1.2, 0.0)
    before = np.where(time > 10e-9, 1.2, 0.0)           # settles before the pulse
    inside = np.where(time > 30e-9, 1.2, 0.0)           # moves in the pulse
    after = np.where(time > 60e-9, 0.0, 1.2)            # falls after it
    found = decode.edges_within(time, clock, [before, inside, after], 0.6, 0.0)
    assert found == pytest.approx([30.05e-9], abs=0.1e-9)
    assert decode.edges_within(time, clock, [before, after], 0.6, 0.0) == []
    assert decode.edges_within(time, clock, [inside], 0.6, 25e-9) == []


def test_edges_within_rejects_no_lines_and_a_garbled_line():
    time = np.linspace(0.0, 100e-9, 101)
    clock = np.where(time > 50e-9, 1.2, 0.0)
    with pytest.raises(DecodeError):
        decode.edges_within(time, clock, [], 0.6, 0.0)
    line = np.zeros(100)
    with pytest.raises(DecodeError):
        decode.edges_within(time, clock, [line], 0.6, 0.0)


def test_select_lead_takes_the_latest_edge_before_each_pulse():
    time = np.linspace(0.0, 200e-9, 2001)
    clock = np.where((time % 50e-9 > 30e-9) & (time % 50e-9 < 45e-9), 1.2, 0.0)
    # one line moves 4 ns before the second pulse, the other 1 ns before the third
    early = np.where(time > 76e-9, 1.2, 0.0)
    late = np.where(time > 129e-9, 1.2, 0.0)
    lead = decode.select_lead(time, clock, [early, late], 0.6, 0.0, 10e-9)
    assert lead == pytest.approx(1e-9, abs=0.1e-9)
    assert decode.select_lead(time, clock, [early, late], 0.6, 100e-9, 10e-9) == pytest.approx(1e-9, abs=0.1e-9)
    assert decode.select_lead(time, clock, [early], 0.6, 0.0, 10e-9) == pytest.approx(4e-9, abs=0.1e-9)
    # an edge inside the pulse is not a lead
    inside = np.where(time > 35e-9, 1.2, 0.0)
    assert decode.select_lead(time, clock, [inside], 0.6, 0.0, 10e-9) == pytest.approx(10e-9)


def test_select_lead_rejects_no_pulse_and_garbled_lines():
    time = np.linspace(0.0, 100e-9, 101)
    clock = np.zeros(101)
    line = np.zeros(101)
    with pytest.raises(DecodeError):
        decode.select_lead(time, clock, [line], 0.6, 0.0, 10e-9)
    with pytest.raises(DecodeError):
        decode.select_lead(time, clock, [line[:50]], 0.6, 0.0, 10e-9)


def _words_record(conversions):
    """One 20 ns phase 2 in each 50 ns, with the thermometer count and select word given for each."""
    time = np.linspace(0.0, 50e-9 * len(conversions), 500 * len(conversions) + 1)
    phase2 = np.where((time % 50e-9 > 25e-9) & (time % 50e-9 < 45e-9), 1.2, 0.0)
    slot = np.minimum((time // 50e-9).astype(int), len(conversions) - 1)
    counts = np.array([count for count, _ in conversions])[slot]
    words = np.array([word for _, word in conversions])[slot]
    thermometer = [np.where(counts > k, 1.2, 0.0) for k in range(7, -1, -1)]
    selects = [np.where(words >> k & 1, 1.2, 0.0) for k in range(7, -1, -1)]
    return time, phase2, selects, thermometer


def test_select_words_counts_distinct_words_at_the_commonest_inner_code():
    # code 4 three times with two words, code 3 twice, code 8 four times (one word is all there is)
    record = _words_record([(4, 0x0F), (8, 0xFF), (3, 0x07), (4, 0x5A), (8, 0xFF),
                            (4, 0x0F), (3, 0x70), (8, 0xFF), (8, 0xFF)])
    assert decode.select_words(*record, 0.6, 0.0) == (4, 3, 2)


def test_select_words_takes_the_commonest_code_in_either_order():
    stuck = [(3, 0x07)] * 3 + [(5, 0x1F), (5, 0xF8)]
    assert decode.select_words(*_words_record(stuck), 0.6, 0.0) == (3, 3, 1)
    moving = [(5, 0x1F), (5, 0xF8), (5, 0x3E)] + [(3, 0x07)] * 2
    assert decode.select_words(*_words_record(moving), 0.6, 0.0) == (5, 3, 3)


def test_select_words_reads_the_middle_of_phase_2_after_start_up_only():
    # the word changes 2 ns after phase 2 ends: read at the middle it is 0x0F throughout
    record = list(_words_record([(4, 0x0F)] * 4))
    time = record[0]
    record[2][0] = np.where(time % 50e-9 > 47e-9, 1.2, 0.0)    # sel7 high only after each phase 2
    assert decode.select_words(*record, 0.6, 0.0) == (4, 4, 1)
    record = _words_record([(4, 0x3C), (4, 0x0F), (4, 0x0F)])
    assert decode.select_words(*record, 0.6, 0.0) == (4, 3, 2)
    assert decode.select_words(*record, 0.6, 60e-9) == (4, 2, 1)


def test_select_words_breaks_a_tie_towards_the_fewest_words_in_either_order():
    record = _words_record([(3, 0x07), (3, 0x0E), (5, 0x1F), (5, 0x1F)])
    assert decode.select_words(*record, 0.6, 0.0) == (5, 2, 1)
    record = _words_record([(5, 0x1F), (5, 0xF1), (3, 0x07), (3, 0x07)])
    assert decode.select_words(*record, 0.6, 0.0) == (3, 2, 1)


def test_select_words_rejects_no_inner_code_missing_lines_and_garbled_traces():
    with pytest.raises(DecodeError):
        decode.select_words(*_words_record([(0, 0x00), (8, 0xFF)]), 0.6, 0.0)
    time, phase2, selects, thermometer = _words_record([(4, 0x0F), (4, 0xF0)])
    with pytest.raises(DecodeError):
        decode.select_words(time, phase2, selects[:7], thermometer, 0.6, 0.0)
    with pytest.raises(DecodeError):
        decode.select_words(time, phase2, selects, thermometer, 0.6, 1e-6)
    garbled = list(selects)
    garbled[3] = garbled[3].copy()
    garbled[3][40] = np.nan
    with pytest.raises(DecodeError):
        decode.select_words(time, phase2, garbled, thermometer, 0.6, 0.0)
