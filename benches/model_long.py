#!/usr/bin/env python3
"""Long runs of the real-number model with the calibration logic, at this corner's block parameters."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from firsigma import budget, linearity, model, spectrum, tones  # noqa: E402
from firsigma.bench import BenchError, main_guard, run_dir  # noqa: E402
from firsigma.modelparams import child_cpu_seconds as cpu_seconds, model_parameters  # noqa: E402

BLOCK_LOG2 = 22
RECORD_LOG2 = 16
LONG_RECORD_LOG2 = 18
# the first estimates are committed a few hundred clocks after the block's last clock
RECORD_MARGIN = 1024
DOUT_SCALE = 4096
SIGNAL_BIN = spectrum.coherent_bin(150e3, 2 ** RECORD_LOG2)
LEVELS_DBFS = sorted(set(range(-80, 1, 5)) | {-3, -1})
# The long spectrum's tone sits near 100 kHz, so that harmonics 2 to 6 stay in band.
LONG_BIN = spectrum.coherent_bin(100e3, 2 ** LONG_RECORD_LOG2)
LONG_LEVEL_DBFS = -3
DC_INPUTS_FS = np.round(np.linspace(-1, 1, 41), 6)
# one DC input near full scale also runs a block four times longer, to tell a bias of the estimates from noise
DC_LONG_BLOCK_FS = 0.9
DC_LONG_BLOCK_LOG2 = 24
CONVERGENCE_LOGS = (14, 16, 18, 20, 22, 24)
# each block length runs about this many clocks, and never fewer than two blocks
CONVERGENCE_CLOCKS = 2 ** 23
SIMULATIONS_AT_ONCE = 2


def amplitude(level_dbfs):
    return 10 ** (level_dbfs / 20)


def level_name(level_dbfs):
    return f"m{-level_dbfs}" if level_dbfs < 0 else f"{level_dbfs}"


def sine(level_dbfs, signal_bin, points):
    return {"amplitude_fs": f"{amplitude(level_dbfs):.8f}", "frequency": f"{signal_bin / points:.12g}"}


def corrected_and_raw(table):
    return table[:, 2] / DOUT_SCALE, table[:, 1] - 4


def updates_of(rows):
    return rows[rows[:, 1] == 1]


def main() -> None:
    work = run_dir("model_long")
    models = work / "model"

    # block simulations
    report = {}
    parameters = model_parameters(work / "blocks", report=report)

    # model builds, one a block length
    start = cpu_seconds()
    commands = {block_log: model.build(models / f"block_{block_log}", "verilator", block_log2=block_log)
                for block_log in sorted(set(CONVERGENCE_LOGS) | {BLOCK_LOG2})}
    report["cpu_model_build_s"] = cpu_seconds() - start

    errors_pct = model.element_errors()
    offsets_mv = model.comparator_offsets()
    injected = errors_pct / 100
    every = {**parameters, "noise_seed": model.named_seed("firsigma model noise"),
             **model.indexed("element_error_pct", errors_pct), **model.indexed("offset_mv", offsets_mv)}

    # every simulation, two at a time
    jobs = {}
    record_from = 2 ** BLOCK_LOG2 + RECORD_MARGIN
    for level in LEVELS_DBFS:
        jobs[f"level_{level_name(level)}"] = (BLOCK_LOG2, {**every, **sine(level, SIGNAL_BIN, 2 ** RECORD_LOG2)},
                                              record_from + 2 ** RECORD_LOG2, record_from)
    long_sine = sine(LONG_LEVEL_DBFS, LONG_BIN, 2 ** LONG_RECORD_LOG2)
    jobs["long"] = (BLOCK_LOG2, {**every, **long_sine}, record_from + 2 ** LONG_RECORD_LOG2, record_from)
    # the adder's gains set how large the offsets are against a threshold step, so they come along
    adder = {name: value for name, value in parameters.items() if name.startswith("adder_")}
    jobs["long_offsets"] = (BLOCK_LOG2, {**long_sine, **adder, **model.indexed("offset_mv", offsets_mv)},
                            RECORD_MARGIN + 2 ** LONG_RECORD_LOG2, RECORD_MARGIN)
    for k, vin in enumerate(DC_INPUTS_FS):
        jobs[f"dc_{k:02d}"] = (BLOCK_LOG2, {**every, "vin_fs": f"{vin:.6f}"}, record_from + 2 ** RECORD_LOG2,
                               record_from)
    jobs["dc_long_block"] = (DC_LONG_BLOCK_LOG2, {**every, "vin_fs": f"{DC_LONG_BLOCK_FS:.6f}"},
                             2 ** DC_LONG_BLOCK_LOG2 + 2 * RECORD_MARGIN, 2 ** DC_LONG_BLOCK_LOG2 + RECORD_MARGIN)
    sweep = sine(-3, SIGNAL_BIN, 2 ** RECORD_LOG2)
    for block_log in CONVERGENCE_LOGS:
        clocks = max(2, CONVERGENCE_CLOCKS >> block_log) * (2 ** block_log + RECORD_MARGIN)
        jobs[f"blocks_{block_log}"] = (block_log, {**every, **sweep}, clocks, clocks - 2 ** RECORD_LOG2)

    def simulate(name):
        block_log, plusargs, clocks, first = jobs[name]
        folder = models / f"block_{block_log}"
        # no block ends in so short a run, so it writes no estimates
        if clocks < 2 ** block_log:
            return model.simulate(commands[block_log], folder, plusargs, clocks, first, name), None
        estimates = folder / f"{name}.estimates"
        estimates.unlink(missing_ok=True)
        table = model.simulate(commands[block_log], folder, {**plusargs, "estimates": estimates}, clocks, first, name)
        return table, model.read_estimates(estimates)

    start = cpu_seconds()
    with ThreadPoolExecutor(max_workers=SIMULATIONS_AT_ONCE) as pool:
        results = dict(zip(jobs, pool.map(simulate, jobs)))
    report["cpu_model_runs_s"] = cpu_seconds() - start

    def estimate_error(estimate):
        return float(np.sqrt(np.mean(model.estimate_residual(estimate, injected) ** 2)))

    # SNDR against level
    sweep_rows = []
    for level in LEVELS_DBFS:
        table, rows = results[f"level_{level_name(level)}"]
        model.last_estimate(rows, record_from)
        corrected, raw = corrected_and_raw(table)
        sweep_rows.append([level, tones.level_sndr(corrected, SIGNAL_BIN)["sndr_db"],
                           tones.level_sndr(raw, SIGNAL_BIN)["sndr_db"]])
    sweep_rows = np.array(sweep_rows)
    np.savetxt(work / "amplitude.txt", sweep_rows, fmt="%.3f",
               header="level (dBFS), SNDR corrected (dB), SNDR of raw codes (dB)")
    peak = int(np.argmax(sweep_rows[:, 1]))
    peak_raw = int(np.argmax(sweep_rows[:, 2]))
    dynamic, dynamic_spread = tones.dynamic_range(sweep_rows[:, 0], sweep_rows[:, 1])
    dynamic_raw, dynamic_raw_spread = tones.dynamic_range(sweep_rows[:, 0], sweep_rows[:, 2])

    # long spectrum
    table, rows = results["long"]
    long_clock, long_estimate = model.last_estimate(rows, record_from)
    long_figures = {}
    for label, values in zip(("", "_uncorrected"), corrected_and_raw(table)):
        long_figures[label] = {**tones.level_sndr(values, LONG_BIN), **tones.distortion(values, LONG_BIN)}
    table, _ = results["long_offsets"]
    long_figures["_offsets_alone"] = {**tones.level_sndr(table[:, 1] - 4, LONG_BIN),
                                      **tones.distortion(table[:, 1] - 4, LONG_BIN)}

    # DC transfer, raw codes
    dc_rows = []
    for k, vin in enumerate(DC_INPUTS_FS):
        table, rows = results[f"dc_{k:02d}"]
        first = rows[0]
        error = estimate_error(first[3:] * model.ESTIMATE_LSB) if first[1] == 1 else np.nan
        codes = table[:, 1] - 4
        dc_rows.append([vin, linearity.mean_fs(codes), linearity.inband_noise_dbfs(codes), first[1], first[2],
                        100 * error])
    dc_rows = np.array(dc_rows)
    low, high, reference = linearity.overload_limits(dc_rows[:, 0], dc_rows[:, 2])
    inside = (dc_rows[:, 0] >= low) & (dc_rows[:, 0] <= high)
    gain, offset, _ = linearity.line_fit(dc_rows[inside, 0], dc_rows[inside, 1])
    deviation = 100 * (dc_rows[:, 1] - (gain * dc_rows[:, 0] + offset / 100))
    worst, worst_at = linearity.worst_deviation(dc_rows[inside, 0], deviation[inside])
    worst_all, worst_all_at = linearity.worst_deviation(dc_rows[:, 0], deviation)
    np.savetxt(work / "dc.txt", np.column_stack([dc_rows, deviation, inside]), fmt="%.6g",
               header="input (FS), sinc2 mean (FS), in-band noise (dBFS), block updated, block skipped, "
                      "estimate error (% of an element), deviation from the line (% FS), inside the fit")
    skipped = dc_rows[dc_rows[:, 4] == 1, 0]
    if np.any((dc_rows[:, 3] == 1) == (dc_rows[:, 4] == 1)):
        raise BenchError("a DC run ended its first block neither updated nor skipped")
    # the same DC input over a block four times longer, skipped or updated alike
    _, rows = results["dc_long_block"]
    long_ends = rows[((rows[:, 1] == 1) | (rows[:, 2] == 1)) & (rows[:, 0] < 2 ** DC_LONG_BLOCK_LOG2 + 2 * RECORD_MARGIN)]
    if len(long_ends) == 0:
        raise BenchError(f"the 2^{DC_LONG_BLOCK_LOG2} block at {DC_LONG_BLOCK_FS} FS ended neither updated nor skipped")
    long_block_skipped = bool(long_ends[-1, 2] == 1)
    short_block = dc_rows[np.isclose(dc_rows[:, 0], DC_LONG_BLOCK_FS)]
    if len(short_block) != 1:
        raise BenchError(f"no DC run at {DC_LONG_BLOCK_FS} FS")
    short_block_skipped = bool(short_block[0, 4] == 1)

    # convergence against block length
    block_rows = []
    for block_log in CONVERGENCE_LOGS:
        table, rows = results[f"blocks_{block_log}"]
        updates = updates_of(rows)
        if len(updates) == 0 or len(updates) != len(rows):
            raise BenchError(f"blocks of 2^{block_log}: {len(rows) - len(updates)} of {len(rows)} blocks skipped")
        errors = [estimate_error(update[3:] * model.ESTIMATE_LSB) for update in updates]
        corrected, _ = corrected_and_raw(table)
        block_rows.append([block_log, len(updates), 100 * errors[0], 100 * np.sqrt(np.mean(np.square(errors))),
                           100 * budget.estimate_error_rms(amplitude(-3), 2 ** block_log),
                           tones.level_sndr(corrected, SIGNAL_BIN)["sndr_db"]])
    block_rows = np.array(block_rows)
    np.savetxt(work / "blocks.txt", block_rows, fmt="%.6g",
               header="block (log2 clocks), blocks committed, estimate error of the first block, RMS over blocks, "
                      "budget (% of an element), SNDR with one-block estimates (dB)")

    print(f"sndr_peak_db = {sweep_rows[peak, 1]:.3f}")
    print(f"sndr_peak_level_dbfs = {sweep_rows[peak, 0]:.0f}")
    print(f"sndr_uncorrected_peak_db = {sweep_rows[peak_raw, 2]:.3f}")
    print(f"sndr_uncorrected_peak_level_dbfs = {sweep_rows[peak_raw, 0]:.0f}")
    print(f"dynamic_range_db = {dynamic:.2f}")
    print(f"dynamic_range_spread_db = {dynamic_spread:.2f}")
    print(f"dynamic_range_uncorrected_db = {dynamic_raw:.2f}")
    print(f"dynamic_range_uncorrected_spread_db = {dynamic_raw_spread:.2f}")
    for level, corrected, raw in sweep_rows:
        print(f"sndr_{level_name(int(level))}dbfs_db = {corrected:.3f}")
        print(f"sndr_uncorrected_{level_name(int(level))}dbfs_db = {raw:.3f}")

    print(f"long_signal_khz = {LONG_BIN / 2 ** LONG_RECORD_LOG2 * spectrum.SAMPLE_RATE / 1e3:.4f}")
    print(f"long_estimate_clock = {long_clock}")
    print(f"long_estimate_error_pct = {100 * estimate_error(long_estimate):.5f}")
    for label, found in long_figures.items():
        print(f"long_sndr{label}_db = {found['sndr_db']:.3f}")
        print(f"thd{label}_db = {found['thd_db']:.2f}")
        print(f"thd{label}_resolved = {int(found['thd_resolved'])}")
        print(f"sfdr{label}_db = {found['sfdr_db']:.2f}")
        print(f"sfdr{label}_spur_khz = {found['spur_bin'] / 2 ** LONG_RECORD_LOG2 * spectrum.SAMPLE_RATE / 1e3:.3f}")
        for k, (level, noise) in enumerate(zip(found["harmonic_dbc"], found["harmonic_noise_dbc"]), start=2):
            print(f"harmonic{k}{label}_dbc = {level:.2f}")
            print(f"harmonic{k}{label}_noise_dbc = {noise:.2f}")

    print(f"dc_gain = {gain:.6f}")
    print(f"dc_offset_pct = {offset:.5f}")
    print(f"dc_max_deviation_pct = {worst:.5f}")
    print(f"dc_max_deviation_at_fs = {worst_at:.3f}")
    print(f"dc_max_deviation_all_pct = {worst_all:.5f}")
    print(f"dc_max_deviation_all_at_fs = {worst_all_at:.3f}")
    print(f"dc_range_low_fs = {low:.3f}")
    print(f"dc_range_high_fs = {high:.3f}")
    print(f"dc_noise_reference_dbfs = {reference:.2f}")
    print(f"dc_blocks_skipped = {len(skipped)}")
    if np.any(skipped < 0):
        print(f"dc_skipped_below_fs = {skipped[skipped < 0].max():.3f}")
    if np.any(skipped > 0):
        print(f"dc_skipped_above_fs = {skipped[skipped > 0].min():.3f}")
    print(f"dc_estimate_error_worst_pct = {np.nanmax(dc_rows[:, 5]):.5f}")
    print(f"dc_long_block_input_fs = {DC_LONG_BLOCK_FS}")
    print(f"dc_long_block_skipped_k{BLOCK_LOG2} = {int(short_block_skipped)}")
    print(f"dc_long_block_skipped_k{DC_LONG_BLOCK_LOG2} = {int(long_block_skipped)}")
    if not short_block_skipped:
        print(f"dc_long_block_estimate_error_k{BLOCK_LOG2}_pct = {short_block[0, 5]:.5f}")
    if not long_block_skipped:
        _, long_block_estimate = model.last_estimate(rows, 2 ** DC_LONG_BLOCK_LOG2 + 2 * RECORD_MARGIN)
        print(f"dc_long_block_estimate_error_k{DC_LONG_BLOCK_LOG2}_pct = {100 * estimate_error(long_block_estimate):.5f}")

    for block_log, count, first, rms, expected, sndr in block_rows:
        tag = f"k{int(block_log)}"
        print(f"blocks_{tag} = {int(count)}")
        print(f"estimate_error_first_{tag}_pct = {first:.5f}")
        print(f"estimate_error_{tag}_pct = {rms:.5f}")
        print(f"budget_estimate_error_{tag}_pct = {expected:.5f}")
        print(f"sndr_one_block_{tag}_db = {sndr:.3f}")

    for name, value in parameters.items():
        print(f"{name} = {value}")
    for name, value in report.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main_guard(main)
