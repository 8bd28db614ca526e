from pathlib import Path

import pytest

from firsigma.flowreport import (FlowReportError, antenna_violations, drc_violations,
                                 longest_port_path, named_figures, route_violations, timing_paths,
                                 unannotated_drivers, worst_slack)

CASES = Path(__file__).resolve().parent / "cases"
THERM = r"therm\[\d\]"
SEL = r"sel\[\d\]"


def case(name):
    return (CASES / name).read_text()


def reversed_paths(text):
    blocks = text.split("Startpoint: ")
    return "".join("Startpoint: " + block for block in reversed(blocks[1:]))


def test_worst_setup_slack_is_the_least_in_either_order():
    text = case("flow_setup.rpt")
    for report in (text, reversed_paths(text)):
        worst = worst_slack(report, "max")
        assert worst.slack == pytest.approx(3.4566, abs=1e-6)
        assert (worst.startpoint, worst.endpoint) == ("therm[7]", "sel[2]")


def test_a_violated_path_keeps_its_sign():
    text = case("flow_violated.rpt")
    for report in (text, reversed_paths(text)):
        worst = worst_slack(report, "max")
        assert worst.slack == pytest.approx(-0.4123, abs=1e-6)
        assert worst.startpoint == "acc[3]$_DFF_PN0_"


def test_worst_hold_slack_in_either_order():
    text = case("flow_hold.rpt")
    for report in (text, reversed_paths(text)):
        assert worst_slack(report, "min").slack == pytest.approx(0.0943, abs=1e-6)


def test_a_report_of_the_other_check_is_refused():
    with pytest.raises(FlowReportError):
        worst_slack(case("flow_hold.rpt"), "max")
    with pytest.raises(FlowReportError):
        worst_slack(case("flow_setup.rpt"), "min")


def test_scrambler_path_counts_from_the_decision_not_the_clock_edge():
    text = case("flow_scrambler.rpt")
    for report in (text, reversed_paths(text)):
        longest = longest_port_path(report, THERM, SEL)
        assert longest.delay == pytest.approx(1.3434, abs=1e-6)
        assert (longest.startpoint, longest.endpoint) == ("therm[7]", "sel[2]")
    delays = sorted(path.delay for path in timing_paths(text))
    assert delays == pytest.approx([0.9050, 1.2110, 1.3434], abs=1e-6)


def test_scrambler_path_refuses_other_endpoints():
    with pytest.raises(FlowReportError):
        longest_port_path(case("flow_setup.rpt"), THERM, SEL)
    with pytest.raises(FlowReportError):
        longest_port_path(case("flow_hold.rpt"), r".*", r".*")


def test_missing_or_garbled_timing_reports_fail():
    text = case("flow_setup.rpt")
    cut = text[:text.rindex("slack (MET)")]
    for report in ("", "No paths found.\n", cut, "Error: unknown command\n" + text,
                   text.replace("3.4566   slack (MET)", "-3.4566   slack (MET)"),
                   text.replace("27.8434   data arrival time", "data arrival time")):
        with pytest.raises(FlowReportError):
            worst_slack(report, "max")


def test_drc_and_antenna_counts():
    assert drc_violations(case("flow_drc.rpt")) == 3
    assert antenna_violations(case("flow_antennas.rpt")) == 2
    assert drc_violations("") == 0
    assert antenna_violations("\n") == 0


def test_garbled_drc_and_antenna_reports_fail():
    with pytest.raises(FlowReportError):
        drc_violations("\tsrcs: net:net9\n")
    with pytest.raises(FlowReportError):
        drc_violations(case("flow_drc.rpt") + "Segmentation fault\n")
    with pytest.raises(FlowReportError):
        antenna_violations("      Partial area ratio:   55.12\n")
    with pytest.raises(FlowReportError):
        antenna_violations(case("flow_antennas.rpt") + "[ERROR ANT-0008] No detailed routing\n")


def test_route_violations_add_both_kinds_and_follow_the_last_log_lines():
    assert route_violations(case("flow_drc.rpt"), case("flow_antennas.rpt"), case("flow_route.log")) == 5


def test_route_reports_that_disagree_with_the_log_fail():
    log = case("flow_route.log")
    with pytest.raises(FlowReportError):
        route_violations("", case("flow_antennas.rpt"), log)
    with pytest.raises(FlowReportError):
        route_violations(case("flow_drc.rpt"), "", log)
    without_router = "\n".join(line for line in log.splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowReportError):
        route_violations(case("flow_drc.rpt"), case("flow_antennas.rpt"), without_router)
    without_antennas = "\n".join(line for line in log.splitlines() if "ANT-0002" not in line)
    with pytest.raises(FlowReportError):
        route_violations(case("flow_drc.rpt"), case("flow_antennas.rpt"), without_antennas)


def test_unannotated_drivers_leave_out_the_dummy_loads_only():
    assert unannotated_drivers(case("flow_parasitics.rpt")) == ["_2210_/Y", "input12/X"]
    clean = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
    assert unannotated_drivers(clean) == []
    for garbled in ("", clean.splitlines()[0], case("flow_parasitics.rpt").replace("Found 3", "Found 2")):
        with pytest.raises(FlowReportError):
            unannotated_drivers(garbled)


def test_named_figures():
    figures = named_figures(case("flow_design.rpt"), ["cells", "core_area_um2"])
    assert figures == {"cells": 2822, "core_area_um2": pytest.approx(116266.8)}
    for garbled in ("cells = 2822\n", "cells = 2822\ncells = 10\ncore_area_um2 = 1\n",
                    "cells = many\ncore_area_um2 = 1\n"):
        with pytest.raises(FlowReportError):
            named_figures(garbled, ["cells", "core_area_um2"])
