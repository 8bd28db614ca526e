#!/usr/bin/env python3
"""dac_cal through the stock OpenROAD flow on ihp-sg13g2, timed at its slow and fast corners."""
import os
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from firsigma.bench import ROOT, BenchError, main_guard, run, run_dir  # noqa: E402
from firsigma import flowreport  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "dac_cal"
CORES = 2
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "dac_cal.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
RTL = [ROOT / "rtl" / "scrambler.sv", ROOT / "rtl" / "dac_cal.sv"]
FLOW_FOLDERS = ("logs", "objects", "reports", "results", "timing")


def flow_environment() -> dict:
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")
    missing = [str(path) for path in RTL + [CONFIG, SDC, TIMING_SCRIPT] if not path.is_file()]
    if missing:
        raise BenchError("missing: " + ", ".join(missing))
    environment = dict(os.environ)
    # Yosys's abc hangs under a long TMPDIR.
    environment["TMPDIR"] = "/tmp"
    return environment


def make(work: Path, environment: dict, targets, log_name: str) -> str:
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={CORES}"] + list(targets)
    return run(command, work, log_name, environment=environment)


def fresh(path: Path, since: float) -> str:
    """A report's text, which must have been written by this run."""
    if not path.is_file():
        raise BenchError(f"not written: {path}")
    if path.stat().st_mtime < since:
        raise BenchError(f"left from an earlier run: {path}")
    return path.read_text(errors="replace")


def corner_libraries(work: Path, environment: dict) -> dict:
    """Each corner's Liberty, as the flow itself read it."""
    text = make(work, environment, ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], "corners.log")
    libraries = {}
    for corner in ("slow", "fast"):
        key = f"{corner.upper()}_LIB_FILES: "
        lines = [line[len(key):].split() for line in text.splitlines() if line.startswith(key)]
        if len(lines) != 1 or len(lines[0]) != 1:
            raise BenchError(f"expected one Liberty file for the {corner} corner, got {lines}")
        libraries[corner] = Path(lines[0][0])
        if not libraries[corner].is_file():
            raise BenchError(f"no Liberty file {libraries[corner]}")
    return libraries


def time_corner(work: Path, environment: dict, corner: str, liberty: Path, results: Path) -> Path:
    reports = work / "timing"
    reports.mkdir(exist_ok=True)
    corner_environment = dict(environment, TIMING_CORNER=corner, TIMING_LIBERTY=str(liberty),
                              TIMING_ODB=str(results / "6_final.odb"),
                              TIMING_SPEF=str(results / "6_final.spef"),
                              TIMING_SDC=str(SDC), TIMING_REPORTS=str(reports))
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        if not Path(corner_environment[name]).is_file():
            raise BenchError(f"the flow wrote no {corner_environment[name]}")
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_SCRIPT)],
        work, f"timing_{corner}.log", environment=corner_environment)
    return reports


def judge_corner(reports: Path, corner: str, since: float) -> dict:
    findings = flowreport.setup_findings(fresh(reports / f"check_{corner}.rpt", since))
    if findings:
        raise BenchError(f"check_setup at the {corner} corner: " + "; ".join(findings[:5]))
    unannotated = flowreport.unannotated_drivers(fresh(reports / f"parasitics_{corner}.rpt", since))
    if unannotated:
        raise BenchError(f"{len(unannotated)} drivers without parasitics at the {corner} corner, "
                         f"such as {unannotated[0]}")
    # decision to select: the decision's lead on clk's fall, then the fall to sel
    scrambler = flowreport.longest_clocked_path(fresh(reports / f"scrambler_{corner}.rpt", since),
                                                "clk", "fall", r"sel\[\d\]")
    offsets = flowreport.sdc_values(SDC.read_text(), ["register_offset", "decision"])
    lead = offsets["register_offset"] - offsets["decision"]
    return {
        "setup": flowreport.worst_slack(fresh(reports / f"setup_{corner}.rpt", since), "max").slack,
        "hold": flowreport.worst_slack(fresh(reports / f"hold_{corner}.rpt", since), "min").slack,
        "scrambler": lead + scrambler.after_edge("clk", "fall"),
        "design": flowreport.named_figures(fresh(reports / f"design_{corner}.rpt", since),
                                           ["cells", "core_area_um2"]),
    }


def main() -> None:
    environment = flow_environment()
    work = run_dir("flow").resolve()
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    started = time.time()

    make(work, environment, ["finish"], "flow.log")
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    route_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    violations = flowreport.route_violations(fresh(reports / "5_route_drc.rpt", started),
                                             fresh(reports / "drt_antennas.log", started),
                                             fresh(route_log, started))

    libraries = corner_libraries(work, environment)
    judged = {}
    for corner in ("slow", "fast"):
        timing = time_corner(work, environment, corner, libraries[corner], results)
        judged[corner] = judge_corner(timing, corner, started)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {judged['slow']['setup']:.4f}")
    print(f"hold_slack_ns = {judged['fast']['hold']:.4f}")
    print(f"scrambler_path_ns = {judged['slow']['scrambler']:.4f}")
    print(f"scrambler_path_fast_ns = {judged['fast']['scrambler']:.4f}")
    print(f"setup_slack_fast_ns = {judged['fast']['setup']:.4f}")
    print(f"hold_slack_slow_ns = {judged['slow']['hold']:.4f}")
    print(f"cells = {judged['slow']['design']['cells']:.0f}")
    print(f"core_area_um2 = {judged['slow']['design']['core_area_um2']:.1f}")
    print(f"flow_minutes = {(time.time() - started) / 60:.1f}")


if __name__ == "__main__":
    main_guard(main)
