import numpy as np
import pytest

from firsigma.noisesum import (NoiseError, combined, equivalent_resistor, inband_variance, integrate_density,
                               kind_of, ktc_variance, read_raw, sampled_variance, total_noise)

KT_398 = 1.380649e-23 * 398.15


def test_one_pole_spectrum_integrates_to_its_arctangent():
    # S0 / (1 + (f / fc)^2) integrates to S0 fc (atan(f2 / fc) - atan(f1 / fc))
    freq = np.geomspace(1e3, 1e11, 1200)
    corner = 150e6
    density = 20e-9 / np.sqrt(1 + (freq / corner) ** 2)
    expected = 400e-18 * corner * (np.arctan(1e11 / corner) - np.arctan(1e3 / corner)) / 16
    assert sampled_variance(freq, density) == pytest.approx(expected, rel=2e-3)
    # about pi/2 S0 fc / OSR, 5.9 nV^2 for these numbers, not the in-band white part alone
    assert sampled_variance(freq, density) == pytest.approx(5.89e-9, rel=2e-3)


def test_one_over_f_density_integrates_to_a_log():
    freq = np.geomspace(1e3, 1e7, 400)
    density = 1e-6 / np.sqrt(freq)
    assert inband_variance(freq, density) == pytest.approx(1e-12 * np.log(625), rel=1e-3)
    assert integrate_density(freq, density, 1e3, 1e6) == pytest.approx(1e-12 * np.log(1e3), rel=1e-3)


def test_ktc_at_125_c_is_37_uv_for_one_picofarad():
    # sqrt(4 k 398.15 K / (1 pF x 16)) = 37.07 uV, worked out by hand
    assert np.sqrt(ktc_variance(1e-12, 398.15)) == pytest.approx(37.07e-6, rel=1e-3)
    assert np.sqrt(ktc_variance(0.5e-12, 398.15)) == pytest.approx(52.42e-6, rel=1e-3)


def test_equivalent_resistors_in_band_give_the_same_noise_as_ktc():
    # Two resistors of 1/(Cs fs), one a side, make 8kT/(Cs fs) differentially. Over fs/(2 OSR) that is
    # exactly the kT/C of both phases, so a factor of 2 in either path shows here.
    caps = 1e-12
    resistor = equivalent_resistor(caps)
    assert resistor == pytest.approx(50e3, rel=1e-9)
    freq = np.geomspace(1e3, 1e7, 50)
    density = np.full(50, np.sqrt(8 * KT_398 * resistor))
    band = inband_variance(freq, density) * 625e3 / (625e3 - 1e3)
    assert band == pytest.approx(ktc_variance(caps, 398.15), rel=1e-3)


RAW = """Title: * held deck
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 8
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage
\t2\tonoise_n.xcore.xm1.nsg13_lv_pmos\tvoltage
\t3\tonoise_n.xcore.xm1.nsg13_lv_pmos_idid\tvoltage
\t4\tonoise_n.xcore.xm1.nsg13_lv_pmos_flicker\tvoltage
\t5\tonoise_n.xsc.xmt3.nsg13_lv_nmos_idid\tvoltage
\t6\tonoise_n.xsc.xmt3.nsg13_lv_nmos_igs\tvoltage
\t7\tonoise_r.xsc.xcip1.r1\tvoltage
Values:
 0\t1.0e3
\t14.0
\t5.0
\t3.0
\t4.0
\t12.0
\t2.0
\t1.0
 1\t1.0e4
\t7.0
\t2.5
\t1.5
\t2.0
\t6.0
\t1.0
\t0.5
"""


def test_contributions_are_sorted_by_kind_and_owner():
    names, columns = read_raw(RAW)
    assert names[0] == "frequency" and len(columns) == 8
    assert [kind_of(name) for name in names] == [None, None, None, "thermal", "flicker", "thermal", "current",
                                                 "thermal"]
    # OTA thermal: only xm1's channel, not its total, not the switch
    assert combined(names, columns, ("thermal",), ("xcore",)) == pytest.approx([3.0, 1.5])
    # every thermal source: 3, 12 and 1 added in power
    assert combined(names, columns, ("thermal",)) == pytest.approx(np.sqrt([9 + 144 + 1, 2.25 + 36 + 0.25]))
    assert combined(names, columns, ("flicker", "current")) == pytest.approx([np.sqrt(20), np.sqrt(5)])


def test_garbled_or_missing_noise_data_fails():
    with pytest.raises(NoiseError):
        read_raw(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(NoiseError):
        read_raw(RAW.replace("\t12.0", "\ttwelve"))
    with pytest.raises(NoiseError):
        read_raw("ngspice stopped")
    names, columns = read_raw(RAW)
    with pytest.raises(NoiseError):
        combined(names, columns, ("thermal",), ("xcmfb",))
    columns[3] = np.array([np.nan, 1.0])
    with pytest.raises(NoiseError):
        combined(names, columns, ("thermal",), ("xcore",))
    freq = np.geomspace(1e3, 1e9, 10)
    with pytest.raises(NoiseError):
        integrate_density(freq, np.full(9, 1e-9), 1e3, 1e6)
    with pytest.raises(NoiseError):
        integrate_density(freq, np.full(10, 1e-9), 1e2, 1e6)
    with pytest.raises(NoiseError):
        ktc_variance(0.0, 300.0)
    with pytest.raises(NoiseError):
        total_noise({"ktc": 1e-9, "sampled": -1e-10})


def test_parts_add_in_power():
    rms = total_noise({"ktc": 9e-10, "sampled": 16e-10})
    assert rms["ktc"] == pytest.approx(30e-6)
    assert rms["total"] == pytest.approx(50e-6)
