#!/usr/bin/env python3
"""Whole modulator on transistors converting a DC input from a supply ramp."""
import os
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from firsigma import decode, model  # noqa: E402
from firsigma.bench import ROOT, BenchError, main_guard, run, run_dir  # noqa: E402
from firsigma.modelparams import model_parameters  # noqa: E402

CLOCK_PERIOD = 50e-9
CLOCKS = 154             # start-up by 0.94 us still leaves the window its 128 codes
SAMPLE_DELAY = 20e-9        # after each CLK rise: latch holds the last decision, p1 settled
COSIM_LIBRARY = ROOT / "build" / "cosim" / "scrambler_cosim.so"

SIGNALS = ["v(clk)", "v(t7)", "v(t6)", "v(t5)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)",
           "v(x1p)", "v(x1n)", "v(x2p)", "v(x2n)", "v(vcm)",
           "v(vdda)", "i(vsupply)", "v(vrefp)", "i(vrefp_source)", "v(vrefn)", "i(vrefn_source)",
           "i(vcm_source)", "v(ibias)", "i(vibias_meter)", "v(xdut.p2)",
           "v(xdut.sel7)", "v(xdut.sel6)", "v(xdut.sel5)", "v(xdut.sel4)",
           "v(xdut.sel3)", "v(xdut.sel2)", "v(xdut.sel1)", "v(xdut.sel0)", "v(rst_n)"]

# Clock-to-select time of the logic at each process corner, without the bridges' 0.2 ns. At the
# slow corners the two make up the 3.2 ns that the flow's constraints allow from clkl's fall,
# which lands 3.3 ns after the strobe at the latest: SEL then comes 5 ns after a decision taken
# 1.5 ns after the strobe. The typical and fast corners scale the 3.2 ns by the routed logic's
# own fast-to-slow ratio, 0.42, and about 0.65 between.
LOGIC_DELAY = {"ss": 3.0e-9, "tt": 1.9e-9, "ff": 1.15e-9}

# Three start-ups. The default runs CLK from t = 0 through the supply ramp and releases RST_N
# after six CLK rises. The late start ramps everything faster, starts CLK 50 ns after the ramp
# and releases RST_N at its first rise, with stiffer references and a lighter VCM, the case in
# which the select path once lost its events at ff_cold. The early release lets RST_N go at the
# end of that ramp and starts CLK 150 ns later, so both integrators leave reset with no clock.
# All keep the 2 ns step limit, with which that lock came back as well, because a 0.2 ns limit
# costs half as much CPU again.
STIMULI = {
    0: {"ramp": 200e-9, "clock_delay": 0.0, "clock_edge": 100e-12, "clock_source": 50,
        "reset": 300e-9, "reset_source": 50, "reset_clocks": 6, "ref_source": 10, "ref_cap": "1n",
        "vcm_source": 10, "vcm_cap": "1n", "input_source": 50, "tran": "tran 0.5n {stop} 0 2n"},
    1: {"ramp": 100e-9, "clock_delay": 150e-9, "clock_edge": 300e-12, "clock_source": 50,
        "reset": 150e-9, "reset_source": 1000, "reset_clocks": 0, "ref_source": 5, "ref_cap": "1n",
        "vcm_source": 10, "vcm_cap": "100p", "input_source": 100, "tran": "tran 0.2n {stop} 0 2n"},
    2: {"ramp": 100e-9, "clock_delay": 250e-9, "clock_edge": 300e-12, "clock_source": 50,
        "reset": 100e-9, "reset_source": 1000, "reset_clocks": 0, "ref_source": 5, "ref_cap": "1n",
        "vcm_source": 10, "vcm_cap": "100p", "input_source": 100, "tran": "tran 0.2n {stop} 0 2n"},
}
START_NAMES = {"0": 0, "0.0": 0, "1": 1, "1.0": 1}

# the integrators' differential state is read this long before RST_N rises
RELEASE_LEAD = 1e-9

# An OTA1 input offset for the reset-recovery runs goes in series with its inverting input.
OTA1_LINE = "xota sumn sump x1p x1n vcm p1 p1b p2 p2b ib vdda vssa ota1"
OTA1_OFFSET_LINES = ("xota sumn sump_offset x1p x1n vcm p1 p1b p2 p2b ib vdda vssa ota1\n"
                     "voffset sump_offset sump dc {offset}\n")

DECK = """* mod_dc: firsigma converting vin_fs = {vin_fs}
.include {header}
.param logic_delay={logic_delay}
.include {netlist}
.include {root}/analog/modulator.sp

* Three times the default charge floor saves a quarter of the Newton iterations. Whole runs hold
* with it only beside 1 aF from every node to ground, far below any wire, and with the clock
* generator's stretch built from gates; otherwise they stop on "timestep too small".
.options chgtol=3e-14 cshunt=1e-18

xdut vinp vinn vrefp vrefn vcm ibias clk rst_n t7 t6 t5 t4 t3 t2 t1 t0 x1p x1n x2p x2n
+ vdda 0 vddd 0 firsigma

* supplies ramp from zero, then hold; references and input follow the ramp
vsupply vdda_source 0 pwl(0 0 {ramp} {vdd})
rsupply vdda_source vdda 0.5
cdecouple vdda 0 2n
vlogic vddd_source 0 pwl(0 0 {ramp} {vddd})
rlogic vddd_source vddd 0.5
cdecouple_logic vddd 0 2n

vrefp_source vrefp_drive 0 pwl(0 0 {ramp} 0.9)
rrefp vrefp_drive vrefp {ref_source}
crefp vrefp 0 {ref_cap}
vrefn_source vrefn_drive 0 pwl(0 0 {ramp} 0.3)
rrefn vrefn_drive vrefn {ref_source}
crefn vrefn 0 {ref_cap}
vcm_source vcm_drive 0 pwl(0 0 {ramp} 0.6)
rcm vcm_drive vcm {vcm_source}
ccm vcm 0 {vcm_cap}

vinp_source vinp_drive 0 pwl(0 0 {ramp} {vinp})
rinp vinp_drive vinp {input_source}
vinn_source vinn_drive 0 pwl(0 0 {ramp} {vinn})
rinn vinn_drive vinn {input_source}

* bias current sunk from the pin, ramped with the supply
vibias_meter ibias ibias_sink 0
iibias ibias_sink 0 pwl(0 0 {ramp} 10u)

vclk_source clk_drive 0 pulse(0 {vdd} {clock_delay} {clock_edge} {clock_edge} {clock_high} 50n)
rclk clk_drive clk {clock_source}
vreset rst_drive 0 pwl(0 0 {reset} 0 {reset_edge} {vddd})
rreset rst_drive rst_n {reset_source}


.save {saves}
.control
set num_threads=1
{tran}
wrdata mod_dc.dat {signals}
.endc
.end
"""


def save_name(signal: str) -> str:
    """v(node) saves as node, i(source) as source#branch."""
    kind, name = signal[0], signal[2:-1]
    return name if kind == "v" else name + "#branch"


def offset_netlist(work: Path, netlist: Path, offset_v: float) -> Path:
    """A copy of the cells with offset_v in series with OTA1's inverting input."""
    text = netlist.read_text()
    if text.count(OTA1_LINE) != 1:
        raise BenchError(f"{netlist.name} does not hold OTA1's instance line exactly once")
    copy = work / "cells_ota1_offset.spice"
    copy.write_text(text.replace(OTA1_LINE + "\n", OTA1_OFFSET_LINES.format(offset=offset_v)))
    return copy


def write_deck(work: Path, netlist: Path, vin_fs: float, vdd: float, vddd: float, stimulus: dict,
               logic_delay: float) -> Path:
    deck = work / "mod_dc.sp"
    stop = stimulus["clock_delay"] + CLOCKS * CLOCK_PERIOD
    fields = {key: value for key, value in stimulus.items() if key != "tran"}
    deck.write_text(DECK.format(
        vin_fs=vin_fs, header=os.environ["SIGNOFF_HEADER"], netlist=netlist,
        root=ROOT, vdd=vdd, vddd=vddd, vinp=0.6 + 0.3 * vin_fs, vinn=0.6 - 0.3 * vin_fs,
        clock_high=CLOCK_PERIOD / 2 - stimulus["clock_edge"], reset_edge=stimulus["reset"] + 100e-12,
        saves=" ".join(save_name(signal) for signal in SIGNALS), tran=stimulus["tran"].format(stop=stop),
        signals=" ".join(SIGNALS), logic_delay=logic_delay, **fields))
    return deck


def read_wrdata(path: Path, count: int) -> dict:
    """wrdata writes a time column before every vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise BenchError(f"{path.name} has {data.shape} where {count} vectors were written")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(SIGNALS):
        columns[name] = data[:, 2 * index + 1]
    return columns


def main() -> None:
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VIN_FS"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    vin_fs = float(os.environ["SIGNOFF_VIN_FS"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    late_start = os.environ.get("SIGNOFF_LATE_START", "0")
    early_release = os.environ.get("SIGNOFF_EARLY_RELEASE", "0")
    if late_start not in ("0", "1", "0.0", "1.0") or early_release not in ("0", "1", "0.0", "1.0"):
        raise BenchError(f"late_start = {late_start} and early_release = {early_release}, where each is 0 or 1")
    if START_NAMES[late_start] and START_NAMES[early_release]:
        raise BenchError("late_start and early_release are two different start-ups")
    stimulus = STIMULI[START_NAMES[late_start] + 2 * START_NAMES[early_release]]
    try:
        ota1_offset = float(os.environ.get("SIGNOFF_OTA1_OFFSET_MV", "0")) * 1e-3
    except ValueError as error:
        raise BenchError(f"ota1_offset_mv is not a number: {error}") from error
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in LOGIC_DELAY:
        raise BenchError(f"no logic delay for process corner '{process}'")
    if not COSIM_LIBRARY.exists():
        raise BenchError(f"{COSIM_LIBRARY} is missing; run 'make cosim' first")

    work = run_dir("mod_dc")
    shutil.copy(COSIM_LIBRARY, work / COSIM_LIBRARY.name)
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if ota1_offset:
        netlist = offset_netlist(work, netlist, ota1_offset)
    deck = write_deck(work, netlist, vin_fs, vdd, vddd, stimulus, LOGIC_DELAY[process])
    log = run(["ngspice", "-b", deck.name], work, "ngspice.log")
    if "Error" in log and "No. of Data Rows" not in log:
        raise BenchError("ngspice reported an error; see ngspice.log")
    wave = read_wrdata(work / "mod_dc.dat", len(SIGNALS))
    time = wave["time"]

    sample_times = decode.rising_edges(time, wave["v(clk)"], vdd / 2) + SAMPLE_DELAY
    sample_times = sample_times[sample_times < time[-1]]
    codes = decode.codes_at(time, sample_times, [wave[f"v(t{k})"] for k in range(8)], vdd / 2)
    cm1 = (np.interp(sample_times, time, wave["v(x1p)"]) + np.interp(sample_times, time, wave["v(x1n)"])) / 2
    cm2 = (np.interp(sample_times, time, wave["v(x2p)"]) + np.interp(sample_times, time, wave["v(x2n)"])) / 2
    vcm = float(np.interp(sample_times[-1], time, wave["v(vcm)"]))
    startup = decode.startup_time(sample_times, [cm1, cm2], vcm)
    if startup is None:
        raise BenchError("the integrators' common mode never held within 30 mV of VCM")

    first = decode.window_start(sample_times, startup, CLOCK_PERIOD)

    # both integrators leave reset near zero
    for name, plus, minus in (("x1", "v(x1p)", "v(x1n)"), ("x2", "v(x2p)", "v(x2n)")):
        state = decode.state_at_release(time, wave["v(rst_n)"], wave[plus], wave[minus], vddd / 2, RELEASE_LEAD)
        print(f"{name}_at_release_signed_mv = {state * 1e3:.2f}")
        print(f"{name}_at_release_mv = {abs(state) * 1e3:.2f}")

    # every phase 2 after start-up selects as many elements as the thermometer holds
    selects = [wave[f"v(xdut.sel{k})"] for k in range(7, -1, -1)]
    checked, failing = decode.select_mismatches(
        time, wave["v(xdut.p2)"], selects, [wave[f"v(t{k})"] for k in range(7, -1, -1)], vdd / 2, startup)
    if len(checked) < decode.WINDOW:
        raise BenchError(f"only {len(checked)} phase-2 pulses after start-up were checked")
    np.savetxt(work / "select_failures.txt", np.array(failing), fmt="%.4e",
               header="start of each phase 2 whose selected count differs from the thermometer")
    print(f"select_checks = {len(checked)}")
    print(f"select_errors = {len(failing)}")

    # SEL must hold still through every phase 2 after start-up
    moving = decode.edges_within(time, wave["v(xdut.p2)"], selects, vdd / 2, startup)
    print(f"select_edges_in_p2 = {len(moving)}")
    lead = decode.select_lead(time, wave["v(xdut.p2)"], selects, vdd / 2, startup, CLOCK_PERIOD / 2)
    print(f"select_lead_ns = {lead * 1e9:.3f}")

    # the scrambler runs: the commonest inner code is met with more than one select word
    count, conversions, words = decode.select_words(
        time, wave["v(xdut.p2)"], selects, [wave[f"v(t{k})"] for k in range(7, -1, -1)], vdd / 2, startup)
    print(f"select_words_ones = {count}")
    print(f"select_words_conversions = {conversions}")
    print(f"select_words = {words}")
    window = codes[first:first + decode.WINDOW]
    mean_code = decode.sinc2_mean(window)
    t_start = sample_times[first] - CLOCK_PERIOD
    t_stop = sample_times[first + decode.WINDOW - 1]
    power = decode.mean_power_w(time, t_start, t_stop, [
        (wave["v(vdda)"], wave["i(vsupply)"]),
        (wave["v(vrefp)"], wave["i(vrefp_source)"]),
        (wave["v(vrefn)"], wave["i(vrefn_source)"]),
        (wave["v(vcm)"], wave["i(vcm_source)"]),
        (wave["v(ibias)"], wave["i(vibias_meter)"]),
    ])

    # the model at this corner's block parameters, from the same clock after reset
    parameters = model_parameters(work / "model_blocks", noise=False)
    parameters["vin_fs"] = vin_fs
    model_work = work / "model"
    command = model.build(model_work, "icarus")
    model_first = max(first - stimulus["reset_clocks"], decode.SETTLE_CLOCKS)
    table = model.simulate(command, model_work, parameters, model_first + decode.WINDOW)
    model_mean = decode.sinc2_mean(table[model_first:, 1] - 4)

    np.savetxt(work / "codes.txt", np.column_stack([sample_times, codes, cm1, cm2]),
               header="time code cm1 cm2", fmt="%.6e")
    print(f"codes_in_window = {len(window)}")
    print(f"mean_code = {mean_code:.5f}")
    print(f"error_signed_pct = {decode.error_pct(mean_code, vin_fs):.4f}")
    print(f"error_pct = {abs(decode.error_pct(mean_code, vin_fs)):.4f}")
    print(f"startup_us = {startup * 1e6:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"model_mean_code = {model_mean:.5f}")
    print(f"model_diff_pct = {abs(decode.error_pct(mean_code, 0) - decode.error_pct(model_mean, 0)):.4f}")
    if moving:
        raise BenchError(f"SEL moved while p2 was high {len(moving)} times, the first at {moving[0] * 1e6:.3f} us")
    if failing:
        raise BenchError(f"{len(failing)} of {len(checked)} phase-2 pulses selected a count other than the "
                         f"thermometer's, the first at {failing[0] * 1e6:.3f} us")


if __name__ == "__main__":
    main_guard(main)
