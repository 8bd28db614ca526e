import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from firsigma.soa import (Device, Exemption, Peak, SoaError, flatten, logical_lines, over,
                          parse_subckts, peaks, read_raw, worst)

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def small_raw(tmp_path_factory):
    """The four-drive record, written by ngspice from its deck in the cases."""
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "soa_small.sp", folder)
    subprocess.run(["ngspice", "-b", "soa_small.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "soa_small.raw"


def cells(name):
    return parse_subckts((CASES / name).read_text())


def test_flatten_maps_nodes_through_two_levels():
    devices = flatten(cells("soa_cells.sp"), logical_lines("xdut d g s x pair"))
    by_name = {device.name: device for device in devices}
    assert sorted(by_name) == ["xdut.xleft.xm1", "xdut.xp1"]
    # leaf's b port is the pair's s, its gate the pair's g
    assert by_name["xdut.xleft.xm1"].nodes == {"d": "d", "g": "g", "s": "s", "b": "x"}
    assert by_name["xdut.xleft.xm1"].kind == "n"
    assert by_name["xdut.xp1"].kind == "p"


def test_inner_nodes_get_the_instance_path():
    subckts = parse_subckts(".subckt cell a\nxm1 a mid 0 0 sg13_lv_nmos w=1u\n.ends cell\n")
    (device,) = flatten(subckts, ["xtop out cell"])
    assert device.nodes == {"d": "out", "g": "xtop.mid", "s": "0", "b": "0"}


def test_raw_file_from_ngspice(small_raw):
    names, data = read_raw(small_raw)
    assert names == ["time", "d", "g", "s", "x"]
    assert data.shape == (20, 5)
    at = np.argmin(np.abs(data[:, 0] - 1e-9))
    assert data[at, 1:] == pytest.approx([1.0, 1.9, 0.1, -0.25])


def test_known_peaks_from_the_ngspice_record(small_raw):
    # drives: d 0.2 -> 1.0 -> 0.4, g 1.0 -> 1.9 -> 1.2, s 0.1, bulk x 0 -> -0.5 over 2 ns
    devices = flatten(cells("soa_cells.sp"), ["xdut d g s x pair"])
    names, data = read_raw(small_raw)
    counted, exempt = peaks(devices, names, data)
    assert exempt == []
    table = {(peak.device, peak.pair): peak for peak in counted}
    switch = "xdut.xleft.xm1"
    assert table[(switch, "vgb")].volts == pytest.approx(2.15)
    assert table[(switch, "vgb")].time == pytest.approx(1e-9)
    assert table[(switch, "vgs")].volts == pytest.approx(1.8)
    assert table[(switch, "vgd")].volts == pytest.approx(0.9)
    assert table[(switch, "vds")].volts == pytest.approx(0.9)
    assert table[(switch, "vdb")].volts == pytest.approx(1.25)
    assert table[(switch, "vsb")].volts == pytest.approx(0.6)
    assert table[(switch, "vsb")].time == pytest.approx(2e-9)
    top = worst(counted)
    assert (top.pair, top.volts) == ("vgb", pytest.approx(2.15))


def test_worst_in_either_order():
    low, high = Peak("a", "vgs", 1.7, 0.0), Peak("b", "vdb", 1.9, 1e-9)
    assert worst([low, high]) is high
    assert worst([high, low]) is high
    assert over([low, high], 1.6) == [high, low]
    assert over([high, low], 1.8) == [high]


def record(columns):
    names = ["time"] + list(columns)
    data = np.column_stack([np.arange(len(next(iter(columns.values())))) * 1e-9]
                           + [np.asarray(values, dtype=float) for values in columns.values()])
    return names, data


def test_exemption_covers_only_an_inverted_gate_to_bulk():
    # four time points; bulk at ground throughout
    names, data = record({
        # exempt switch: gate 2.0 over a channel at 1.0 (inverted), then 1.7 over 1.4 (not)
        "ga": [2.0, 1.7, 0.0, 0.0], "sa": [1.0, 1.4, 0.0, 0.0],
        # exempt switch: gate 1.8 over a grounded source, VGS itself too high
        "gb": [0.0, 1.8, 0.0, 0.0],
        # the same inverted gate to bulk on a device that is not exempt
        "gc": [0.0, 0.0, 1.9, 0.0], "sc": [0.0, 0.0, 1.0, 0.0],
        # exempt PMOS, inverted, whose junctions see 1.9 V
        "bd": [0.0, 0.0, 0.0, -0.9], "sd": [0.0, 0.0, 0.0, 1.0], "gd": [0.0, 0.0, 0.0, 0.0],
    })
    devices = [Device("xsw.a", "n", {"d": "sa", "g": "ga", "s": "sa", "b": "0"}),
               Device("xsw.b", "n", {"d": "0", "g": "gb", "s": "0", "b": "0"}),
               Device("xother.c", "n", {"d": "sc", "g": "gc", "s": "sc", "b": "0"}),
               Device("xsw.d", "p", {"d": "sd", "g": "gd", "s": "sd", "b": "bd"})]
    exemptions = [Exemption("xsw.*", "vgb", "inverted channel")]
    counted, exempt = peaks(devices, names, data, exemptions, inversion_v=0.7)

    flagged = {(peak.device, peak.pair) for peak in over(counted, 1.6)}
    assert flagged == {("xsw.a", "vgb"), ("xsw.b", "vgs"), ("xsw.b", "vgd"),
                       ("xother.c", "vgb"), ("xsw.d", "vsb"), ("xsw.d", "vdb")}
    # xsw.a counts its non-inverted 1.7 V, never the inverted 2.0 V
    table = {(peak.device, peak.pair): peak.volts for peak in counted}
    assert table[("xsw.a", "vgb")] == pytest.approx(1.7)
    hidden = {(peak.device, peak.pair): peak.volts for peak in exempt}
    assert hidden == {("xsw.a", "vgb"): pytest.approx(2.0), ("xsw.b", "vgb"): pytest.approx(1.8),
                      ("xsw.d", "vgb"): pytest.approx(0.9)}


def test_exempt_pmos_with_an_inverted_channel():
    names, data = record({"g": [-0.5, 0.5], "s": [1.0, 1.0], "b": [1.3, 0.0]})
    # gate 1.8 below bulk, channel 1.5 above the gate: inverted, so hidden; then 0.5 V, not inverted
    devices = [Device("xsw.p", "p", {"d": "s", "g": "g", "s": "s", "b": "b"})]
    counted, exempt = peaks(devices, names, data, [Exemption("xsw.p", "vgb", "inverted channel")])
    assert {(peak.pair, round(peak.volts, 6)) for peak in exempt} == {("vgb", 1.8)}
    table = {peak.pair: peak.volts for peak in counted}
    assert table["vgb"] == pytest.approx(0.5)


def test_garbled_inputs_fail(tmp_path, small_raw):
    with pytest.raises(SoaError):
        flatten(cells("soa_unknown_model.sp"), ["xdut d g s x pair"])
    with pytest.raises(SoaError):
        flatten(cells("soa_port_count.sp"), ["xdut d g s x pair"])
    with pytest.raises(SoaError):
        parse_subckts(".subckt open a b\nxm1 a b a b sg13_lv_nmos\n")
    with pytest.raises(SoaError):
        flatten({}, ["q1 a b c npn"])

    names, data = read_raw(small_raw)
    lost = [Device("xm", "n", {"d": "d", "g": "g", "s": "s", "b": "nowhere"})]
    with pytest.raises(SoaError):
        peaks(lost, names, data)
    with pytest.raises(SoaError):
        peaks([], names, data)
    found = [Device("xm", "n", {"d": "d", "g": "g", "s": "s", "b": "x"})]
    with pytest.raises(SoaError):
        peaks(found, names, data, [Exemption("xnone.*", "vgb", "matches nothing")])
    with pytest.raises(SoaError):
        worst([])

    blob = small_raw.read_bytes()
    (tmp_path / "short.raw").write_bytes(blob[:-8])
    with pytest.raises(SoaError):
        read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: not binary\nValues:\n 0 0\n")
    with pytest.raises(SoaError):
        read_raw(tmp_path / "text.raw")
