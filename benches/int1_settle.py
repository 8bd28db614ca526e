#!/usr/bin/env python3
"""First integrator settling after a full DAC step, loaded by int2 and the quantizer.

u = 0 and all eight elements flip between the two references every clock, so
x1 steps by 0.3 V differential in each phase 2, up and down in turn. The time
counts from the rise of p2, when the reference switches close, and the settled
value is taken where p2 first leaves 1 % of the supply at the end of the
phase, before the switches begin to open.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from firsigma.bench import BenchError, main_guard, run, run_dir, signoff_inputs  # noqa: E402
from firsigma.settle import phase_window, worst_settling  # noqa: E402

PERIOD = 50e-9
RAMP = 200e-9
CYCLES = 24
MEASURED = (20, 21)         # one step down, one up, after start-up

DECK = """* int1_settle: full DAC steps with the real loads
.include {header}
.include {netlist}

xbias ibias ib1 ib2 vcmi vdda 0 bias
xclockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe strobeb clkl vdda 0 clockgen
xint1 vinp vinn vrefp vrefn vcm vcmi x1p x1n sel sel sel sel sel sel sel sel
+ p1 p1b p1e p1eb p2 p2b p2e p2eb ib1 vdda vdda 0 int1
xint2 x1p x1n vcm vcmi x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdda vdda 0 int2
xquantizer vinp vinn x1p x1n x2p x2n vrefp vrefn vcm vcmi p1 p1b p1e p1eb p2 p2b p2e p2eb
+ strobe strobeb t7 t6 t5 t4 t3 t2 t1 t0 vdda 0 quantizer

* supplies, references and input ramp up together, so the run starts from zero
* rather than from an operating point, which the clock generator's loop makes
* hard to find at ss_cold
vsupply vdda 0 pwl(0 0 {ramp} {vdd})
iibias ibias 0 pwl(0 0 {ramp} 10u)
vrefp_source vrefp_drive 0 pwl(0 0 {ramp} 0.9)
rrefp vrefp_drive vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_drive 0 pwl(0 0 {ramp} 0.3)
rrefn vrefn_drive vrefn 10
crefn vrefn 0 1n
vcm_source vcm_drive 0 pwl(0 0 {ramp} 0.6)
rcm vcm_drive vcm 10
ccm vcm 0 1n
vinp_source vinp_drive 0 pwl(0 0 {ramp} 0.6)
rinp vinp_drive vinp 50
vinn_source vinn_drive 0 pwl(0 0 {ramp} 0.6)
rinn vinn_drive vinn 50
vclk_source clk_drive 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_drive clk 50
* every element to VREFP in one clock, to VREFN in the next, changing early in p1
vsel_source sel_drive 0 pulse(0 {vdd} 10n 200p 200p 49.8n 100n)
rsel sel_drive sel 200

.option method=gear reltol=1e-4
.save x1p x1n p2
.control
set num_threads=1
tran 0.1n {stop}
wrdata int1_settle.dat v(x1p) v(x1n) v(p2)
.endc
.end
"""


def main() -> None:
    inputs = signoff_inputs()
    vdd = inputs["vdd"]
    work = run_dir("int1_settle")
    deck = work / "int1_settle.sp"
    deck.write_text(DECK.format(header=inputs["header"], netlist=inputs["netlist"],
                                vdd=vdd, ramp=RAMP, stop=CYCLES * PERIOD))
    run(["ngspice", "-b", deck.name], work, "ngspice.log")

    data = np.loadtxt(work / "int1_settle.dat")
    if data.ndim != 2 or data.shape[1] != 6:
        raise BenchError("int1_settle.dat is not three vectors")
    time, x1 = data[:, 0], data[:, 1] - data[:, 3]
    p2 = data[:, 5]
    phases = []
    for cycle in MEASURED:
        start, end = phase_window(time, p2, vdd, cycle * PERIOD)
        if start > (cycle + 1) * PERIOD:
            raise BenchError(f"no p2 edge in cycle {cycle}")
        phases.append((start, end))
    steps = [np.interp(end, time, x1) - np.interp(start, time, x1) for start, end in phases]
    settle = worst_settling(time, x1, phases)
    print(f"first_step_mv = {steps[0] * 1e3:.2f}")
    print(f"second_step_mv = {steps[1] * 1e3:.2f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"window_ns = {min(end - start for start, end in phases) * 1e9:.3f}")


if __name__ == "__main__":
    main_guard(main)
