#!/usr/bin/env python3
"""Logic bench: scrambler vectors, the calibration around the loop model, reset tests in Icarus."""
import random
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from firsigma import calibration, spectrum  # noqa: E402
from firsigma.bench import ROOT, main_guard, require, run, figures, run_dir  # noqa: E402
from firsigma.scrambler import Scrambler  # noqa: E402

STIMULUS_SEED = "scrambler-bench-stimulus"
RESET_CYCLES = 3
RUN_CYCLES = 65536
UNSEEDED_CYCLES = 64
SCRAMBLER = [ROOT / "rtl" / "scrambler.sv"]
CALIBRATION = [ROOT / "rtl" / "dac_cal.sv", ROOT / "rtl" / "scrambler.sv"]
MODEL = ROOT / "model" / "firsigma_model.sv"

# calibration case: known errors at -3 dBFS, a block parked at +FS, then a record at -3 dBFS
BLOCK_LOG2 = 16
PLANTED_PCT = {2: 3.0, 5: -2.0}
AMPLITUDE_FS = 10 ** (-3 / 20)
RECORD_CLOCKS = 16384
SIGNAL_BIN = 67
SETTLE_CLOCKS = 64

# A 2^16 block leaves about 0.4 % RMS of scatter on each estimate (the loop of
# calibration.simulate_loop at -3 dBFS over 16 scrambler seeds), so each estimate is
# held to three times that. Against the reference the RTL may differ by its rounding,
# half a word in each of the seven quotients.
KNOWN_ANSWER_TOLERANCE_PCT = 1.2
REFERENCE_TOLERANCE_WORDS = 4


def write_vectors(path: Path) -> None:
    stimulus = random.Random(STIMULUS_SEED)
    model = Scrambler()
    with open(path, "w") as out:
        for cycle in range(RESET_CYCLES + RUN_CYCLES):
            rst_n = int(cycle >= RESET_CYCLES)
            therm = (1 << stimulus.randint(0, 8)) - 1
            if rst_n:
                model.fall(therm)
            else:
                model.reset()
            out.write(f"{rst_n} {therm:02x} {model.select:02x}\n")


def simulate(work: Path, bench: str, sources, plusargs=(), parameters=None) -> dict:
    binary = work / f"{bench}.vvp"
    overrides = [f"-P{bench}.{name}={value}" for name, value in (parameters or {}).items()]
    sources = [str(ROOT / "benches" / "logic" / f"{bench}.sv")] + [str(path) for path in sources]
    run(["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(binary)] + overrides + sources,
        work, f"{bench}.build.log")
    return figures(run(["vvp", "-n", str(binary)] + list(plusargs), work, f"{bench}.log"))


def scrambler_vectors(work: Path) -> float:
    vectors = work / "scrambler_vectors.txt"
    write_vectors(vectors)
    checked = simulate(work, "scrambler_tb", SCRAMBLER, [f"+vectors={vectors}"])
    cycles, failures = require(checked, ["cycles", "tb_failures"])
    if cycles != RESET_CYCLES + RUN_CYCLES:
        raise SystemExit(f"bench failed: {cycles:.0f} of {RESET_CYCLES + RUN_CYCLES} cycles checked")
    return failures


def unseeded_start(work: Path) -> float:
    """The scrambler from the simulation model's power-up, at mid-scale: its failures are the
    clocks whose sel differs from the reference, plus one if it shows a single select word."""
    vectors = work / "scrambler_unseeded_vectors.txt"
    model = Scrambler()
    model.start_unreset()
    with open(vectors, "w") as out:
        for _ in range(UNSEEDED_CYCLES):
            model.fall(0x0F)
            out.write(f"0f {model.select:02x}\n")
    checked = simulate(work, "scrambler_unseeded_tb", SCRAMBLER, [f"+vectors={vectors}"])
    cycles, mismatches, words = require(checked, ["cycles", "mismatches", "words"])
    if cycles != UNSEEDED_CYCLES:
        raise SystemExit(f"bench failed: {cycles:.0f} of {UNSEEDED_CYCLES} unseeded cycles checked")
    print(f"unseeded_mismatches = {mismatches:.0f}")
    print(f"unseeded_words = {words:.0f}")
    return mismatches + (words < 2)


def reset_tests(work: Path) -> float:
    unknown = 0
    for bench, sources in (("scrambler_reset_tb", SCRAMBLER), ("dac_cal_reset_tb", CALIBRATION)):
        reset = simulate(work, bench, sources)
        checks, count = require(reset, ["reset_checks", "unknown"])
        if checks < 1:
            raise SystemExit(f"bench failed: {bench} checked nothing")
        unknown += count
    return unknown


def calibration_case(work: Path) -> list:
    """Runs the model case and returns the names of the checks it missed."""
    if not MODEL.exists():
        raise SystemExit(f"bench failed: no loop model at {MODEL.relative_to(ROOT)}")
    record_path = work / "dac_cal_model.rec"
    record_path.unlink(missing_ok=True)
    plusargs = [f"+record={record_path}", f"+settle_clocks={SETTLE_CLOCKS}", f"+record_clocks={RECORD_CLOCKS}",
                f"+amplitude_fs={AMPLITUDE_FS:.6f}", f"+frequency={SIGNAL_BIN / RECORD_CLOCKS:.12f}"]
    plusargs += [f"+element_error_pct{element}={value}" for element, value in PLANTED_PCT.items()]
    log = simulate(work, "dac_cal_model_tb", [MODEL] + CALIBRATION, plusargs, {"BLOCK_LOG2": BLOCK_LOG2})
    select_errors, = require(log, ["select_errors"])
    record = calibration.read_record(record_path)
    codes, select = record["codes"], record["select"]
    block = 1 << BLOCK_LOG2
    misses = []

    def check(name, passed):
        print(f"check_{name} = {int(bool(passed))}")
        if not passed:
            misses.append(name)

    print(f"select_errors = {select_errors:.0f}")
    check("select", select_errors == 0)
    check("code", np.array_equal(record["code"], codes))
    check("select_count", np.array_equal(select.sum(axis=1), codes))
    if {"code", "select_count"} & set(misses):
        return misses

    # block one estimates, block two skipped and nothing else ended
    ends = np.flatnonzero(record["update"] | record["skip"])
    check("block_ends", len(ends) == 2 and record["update"][ends[0]] and record["skip"][ends[-1]])
    if len(ends) < 2:
        return misses
    try:
        spans = calibration.block_spans(ends, block)
    except calibration.CalibrationError as error:
        print(f"block lengths: {error}")
        return misses + ["block_length"]
    first, parked = (calibration.estimate(codes, select, start, stop, clocks=block) for start, stop in spans[:2])
    words = record["estimates"][ends[0]]
    estimates_pct = 100 * calibration.ESTIMATE_LSB * words

    # against the floating-point reference of the same clocks
    if first["skipped"]:
        check("reference", False)
    else:
        difference = np.max(np.abs(words - first["estimates"] / calibration.ESTIMATE_LSB))
        print(f"reference_difference_words = {difference:.2f}")
        check("reference", difference <= REFERENCE_TOLERANCE_WORDS)

    # signed known answer, the mean of the errors removed as the estimator does
    planted = np.zeros(calibration.ELEMENTS)
    for element, value in PLANTED_PCT.items():
        planted[element] = value
    planted -= planted.mean()
    for element in range(calibration.ELEMENTS):
        print(f"estimate{element}_pct = {estimates_pct[element]:.3f}")
    print(f"estimate_error_max_pct = {np.max(np.abs(estimates_pct - planted)):.3f}")
    check("known_answer", np.all(np.abs(estimates_pct - planted) <= KNOWN_ANSWER_TOLERANCE_PCT)
          and all(np.sign(estimates_pct[e]) == np.sign(planted[e]) for e in PLANTED_PCT))

    # the parked block: skipped by the RTL and by the reference, estimates kept
    print(f"parked_energy_fraction = {parked['r'][0] / (calibration.SKIP_FRACTION * block):.3f}")
    check("parked_skip", parked["skipped"] and record["skip"][ends[1]])
    check("parked_kept", np.array_equal(record["estimates"][ends[1]], words))

    # DOUT of every clock from the estimates in force, then the record after the parked block
    schedule = calibration.estimate_schedule(len(codes), {ends[0]: words})
    mismatches = int(np.count_nonzero(record["dout"] != calibration.dout_words(codes, select, schedule)))
    print(f"dout_mismatches = {mismatches}")
    check("dout", mismatches == 0)
    start = record["marks"].get("record")
    if start is None or start + RECORD_CLOCKS > len(codes) or start <= ends[1]:
        raise SystemExit("bench failed: the record after the parked block is missing or short")
    window = slice(start, start + RECORD_CLOCKS)
    uncorrected = spectrum.sndr(codes[window] - calibration.ELEMENTS / 2, signal_bin=SIGNAL_BIN)["sndr_db"]
    print(f"sndr_uncorrected_db = {uncorrected:.2f}")
    try:
        corrected = spectrum.sndr(record["dout"][window] / calibration.DOUT_SCALE, signal_bin=SIGNAL_BIN)["sndr_db"]
    except spectrum.SpectrumError as error:
        print(f"corrected record: {error}")
        return misses + ["dout_no_worse"]
    print(f"sndr_corrected_db = {corrected:.2f}")
    check("dout_no_worse", corrected >= uncorrected)
    return misses


def main() -> None:
    work = run_dir("logic_tb")
    failures = scrambler_vectors(work) + unseeded_start(work)
    misses = calibration_case(work)
    unknown = reset_tests(work)

    for name in misses:
        print(f"missed: {name}")
    print(f"failures = {failures + len(misses):.0f}")
    print(f"unknown_outputs = {unknown:.0f}")


if __name__ == "__main__":
    main_guard(main)
