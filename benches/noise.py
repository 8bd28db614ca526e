#!/usr/bin/env python3
"""Input-referred in-band noise of the modulator, an estimate from .noise plus kT/C.

ngspice has no periodic noise analysis, so each kind of noise is referred to
the input by the path it takes in the switched-capacitor circuit:
- kT/C of the sampling caps, both phases and both sides, 4kT/(C OSR). It holds
  the thermal noise of every switch and so of every device outside OTA1.
- OTA1's thermal noise as the variance it leaves on the summing nodes at the
  end of phase 2 (clocks held in p2), with gain 1 to the input, divided by OSR.
- Flicker and current noise of every device, with the sampling caps standing
  in as their equivalent resistors 1/(Cs fs), integrated over the band.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from firsigma.bench import BenchError, main_guard, run, run_dir  # noqa: E402
from firsigma.heldphase import check_common_mode, clocks, common_deck, held_sources, settle, unit_caps  # noqa: E402
from firsigma.noisesum import (F_LOW, combined, equivalent_resistor, inband_variance,  # noqa: E402
                               ktc_variance, read_raw, sampled_variance, total_noise)

OTA = ("xcore", "xcmfb")
SWEEP_TOP = 20e9
FEED_TOP = 1e6


def held_deck(title, common, vdd, held, control):
    return (f"* {title}\n{common}\n{clocks(vdd, 'p2')}\n" + held_sources(held)
            + ".control\nset num_threads=1\nset filetype=ascii\nop\n"
            + "let out_cm = (v(fbp) + v(fbn)) / 2\nprint out_cm\n" + "\n".join(control) + "\n.endc\n.end\n")


def noise_parts(work, vdd, temp_c, held):
    """Variance of each kind of noise at the input, the sampling caps and their equivalent resistor."""
    caps = unit_caps(work, vdd, held)

    # summing nodes in phase 2
    common = common_deck("int1", "p2", vdd)
    # .noise needs an AC value on its input source, or it stops with a misleading error
    control = ["alter @vrefp_source[acmag] = 1",
               f"noise v(sump, sumn) vrefp_source dec 20 {F_LOW} {SWEEP_TOP} 1",
               "setplot noise1",
               "write summing.raw all"]
    deck = work / "noise_summing.sp"
    deck.write_text(held_deck("int1 summing-node noise, clocks held in phase 2", common, vdd, held, control))
    log = run(["ngspice", "-b", deck.name], work, "noise_summing.log")
    check_common_mode(log, "p2", held)
    names, columns = read_raw((work / "summing.raw").read_text(errors="replace"))
    freq = columns[names.index("frequency")]
    ota_thermal = combined(names, columns, ("thermal",), OTA)

    # the sampling caps replaced by their equivalent resistors, fed differentially
    resistor = equivalent_resistor(caps)
    feed = (f"vfeed_p feed_p 0 dc 0 ac 0.5\nvfeed_n feed_n 0 dc 0 ac 0.5 180\n"
            f"rfeed_p feed_p feed_block_p {resistor:.6g} noisy=0\nrfeed_n feed_n feed_block_n {resistor:.6g} noisy=0\n"
            "* the feed meets the summing nodes through ideal blocking capacitors, so the held\n"
            "* operating point stays as it is\n"
            "cblock_p feed_block_p sump 1\ncblock_n feed_block_n sumn 1\n")
    control = [f"ac dec 20 {F_LOW} {FEED_TOP}",
               "let gain = abs(v(fbp, fbn))",
               "wrdata feed_gain.dat gain",
               f"noise v(fbp, fbn) vfeed_p dec 20 {F_LOW} {FEED_TOP} 1",
               "setplot noise1",
               "write feed.raw all"]
    deck = work / "noise_feed.sp"
    deck.write_text(held_deck("int1 in-band noise through the equivalent resistors", common + feed, vdd, held,
                              control))
    log = run(["ngspice", "-b", deck.name], work, "noise_feed.log")
    check_common_mode(log, "p2", held)
    gain_table = np.loadtxt(work / "feed_gain.dat")
    if gain_table.ndim != 2 or gain_table.shape[1] != 2:
        raise BenchError("feed_gain.dat is not one vector")
    feed_names, feed_columns = read_raw((work / "feed.raw").read_text(errors="replace"))
    feed_freq = feed_columns[feed_names.index("frequency")]
    if len(feed_freq) != len(gain_table) or not np.allclose(feed_freq, gain_table[:, 0], rtol=1e-6):
        raise BenchError("the gain and noise sweeps of the feed deck differ")
    gain = gain_table[:, 1]
    flicker = combined(feed_names, feed_columns, ("flicker",)) / gain
    current = combined(feed_names, feed_columns, ("current",)) / gain
    np.savetxt(work / "noise.dat", np.column_stack([feed_freq, flicker, current]),
               header="frequency (Hz), flicker and current noise of the in-band path referred to the input (V/rtHz)")

    parts = {"ktc": ktc_variance(caps, temp_c + 273.15),
             "sampled": sampled_variance(freq, ota_thermal),
             "flicker": inband_variance(feed_freq, flicker),
             "current": inband_variance(feed_freq, current)}
    return parts, caps, resistor


def main() -> None:
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    work = run_dir("noise")

    held = settle(work, common_deck("int1", "p2", vdd), vdd, "p2")
    parts, caps, resistor = noise_parts(work, vdd, temp_c, held)
    rms = total_noise(parts)
    print(f"sampling_caps_pf = {caps * 1e12:.4f}")
    print(f"equivalent_resistor_kohm = {resistor / 1e3:.2f}")
    for name in ("ktc", "sampled", "flicker", "current"):
        print(f"{name}_uvrms = {rms[name] * 1e6:.2f}")
    print(f"vn_uvrms = {rms['total'] * 1e6:.2f}")


if __name__ == "__main__":
    main_guard(main)
