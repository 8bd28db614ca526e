"""Builds and runs the real-number model with the calibration logic."""
from pathlib import Path

import numpy as np

from firsigma.bench import ROOT, BenchError, run

SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "firsigma_model.sv",
           ROOT / "rtl" / "dac_cal.sv", ROOT / "rtl" / "scrambler.sv"]
TOP = "model_tb"


def build(work: Path, simulator: str = "icarus", block_log2: int = 22) -> list:
    """Compile model_tb into work; returns the command that runs it."""
    work.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in SOURCES]
    if simulator == "icarus":
        binary = work / "model_tb.vvp"
        run(["iverilog", "-g2012", "-s", TOP, f"-P{TOP}.BLOCK_LOG2={block_log2}", "-o", str(binary)] + sources,
            work, "iverilog.log")
        return ["vvp", "-n", str(binary)]
    if simulator == "verilator":
        objects = work / "verilator"
        run(["verilator", "--binary", "--timing", "-O3", "-Wno-fatal", "--top-module", TOP,
             f"-GBLOCK_LOG2={block_log2}", "-Mdir", str(objects), "-o", "model_tb"] + sources,
            work, "verilator.log")
        return [str(objects / "model_tb")]
    raise BenchError(f"no simulator called {simulator}")


def plusargs(parameters: dict) -> list:
    return [f"+{name}={value}" for name, value in parameters.items()]


def simulate(command: list, work: Path, parameters: dict, clocks: int, record_from: int = 0,
             name: str = "model") -> np.ndarray:
    """Run the model; returns one row a recorded clock: clock, code, dout."""
    record = work / f"{name}.rec"
    record.unlink(missing_ok=True)
    log = run(command + plusargs(parameters) + [f"+clocks={clocks}", f"+record_from={record_from}",
                                                 f"+record={record}"], work, f"{name}.log")
    if f"clocks_run = {clocks}" not in log:
        raise BenchError(f"the model did not finish its {clocks} clocks; see {name}.log")
    table = np.loadtxt(record, ndmin=2)
    if table.shape != (clocks - record_from, 3):
        raise BenchError(f"{record.name} has {table.shape[0]} rows where {clocks - record_from} were recorded")
    return table
