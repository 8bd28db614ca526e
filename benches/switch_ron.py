#!/usr/bin/env python3
"""On-resistance of every switch that passes a mid-rail node, against its time.

With the clocks held in the switch's phase, 1 uA is pushed into and then
pulled out of the switched plate while the other side sits on a stiff source;
half the voltage difference over 1 uA is the on-resistance. The worst of the
input levels times the switched capacitance gives the time constant, and the
figure is how many time constants fit in the time the switch has. The
bootstrapped input switches are not in this bench.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from firsigma.bench import BenchError, main_guard, run, run_dir, signoff_inputs  # noqa: E402
from firsigma.heldphase import clocks  # noqa: E402
from firsigma.switches import time_constants, worst  # noqa: E402

INJECTION = 1e-6
# input levels per side: u swings over full scale, x1 and x2 well inside it
LEVELS = [(0.3, 0.45), (0.6, 0.6), (0.9, 0.75)]

# name, switched plate, phase, switched capacitance, time the switch has
SWITCHES = [
    ("int2_sample", "xint2.xsc.bpp", "p1", 0.515e-12, 24e-9),
    ("int2_reset", "xint2.xsc.bpp", "p2", 0.515e-12, 20e-9),
    ("adder_u", "xquantizer.bup", "p1", 185e-15, 22e-9),
    ("adder_x1", "xquantizer.bx1p", "p1", 675e-15, 22e-9),
    ("adder_x2", "xquantizer.bx2p", "p1", 185e-15, 22e-9),
    ("adder_tap_high", "xquantizer.xs0.btp", "p1", 22e-15, 22e-9),
    ("adder_tap_low", "xquantizer.xs7.btp", "p1", 22e-15, 22e-9),
    ("adder_reset", "xquantizer.bx1p", "p2", 675e-15, 20e-9),
    ("cmfb1_refresh", "xint1.xota.xcmfb.refap", "p1", 105e-15, 24e-9),
    ("cmfb2_refresh", "xint2.xota.xcmfb.rop", "p2", 55e-15, 20e-9),
]

DECK = """* switch_ron: {phase} held, levels {u} / {x}, {current} A into each switched plate
.include {header}
.include {netlist}

xint1 vinp vinn vrefp vrefn vcm vcmi x1p x1n vdda vdda vdda vdda 0 0 0 0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb ib1 vdda vdda 0 int1
xint2 x1p x1n vcm vcmi x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdda vdda 0 int2
xquantizer vinp vinn x1p x1n x2p x2n vrefp vrefn vcm vcmi p1 p1b p1e p1eb p2 p2b p2e p2eb
+ strobe strobeb t7 t6 t5 t4 t3 t2 t1 t0 vdda 0 quantizer

vsupply vdda 0 {vdd}
vcm vcm 0 0.6
vcmi vcmi 0 0.25
vrefp vrefp 0 0.9
vrefn vrefn 0 0.3
iib1 ib1 0 10u
iib2 ib2 0 10u
vinp vinp 0 {u}
vinn vinn 0 {u_n}
vx1p x1p 0 {x}
vx1n x1n 0 {x_n}
vx2p x2p 0 {x}
vx2n x2n 0 {x_n}
vstrobe strobe 0 0
vstrobeb strobeb 0 {vdd}
{clocks}
{injections}

* plates and gates that float with the clocks held get a path to ground
.option rshunt=1e12
.control
set num_threads=1
op
print {probes}
.endc
.end
"""


def run_op(work, inputs, phase, level, sign):
    entries = [entry for entry in SWITCHES if entry[2] == phase]
    nodes = sorted({entry[1] for entry in entries})
    u, x = LEVELS[level]
    deck = work / f"ron_{phase}_{level}_{'push' if sign > 0 else 'pull'}.sp"
    deck.write_text(DECK.format(
        phase=phase, u=u, x=x, u_n=1.2 - u, x_n=1.2 - x, current=sign * INJECTION, vdd=inputs["vdd"],
        header=inputs["header"], netlist=inputs["netlist"], clocks=clocks(inputs["vdd"], phase),
        injections="\n".join(f"iinject{k} 0 {node} {sign * INJECTION}" for k, node in enumerate(nodes)),
        probes=" ".join(f"v({node})" for node in nodes)))
    log = run(["ngspice", "-b", deck.name], work, deck.stem + ".log")
    values = {}
    for node in nodes:
        match = re.search(rf"^v\({re.escape(node)}\)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise BenchError(f"{node} not printed in {deck.stem}.log")
        values[node] = float(match.group(1))
    return values


def main() -> None:
    inputs = signoff_inputs()
    work = run_dir("switch_ron")

    resistance = {name: [] for name, *_ in SWITCHES}
    for phase in ("p1", "p2"):
        for level in range(len(LEVELS)):
            push = run_op(work, inputs, phase, level, +1)
            pull = run_op(work, inputs, phase, level, -1)
            for name, node, switch_phase, _, _ in SWITCHES:
                if switch_phase == phase:
                    resistance[name].append((push[node] - pull[node]) / (2 * INJECTION))

    counts = {}
    for name, _, _, capacitance, available in SWITCHES:
        counts[name] = time_constants(resistance[name], capacitance, available)
        print(f"{name}_kohm = {max(resistance[name]) / 1e3:.3f}")
        print(f"{name}_time_constants = {counts[name]:.2f}")
    print(f"min_time_constants = {worst(counts):.2f}")


if __name__ == "__main__":
    main_guard(main)
