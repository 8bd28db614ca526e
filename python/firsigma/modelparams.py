"""Parameters of the real-number model from block simulations at the run's corner."""
import importlib.util
import os
import resource
from pathlib import Path

import numpy as np

from firsigma.bench import ROOT, BenchError, figures, require, run, signoff_inputs
from firsigma.heldphase import PERIOD, PHASES, clocks, common_deck, settle
from firsigma.loopgain import margins
from firsigma.noisesum import total_noise
from firsigma.settle import SettleError, phase_window, settling_time

# p2 of the held-phase clocks, the time int2 has to settle
P2_WIDTH = next(width for name, _, width in PHASES if name == "p2") * 1e-9


def bench_module(name):
    """One of the project's command benches, imported for its functions and decks."""
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"firsigma_bench_{name}", path)
    if spec is None:
        raise BenchError(f"cannot load {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# OTA gain in place, phase 2

def ota_gain(work, block, vdd):
    """DC gain of an OTA in its own integrator, clocks held in p2, and the loop's unity frequency.

    OTA1 is split from its network as in the noise bench, not flattened as in
    int1_ac, so that the noise runs can share its held operating point; both
    gave 51.99 dB at tt.
    """
    loop_ac = bench_module("loop_ac")
    work.mkdir(parents=True, exist_ok=True)
    common = common_deck(block, "p2", vdd)
    held = settle(work, common, vdd, "p2")
    freq, loop_dm, _, gain, _ = loop_ac.loop_gain(work, common, vdd, "p2", held)
    _, unity, _ = margins(freq, loop_dm)
    magnitude = abs(gain[0])
    if not np.isfinite(magnitude) or magnitude <= 1:
        raise BenchError(f"{block}: OTA gain {magnitude:.4g} at {freq[0]:.3g} Hz")
    return {"gain_db": float(20 * np.log10(magnitude)), "unity_hz": unity, "held": held}


def linear_residue(unity_hz, window_s):
    """Share of a step left after a window, for a loop that settles with one pole at its unity frequency."""
    if not unity_hz > 0 or not window_s > 0:
        raise BenchError("unity frequency and window must be positive")
    return float(np.exp(-2 * np.pi * unity_hz * window_s))


# int1 settling

SETTLE_DECK = """* int1 settling: full DAC steps on the split integrator, p2 load
{common}
{clocks}
* every element to VREFP in one clock, to VREFN in the next, changing early in p1
vsel_source sel_drive 0 pulse(0 {vdd} 5n 200p 200p 49.8n 100n)
rsel sel_drive sel 200

.option method=gear reltol=1e-4
.save fbp fbn p2
.control
set num_threads=1
tran 0.1n {stop}
wrdata settle.dat v(fbp) v(fbn) v(p2)
.endc
.end
"""
SETTLE_CYCLES = 9
SETTLE_MEASURED = (6, 7)


def exponential_fit(t, x, tau):
    """Least-squares final value and sum of squared errors of x = final + b exp(-t/tau)."""
    basis = np.column_stack([np.ones_like(t), np.exp(-(t - t[0]) / tau)])
    solution, *_ = np.linalg.lstsq(basis, x, rcond=None)
    return solution[0], float(np.sum((basis @ solution - x) ** 2))


def tail_residue(time, trace, phases):
    """Largest share of a step still unsettled at the end of its phase.

    The tail from where the trace last leaves 1 % of its step to the end of
    the phase is fitted with one exponential, and its final value is compared
    with the value at the end of the phase.
    """
    worst = 0.0
    for start, end in phases:
        begin = start + settling_time(time, trace, start, end, 1e-2)
        if end - begin < 1e-9:
            raise SettleError(f"the step at {start * 1e9:.1f} ns leaves no tail to fit before its phase ends")
        t = np.linspace(begin, end, 400)
        x = np.interp(t, time, trace)
        taus = np.geomspace(20e-12, 20 * (end - start), 300)
        errors = [exponential_fit(t, x, tau)[1] for tau in taus]
        best = int(np.argmin(errors))
        low, high = np.log(taus[max(best - 1, 0)]), np.log(taus[min(best + 1, len(taus) - 1)])
        # golden-section search on log tau around the grid's best
        ratio = (np.sqrt(5) - 1) / 2
        for _ in range(60):
            a, b = high - ratio * (high - low), low + ratio * (high - low)
            if exponential_fit(t, x, np.exp(a))[1] < exponential_fit(t, x, np.exp(b))[1]:
                high = b
            else:
                low = a
        final, _ = exponential_fit(t, x, np.exp((low + high) / 2))
        step = final - np.interp(start, time, trace)
        if step == 0:
            raise SettleError(f"no step at {start * 1e9:.1f} ns")
        worst = max(worst, abs((final - np.interp(end, time, trace)) / step))
    return float(worst)


def int1_settling(work, vdd):
    """Residue of int1 after full DAC steps, from a transient of the split integrator with running clocks.

    In p2 x1 carries only Cint1's network and its route, since int2 and the
    adders sample x1 in p1, so the held-phase deck's p2 load is the settling load.
    The output common mode is still 50 to 100 mV above VCM in the measured
    clocks; at tt their settling times were within 0.6 ns of those of clocks 8
    to 10 of a longer run.
    """
    work.mkdir(parents=True, exist_ok=True)
    common = common_deck("int1", "p2", vdd, sel=" ".join(["sel"] * 8))
    deck = work / "int1_settle.sp"
    deck.write_text(SETTLE_DECK.format(common=common, clocks=clocks(vdd), vdd=vdd,
                                       stop=SETTLE_CYCLES * PERIOD))
    run(["ngspice", "-b", deck.name], work, "ngspice.log")
    data = np.loadtxt(work / "settle.dat", ndmin=2)
    if data.shape[1] != 6:
        raise BenchError("settle.dat is not three vectors")
    time, x1, p2 = data[:, 0], data[:, 1] - data[:, 3], data[:, 5]
    phases = [phase_window(time, p2, vdd, cycle * PERIOD) for cycle in SETTLE_MEASURED]
    steps = [np.interp(end, time, x1) - np.interp(start, time, x1) for start, end in phases]
    return {"residue": tail_residue(time, x1, phases), "step_mv": min(abs(step) for step in steps) * 1e3,
            "settle_ns": max(settling_time(time, x1, start, end) for start, end in phases) * 1e9}


# input-referred noise, the noise bench's three paths

def noise_terms(work, vdd, temp_c, held):
    noise = bench_module("noise")
    parts, _, _ = noise.noise_parts(work, vdd, temp_c, held)
    rms = total_noise({"ktc": parts["ktc"], "ota": parts["sampled"], "rest": parts["flicker"] + parts["current"]})
    return {name: rms[name] * 1e6 for name in ("ktc", "ota", "rest")}


# adder gains

ADDER_DECK = """* one quantizer adder slice and its comparator: gains from u, x1, x2 and the ladder tap
.include {header}
.include {netlist}

xinputs up un x1p x1n x2p x2n vcm bup bun bx1p bx1n bx2p bx2n p1 p1b p2 p2b vdda 0 qinputs
xslice bup bun bx1p bx1n bx2p bx2n tapp tapn vcm vrefn vrefn topp topn p1 p1b p2 p2b p2e vdda 0 qslice
xcomp topp topn strobe p2eb out outb vdda 0 qcomp
cload out 0 20f

vsupply vdda 0 {vdd}
vcm_source vcm_drive 0 0.6
rcm vcm_drive vcm 10
vrefn_source vrefn_drive 0 0.3
rrefn vrefn_drive vrefn 10
{drives}

{clocks}

.option method=gear reltol=1e-4
.save topp topn
.control
set num_threads=1
tran 0.2n {stop}
let top = v(topp) - v(topn)
{measures}
.endc
.end
"""

# inputs of each clock in volts, differential: u, x1, x2, tap
ADDER_STEPS = np.array([
    [0.0, 0.0, 0.0, 0.0],
    [0.3, 0.0, 0.0, 0.0],
    [0.0, -0.075, 0.0, 0.0],
    [0.0, 0.0, 0.3, 0.0],
    [0.0, 0.0, 0.0, -0.3],
    [0.525, 0.0, 0.0, -0.525],
    [-0.3, 0.075, 0.3, -0.075],
    [0.15, -0.0375, 0.0, 0.0],
])
ADDER_INPUTS = ("u", "x1", "x2", "ref")
# Each drive has a source resistance near that of the node it stands for: 50 ohm as at the input
# pins, 100 ohm for an integrator output and 4 kohm for a tap in the middle of the ladder.
ADDER_DRIVES = {"u": ("up", "un", 50), "x1": ("x1p", "x1n", 100), "x2": ("x2p", "x2n", 100),
                "ref": ("tapp", "tapn", 4000)}
ADDER_PERIOD = 50e-9
ADDER_CHANGE = 35e-9        # in p2, while the top plates are reset
ADDER_READ = 25.0e-9        # late in p1, before the strobe
# top-plate settling runs a few clocks before the first step counts
ADDER_LEAD = 2


def adder_drives(steps):
    lines = []
    for index, name in enumerate(ADDER_INPUTS):
        plus, minus, resistance = ADDER_DRIVES[name]
        for node, sign in ((plus, 0.5), (minus, -0.5)):
            points = [(0.0, 0.6)]
            for k, level in enumerate(steps[:, index]):
                t = ADDER_CHANGE + (k + ADDER_LEAD - 1) * ADDER_PERIOD
                points += [(t, points[-1][1]), (t + 1e-9, 0.6 + sign * level)]
            pwl = " ".join(f"{t:.4e} {v:.6f}" for t, v in points)
            lines.append(f"v{node}_source {node}_drive 0 pwl({pwl})")
            lines.append(f"r{node} {node}_drive {node} {resistance}")
    lines.append("xwire_tapp tapp 0 cparasitic c=15f\nxwire_tapn tapn 0 cparasitic c=15f")
    return "\n".join(lines)


def adder_clocks(vdd):
    comp_offset = bench_module("comp_offset")
    return comp_offset.clock_lines(vdd)


def fit_gains(steps, readings):
    """Least-squares gains of the top-plate difference on each input, with a constant."""
    steps = np.asarray(steps, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if steps.ndim != 2 or steps.shape[1] != len(ADDER_INPUTS) or readings.shape != (len(steps),):
        raise BenchError("adder steps and readings do not pair up")
    if not np.all(np.isfinite(readings)):
        raise BenchError("an adder reading is not a number")
    matrix = np.column_stack([steps, np.ones(len(steps))])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BenchError("the adder steps do not separate the inputs")
    solution, *_ = np.linalg.lstsq(matrix, readings, rcond=None)
    residual = readings - matrix @ solution
    return dict(zip(ADDER_INPUTS, solution[:4].tolist())), float(np.max(np.abs(residual)))


def adder_gains(work, inputs):
    work.mkdir(parents=True, exist_ok=True)
    vdd = inputs["vdd"]
    steps = ADDER_STEPS
    reads = [(k + ADDER_LEAD) * ADDER_PERIOD + ADDER_READ for k in range(len(steps))]
    measures = "\n".join(f"meas tran top{k} find top at={t:.4e}" for k, t in enumerate(reads))
    deck = work / "adder.sp"
    deck.write_text(ADDER_DECK.format(header=inputs["header"], netlist=inputs["netlist"], vdd=vdd,
                                      drives=adder_drives(steps), clocks=adder_clocks(vdd),
                                      stop=reads[-1] + 5e-9, measures=measures))
    found = figures(run(["ngspice", "-b", deck.name], work, "ngspice.log"))
    readings = require(found, [f"top{k}" for k in range(len(steps))])
    gains, residual = fit_gains(steps, readings)
    if any(not value > 0 for value in gains.values()):
        raise BenchError("an adder gain is not positive: " + ", ".join(f"{k} {v:.4g}" for k, v in gains.items()))
    return gains, residual


def model_parameters(work: Path, noise: bool = True, report: dict = None) -> dict:
    """Model plusargs from the block runs at this corner, each block in its own folder under work.

    With noise=False the noise estimate is left out and the model's noise stays off.
    report, when given, receives figures of the block runs that are no plusargs, among them
    the CPU seconds of each block's simulations (cpu_<block>_s).
    """
    inputs = signoff_inputs()
    vdd = inputs["vdd"]
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    report = {} if report is None else report
    parameters = {}

    def timed(name, function, *args):
        start = child_cpu_seconds()
        result = function(*args)
        report[f"cpu_{name}_s"] = child_cpu_seconds() - start
        return result

    ota1 = timed("ota1", ota_gain, work / "ota1", "int1", vdd)
    ota2 = timed("ota2", ota_gain, work / "ota2", "int2", vdd)
    parameters["ota1_gain_db"] = round(ota1["gain_db"], 3)
    parameters["ota2_gain_db"] = round(ota2["gain_db"], 3)

    settling = timed("settle1", int1_settling, work / "settle1", vdd)
    parameters["settle1_residue"] = float(f"{settling['residue']:.4g}")
    parameters["settle2_residue"] = float(f"{linear_residue(ota2['unity_hz'], P2_WIDTH):.4g}")

    gains, residual = timed("adder", adder_gains, work / "adder", inputs)
    for name, value in gains.items():
        parameters[f"adder_{name}"] = round(value, 6)
    report["adder_fit_residual_mv"] = residual * 1e3
    report["settle1_ns"] = settling["settle_ns"]
    report["settle1_step_mv"] = settling["step_mv"]
    report["ota2_unity_mhz"] = ota2["unity_hz"] / 1e6

    if noise:
        terms = timed("noise", noise_terms, work / "ota1", vdd, temp_c, ota1["held"])
        for name, value in terms.items():
            parameters[f"noise_{name}_uvrms"] = round(value, 3)
    return parameters

