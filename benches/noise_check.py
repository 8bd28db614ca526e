#!/usr/bin/env python3
"""Clocked transients of int1 with seeded noise sources, against the noise estimate's referral."""
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from firsigma.bench import BenchError, main_guard, run, run_dir  # noqa: E402
from firsigma.heldphase import (PERIOD, check_common_mode, clocks, common_deck, held_sources, settle,  # noqa: E402
                               unit_caps)
from firsigma.noisecheck import (agrees, hold_shape, inband_from_records, power_tolerance, pwl_shape,  # noqa: E402
                                 pwl_text, seeded_steps, seeded_windows, step_gain)
from firsigma.noisesum import (F_LOW, SIGNAL_BAND, equivalent_resistor, inband_variance,  # noqa: E402
                               sampled_variance)

K1 = 0.5
WORKERS = 2
SKIPPED = 2
STEPS = 64
SAMPLE_AT = 24e-9
# The OTA source is on from the end of p1 until just after p2 opens, so x1 late in p1 holds
# what the summing nodes kept at the end of p2 and no OTA noise of p1.
OTA_WINDOW = (27e-9, 51e-9)
# Each held current value starts 1 ns before a sample, about the time OTA1 takes in p1 to move
# charge from the summing node onto Cint, so that each step of x1 holds one draw.
CURRENT_EDGE = 23e-9
# densities well above the solver's own error, small enough to keep x1 linear over a record
SOURCES = {
    "ota": {"density": 300e-9, "step": 0.25e-9, "seeds": (11, 12, 13, 14)},
    "summing": {"density": 20e-12, "step": PERIOD, "seeds": (21, 22, 23, 24)},
}
OTA_LINE = "xcore sumn sump amp_p"


def injected(common, source, value):
    """The common deck with a source at OTA1's p-side input or into the p-side summing node."""
    if OTA_LINE not in common:
        raise BenchError("the OTA line of the held deck has changed")
    if source == "ota":
        return common.replace(OTA_LINE, "xcore sumn ota_inn amp_p") + f"\nvinject ota_inn sump {value}\n"
    return common + f"\niinject 0 sump {value}\n"


def transfer(work, common, vdd, held, source, output, resistor=None):
    """Magnitude of the transfer from the injected source to an output, clocks held in p2."""
    feed = ""
    if resistor is not None:
        feed = (f"vfeed_p feed_p 0 dc 0 ac 0\nvfeed_n feed_n 0 dc 0 ac 0\n"
                f"rfeed_p feed_p feed_block_p {resistor:.6g}\nrfeed_n feed_n feed_block_n {resistor:.6g}\n"
                "cblock_p feed_block_p sump 1\ncblock_n feed_block_n sumn 1\n")
    deck = work / f"transfer_{source}.sp"
    deck.write_text(f"* {source} source to {output}, clocks held in p2\n"
                    + injected(common + feed, source, "dc 0 ac 1") + "\n" + clocks(vdd, "p2") + "\n"
                    + held_sources(held) + ".control\nset num_threads=1\nop\n"
                    "let out_cm = (v(fbp) + v(fbn)) / 2\nprint out_cm\n"
                    f"ac dec 20 {F_LOW} 20g\nlet response = abs({output})\n"
                    f"wrdata transfer_{source}.dat response\n.endc\n.end\n")
    log = run(["ngspice", "-b", deck.name], work, f"transfer_{source}.log")
    check_common_mode(log, "p2", held)
    table = np.loadtxt(work / f"transfer_{source}.dat")
    if table.ndim != 2 or table.shape[1] != 2:
        raise BenchError(f"transfer_{source}.dat is not one vector")
    return table[:, 0], table[:, 1]


def feed_gain(work, common, vdd, held, resistor):
    """Gain from a differential input through the equivalent resistors to x1."""
    deck = work / "feed_gain.sp"
    deck.write_text("* gain through the equivalent resistors, clocks held in p2\n" + common + "\n"
                    + f"vfeed_p feed_p 0 dc 0 ac 0.5\nvfeed_n feed_n 0 dc 0 ac 0.5 180\n"
                    f"rfeed_p feed_p feed_block_p {resistor:.6g}\nrfeed_n feed_n feed_block_n {resistor:.6g}\n"
                    "cblock_p feed_block_p sump 1\ncblock_n feed_block_n sumn 1\n"
                    + clocks(vdd, "p2") + "\n" + held_sources(held)
                    + ".control\nset num_threads=1\nop\n"
                    f"ac dec 20 {F_LOW} 20g\nlet gain = abs(v(fbp, fbn))\nwrdata feed_gain.dat gain\n"
                    ".endc\n.end\n")
    run(["ngspice", "-b", deck.name], work, "feed_gain.log")
    table = np.loadtxt(work / "feed_gain.dat")
    if table.ndim != 2 or table.shape[1] != 2:
        raise BenchError("feed_gain.dat is not one vector")
    return table[:, 1]


def estimate(work, common, vdd, held, source, caps):
    """What the noise estimate's referral gives for the source alone."""
    spec = SOURCES[source]
    if source == "ota":
        freq, to_summing = transfer(work, common, vdd, held, source, "v(sump, sumn)")
        return sampled_variance(freq, spec["density"] * np.sqrt(pwl_shape(freq, spec["step"])) * to_summing)
    resistor = equivalent_resistor(caps)
    freq, to_output = transfer(work, common, vdd, held, source, "v(fbp, fbn)", resistor)
    gain = feed_gain(work, common, vdd, held, resistor)
    density = spec["density"] * np.sqrt(hold_shape(freq, spec["step"]))
    return inband_variance(freq, density * to_output / gain)


def source_wave(source, seed):
    """PWL of one seeded source, and the values it draws (one per step for the held current)."""
    spec = SOURCES[source]
    cycles = SKIPPED + np.arange(STEPS)
    if source == "ota":
        windows = [(n * PERIOD + OTA_WINDOW[0], n * PERIOD + OTA_WINDOW[1]) for n in cycles]
        times, values = seeded_windows(spec["density"], spec["step"], windows, seed)
        inside = np.zeros(len(times), dtype=bool)
        for start, stop in windows:
            inside |= (times > start + spec["step"] / 2) & (times < stop - spec["step"] / 2)
        return times, values, values[inside]
    edges = cycles * PERIOD + CURRENT_EDGE
    times, values = seeded_steps(spec["density"], spec["step"], edges, seed)
    return times, values, np.interp(edges + spec["step"] / 2, times, values)


def measure(work, clocked, vdd, held, source, seed):
    """x1 late in each p1 of a clocked transient with one seeded source.

    The run starts from the settled voltages of the summing nodes, x1 and
    the CMFB node, so two clocks are enough to skip.
    """
    name = f"clocked_{source}_{seed}"
    sample_times = (SKIPPED + np.arange(STEPS + 1)) * PERIOD + SAMPLE_AT
    stop = sample_times[-1] + 1e-9
    times, values, draws = source_wave(source, seed)
    wave = "pwl(\n" + pwl_text(times, values) + "\n+ )"
    start = ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in held["settled"].items()) + "\n"
    deck = work / f"{name}.sp"
    deck.write_text(f"* {source} noise source, seed {seed}, clocks running\n"
                    f"{injected(clocked, source, wave)}\n{clocks(vdd)}\n{start}"
                    ".option method=gear reltol=1e-4\n.save fbp fbn\n.control\nset num_threads=1\n"
                    f"tran 1n {stop:.6g}\nwrdata {name}.dat v(fbp) v(fbn)\n.endc\n.end\n")
    run(["ngspice", "-b", deck.name], work, f"{name}.log")
    table = np.loadtxt(work / f"{name}.dat")
    if table.ndim != 2 or table.shape[1] != 4 or table[-1, 0] < sample_times[-1]:
        raise BenchError(f"{name}.dat does not hold both sides of x1 up to the last sample")
    return np.interp(sample_times, table[:, 0], table[:, 1] - table[:, 3]), draws


def main() -> None:
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    work = run_dir("noise_check")
    common = common_deck("int1", "p2", vdd)
    held = settle(work, common, vdd, "p2")
    caps = unit_caps(work, vdd, held)

    # x1 carries its whole switched load in the clocked runs, int2 and the adders in p1
    clocked = common_deck("int1", "p1", vdd)
    jobs = [(source, seed) for seeds in zip(*(spec["seeds"] for spec in SOURCES.values()))
            for source, seed in zip(SOURCES, seeds)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: measure(work, clocked, vdd, held, *job), jobs))

    failed = []
    for source, spec in SOURCES.items():
        expected = estimate(work, common, vdd, held, source, caps)
        records = [result for job, result in zip(jobs, results) if job[0] == source]
        found = inband_from_records([samples for samples, _ in records], K1)
        tolerance = power_tolerance(found["freedom"])
        ratio = found["white"] / expected
        nominal = spec["density"] ** 2 / (2 * spec["step"])
        drawn = np.mean(np.concatenate([draws for _, draws in records]) ** 2) / nominal
        print(f"{source}_estimate_uvrms = {np.sqrt(expected) * 1e6:.1f}")
        print(f"{source}_transient_uvrms = {np.sqrt(found['white']) * 1e6:.1f}")
        print(f"{source}_periodogram_uvrms = {np.sqrt(found['periodogram']) * 1e6:.1f}")
        print(f"{source}_power_ratio = {ratio:.3f}")
        print(f"{source}_sigma_pct = {100 * tolerance / 3:.1f}")
        print(f"{source}_periodogram_sigma_pct = {100 / np.sqrt(found['bins']):.1f}")
        print(f"{source}_lag1 = {found['lag1']:.3f}")
        print(f"{source}_steps = {found['freedom'] + len(spec['seeds'])}")
        # power the seeds happened to draw over the nominal, which the power ratio carries
        print(f"{source}_draw_power_ratio = {drawn:.3f}")

        if source == "summing":
            # Each step of x1 is one held current times a transimpedance, and the circuit itself is
            # silent, so a fit finds it to a fraction of a percent whatever the seeds drew.
            band = np.geomspace(F_LOW, SIGNAL_BAND, 400)
            source_power = inband_variance(band, spec["density"] * np.sqrt(hold_shape(band, spec["step"])))
            fitted = np.mean([abs(step_gain(samples, draws)[0]) / K1 for samples, draws in records])
            print(f"summing_transimpedance_kohm = {fitted / 1e3:.2f}")
            print(f"summing_estimate_transimpedance_kohm = {np.sqrt(expected / source_power) / 1e3:.2f}")

        if not agrees(found["white"], expected, tolerance):
            failed.append(f"{source} power ratio {ratio:.3f} is outside 1 +- {tolerance:.3f}")
        # a white sequence of N steps has a lag-1 correlation within 3 / sqrt(N)
        if abs(found["lag1"]) > 3 / np.sqrt(found["freedom"]):
            failed.append(f"{source} steps are not white (lag-1 correlation {found['lag1']:.3f})")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_min = {(children.ru_utime + children.ru_stime) / 60:.1f}")
    if failed:
        raise BenchError("; ".join(failed))


if __name__ == "__main__":
    main_guard(main)
