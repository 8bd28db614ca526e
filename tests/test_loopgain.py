import numpy as np
import pytest

from firsigma.loopgain import LoopGainError, margins, split_loops, tian


def probe_runs(gain, z_out, z_load):
    """Both Tian runs, solved by hand, for an amplifier -gain*v(x) behind z_out into z_load."""
    runs = []
    for v_source, i_source in ((1.0, 0.0), (0.0, 1.0)):
        v, i = [], []
        for a, zo, zl in zip(gain, z_out, z_load):
            matrix = np.array([[1 / zo, a / zo, -1], [0, 1 / zl, 1], [-1, 1, 0]], dtype=complex)
            _, vx, iv = np.linalg.solve(matrix, np.array([0, i_source, v_source], dtype=complex))
            v.append(vx)
            i.append(iv)
        runs += [np.array(v), np.array(i)]
    return runs


def two_pole_loop(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_tian_recovers_a_known_loop_through_impedances():
    freq = np.logspace(3, 10, 50)
    gain = two_pole_loop(freq, 1000.0, 1e5, 1e9)
    z_out = 300 + 0j * freq
    z_load = 1 / (1 / 2e3 + 1j * 2 * np.pi * freq * 1e-13)
    loop = tian(*probe_runs(gain, z_out, z_load))
    expected = gain * z_load / (z_load + z_out)
    assert np.allclose(loop, expected, rtol=1e-9)


def test_margins_of_a_two_pole_loop():
    freq = np.logspace(2, 11, 2000)
    loop = two_pole_loop(freq, 1000.0, 1e5, 1e8)
    dc_db, unity_hz, pm = margins(freq, loop)
    assert dc_db == pytest.approx(60.0, abs=0.01)
    # exact crossing of 1000 / ((1 + jf/1e5)(1 + jf/1e8))
    f = np.logspace(7, 9, 200001)
    exact = f[np.argmin(np.abs(np.abs(two_pole_loop(f, 1000.0, 1e5, 1e8)) - 1))]
    assert unity_hz == pytest.approx(exact, rel=2e-3)
    expected_pm = 180 - np.degrees(np.arctan(exact / 1e5) + np.arctan(exact / 1e8))
    assert pm == pytest.approx(expected_pm, abs=0.2)
    # a second pole twice as close loses phase margin, never gains it
    assert margins(freq, two_pole_loop(freq, 1000.0, 1e5, 5e7))[2] < pm - 5


def test_margins_reject_a_loop_with_no_crossing_or_bad_axis():
    freq = np.logspace(2, 4, 10)
    with pytest.raises(LoopGainError):
        margins(freq, np.full(10, 100.0 + 0j))
    with pytest.raises(LoopGainError):
        margins(freq, np.full(10, 0.5 + 0j))
    with pytest.raises(LoopGainError):
        margins(freq[::-1], np.full(10, 100.0 + 0j))
    with pytest.raises(LoopGainError):
        tian(np.ones(3), np.ones(3), np.ones(2), np.ones(3))


def two_sided_runs(a_dm, a_cm, z_out, z_load):
    """The four probe runs of a fully differential loop, solved by nodal analysis.

    Each side has a probe source from x (+) to the amplifier output a (-), a
    current source into x and a load from x to ground. The amplifier drives a
    through z_out with -(a_dm (xp - xn) / 2 + a_cm (xp + xn) / 2) on the p side
    and -(-a_dm (xp - xn) / 2 + a_cm (xp + xn) / 2) on the n side.
    """
    drives = [((0.5, -0.5), (0, 0)), ((0, 0), (0.5, -0.5)), ((1, 1), (0, 0)), ((0, 0), (1, 1))]
    runs = []
    for (vp_probe, vn_probe), (ip_probe, in_probe) in drives:
        run = [[], [], [], []]
        for ad, ac, zo, zl in zip(a_dm, a_cm, z_out, z_load):
            # unknowns: xp, ap, ivp, xn, an, ivn (iv flows into the probe's + side)
            m = np.zeros((6, 6), dtype=complex)
            rhs = np.zeros(6, dtype=complex)
            for side, sign, v_probe, i_probe in ((0, 1, vp_probe, ip_probe), (3, -1, vn_probe, in_probe)):
                x, a, iv = side, side + 1, side + 2
                m[side, x] = -1 / zl
                m[side, iv] = -1
                rhs[side] = -i_probe
                # iv + (e - va) / zo = 0 with e = -(sign ad (xp - xn) / 2 + ac (xp + xn) / 2)
                m[side + 1, iv] = 1
                m[side + 1, a] = -1 / zo
                m[side + 1, 0] += -(sign * ad / 2 + ac / 2) / zo
                m[side + 1, 3] += -(-sign * ad / 2 + ac / 2) / zo
                m[side + 2, x] = 1
                m[side + 2, a] = -1
                rhs[side + 2] = v_probe
            xp, _, ivp, xn, _, ivn = np.linalg.solve(m, rhs)
            for store, value in zip(run, (xp, xn, ivp, ivn)):
                store.append(value)
        runs.append([np.array(values) for values in run])
    return runs


def test_split_loops_separates_differential_and_common_mode_gains():
    freq = np.logspace(3, 10, 60)
    a_dm = two_pole_loop(freq, 800.0, 1e5, 2e8)
    a_cm = two_pole_loop(freq, 60.0, 1e6, 5e7)
    z_out = np.full(60, 500 + 0j)
    z_load = 1 / (1 / 5e3 + 1j * 2 * np.pi * freq * 2e-13)
    share = z_load / (z_load + z_out)
    runs = two_sided_runs(a_dm, a_cm, z_out, z_load)
    loop_dm, loop_cm = split_loops(*runs)
    assert np.allclose(loop_dm, a_dm * share, rtol=1e-9)
    assert np.allclose(loop_cm, a_cm * share, rtol=1e-9)
    assert margins(freq, loop_dm)[0] == pytest.approx(20 * np.log10(800 * 5e3 / 5.5e3), abs=0.01)


def test_split_loops_rejects_a_run_without_both_sides():
    runs = two_sided_runs(np.full(5, 100.0), np.full(5, 10.0), np.full(5, 100.0 + 0j), np.full(5, 1e3 + 0j))
    with pytest.raises(LoopGainError):
        split_loops(runs[0][:3], runs[1], runs[2], runs[3])
    with pytest.raises(LoopGainError):
        split_loops(runs[0], runs[1], runs[2], [value[:4] for value in runs[3]])
