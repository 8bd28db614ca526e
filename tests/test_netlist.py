import pytest

from firsigma.netlist import NetlistError, break_outputs, flatten, probed_subckt, read_subckts

HIERARCHY = """* two stages
.subckt stage in out bias vdd vss
XN out bias mid vss sg13_lv_nmos w=4u l=1u ng=2
XP out casc top vdd sg13_lv_pmos w=3u
+ l=0.4u
XC out in cap_cmim w=9u l=9u
.ends stage
.subckt amp inp outp outn vdd vss
xa inp outp bias vdd vss stage
xb outp outn bias vdd 0 stage
Cw1 bias vss 1f
.ends amp
"""

OUTPUTS = {"outp": "probe_p"}
GATES = ("xa_bias",)


def test_flatten_names_nets_by_path():
    ports, elements = flatten(read_subckts(HIERARCHY), "amp")
    assert ports == ["inp", "outp", "outn", "vdd", "vss"]
    by_name = {element.name: element for element in elements}
    assert sorted(by_name) == ["C_cw1", "X_xa_xc", "X_xa_xn", "X_xa_xp", "X_xb_xc", "X_xb_xn", "X_xb_xp"]
    assert by_name["X_xa_xn"].nets == ["outp", "bias", "xa_mid", "vss"]
    assert by_name["X_xb_xn"].nets == ["outn", "bias", "xb_mid", "0"]
    assert by_name["X_xa_xp"].params["l"] == "0.4u"
    assert by_name["C_cw1"].line() == "C_cw1 bias vss 1f"


def test_break_moves_only_the_gated_output_terminals():
    ports, elements = flatten(read_subckts(HIERARCHY.replace("xa inp outp bias", "xa inp outp xa_bias")
                                           .replace("xb outp outn bias", "xb outp outn xa_bias")), "amp")
    break_outputs(elements, OUTPUTS, GATES, {"sg13_lv_nmos": 4.0})
    by_name = {element.name: element.nets for element in elements}
    # stage a's NMOS drives outp and is gated by xa_bias; its PMOS is gated elsewhere
    assert by_name["X_xa_xn"][0] == "probe_p"
    assert by_name["X_xa_xp"][0] == "outp"
    # stage b's NMOS has its gate on xa_bias too, but its drain is on outn
    assert by_name["X_xb_xn"][0] == "outn"
    assert by_name["X_xa_xc"] == ["outp", "inp"]


def test_break_fails_on_a_width_off_by_two():
    text = HIERARCHY.replace("xa inp outp bias", "xa inp outp xa_bias")
    ports, elements = flatten(read_subckts(text), "amp")
    with pytest.raises(NetlistError, match="moved from outp"):
        break_outputs(elements, OUTPUTS, GATES, {"sg13_lv_nmos": 8.0})


def test_break_fails_when_no_device_is_found():
    ports, elements = flatten(read_subckts(HIERARCHY), "amp")
    with pytest.raises(NetlistError, match="0.00 um"):
        break_outputs(elements, OUTPUTS, ("nothing",), {"sg13_lv_nmos": 4.0})


def test_probed_subckt_adds_ports_and_checks_inner_nets():
    text = HIERARCHY.replace("xa inp outp bias", "xa inp outp xa_bias")
    subckt = probed_subckt(text, "amp", "amp_probed", OUTPUTS, GATES, {"sg13_lv_nmos": 4.0}, ("xa_mid",))
    assert subckt.splitlines()[0] == ".subckt amp_probed inp outp outn vdd vss probe_p xa_mid"
    assert "X_xa_xn probe_p xa_bias xa_mid vss sg13_lv_nmos w=4u l=1u ng=2" in subckt
    with pytest.raises(NetlistError, match="no net cmfb"):
        probed_subckt(text, "amp", "amp_probed", OUTPUTS, GATES, {"sg13_lv_nmos": 4.0}, ("cmfb",))


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt amp"),
    (".subckt amp a b\nXN a b sg13_lv_nmos w=1u\n", "no .ends"),
    (".subckt amp a b\nXN a b c d sg13_lv_nmos w=1x l=1u\n.ends\n", "no size"),
    (".subckt amp a b\nM1 a b a a nmos\n.ends\n", "no rule"),
    (".subckt amp a b\nxs a stage\n.ends\n.subckt stage p q\n.ends\n", "1 nodes for the 2 ports"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        ports, elements = flatten(read_subckts(text), "amp")
        break_outputs(elements, {"a": "probe"}, ("b",), {"sg13_lv_nmos": 1.0})
