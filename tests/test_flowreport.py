from pathlib import Path

import pytest

from firsigma.flowreport import (FlowReportError, antenna_violations, drc_violations,
                                 longest_clocked_path, named_figures, route_violations, sdc_values,
                                 timing_paths, unannotated_drivers, worst_slack)

CASES = Path(__file__).resolve().parent / "cases"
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


def test_scrambler_path_counts_from_the_falling_edge_with_the_clock_latency():
    text = case("flow_scrambler.rpt")
    for report in (text, reversed_paths(text)):
        longest = longest_clocked_path(report, "clk", "fall", SEL)
        assert longest.after_edge("clk", "fall") == pytest.approx(2.7808, abs=1e-6)
        assert (longest.startpoint, longest.endpoint) == ("scrambler.lfsr[1]$_DFF_NN1_", "sel[7]")
    delays = sorted(path.after_edge("clk", "fall") for path in timing_paths(text))
    assert delays == pytest.approx([2.6669, 2.7017, 2.7808], abs=1e-6)


def test_a_falling_edge_reads_the_same_without_the_inverted_clock_name():
    text = case("flow_scrambler.rpt").replace("clock clk' (rise edge)", "clock clk (fall edge)")
    assert longest_clocked_path(text, "clk", "fall", SEL).after_edge("clk", "fall") == pytest.approx(2.7808)


def test_scrambler_path_refuses_the_other_edge_ports_and_endpoints():
    text = case("flow_scrambler.rpt")
    with pytest.raises(FlowReportError):
        longest_clocked_path(text, "clk", "rise", SEL)
    with pytest.raises(FlowReportError):
        longest_clocked_path(text.replace("clock clk' (rise edge)", "clock clk (rise edge)"), "clk", "fall", SEL)
    with pytest.raises(FlowReportError):
        longest_clocked_path(text, "clk", "fall", r"dout\[\d+\]")
    with pytest.raises(FlowReportError):
        longest_clocked_path(case("flow_hold.rpt"), "clk", "fall", r".*")
    ports = "".join("Startpoint: " + block for block in case("flow_setup.rpt").split("Startpoint: ")[1:4])
    with pytest.raises(FlowReportError):
        longest_clocked_path(ports, "clk", "fall", SEL)


def test_garbled_scrambler_reports_fail():
    text = case("flow_scrambler.rpt")
    for report in ("", "No paths found.\n", text[:text.rindex("slack (MET)")],
                   text.replace("  25.0000   25.0000   clock clk' (rise edge)\n", "")):
        with pytest.raises(FlowReportError):
            longest_clocked_path(report, "clk", "fall", SEL)


def test_sdc_values_known_answer_and_refusals():
    sdc = "# offsets\nset register_offset 3.3\nset decision 1.5\nset fall [expr {$clk_period / 2.0}]\n"
    assert sdc_values(sdc, ["register_offset", "decision"]) == {"register_offset": 3.3, "decision": 1.5}
    with pytest.raises(FlowReportError):
        sdc_values(sdc.replace("set decision 1.5", "set decision fast"), ["decision"])
    with pytest.raises(FlowReportError):
        sdc_values("set decision 1.5\nset decision 1.0\n", ["decision"])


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
