import numpy as np
import pytest

from firsigma import plots, spectrum


def run_folder(tmp_path, kind="schematic", corner="tt_temp_125"):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / f"int1.{kind}.spice").write_text("* int1\n")
    run = tmp_path / "spec" / "noise" / corner
    run.mkdir(parents=True)
    return run


def noise_files(run):
    freq = np.geomspace(1e3, 1e6, 61)
    np.savetxt(run / "noise.dat", np.column_stack([freq, 1e-7 * np.sqrt(1e3 / freq), np.full_like(freq, 4e-9)]))
    (run / "command.log").write_text("ktc_uvrms = 36.80\nsampled_uvrms = 31.97\nvn_uvrms = 53.17\n")


def test_noise_plot_names_its_run_and_netlist(tmp_path):
    run = run_folder(tmp_path)
    noise_files(run)
    plots.noise(run, tmp_path)
    assert (tmp_path / "noise.png").stat().st_size > 1000
    assert plots.netlist_kind(run) == "schematic"
    assert plots.corner_name(run.name) == "tt at 125 C"
    assert plots.corner_name("ss_cold") == "ss_cold"


def test_an_extracted_netlist_is_not_called_schematic(tmp_path):
    assert plots.netlist_kind(run_folder(tmp_path, kind="extracted")) == "extracted"


def test_noise_plot_needs_the_figures_of_its_run(tmp_path):
    run = run_folder(tmp_path)
    noise_files(run)
    (run / "command.log").write_text("ktc_uvrms = 36.80\n")
    with pytest.raises(plots.PlotError):
        plots.noise(run, tmp_path)


def test_old_or_garbled_tables_fail(tmp_path):
    run = run_folder(tmp_path)
    # the earlier noise.dat had four columns, and int1_ac wrote one dm_v.dat for both phases
    np.savetxt(run / "noise.dat", np.ones((5, 4)))
    (run / "command.log").write_text("ktc_uvrms = 1\nsampled_uvrms = 1\nvn_uvrms = 1\n")
    with pytest.raises(plots.PlotError):
        plots.noise(run, tmp_path)
    np.savetxt(run / "dm_v.dat", np.ones((5, 24)))
    with pytest.raises(plots.PlotError):
        plots.loop(run, tmp_path)


def test_a_run_without_netlists_cannot_be_labelled(tmp_path):
    run = tmp_path / "loose"
    run.mkdir()
    noise_files(run)
    with pytest.raises(plots.PlotError):
        plots.noise(run, tmp_path)


def model_run(tmp_path, points=2 ** 12):
    (tmp_path / "netlists").mkdir(parents=True)
    (tmp_path / "netlists" / "int1.schematic.spice").write_text("* int1\n")
    run = tmp_path / "spec" / "model_sndr" / "tt"
    (run / "model").mkdir(parents=True)
    n = np.arange(points)
    rng = np.random.default_rng(int.from_bytes(b"model plot", "little"))
    ideal = 2.83 * np.sin(2 * np.pi * 31 * n / points)
    raw = np.clip(np.round(ideal + 0.3 * rng.standard_normal(points)), -4, 4)
    dout = np.round(4096 * (ideal + 1e-3 * rng.standard_normal(points)))
    np.savetxt(run / "model" / "main.rec", np.column_stack([n, raw + 4, dout]), fmt="%d")
    errors = np.linspace(-0.007, 0.007, 8)
    np.savetxt(run / "elements.txt", np.column_stack([errors, errors + 1e-4, np.zeros(8)]))
    return run


def test_model_plots_draw_both_spectra_and_the_estimates(tmp_path):
    run = model_run(tmp_path)
    plots.model(run, tmp_path)
    assert (tmp_path / "model_spectra.png").stat().st_size > 1000
    assert (tmp_path / "model_estimates.png").stat().st_size > 1000


def test_model_plots_need_a_whole_record_and_eight_elements(tmp_path):
    run = model_run(tmp_path)
    np.savetxt(run / "elements.txt", np.zeros((7, 3)))
    with pytest.raises(plots.PlotError):
        plots.model(run, tmp_path)
    run = model_run(tmp_path / "short", points=256)
    with pytest.raises(plots.PlotError):
        plots.model(run, tmp_path)
    (run / "model" / "main.rec").unlink()
    with pytest.raises(plots.PlotError):
        plots.model(run, tmp_path)


def long_run(tmp_path, points=2 ** 14):
    (tmp_path / "netlists").mkdir(parents=True)
    (tmp_path / "netlists" / "int1.schematic.spice").write_text("* int1\n")
    run = tmp_path / "spec" / "model_long" / "tt"
    (run / "model" / "block_22").mkdir(parents=True)
    levels = np.array([-80, -70, -60, -50, -40, -20, -3, 0], dtype=float)
    np.savetxt(run / "amplitude.txt", np.column_stack([levels, levels + 66, levels + 62]))

    n = np.arange(points)
    rng = np.random.default_rng(int.from_bytes(b"long plot", "little"))
    signal_bin = spectrum.coherent_bin(100e3, points)
    ideal = 2.83 * np.sin(2 * np.pi * signal_bin * n / points)
    raw = np.clip(np.round(ideal + 0.3 * rng.standard_normal(points)), -4, 4)
    dout = np.round(4096 * (ideal + 1e-3 * rng.standard_normal(points)))
    np.savetxt(run / "model" / "block_22" / "long.rec", np.column_stack([n, raw + 4, dout]), fmt="%d")

    inputs = np.linspace(-1, 1, 41)
    noise = np.where(np.abs(inputs) > 0.97, -55.0, -62.0)
    skipped = (np.abs(inputs) > 0.97).astype(float)
    dc = np.column_stack([inputs, inputs, noise, 1 - skipped, skipped, np.where(skipped == 1, np.nan, 0.1),
                          np.zeros(41), 1 - skipped])
    np.savetxt(run / "dc.txt", dc)
    logs = np.arange(14, 25, 2, dtype=float)
    error = 0.05 * 2 ** ((22 - logs) / 2)
    np.savetxt(run / "blocks.txt", np.column_stack([logs, np.full(6, 2.0), error, error, error, 63 - error]))
    return run


def test_long_runs_draw_four_plots(tmp_path):
    run = long_run(tmp_path)
    plots.long_runs(run, tmp_path)
    for name in ("amplitude", "spectrum", "dc", "blocks"):
        assert (tmp_path / f"model_long_{name}.png").stat().st_size > 1000


def test_long_runs_need_every_table(tmp_path):
    run = long_run(tmp_path)
    (run / "blocks.txt").unlink()
    with pytest.raises(plots.PlotError):
        plots.long_runs(run, tmp_path)
    run = long_run(tmp_path / "garbled")
    np.savetxt(run / "dc.txt", np.zeros((41, 6)))
    with pytest.raises(plots.PlotError):
        plots.dc_linearity(run, tmp_path)
    amplitude = np.loadtxt(run / "amplitude.txt")
    np.savetxt(run / "amplitude.txt", amplitude[amplitude[:, 0] > -60])
    with pytest.raises(plots.PlotError):
        plots.amplitude(run, tmp_path)
