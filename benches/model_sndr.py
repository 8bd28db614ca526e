#!/usr/bin/env python3
"""SNDR of the real-number model with the calibration logic, at this corner's block parameters."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from firsigma import budget, model, spectrum  # noqa: E402
from firsigma.bench import main_guard, run_dir  # noqa: E402
from firsigma.model import (ELEMENT_ERROR_RMS_PCT, ESTIMATE_LSB, OFFSET_SIGMA_MV,  # noqa: E402,F401
                            comparator_offsets, element_errors, estimate_residual, indexed,
                            last_estimate, named_seed, read_estimates)
from firsigma.modelparams import child_cpu_seconds as cpu_seconds, model_parameters  # noqa: E402

BLOCK_LOG2 = 22
RECORD_LOG2 = 16
BUDGET_RECORD_LOG2 = 18
AMPLITUDE_FS = 10 ** (-3 / 20)
SIGNAL_BIN = spectrum.coherent_bin(150e3, 2 ** RECORD_LOG2)
FREQUENCY = SIGNAL_BIN / 2 ** RECORD_LOG2
# the first estimates are committed a few hundred clocks after the block's last clock
RECORD_MARGIN = 1024
BUDGET_SETTLE = 1024
DOUT_SCALE = 4096
LOW_BAND_DIVISOR = 3
# variance of a sum of Hann-windowed bins against independent bins, N sum w^4 / (sum w^2)^2
HANN_VARIANCE_FACTOR = 35 / 18


def main() -> None:
    work = run_dir("model_sndr")

    # block simulations
    report = {}
    parameters = model_parameters(work / "blocks", report=report)

    # model build
    start = cpu_seconds()
    command = model.build(work / "model", "verilator", block_log2=BLOCK_LOG2)
    report["cpu_model_build_s"] = cpu_seconds() - start

    errors_pct = element_errors()
    offsets_mv = comparator_offsets()
    sine = {"amplitude_fs": f"{AMPLITUDE_FS:.8f}", "frequency": f"{FREQUENCY:.12g}"}
    seed = {"noise_seed": named_seed("firsigma model noise")}

    # corrected run: one block of correction, then the record
    start = cpu_seconds()
    record_from = 2 ** BLOCK_LOG2 + RECORD_MARGIN
    estimates_path = work / "model" / "estimates.txt"
    estimates_path.unlink(missing_ok=True)
    every = {**parameters, **sine, **seed, **indexed("element_error_pct", errors_pct),
             **indexed("offset_mv", offsets_mv), "estimates": estimates_path}
    table = model.simulate(command, work / "model", every, record_from + 2 ** RECORD_LOG2, record_from, "main")
    report["cpu_model_main_s"] = cpu_seconds() - start

    estimate_clock, estimate = last_estimate(read_estimates(estimates_path), record_from)
    injected = errors_pct / 100
    residual = estimate_residual(estimate, injected)
    estimate_error = float(np.sqrt(np.mean(residual ** 2)))

    corrected = spectrum.sndr(table[:, 2] / DOUT_SCALE, signal_bin=SIGNAL_BIN)
    raw = spectrum.sndr(table[:, 1] - 4, signal_bin=SIGNAL_BIN)
    np.savetxt(work / "elements.txt", np.column_stack([injected, estimate, offsets_mv]),
               header="injected element error, estimate (units of one element), comparator offset (mV)")

    # each impairment alone, short records of raw codes
    start = cpu_seconds()
    adder = {name: value for name, value in parameters.items() if name.startswith("adder_")}
    runs = {
        "ideal": {},
        "adder": adder,
        "offsets": {**adder, **indexed("offset_mv", offsets_mv)},
        "ota_gain": {name: parameters[name] for name in ("ota1_gain_db", "ota2_gain_db")},
        "settling": {name: parameters[name] for name in ("settle1_residue", "settle2_residue")},
        "ktc": {"noise_ktc_uvrms": parameters["noise_ktc_uvrms"], **seed},
        "ota_noise": {"noise_ota_uvrms": parameters["noise_ota_uvrms"], **seed},
        "rest_noise": {"noise_rest_uvrms": parameters["noise_rest_uvrms"], **seed},
        "mismatch": indexed("element_error_pct", errors_pct),
        "residual": indexed("element_error_pct", 100 * residual),
    }
    budget_points = 2 ** BUDGET_RECORD_LOG2
    budget_bin = SIGNAL_BIN * budget_points // 2 ** RECORD_LOG2
    full, low = {}, {}
    for name, impairment in runs.items():
        short = model.simulate(command, work / "model", {**impairment, **sine}, BUDGET_SETTLE + budget_points,
                               BUDGET_SETTLE, f"budget_{name}")
        for share, band in ((full, spectrum.SIGNAL_BAND), (low, spectrum.SIGNAL_BAND / LOW_BAND_DIVISOR)):
            result = spectrum.sndr(short[:, 1] - 4, signal_bin=budget_bin, band=band)
            share[name] = result["noise_power"] / result["signal_power"]
    report["cpu_model_budget_s"] = cpu_seconds() - start

    # analytic terms against the runs
    carrier = budget.carrier_power(AMPLITUDE_FS)
    adder_gains = {name: parameters[f"adder_{name}"] for name in ("u", "x1", "x2", "ref")}
    coefficients = budget.loop_coefficients(adder_gains)
    estimate_rms = budget.estimate_error_rms(AMPLITUDE_FS)
    analytic = {
        "quantization": budget.quantization_power(),
        "adder": budget.coefficient_power(coefficients),
        "offsets": budget.offset_power(offsets_mv, adder_gains["ref"], AMPLITUDE_FS, coefficients),
        "ota_gain": budget.coefficient_power(budget.loop_coefficients(
            ota1_gain_db=parameters["ota1_gain_db"], ota2_gain_db=parameters["ota2_gain_db"])),
        "settling": budget.coefficient_power(budget.loop_coefficients(
            settle1_residue=parameters["settle1_residue"], settle2_residue=parameters["settle2_residue"])),
        "ktc": budget.noise_power(parameters["noise_ktc_uvrms"]),
        "ota_noise": budget.noise_power(parameters["noise_ota_uvrms"]),
        "rest_noise": budget.noise_power(parameters["noise_rest_uvrms"]),
        "mismatch": budget.mismatch_power(injected, AMPLITUDE_FS),
        "residual": budget.residual_power(estimate_rms, AMPLITUDE_FS),
    }

    # Terms that are flat in band (input noise, DAC errors through ETF) are read in the lowest part
    # of the band, where the shaped quantization noise is about 24 dB lower, and scaled to the band.
    def white(z):
        return np.ones_like(z)

    flat = {"ktc": white, "ota_noise": white, "rest_noise": white, "mismatch": budget.etf, "residual": budget.etf}
    measured = {"quantization": full["ideal"], "offsets": full["offsets"] - full["adder"]}
    for name in ("adder", "ota_gain", "settling"):
        measured[name] = full[name] - full["ideal"]
    for name, shape in flat.items():
        scale = budget.inband_gain(shape) / budget.inband_gain(shape, budget.OSR * LOW_BAND_DIVISOR)
        measured[name] = (low[name] - low["ideal"]) * scale

    # a difference of two runs resolves no term below twice the spread of one run's in-band power
    def spread(points, band):
        bins = spectrum.band_bins(points, band=band) - spectrum.DC_BINS
        return 2 * np.sqrt(2 * HANN_VARIANCE_FACTOR / bins)

    floor = spread(budget_points, spectrum.SIGNAL_BAND) * full["ideal"]
    floor_flat = spread(budget_points, spectrum.SIGNAL_BAND / LOW_BAND_DIVISOR) * low["ideal"] * LOW_BAND_DIVISOR
    corrected_total = sum(value for name, value in analytic.items() if name != "mismatch")

    print(f"sndr_db = {corrected['sndr_db']:.3f}")
    print(f"sndr_uncorrected_db = {raw['sndr_db']:.3f}")
    print(f"estimate_error_pct = {100 * estimate_error:.5f}")
    print(f"signal_bin = {SIGNAL_BIN}")
    print(f"estimate_clock = {estimate_clock}")
    for name, value in parameters.items():
        print(f"{name} = {value}")
    for k in range(8):
        print(f"element_error_pct{k} = {errors_pct[k]:.5f}")
    for k in range(8):
        print(f"offset_mv{k} = {offsets_mv[k]:.5f}")
    for name, value in report.items():
        print(f"{name} = {value:.4g}")
    for name in analytic:
        # a model term below its resolution prints at the floor, as does a coefficient change that lowers the noise
        lowest = floor_flat if name in flat else floor
        level = analytic[name] / carrier if analytic[name] > 0 else lowest
        print(f"budget_{name}_dbc = {10 * np.log10(level):.2f}")
        print(f"model_{name}_dbc = {10 * np.log10(max(measured[name], lowest)):.2f}")
    print(f"model_resolution_dbc = {10 * np.log10(floor):.2f}")
    print(f"model_resolution_flat_dbc = {10 * np.log10(floor_flat):.2f}")
    print(f"budget_estimate_error_pct = {100 * estimate_rms:.5f}")
    print(f"budget_sndr_db = {-10 * np.log10(corrected_total / carrier):.3f}")


if __name__ == "__main__":
    main_guard(main)
