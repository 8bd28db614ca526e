"""Figures from the OpenROAD flow's route reports and OpenSTA's timing reports."""
import re
from dataclasses import dataclass


class FlowReportError(ValueError):
    """A report that is missing, empty where it must not be, or not understood."""


@dataclass
class TimingPath:
    startpoint: str
    endpoint: str
    path_type: str
    slack: float
    arrival: float
    launch: float | None
    clock: str | None = None
    clock_edge: str | None = None
    clock_time: float | None = None

    def after_edge(self, clock: str, edge: str) -> float:
        """Data arrival less the time of the clock edge that launched the path in a register.

        The difference holds the propagated clock latency to the register.
        """
        where = f"path {self.startpoint} to {self.endpoint}"
        if self.launch is not None:
            raise FlowReportError(f"{where} starts at an input port, not a register")
        if self.clock_time is None:
            raise FlowReportError(f"{where} has no launching clock edge")
        if (self.clock, self.clock_edge) != (clock, edge):
            raise FlowReportError(f"{where} is launched by the {self.clock_edge} edge of {self.clock}, "
                                  f"not the {edge} edge of {clock}")
        return self.arrival - self.clock_time


NUMBER = r"-?\d+(?:\.\d+)?"
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
ARRIVAL_LINE = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
LAUNCH_LINE = re.compile(rf"^\s*{NUMBER}\s+({NUMBER})\s+[\^v]?\s*input external delay\s*$")
NAMED_LINE = re.compile(r"^(Startpoint|Endpoint|Path Type): (\S+)")
# A clock that reaches the register through an inversion is named with a prime, so clk'
# rising is clk falling.
CLOCK_LINE = re.compile(rf"^\s*{NUMBER}\s+({NUMBER})\s+clock (\S+?)('?) \((rise|fall) edge\)\s*$")


def timing_paths(text: str) -> list:
    """Every path of an OpenSTA report_checks report in its full format.

    A report that holds no path, or a path without its start, end, arrival
    or slack, is refused, so a report cut short never reads as met.
    """
    if "No paths found" in text:
        raise FlowReportError("the timing report found no paths")
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    if blocks[0].strip():
        raise FlowReportError("text ahead of the first path: " + blocks[0].strip().splitlines()[0])
    paths = []
    for block in blocks[1:]:
        named, slack, arrival, launch, clock = {}, None, None, None, None
        for line in block.splitlines():
            if match := NAMED_LINE.match(line):
                named[match.group(1)] = match.group(2)
            elif match := SLACK_LINE.match(line):
                if slack is not None:
                    raise FlowReportError("a path with two slacks")
                slack = float(match.group(1))
                if (match.group(2) == "VIOLATED") != (slack < 0):
                    raise FlowReportError(f"slack {slack} is marked {match.group(2)}")
            elif arrival is None and (match := ARRIVAL_LINE.match(line)):
                arrival = float(match.group(1))
            elif arrival is None and clock is None and (match := CLOCK_LINE.match(line)):
                edge = match.group(4)
                if match.group(3):
                    edge = "fall" if edge == "rise" else "rise"
                clock = (match.group(2), edge, float(match.group(1)))
            elif launch is None and (match := LAUNCH_LINE.match(line)):
                launch = float(match.group(1))
        missing = [name for name in ("Startpoint", "Endpoint", "Path Type") if name not in named]
        if missing or slack is None or arrival is None:
            what = ", ".join(missing + [name for name, value in (("slack", slack), ("arrival", arrival))
                                        if value is None])
            raise FlowReportError(f"a path without its {what}")
        paths.append(TimingPath(named["Startpoint"], named["Endpoint"], named["Path Type"],
                                slack, arrival, launch, *(clock or (None, None, None))))
    if not paths:
        raise FlowReportError("the timing report holds no path")
    return paths


def worst_slack(text: str, path_type: str) -> TimingPath:
    """The path of least slack, all of whose paths must be of path_type (max or min)."""
    paths = timing_paths(text)
    other = [path for path in paths if path.path_type != path_type]
    if other:
        raise FlowReportError(f"a {other[0].path_type} path in a {path_type} report")
    return min(paths, key=lambda path: path.slack)


def longest_clocked_path(text: str, clock: str, edge: str, sinks: str) -> TimingPath:
    """The longest path from a register launched by one edge of clock to an output port matching sinks."""
    paths = timing_paths(text)
    for path in paths:
        if path.path_type != "max":
            raise FlowReportError("the register paths must be a max report")
        if not re.fullmatch(sinks, path.endpoint):
            raise FlowReportError(f"path {path.startpoint} to {path.endpoint} does not end at the ports")
    return max(paths, key=lambda path: path.after_edge(clock, edge))


SDC_VALUE = re.compile(rf"^set (\w+) ({NUMBER})\s*$")


def sdc_values(text: str, names) -> dict:
    """Numbers set in a constraint file by 'set name number', each name set exactly once."""
    found = {}
    for line in text.splitlines():
        match = SDC_VALUE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise FlowReportError(f"{match.group(1)} is set twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowReportError("not set: " + ", ".join(missing))
    return found


DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox|congestion)")


def drc_violations(text: str) -> int:
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            count += 1
        elif not (count and DRC_DETAIL.match(line)):
            raise FlowReportError(f"unexpected line in the DRC report: {line.strip()}")
    return count


ANTENNA_DETAIL = re.compile(r"^\s+(Pin:|Layer:|[A-Za-z ]+ ratio:)")


def antenna_violations(text: str) -> int:
    """Nets listed in check_antennas' report, which names only violating nets (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("Net: "):
            count += 1
        elif not (count and ANTENNA_DETAIL.match(line)):
            raise FlowReportError(f"unexpected line in the antenna report: {line.strip()}")
    return count


def last_count(log: str, pattern: str) -> int:
    """The number in the last log line that matches pattern (one group)."""
    found = re.findall(pattern, log, flags=re.MULTILINE)
    if not found:
        raise FlowReportError(f"no line matching {pattern!r} in the log")
    return int(found[-1])


def route_violations(drc_report: str, antenna_report: str, route_log: str) -> int:
    """DRC and antenna violations after detailed routing.

    Each report is counted and checked against the count that the router
    and the antenna checker printed last, so an empty or stale report can
    never stand in for a clean route.
    """
    drc = drc_violations(drc_report)
    logged_drc = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
    if drc != logged_drc:
        raise FlowReportError(f"the DRC report lists {drc} violations and the route log {logged_drc}")
    antenna = antenna_violations(antenna_report)
    logged_antenna = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.")
    if antenna != logged_antenna:
        raise FlowReportError(f"the antenna report lists {antenna} nets and the route log {logged_antenna}")
    return drc + antenna


def unannotated_drivers(text: str, exempt: str = r"clkload\d+/[A-Z]+") -> list:
    """Drivers without parasitics in report_parasitic_annotation -report_unannotated.

    The clock tree's dummy loads drive no net, so they are left out by default.
    """
    totals = re.findall(r"^Found (\d+) (partially )?unannotated drivers\.", text, flags=re.MULTILINE)
    if len(totals) != 2:
        raise FlowReportError("the annotation report has no totals")
    listed = []
    for line in text.splitlines():
        if line.startswith(" ") and line.strip():
            listed.append(line.strip())
        elif line.strip() and not line.startswith("Found "):
            raise FlowReportError(f"unexpected line in the annotation report: {line.strip()}")
    if len(listed) != sum(int(total[0]) for total in totals):
        raise FlowReportError("the annotation report lists a different number of drivers than it counts")
    return [pin for pin in listed if not re.fullmatch(exempt, pin)]


def setup_findings(text: str) -> list:
    """Lines of check_setup, which prints nothing for fully constrained logic."""
    return [line.strip() for line in text.splitlines() if line.strip()]


FIGURE = re.compile(r"^([A-Za-z_]\w*) = (-?\d+(?:\.\d+)?)$")


def named_figures(text: str, names) -> dict:
    """name = number lines, each name exactly once and nothing else."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise FlowReportError(f"unexpected line: {line.strip()}")
        if match.group(1) in found:
            raise FlowReportError(f"{match.group(1)} given twice")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowReportError("not given: " + ", ".join(missing))
    return {name: found[name] for name in names}
