import hashlib

import numpy as np
import pytest

from firsigma import calibration as cal
from firsigma.calibration import CalibrationError


def named_seed(name):
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:4], "big") & 0x7FFFFFFF


def test_filters_have_the_loop_responses():
    impulse = np.zeros(5)
    impulse[0] = 1
    assert list(cal.etf(impulse)) == [0, 2, -1, 0, 0]
    assert list(cal.hpf(impulse)) == [1, -1, 0, 0, 0]


def test_walsh_hadamard_known_answers():
    assert list(cal.walsh_hadamard(np.eye(8)[0])) == [1] * 8
    # element 3 is odd in components 1, 2, 5 and 6
    assert list(cal.walsh_hadamard(np.eye(8)[3])) == [1, -1, -1, 1, 1, -1, -1, 1]
    x = np.arange(8.0) ** 2
    assert cal.walsh_hadamard(cal.walsh_hadamard(x)) / 8 == pytest.approx(x)


def test_decorrelated_selection_sums_to_zero():
    codes = np.array([0, 3, 8])
    select = cal.select_bits([0x00, 0x0B, 0xFF])
    n = cal.decorrelate(codes.astype(float), select.astype(float))
    assert n.sum(axis=1) == pytest.approx(0)
    assert n[1] == pytest.approx([5 / 8, 5 / 8, -3 / 8, 5 / 8, -3 / 8, -3 / 8, -3 / 8, -3 / 8])


def test_xor_class_sums_known_answer():
    # one clock with +1 on element 0 and -1 on element 1, which differ by XOR 1
    filtered = np.zeros((1, 8))
    filtered[0, :2] = [1, -1]
    r = cal.xor_class_sums(filtered)
    assert r[0] == pytest.approx(2 / 8)
    assert r[1] == pytest.approx(-2 / 8)
    assert r[2:] == pytest.approx(0)


def test_estimates_return_planted_errors_with_sign_and_size():
    # Planted +1.5 % and -1 %, 2^17 clocks at -3 dBFS: the scatter is about 0.28 % RMS,
    # so 0.9 % catches a reversed sign or a factor of 2 on either element.
    clocks = 1 << 17
    planted = np.zeros(8)
    planted[2], planted[5] = 0.015, -0.010
    u = 4 * 10 ** (-3 / 20) * np.sin(2 * np.pi * 67 / 16384 * np.arange(clocks))
    codes, words = cal.simulate_loop(u, planted, seed=named_seed("calibration-known-answer"))
    result = cal.estimate(codes, cal.select_bits(words))
    assert not result["skipped"]
    assert result["estimates"] == pytest.approx(planted - planted.mean(), abs=0.009)
    assert result["estimates"].sum() == pytest.approx(0, abs=1e-12)


def test_parked_block_is_skipped_and_large_errors_clamp():
    codes, words = cal.simulate_loop(np.full(4096, 4.0), np.zeros(8))
    assert np.all(codes == 8)
    parked = cal.estimate(codes, cal.select_bits(words))
    assert parked["skipped"] and parked["estimates"] is None

    u = 2 * np.sin(2 * np.pi * 67 / 16384 * np.arange(16384))
    planted = np.array([0.2, -0.2, 0, 0, 0, 0, 0, 0])
    codes, words = cal.simulate_loop(u, planted, seed=named_seed("calibration-clamp"))
    estimates = cal.estimate(codes, cal.select_bits(words))["estimates"]
    assert estimates[0] == cal.ESTIMATE_LIMIT and estimates[1] == -cal.ESTIMATE_LIMIT


def test_skip_rule_falls_between_0_7_and_0_85_fs():
    # r(0) is about 1.67 K at 0.7 FS and 0.89 K at 0.85 FS, either side of 1.25 K by more than
    # a factor of 1.3, so a threshold twice or half as large fails one of the two
    planted = np.array([0.010, -0.005, 0.003, 0, -0.008, 0.004, 0.002, -0.006])
    clocks = 1 << 15
    energy = {}
    for fs in (0.7, 0.85):
        codes, words = cal.simulate_loop(np.full(clocks, 4 * fs), planted)
        energy[fs] = cal.estimate(codes, cal.select_bits(words))
    assert energy[0.7]["r"][0] / clocks == pytest.approx(1.67, abs=0.05)
    assert energy[0.85]["r"][0] / clocks == pytest.approx(0.89, abs=0.05)
    assert not energy[0.7]["skipped"]
    assert energy[0.85]["skipped"] and energy[0.85]["estimates"] is None


def test_dout_words_scale_sign_and_rounding():
    codes = np.full(4, 4)
    select = cal.select_bits([0x0F] * 4)
    # element 0 selected, n_0 = 8 - 4 = 4 in eighths: S = 400 a clock in 2^-19
    words = [100, 0, 0, 0, 0, 0, 0, 0]
    assert list(cal.dout_words(codes, select, words)) == [0, 6, 3, 3]   # 800/128 and 400/128
    assert list(cal.dout_words(codes, select, [-100] + [0] * 7)) == [0, -6, -3, -3]
    # half a step of DOUT rounds up: S = 64 and -64 give ETF of +-64 at the third clock on
    assert list(cal.dout_words(codes, select, [16] + [0] * 7))[2:] == [1, 1]
    assert list(cal.dout_words(codes, select, [-16] + [0] * 7))[2:] == [0, 0]
    # code 8 reads 16384, the float form agrees
    full = cal.dout_words(np.full(4, 8), cal.select_bits([0xFF] * 4), words)
    assert list(full) == [16384] * 4
    floating = cal.corrected(codes, select, np.array(words) * cal.ESTIMATE_LSB)
    assert floating * cal.DOUT_SCALE == pytest.approx([0, 6.25, 3.125, 3.125])


def test_records_that_do_not_add_up_fail():
    with pytest.raises(CalibrationError):
        cal.estimate(np.array([4, 4, 4, 4]), cal.select_bits([0x0F, 0x0F, 0x0F, 0x07]))
    with pytest.raises(CalibrationError):
        cal.estimate(np.array([4, 4]), cal.select_bits([0x0F, 0x0F]))
    with pytest.raises(CalibrationError):
        cal.estimate(np.full(8, 4), cal.select_bits([0x0F] * 8), start=4, stop=12)


RECORD = """0f 71 4 0 0 0
1f f1 5 4096 0 0
# record
07 0d 3 -4095 1 0
E 0 12
E 1 -3
E 2 0
E 3 0
E 4 0
E 5 0
E 6 0
E 7 -9
07 38 3 -4096 0 0
"""


def test_read_record_known_answer(tmp_path):
    path = tmp_path / "good.rec"
    path.write_text(RECORD)
    record = cal.read_record(path)
    assert list(record["codes"]) == [4, 5, 3, 3]
    assert list(record["dout"]) == [0, 4096, -4095, -4096]
    assert list(record["select"][1]) == [1, 0, 0, 0, 1, 1, 1, 1]
    assert list(record["update"]) == [False, False, True, False]
    assert list(record["estimates"][2]) == [12, -3, 0, 0, 0, 0, 0, -9]
    assert record["marks"] == {"record": 2}


@pytest.mark.parametrize("bad", [
    RECORD.replace("E 7 -9\n", ""),            # a block end without all its estimates
    RECORD.replace("1f f1 5 4096 0 0", "1f f1 5 4096 0"),
    RECORD.replace("07 38", "07 zz"),
    "E 0 1\n" + RECORD,                        # an estimate before any block end
    "",
])
def test_read_record_garbled_fails(tmp_path, bad):
    path = tmp_path / "bad.rec"
    path.write_text(bad)
    with pytest.raises(CalibrationError):
        cal.read_record(path)


def test_block_spans_and_schedule():
    # blocks of 256 clocks, ends shown 191 clocks after each block's last product
    assert cal.block_spans([446, 893], 256) == [(0, 255), (446, 702)]
    with pytest.raises(CalibrationError):
        cal.block_spans([446, 600], 256)
    schedule = cal.estimate_schedule(5, {3: [1] * 8, 1: [2] * 8})
    assert list(schedule[:, 0]) == [0, 2, 2, 1, 1]
