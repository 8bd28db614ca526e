#!/usr/bin/env python3
"""Largest MOS terminal voltage in the running loop, against the kit's 1.6 V.

The blocks run as in the modulator, with the thermometer code driving the DAC
slices straight (the scrambler only permutes the elements, so the voltages are
the same). Every MOS of int1 and the quantizer counts for max_device_v.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from firsigma.bench import BenchError, figures, main_guard, require, run, run_dir, signoff_inputs  # noqa: E402
from firsigma.decode import rising_edges  # noqa: E402
from firsigma.soa import Exemption, flatten, logical_lines, over, parse_subckts, peaks, read_raw, worst  # noqa: E402

LIMIT = 1.6
PERIOD = 50e-9
RAMP = 200e-9
RESET_RELEASE = 300e-9
CLOCKS = 24
CHECKED = ("xint1.", "xquantizer.")
BLOCKS = ("xint1", "xquantizer", "xint2", "xclockgen", "xbias")
# highest source level of the gate-line devices, +1.5 FS
SOURCE_V = 1.1

INVERTED_GATE = ("gate on the boosted line; while the channel is inverted the oxide sees VGS and VGD, "
                 "and the channel-to-bulk depletion layer takes the rest")
EXEMPTIONS = [
    Exemption("xint1.xsc.xdac?.xmi[pn]", "vgb", INVERTED_GATE),
    Exemption("xint1.xsc.xboot[pn].xmi", "vgb", INVERTED_GATE),
    Exemption("xint1.xsc.xboot[pn].xmh1", "vgb", INVERTED_GATE),
]

# The gate-line devices' threshold at this corner with the body SOURCE_V below the source, at a
# drain current of 50 nA W/L. A channel counts as inverted where VGS and VGD both exceed it.
THRESHOLD_DECK = """* soa threshold: gate-line devices with the body below the source
.include {header}
xwide dwide g s 0 sg13_lv_nmos w=2u l=0.13u ng=1
xlong dlong g s 0 sg13_lv_nmos w=0.3u l=1u ng=1
vs s 0 {source}
vdwide dwide 0 {drain}
vdlong dlong 0 {drain}
vg g 0 0
.control
set num_threads=1
dc vg 0 {gate_top} 1m
let iwide = -i(vdwide)
let ilong = -i(vdlong)
meas dc gate_wide when iwide=0.769u
meas dc gate_long when ilong=15n
print gate_wide gate_long
.endc
.end
"""

TOP = """xbias ibias ib1 ib2 vcmi vdda 0 bias
xclockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe strobeb clkl vdda 0 clockgen
xint1 vinp vinn vrefp vrefn vcm vcmi x1p x1n t7 t6 t5 t4 t3 t2 t1 t0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb ib1 rst_n vdda 0 int1
xint2 x1p x1n vcm vcmi x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 rst_n vdda 0 int2
xquantizer vinp vinn x1p x1n x2p x2n vrefp vrefn vcm vcmi p1 p1b p1e p1eb p2 p2b p2e p2eb
+ strobe strobeb t7 t6 t5 t4 t3 t2 t1 t0 vdda 0 quantizer
"""

DECK = """* soa: device voltages of the running loop at vin_fs = {vin_fs}
.include {header}
.include {netlist}

{top}
* routes between blocks, as in the modulator top
xwire_x1p x1p 0 cparasitic c=30f
xwire_x1n x1n 0 cparasitic c=30f
xwire_x2p x2p 0 cparasitic c=20f
xwire_x2n x2n 0 cparasitic c=20f
xwire_vinp vinp 0 cparasitic c=40f
xwire_vinn vinn 0 cparasitic c=40f
xwire_vcmi vcmi 0 cparasitic c=40f
{select_wires}

* supplies ramp from zero, then hold; references and input follow the ramp
vsupply vdda_source 0 pwl(0 0 {ramp} {vdd})
rsupply vdda_source vdda 0.5
cdecouple vdda 0 2n
vrefp_source vrefp_drive 0 pwl(0 0 {ramp} 0.9)
rrefp vrefp_drive vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_drive 0 pwl(0 0 {ramp} 0.3)
rrefn vrefn_drive vrefn 10
crefn vrefn 0 1n
vcm_source vcm_drive 0 pwl(0 0 {ramp} 0.6)
rcm vcm_drive vcm 10
ccm vcm 0 1n
vinp_source vinp_drive 0 pwl(0 0 {ramp} {vinp})
rinp vinp_drive vinp 50
vinn_source vinn_drive 0 pwl(0 0 {ramp} {vinn})
rinn vinn_drive vinn 50
iibias ibias 0 pwl(0 0 {ramp} 10u)
vclk_source clk_drive 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_drive clk 50
vreset rst_drive 0 pwl(0 0 {reset} 0 {reset_edge} {vdd})
rreset rst_drive rst_n 50

.option method=gear reltol=1e-4
{saves}
.control
set num_threads=1
set filetype=binary
tran 0.2n {stop} 0 1n
write soa.raw
.endc
.end
"""


def save_lines(nodes):
    lines = []
    for start in range(0, len(nodes), 8):
        lines.append(".save " + " ".join(f"v({node})" for node in nodes[start:start + 8]))
    return "\n".join(lines)


def block_of(name):
    return name.split(".", 1)[0]


def main() -> None:
    inputs = signoff_inputs()
    vdd = inputs["vdd"]
    if not os.environ.get("SIGNOFF_VIN_FS"):
        raise BenchError("SIGNOFF_VIN_FS is not set")
    vin_fs = float(os.environ["SIGNOFF_VIN_FS"])
    vinp, vinn = 0.6 + 0.3 * vin_fs, 0.6 - 0.3 * vin_fs
    work = run_dir("soa")

    (work / "threshold.sp").write_text(THRESHOLD_DECK.format(
        header=inputs["header"], source=SOURCE_V, drain=SOURCE_V + 0.05, gate_top=SOURCE_V + 1.5))
    gates = figures(run(["ngspice", "-b", "threshold.sp"], work, "threshold.log"))
    threshold = max(require(gates, ["gate_wide", "gate_long"])) - SOURCE_V
    if not 0.2 < threshold < 1.0:
        raise BenchError(f"threshold of {threshold:.3f} V is not plausible")
    print(f"threshold_v = {threshold:.4f}")

    subckts = parse_subckts(Path(inputs["netlist"]).read_text())
    devices = flatten(subckts, logical_lines(TOP))
    for block in BLOCKS:
        if not any(block_of(device.name) == block for device in devices):
            raise BenchError(f"no MOS found in {block}")
    probes = ["p1", "p2", "xint1.xsc.boostp", "xint1.xsc.boostn", "vinp", "vinn", "vdda"]
    nodes = sorted({node for device in devices for node in device.nodes.values() if node != "0"}
                   | set(probes))

    deck = work / "soa.sp"
    deck.write_text(DECK.format(
        vin_fs=vin_fs, header=inputs["header"], netlist=inputs["netlist"], top=TOP,
        select_wires="\n".join(f"xwire_t{k} t{k} 0 cparasitic c=25f" for k in range(8)),
        ramp=RAMP, vdd=vdd, vinp=vinp, vinn=vinn, reset=RESET_RELEASE,
        reset_edge=RESET_RELEASE + 100e-12, saves=save_lines(nodes), stop=CLOCKS * PERIOD))
    log = run(["ngspice", "-b", deck.name], work, "ngspice.log")
    if "rror" in log and "No. of Data Rows" not in log:
        raise BenchError("ngspice reported an error; see ngspice.log")
    names, data = read_raw(work / "soa.raw")
    column = {name: k for k, name in enumerate(names)}
    missing = [probe for probe in probes if probe not in column]
    if missing:
        raise BenchError("not in the record: " + ", ".join(missing))
    time = data[:, 0]

    # the loop must really have run: every clock phase, and both lines boosted
    for phase in ("p1", "p2"):
        edges = rising_edges(time, data[:, column[phase]], vdd / 2)
        if len(edges) < CLOCKS - 2:
            raise BenchError(f"{phase} rose {len(edges)} times in {CLOCKS} clocks")
    late = time > time[-1] - 5 * PERIOD
    for side, vin in (("p", "vinp"), ("n", "vinn")):
        boost = data[late, column[f"xint1.xsc.boost{side}"]] - data[late, column[vin]]
        print(f"boost_{side}_v = {boost.max():.4f}")
        if boost.max() < 0.5 * vdd:
            raise BenchError(f"boost{side} never rose {0.5 * vdd:.2f} V above its input")

    counted, exempt = peaks(devices, names, data, EXEMPTIONS, threshold)
    for block in BLOCKS:
        block_peak = worst([peak for peak in counted if block_of(peak.device) == block])
        print(f"max_device_v_{block[1:]} = {block_peak.volts:.4f}")
    checked = [peak for peak in counted if peak.device.startswith(CHECKED)]
    top = worst(checked)
    print(f"worst device: {top.device} {top.pair} at {top.time * 1e9:.2f} ns")
    for peak in over(counted, LIMIT):
        print(f"over {LIMIT} V: {peak.device} {peak.pair} {peak.volts:.3f} V at {peak.time * 1e9:.2f} ns")
    if exempt:
        exempt_top = worst(exempt)
        print(f"exempt: {exempt_top.device} {exempt_top.pair} {exempt_top.volts:.3f} V "
              f"at {exempt_top.time * 1e9:.2f} ns, channel inverted")
        print(f"exempt_vgb_v = {exempt_top.volts:.4f}")
    print(f"devices_checked = {sum(device.name.startswith(CHECKED) for device in devices)}")
    print(f"max_device_v = {top.volts:.4f}")
    (work / "soa.raw").unlink()


if __name__ == "__main__":
    main_guard(main)
