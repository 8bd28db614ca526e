#!/usr/bin/env python3
"""Check of the noise estimate's referral against clocked transients of int1.

A seeded PWL source of known density goes in one of two places: in series
with OTA1's input, where it stands for OTA thermal noise, or as a current into
a summing node. A clocked transient of int1 (devices are silent in transient,
so the source is the only noise) gives x1 late in each phase 1, and the steps
of x1 over k1 are the input-referred sequence. The noise estimate refers the
same source by its own path from small-signal runs with the clocks held.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from firsigma.bench import BenchError, main_guard, run, run_dir  # noqa: E402
from firsigma.heldphase import (PERIOD, check_common_mode, clocks, common_deck, held_sources, settle,  # noqa: E402
                               unit_caps)
from firsigma.noisecheck import inband_from_samples, pwl_shape, pwl_text, seeded_pwl  # noqa: E402
from firsigma.noisesum import (F_LOW, equivalent_resistor, inband_variance,  # noqa: E402
                               sampled_variance)

K1 = 0.5
STEP = 0.25e-9
SKIPPED = 20
CYCLES = 640
SAMPLE_AT = 24e-9
# densities well above the solver's own error, small enough to keep x1 linear over the run
SOURCES = {
    "ota": {"density": 300e-9, "seed": 7},
    "summing": {"density": 20e-12, "seed": 8},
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


def estimate(work, common, vdd, held, source, density, caps):
    """What the noise estimate gives for the source alone."""
    if source == "ota":
        freq, to_summing = transfer(work, common, vdd, held, source, "v(sump, sumn)")
        return sampled_variance(freq, density * np.sqrt(pwl_shape(freq, STEP)) * to_summing)
    resistor = equivalent_resistor(caps)
    freq, to_output = transfer(work, common, vdd, held, source, "v(fbp, fbn)", resistor)
    gain = feed_gain(work, common, vdd, held, resistor)
    return inband_variance(freq, density * np.sqrt(pwl_shape(freq, STEP)) * to_output / gain)


def measure(work, common, vdd, source, density, seed):
    """In-band noise of the clocked transient with the seeded source."""
    stop = (SKIPPED + CYCLES + 1) * PERIOD
    times, values = seeded_pwl(density, STEP, stop, seed)
    kind = "vinject" if source == "ota" else "iinject"
    deck = work / f"clocked_{source}.sp"
    text = injected(common, source, "pwl(\n" + pwl_text(times, values) + "\n+ )")
    if kind not in text:
        raise BenchError(f"no {kind} in the clocked deck")
    sample_times = (SKIPPED + np.arange(CYCLES + 1)) * PERIOD + SAMPLE_AT
    deck.write_text(f"* {source} noise source, clocks running\n{text}\n{clocks(vdd)}\n"
                    f".option method=gear reltol=1e-4\n.save fbp fbn\n.control\nset num_threads=1\n"
                    f"tran {STEP} {stop} 0 {STEP}\nlinearize v(fbp) v(fbn)\nwrdata clocked_{source}.dat v(fbp) v(fbn)\n"
                    ".endc\n.end\n")
    run(["ngspice", "-b", deck.name], work, f"clocked_{source}.log")
    table = np.loadtxt(work / f"clocked_{source}.dat")
    if table.ndim != 2 or table.shape[1] != 4:
        raise BenchError(f"clocked_{source}.dat is not two vectors")
    x1 = np.interp(sample_times, table[:, 0], table[:, 1] - table[:, 3])
    return inband_from_samples(x1, K1)


def main() -> None:
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    work = run_dir("noise_check")
    common = common_deck("int1", "p2", vdd)
    held = settle(work, common, vdd, "p2")
    caps = unit_caps(work, vdd, held)

    for source, spec in SOURCES.items():
        expected = estimate(work, common, vdd, held, source, spec["density"], caps)
        inband, flat = measure(work, common, vdd, source, spec["density"], spec["seed"])
        print(f"{source}_estimate_uvrms = {np.sqrt(expected) * 1e6:.2f}")
        print(f"{source}_transient_uvrms = {np.sqrt(inband) * 1e6:.2f}")
        print(f"{source}_transient_flat_uvrms = {np.sqrt(flat) * 1e6:.2f}")
        print(f"{source}_ratio = {np.sqrt(inband / expected):.3f}")
    # about 1/sqrt(CYCLES/OSR) of the in-band figure, one sigma in power
    print(f"inband_uncertainty_pct = {100 / np.sqrt(CYCLES / 16):.1f}")


if __name__ == "__main__":
    main_guard(main)
