"""Integrator decks with the clocks held in one phase, on the real operating point.

A transient with running clocks settles the integrator first. The held-phase
deck then puts a 1 GH inductor in series with the settled voltage across each
Cint and from the CMFB node to its settled value, so that the DC solution is
the one the circuit really has. The OTA core and its CMFB are placed apart so
that a probe at the core outputs breaks both loops. A block that is simulated
whole (int1, drawn) is flattened instead, and the devices that drive its
outputs are moved onto the probe's side.
"""
from pathlib import Path

from firsigma.bench import BenchError, figures, require, run, signoff_inputs
from firsigma.netlist import NetlistError, probed_subckt

VCM = 0.6
VCMI = 0.25
CM_TOLERANCE = 5e-3
MATCH_TOLERANCE = 0.5e-3
TRIM_STEPS = 8
SETTLE_CYCLES = 30
PERIOD = 50e-9
# hold points in the last cycle: late in p1, and late in p2
HOLD_TIME = {"p1": 24e-9, "p2": 47e-9}

# x1's phase-1 load on one side: int2's Cs2 behind its switches, and the quantizer's x1 gate into the
# 32 x1 units of the eight adders, in series with the 24 other units on the floating top plates. The
# 1 Gohm keeper gives the floating plates a DC path and nothing else.
X1_LOAD_P1 = """xcs2_gate_n_{side} fb{side} p1 cs2_bottom_{side} 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcs2_gate_p_{side} fb{side} p1b cs2_bottom_{side} vdda sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcs2_{side} cs2_top_{side} cs2_bottom_{side} cap_cmim w=18.2574u l=18.2574u
xcs2_reset_{side} cs2_top_{side} p1e vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xadder_gate_n_{side} fb{side} p1 adder_bottom_{side} 0 sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xadder_gate_p_{side} fb{side} p1b adder_bottom_{side} vdda sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xadder_wire_{side} adder_bottom_{side} 0 cparasitic c=30f
xadder_x1_{side} adder_top_{side} adder_bottom_{side} cap_cmim w=20.36u l=20.36u
xadder_rest_{side} adder_top_{side} 0 cap_cmim w=17.64u l=17.64u
radder_keeper_{side} adder_top_{side} 0 1g"""

# network and OTA of each integrator; the p side summing node drives the OTA's inn
BLOCKS = {
    "int1": {
        "network": "xsc vinp vinn vrefp_cell vrefn vcmi sump sumn fbp fbn {sel} p1 p1b p1e p2 vdda vdda 0 int1sc",
        "core": "ota1core",
        "cmfb": "ota1cmfb",
        # int1 whole, schematic or extracted: the output cascodes of OTA1 move to amp_p and amp_n
        "whole": "xint1 vinp vinn vrefp_cell vrefn vcm vcmi fbp fbn {sel} p1 p1b p1e p1eb p2 p2b p2e p2eb ib "
                 "vdda vdda 0 amp_p amp_n sump sumn cmfb int1_probed",
        "probe": {"top": "int1", "outputs": {"x1p": "amp_p", "x1n": "amp_n"},
                  "gates": ("xota_xcore_vbcn", "xota_xcore_vbcp"),
                  "widths_um": {"sg13_lv_nmos": 160.0, "sg13_lv_pmos": 120.0},
                  "inner": ("sump", "sumn", "xota_cmfb")},
        "phases": ["p2", "p1"],
        # int2 and the adders sample x1 in p1 only, so in p2 x1 carries the route alone
        "load": {"p2": "xwire_p fbp 0 cparasitic c=30f\nxwire_n fbn 0 cparasitic c=30f",
                 "p1": "xwire_p fbp 0 cparasitic c=30f\nxwire_n fbn 0 cparasitic c=30f\n"
                       + "\n".join(X1_LOAD_P1.format(side=side) for side in ("p", "n"))},
    },
    "int2": {
        "network": "xsc xin_p xin_n vcm vcmi sump sumn fbp fbn p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vdda 0 int2_sc",
        "core": "ota2_core",
        "cmfb": "ota2_cmfb",
        "phases": ["p2", "p1"],
        # eight adders hang 20 fF in series with their top plates on x2 in p1: about 0.16 pF a side
        "load": {
            "p2": "xwire_p fbp 0 cparasitic c=20f\nxwire_n fbn 0 cparasitic c=20f",
            "p1": "xwire_p fbp 0 cparasitic c=20f\nxwire_n fbn 0 cparasitic c=20f\n"
                  "xadders_p fbp 0 cap_cmim w=10.3u l=10.3u\nxadders_n fbn 0 cap_cmim w=10.3u l=10.3u",
        },
    },
}

COMMON = """.include {header}
.include {netlist}

{circuit}
{load}

* Tian probe: + side on the feedback network, - side on the OTA output
vprobe_p fbp amp_p dc 0 ac 0
vprobe_n fbn amp_n dc 0 ac 0
iprobe_p 0 fbp dc 0 ac 0
iprobe_n 0 fbn dc 0 ac 0

vsupply vdda 0 {vdd}
iib ib 0 10u
vcm_source vcm_drive 0 {vcm}
rcm vcm_drive vcm 10
ccm vcm 0 1n
vcmi_source vcmi_drive 0 {vcmi}
rcmi vcmi_drive vcmi 10
ccmi vcmi 0 1n
vrefp_source vrefp_drive 0 0.9
rrefp vrefp_drive vrefp 10
crefp vrefp 0 1n
vrefp_meter vrefp vrefp_cell 0
vrefn_source vrefn_drive 0 0.3
rrefn vrefn_drive vrefn 10
crefn vrefn 0 1n
vinp_source vinp_drive 0 {vcm}
rinp vinp_drive vinp 50
vinn_source vinn_drive 0 {vcm}
rinn vinn_drive vinn 50
vxin_p xin_p 0 {vcm}
vxin_n xin_n 0 {vcm}
"""

# name, rise time, high time in ns, as clockgen gives them
PHASES = [("p1", 1.0, 26.8), ("p1e", 1.0, 26.4), ("p2", 29.0, 20.9), ("p2e", 29.0, 20.5)]


def clocks(vdd, hold=None):
    lines = []
    for name, start, width in PHASES:
        if hold is None:
            pulse = f"{start}n 0.1n 0.1n {width}n 50n"
            lines.append(f"v{name}_source {name} 0 pulse(0 {vdd} {pulse})")
            lines.append(f"v{name}b_source {name}b 0 pulse({vdd} 0 {pulse})")
        else:
            on = name.startswith(hold)
            lines.append(f"v{name}_source {name} 0 {vdd if on else 0}")
            lines.append(f"v{name}b_source {name}b 0 {0 if on else vdd}")
    return "\n".join(lines)


SPLIT = """{network}
* The OTA core and its CMFB are placed apart, so the probe breaks both loops.
xcore sumn sump amp_p amp_n cmfb bias ib vdda 0 {core}
xcmfb fbp fbn cmfb vcm bias p1 p1b p2 p2b vdda 0 {cmfb}"""


def whole_circuit(spec, netlist, sel):
    """The block flattened from the netlist file, its loops broken at the OTA core outputs."""
    probe = spec["probe"]
    try:
        text = Path(netlist).read_text()
        subckt = probed_subckt(text, probe["top"], "int1_probed", probe["outputs"], probe["gates"],
                               probe["widths_um"], probe["inner"])
    except (OSError, NetlistError) as error:
        raise BenchError(f"no probed {probe['top']} from {netlist}: {error}") from error
    return subckt + spec["whole"].format(sel=sel)


def common_deck(block, phase, vdd, sel="vdda vdda vdda vdda 0 0 0 0", whole=False):
    """Netlist shared by the settling transient and the held-phase runs."""
    spec = BLOCKS[block]
    inputs = signoff_inputs()
    if whole:
        circuit = whole_circuit(spec, inputs["netlist"], sel)
    else:
        circuit = SPLIT.format(network=spec["network"].format(sel=sel), core=spec["core"], cmfb=spec["cmfb"])
    return COMMON.format(header=inputs["header"], netlist=inputs["netlist"], circuit=circuit,
                         load=spec["load"][phase], vdd=vdd, vcm=VCM, vcmi=VCMI)


def held_sources(held):
    """1 GH inductors that give Cint and the CMFB node their settled DC voltages."""
    return (f"lcint_p sump cint_p_mid 1g\nvcint_p cint_p_mid fbp {held['cint_p']}\n"
            f"lcint_n sumn cint_n_mid 1g\nvcint_n cint_n_mid fbn {held['cint_n']}\n"
            f"lcmfb cmfb cmfb_mid 1g\nvcmfb cmfb_mid 0 {held['cmfb']}\n")


def out_cm_printed(log, phase):
    out_cm = [line for line in log.splitlines() if line.strip().startswith("out_cm =")]
    if not out_cm:
        raise BenchError(f"no operating point printed for {phase}")
    return float(out_cm[-1].split("=")[1])


def check_common_mode(log, phase, held):
    """The held operating point must reproduce the settled output common mode."""
    error = out_cm_printed(log, phase) - held["out_cm"]
    if abs(error) > MATCH_TOLERANCE:
        raise BenchError(f"held operating point in {phase} is {error * 1e3:.2f} mV from the settled "
                         "output common mode")
    return held["out_cm"] - VCM


def settle(work, common, vdd, phase):
    """Transient with running clocks, then the held operating point matched to it.

    The CMFB node steers the output common mode by a few hundred times its own
    change, so the value read from the transient is corrected by secant steps
    on the held operating point until that reproduces the settled common mode.
    The settled common mode itself must lie within 5 mV of VCM.
    """
    hold = (SETTLE_CYCLES - 1) * PERIOD + HOLD_TIME[phase]
    deck = work / f"settle_{phase}.sp"
    deck.write_text(f"* settle before the {phase} held-phase runs\n{common}\n{clocks(vdd)}\n"
                    ".option method=gear reltol=1e-4\n.control\nset num_threads=1\n"
                    f"tran 0.2n {SETTLE_CYCLES * PERIOD}\n"
                    + "".join(f"meas tran {node} find v({node}) at={hold}\n"
                              for node in ("sump", "sumn", "fbp", "fbn", "cmfb")) +
                    ".endc\n.end\n")
    found = figures(run(["ngspice", "-b", deck.name], work, f"settle_{phase}.log"))
    sump, sumn, fbp, fbn, cmfb = require(found, ["sump", "sumn", "fbp", "fbn", "cmfb"])
    # The settling run has no loop around the integrator, so a p/n difference in the charge it
    # takes each clock walks x1 apart (0.4 V at ss_hot on the extracted int1). The modulator's
    # loop keeps x1 near zero, so both Cint voltages are held at their mean.
    cint = ((sump - fbp) + (sumn - fbn)) / 2
    held = {"cint_p": cint, "cint_n": cint, "cmfb": cmfb, "out_cm": (fbp + fbn) / 2,
            "settled": {"sump": sump, "sumn": sumn, "fbp": fbp, "fbn": fbn, "cmfb": cmfb}}
    if abs(held["out_cm"] - VCM) > CM_TOLERANCE:
        raise BenchError(f"settled output common mode is {(held['out_cm'] - VCM) * 1e3:.1f} mV "
                         f"from VCM in {phase}")

    def held_cm(value, step):
        trial = dict(held, cmfb=value)
        op_deck = work / f"held_op_{phase}_{step}.sp"
        op_deck.write_text(f"* held operating point, {phase}\n{common}\n{clocks(vdd, phase)}\n"
                           + held_sources(trial) + ".control\nset num_threads=1\nop\n"
                           "let out_cm = (v(fbp) + v(fbn)) / 2\nprint out_cm\n.endc\n.end\n")
        log = run(["ngspice", "-b", op_deck.name], work, f"held_op_{phase}_{step}.log")
        return out_cm_printed(log, phase) - held["out_cm"]

    x0, x1 = cmfb, cmfb + 1e-4
    e0, e1 = held_cm(x0, 0), held_cm(x1, 1)
    for step in range(2, TRIM_STEPS):
        if abs(e1) <= MATCH_TOLERANCE:
            held["cmfb"] = x1
            return held
        if e1 == e0:
            break
        x0, x1, e0 = x1, x1 - e1 * (x1 - x0) / (e1 - e0), e1
        e1 = held_cm(x1, step)
    if abs(e1) <= MATCH_TOLERANCE:
        held["cmfb"] = x1
        return held
    raise BenchError(f"held operating point in {phase} did not reach the settled common mode")


def unit_caps(work, vdd, held):
    """Capacitance of one side's eight unit caps, from vrefp driving them all in p2."""
    common = common_deck("int1", "p2", vdd, sel="vdda vdda vdda vdda vdda vdda vdda vdda")
    deck = work / "unit_caps.sp"
    deck.write_text("* unit caps seen from vrefp, clocks held in p2\n" + common + "\n" + clocks(vdd, "p2") + "\n"
                    + held_sources(held) + ".control\nset num_threads=1\nop\n"
                    "alter @vrefp_source[acmag] = 1\nac lin 1 1meg 1meg\n"
                    "let unit_caps_f = abs(imag(i(vrefp_meter) / v(vrefp))) / (2 * pi * 1e6)\n"
                    "print unit_caps_f\n.endc\n.end\n")
    log = run(["ngspice", "-b", deck.name], work, "unit_caps.log")
    lines = [line for line in log.splitlines() if line.strip().startswith("unit_caps_f =")]
    if not lines:
        raise BenchError("the sampling capacitance was not printed")
    return float(lines[-1].split("=")[1])
