#!/usr/bin/env python3
"""Loop gain of an integrator's differential and common-mode loops, clocks held.

Tian's probe breaks both loops at the OTA core outputs, on int1 taken whole
(schematic or extracted layout) and on int2's split subcircuits. The run fails unless
the held operating point puts the output common mode within 5 mV of VCM.
Usage: loop_ac.py int1 | int2
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from firsigma.bench import BenchError, main_guard, run, run_dir  # noqa: E402
from firsigma.heldphase import BLOCKS, check_common_mode, clocks, common_deck, held_sources, settle  # noqa: E402
from firsigma.loopgain import margins, split_loops  # noqa: E402


def loop_gain(work, common, vdd, phase, held):
    runs = [("dm_v", "vprobe", (0.5, 180)), ("dm_i", "iprobe", (0.5, 180)),
            ("cm_v", "vprobe", (1.0, 0)), ("cm_i", "iprobe", (1.0, 0))]
    control = ["set num_threads=1", "op",
               "let out_cm = (v(fbp) + v(fbn)) / 2",
               "print out_cm"]
    for name, source, (magnitude, n_phase) in runs:
        for other in ("vprobe", "iprobe"):
            for side in ("p", "n"):
                on = other == source
                control.append(f"alter @{other}_{side}[acmag] = {magnitude if on else 0}")
                control.append(f"alter @{other}_{side}[acphase] = {n_phase if side == 'n' else 0}")
        control.append("ac dec 40 10k 20g")
        control.append(f"wrdata {name}_{phase}.dat v(fbp) v(fbn) i(vprobe_p) i(vprobe_n) "
                       "v(amp_p) v(amp_n) v(sump) v(sumn)")
    deck = work / f"ac_{phase}.sp"
    deck.write_text(f"* {phase} loop gain, clocks held\n{common}\n{clocks(vdd, phase)}\n"
                    + held_sources(held) + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    log = run(["ngspice", "-b", deck.name], work, f"ac_{phase}.log")
    cm_error = check_common_mode(log, phase, held)

    data = {}
    for name, _, _ in runs:
        table = np.loadtxt(work / f"{name}_{phase}.dat")
        if table.ndim != 2 or table.shape[1] != 24:
            raise BenchError(f"{name}_{phase}.dat has {table.shape} where 8 complex vectors were written")
        data[name] = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(8)]
        freq = table[:, 0]
    fbp, fbn, ip, i_n, amp_p, amp_n, sump, sumn = range(8)
    dm_v, dm_i, cm_v, cm_i = (data[name] for name, _, _ in runs)
    loop_dm, loop_cm = split_loops(*[[run[k] for k in (fbp, fbn, ip, i_n)] for run in (dm_v, dm_i, cm_v, cm_i)])
    ota_gain = (dm_v[amp_p] - dm_v[amp_n]) / (dm_v[sumn] - dm_v[sump])
    return freq, loop_dm, loop_cm, ota_gain, cm_error


def main() -> None:
    block = sys.argv[1] if len(sys.argv) == 2 else ""
    if block not in BLOCKS:
        raise BenchError("usage: loop_ac.py int1|int2")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    work = run_dir(f"{block}_ac")

    for phase in BLOCKS[block]["phases"]:
        common = common_deck(block, phase, vdd, whole="probe" in BLOCKS[block])
        held = settle(work, common, vdd, phase)
        freq, loop_dm, loop_cm, ota_gain, cm_error = loop_gain(work, common, vdd, phase, held)
        dm_gain, dm_unity, dm_margin = margins(freq, loop_dm)
        _, cm_unity, cm_margin = margins(freq, loop_cm)
        suffix = "" if phase == "p2" else "_p1"
        print(f"pm_dm{suffix}_deg = {dm_margin:.2f}")
        print(f"pm_cm{suffix}_deg = {cm_margin:.2f}")
        print(f"ugf_dm{suffix}_mhz = {dm_unity / 1e6:.2f}")
        print(f"ugf_cm{suffix}_mhz = {cm_unity / 1e6:.2f}")
        print(f"loop_dc{suffix}_db = {dm_gain:.2f}")
        print(f"cm_error{suffix}_mv = {cm_error * 1e3:.3f}")
        if phase == "p2":
            print(f"gain_db = {20 * np.log10(abs(ota_gain[0])):.2f}")


if __name__ == "__main__":
    main_guard(main)
