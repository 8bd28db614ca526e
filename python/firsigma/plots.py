#!/usr/bin/env python3
"""Datasheet plots from the run folders that signoff leaves.

Usage: plots.py mod_dc|loop|noise|model|long RUN_DIR OUT_DIR
RUN_DIR is one bench's folder at one corner, such as
build/signoff/firsigma.sim.int1_ac/spec/int1_ac/tt_temp_27.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from firsigma import linearity, spectrum, tones  # noqa: E402
from firsigma import model as model_runs  # noqa: E402
from firsigma.bench import ROOT, figures  # noqa: E402
from firsigma.loopgain import split_loops  # noqa: E402
from firsigma.noisesum import SIGNAL_BAND  # noqa: E402


class PlotError(RuntimeError):
    """A run folder that lacks what a plot needs."""


def netlist_kind(run: Path) -> str:
    """'schematic' or 'extracted' from the netlists signoff wrote for the run."""
    for folder in run.parents:
        netlists = sorted((folder / "netlists").glob("*.spice"))
        if netlists:
            kinds = {path.name.split(".")[-2] for path in netlists}
            return "schematic" if kinds == {"schematic"} else "extracted"
    raise PlotError(f"no netlists folder above {run}, so the plot cannot say what was simulated")


def corner_name(folder: str) -> str:
    """'tt_temp_125' as 'tt at 125 C'; a plain corner name stays as it is."""
    corner, _, temperature = folder.partition("_temp_")
    return f"{corner} at {temperature} C" if temperature else corner


def where(run: Path) -> str:
    try:
        return str(run.resolve().relative_to(ROOT))
    except ValueError:
        return str(run.resolve())


def load(path: Path, columns: int) -> np.ndarray:
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != columns or len(table) < 2:
        raise PlotError(f"{path} holds {table.shape}, where {columns} columns were expected")
    return table


def finish(fig, title, run, path, source=None):
    source = source or f"{netlist_kind(run)}, {run.parent.name} at {corner_name(run.name)}"
    fig.suptitle(f"{title}\n{source}", fontsize=9)
    fig.text(0.01, 0.005, f"run {where(run)}, drawn by python/firsigma/plots.py", fontsize=6)
    fig.tight_layout(rect=(0, 0.025, 1, 1))
    fig.savefig(path, dpi=90)
    plt.close(fig)


def mod_dc(run: Path, out: Path) -> None:
    codes = load(run / "codes.txt", 4)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.step(codes[:, 0] * 1e6, codes[:, 1], where="post", lw=0.8)
    top.set_ylabel("code")
    bottom.plot(codes[:, 0] * 1e6, codes[:, 2], label="x1 CM")
    bottom.plot(codes[:, 0] * 1e6, codes[:, 3], label="x2 CM")
    bottom.axhline(0.6, color="grey", lw=0.5)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from supply ramp (us)")
    bottom.legend(fontsize=7)
    finish(fig, "Whole modulator", run, out / "mod_dc.png")


def loop(run: Path, out: Path, phase: str = "p2") -> None:
    """Differential and common-mode loop gains of one held phase from loop_ac.py's probe runs."""
    runs = {}
    for name in ("dm_v", "dm_i", "cm_v", "cm_i"):
        table = load(run / f"{name}_{phase}.dat", 24)
        runs[name] = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(4)]
        freq = table[:, 0]
    loop_dm, loop_cm = split_loops(runs["dm_v"], runs["dm_i"], runs["cm_v"], runs["cm_i"])

    fig, (magnitude, angle) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for label, curve in (("differential", loop_dm), ("common mode", loop_cm)):
        magnitude.semilogx(freq, 20 * np.log10(np.abs(curve)), label=label)
        angle.semilogx(freq, np.degrees(np.unwrap(np.angle(curve))), label=label)
    magnitude.axhline(0, color="grey", lw=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    angle.set_ylabel("phase (deg)")
    angle.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7)
    finish(fig, f"int1 loop gain, clocks held in {phase}", run, out / f"int1_loop_{phase}.png")


def noise(run: Path, out: Path) -> None:
    """Input-referred densities of the in-band path, with the sampled parts as flat lines.

    noise.dat holds only the in-band path (flicker and current noise through
    the equivalent resistors). kT/C and OTA1's sampled noise are no
    densities of the held circuit, so they are drawn as the flat density
    that gives their in-band figure from the bench's log.
    """
    table = load(run / "noise.dat", 3)
    log = run / "command.log"
    found = figures(log.read_text(errors="replace")) if log.is_file() else {}
    missing = [name for name in ("ktc_uvrms", "sampled_uvrms", "vn_uvrms") if name not in found]
    if missing:
        raise PlotError(f"{log} does not give " + ", ".join(missing))

    fig, axis = plt.subplots(figsize=(6, 3.4))
    axis.loglog(table[:, 0], table[:, 1] * 1e9, label="flicker, in-band path")
    axis.loglog(table[:, 0], table[:, 2] * 1e9, label="current noise, in-band path")
    for name, label in (("ktc_uvrms", "kT/C, sampled, flat equivalent"),
                        ("sampled_uvrms", "OTA1 thermal, sampled, flat equivalent")):
        level = found[name] * 1e-6 / np.sqrt(SIGNAL_BAND) * 1e9
        axis.hlines(level, table[0, 0], SIGNAL_BAND, linestyles="dashed", colors="C2" if "ktc" in name else "C3",
                    label=label)
    axis.axvline(SIGNAL_BAND, color="grey", lw=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred nV/sqrt(Hz)")
    axis.legend(fontsize=6, loc="upper right")
    finish(fig, f"int1 input-referred noise, estimate, {found['vn_uvrms']:.1f} uVrms in band", run,
           out / "noise.png")


FULL_SCALE_POWER = 8.0      # a full-scale sine, codes squared
DOUT_SCALE = 4096


def model(run: Path, out: Path) -> None:
    """Spectra of model_sndr's record before and after correction, and the element estimates."""
    record = load(run / "model" / "main.rec", 3)
    elements = load(run / "elements.txt", 3)
    if len(elements) != 8:
        raise PlotError(f"{run / 'elements.txt'} holds {len(elements)} elements")
    try:
        raw, corrected = record[:, 1] - 4, record[:, 2] / DOUT_SCALE
        before, after = spectrum.sndr(raw), spectrum.sndr(corrected)
    except spectrum.SpectrumError as error:
        raise PlotError(f"{run / 'model' / 'main.rec'}: {error}") from error

    fig, axis = plt.subplots(figsize=(6, 3.6))
    for values, result, label, colour in ((raw, before, "raw codes", "C1"), (corrected, after, "DOUT, corrected", "C0")):
        freq, level = spectrum.spectrum_db(values, FULL_SCALE_POWER)
        axis.semilogx(freq[1:], level[1:], lw=0.5, color=colour,
                      label=f"{label}, SNDR {result['sndr_db']:.1f} dB")
    axis.axvline(SIGNAL_BAND, color="grey", lw=0.5)
    axis.set_xlim(freq[1], freq[-1])
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS per bin")
    axis.legend(fontsize=7, loc="upper left")
    finish_model(fig, f"Model output, {len(record)} points, Hann window", run, out / "model_spectra.png")

    fig, axis = plt.subplots(figsize=(6, 3.0))
    index = np.arange(8)
    injected = 100 * (elements[:, 0] - elements[:, 0].mean())
    estimate = 100 * (elements[:, 1] - elements[:, 1].mean())
    axis.bar(index - 0.2, injected, 0.4, label="injected")
    axis.bar(index + 0.2, estimate, 0.4, label="estimate after one block")
    axis.axhline(0, color="grey", lw=0.5)
    axis.set_xlabel("element")
    axis.set_ylabel("error (% of an element)")
    axis.legend(fontsize=7)
    finish_model(fig, "Unit-element errors and their estimates", run, out / "model_estimates.png")


# long model runs (benches/model_long.py)

def finish_model(fig, title, run, path):
    finish(fig, title, run, path, f"real-number model, block parameters from the {netlist_kind(run)} at "
                                  f"{corner_name(run.name)}")


def amplitude(run: Path, out: Path) -> None:
    """SNDR against input level, corrected and raw, with the lines that give the dynamic range."""
    table = load(run / "amplitude.txt", 3)
    fig, axis = plt.subplots(figsize=(6, 3.8))
    for column, label, colour in ((1, "DOUT, corrected", "C0"), (2, "raw codes", "C1")):
        try:
            value, _ = tones.dynamic_range(table[:, 0], table[:, column])
        except spectrum.SpectrumError as error:
            raise PlotError(f"{run / 'amplitude.txt'}: {error}") from error
        peak = int(np.argmax(table[:, column]))
        axis.plot(table[:, 0], table[:, column], "o-", ms=3, color=colour,
                  label=f"{label}, peak {table[peak, column]:.1f} dB at {table[peak, 0]:.0f} dBFS, "
                        f"DR {value:.1f} dB")
        line = np.array([-value, 0])
        axis.plot(line, line + value, ":", lw=0.8, color=colour)
    axis.axhline(0, color="grey", lw=0.5)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.legend(fontsize=7, loc="upper left")
    finish_model(fig, "SNDR against input level after 2^22 clocks of correction", run,
                 out / "model_long_amplitude.png")


def long_spectrum(run: Path, out: Path) -> None:
    """Spectra of the long record before and after correction, harmonics 2 to 6 marked."""
    path = run / "model" / "block_22" / "long.rec"
    record = load(path, 3)
    raw, corrected = record[:, 1] - 4, record[:, 2] / DOUT_SCALE
    try:
        signal_bin = spectrum.sndr(corrected)["signal_bin"]
        results = [(values, tones.level_sndr(values, signal_bin)["sndr_db"], tones.distortion(values, signal_bin))
                   for values in (raw, corrected)]
    except spectrum.SpectrumError as error:
        raise PlotError(f"{path}: {error}") from error

    fig, axis = plt.subplots(figsize=(6, 3.8))
    for (values, sndr, found), label, colour in zip(results, ("raw codes", "DOUT, corrected"), ("C1", "C0")):
        freq, level = spectrum.spectrum_db(values, FULL_SCALE_POWER)
        axis.semilogx(freq[1:], level[1:], lw=0.4, color=colour,
                      label=f"{label}, SNDR {sndr:.1f} dB, THD {found['thd_db']:.1f} dB, "
                            f"SFDR {found['sfdr_db']:.1f} dB")
    for k, centre in enumerate(results[1][2]["harmonic_bins"], start=2):
        axis.annotate(str(k), (freq[centre], level[centre]), xytext=(0, 6), textcoords="offset points",
                      fontsize=6, ha="center")
    axis.axvline(SIGNAL_BAND, color="grey", lw=0.5)
    axis.set_xlim(freq[1], freq[-1])
    axis.set_ylim(-170, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS per bin")
    axis.legend(fontsize=6, loc="upper left")
    finish_model(fig, f"Long record at -3 dBFS, {len(record)} points, Hann window", run,
                 out / "model_long_spectrum.png")


def dc_linearity(run: Path, out: Path) -> None:
    """Deviation of the DC means from their line, in-band noise and the first block's estimate error."""
    table = load(run / "dc.txt", 8)
    inputs = table[:, 0]
    fitted = table[:, 7] == 1
    skipped = table[:, 4] == 1
    fig, (deviation, noise, estimate) = plt.subplots(3, 1, figsize=(6, 5.6), sharex=True)
    deviation.plot(inputs[fitted], table[fitted, 6], "o-", ms=3, label="inside the fit")
    deviation.plot(inputs[~fitted], table[~fitted, 6], "x", color="C3", label="overloaded, left out")
    deviation.axhline(0, color="grey", lw=0.5)
    deviation.set_ylabel("from the line (% FS)")
    deviation.legend(fontsize=7)
    try:
        _, _, reference = linearity.overload_limits(inputs, table[:, 2])
    except linearity.LinearityError as error:
        raise PlotError(f"{run / 'dc.txt'}: {error}") from error
    noise.plot(inputs, table[:, 2], "o-", ms=3)
    noise.axhline(reference + linearity.OVERLOAD_RISE_DB, color="C3", lw=0.7, ls="--", label="overload above")
    noise.set_ylabel("in-band noise (dBFS)")
    noise.legend(fontsize=7)
    # a skipped block keeps the reset estimates of zero, so its error is the whole element error
    estimate.plot(inputs[~skipped], table[~skipped, 5], "o-", ms=3, label="updated after one block")
    estimate.plot(inputs[skipped], np.full(np.count_nonzero(skipped), model_runs.ELEMENT_ERROR_RMS_PCT), "s", color="C3",
                  label="block skipped, estimates kept at reset")
    estimate.axhline(model_runs.ELEMENT_ERROR_RMS_PCT, color="grey", lw=0.5)
    estimate.set_ylabel("estimate error (% RMS)")
    estimate.set_xlabel("DC input (FS)")
    estimate.legend(fontsize=7)
    finish_model(fig, "DC transfer, sinc2 means of raw codes", run, out / "model_long_dc.png")


def block_length(run: Path, out: Path) -> None:
    """Estimate error and SNDR against block length, beside the budget's estimate."""
    table = load(run / "blocks.txt", 6)
    length = 2.0 ** table[:, 0]
    fig, (error, sndr) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    error.loglog(length, table[:, 3], "o-", ms=3, label="model, RMS over the blocks of each run")
    error.loglog(length, table[:, 2], "x", color="C0", label="model, first block")
    error.loglog(length, table[:, 4], "--", color="C2", label="budget estimate")
    error.axhline(model_runs.ELEMENT_ERROR_RMS_PCT, color="grey", lw=0.5)
    error.set_ylabel("estimate error (% RMS)")
    error.legend(fontsize=7)
    sndr.semilogx(length, table[:, 5], "o-", ms=3)
    sndr.axhline(60, color="grey", lw=0.5)
    sndr.set_ylabel("SNDR at -3 dBFS (dB)")
    sndr.set_xlabel("block length (clocks)")
    finish_model(fig, "Calibration against block length, one-block estimates", run, out / "model_long_blocks.png")


def long_runs(run: Path, out: Path) -> None:
    for plot in (amplitude, long_spectrum, dc_linearity, block_length):
        plot(run, out)


PLOTS = {"mod_dc": mod_dc, "loop": loop, "noise": noise, "model": model, "long": long_runs}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        sys.exit(__doc__)
    out_dir = Path(sys.argv[3])
    out_dir.mkdir(parents=True, exist_ok=True)
    try:
        PLOTS[sys.argv[1]](Path(sys.argv[2]), out_dir)
    except (PlotError, OSError, ValueError) as error:
        sys.exit(f"plot failed: {error}")
