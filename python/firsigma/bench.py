"""Shared pieces of the command benches: run folders, tools, printed figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BenchError(RuntimeError):
    """A bench that cannot produce its figures."""


def run_dir(name: str) -> Path:
    """signoff's run folder when there is one, else build/NAME."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def signoff_inputs() -> dict:
    """The deck header and netlist signoff hands a command bench, and the corner's supply."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise BenchError(", ".join(missing) + " not set")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ.get("SIGNOFF_VDD", "1.2"))}


def run(command, cwd, log_name, timeout_s=None, environment=None):
    """Run a tool, keep its log, and fail on a non-zero exit."""
    log_path = Path(cwd) / log_name
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                timeout=timeout_s, env=environment)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}; see {log_path}")
    return text


def figures(text: str) -> dict:
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require(found: dict, names) -> list:
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return [found[name] for name in names]


def main_guard(function):
    """Print a bench failure plainly and exit non-zero."""
    try:
        function()
    except (ValueError, RuntimeError, subprocess.TimeoutExpired, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
