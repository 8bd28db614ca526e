"""Builds and runs the real-number model with the calibration logic."""
import hashlib
from pathlib import Path

import numpy as np

from firsigma.bench import ROOT, BenchError, run

SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "firsigma_model.sv",
           ROOT / "rtl" / "dac_cal.sv", ROOT / "rtl" / "scrambler.sv"]
TOP = "model_tb"
ELEMENT_ERROR_RMS_PCT = 0.5
OFFSET_SIGMA_MV = 1.2
ESTIMATE_LSB = 2.0 ** -16


def build(work: Path, simulator: str = "icarus", block_log2: int = 22) -> list:
    """Compile model_tb into work; returns the command that runs it."""
    work = Path(work).resolve()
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
    work = Path(work).resolve()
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


# element errors, offsets and estimates

def named_seed(name: str) -> int:
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:4], "little") & 0x7FFFFFFF


def element_errors() -> np.ndarray:
    """Eight unit-element errors, mean removed and scaled to exactly 0.5 % RMS, in percent."""
    draw = np.random.default_rng(named_seed("firsigma unit-element errors")).standard_normal(8)
    draw -= draw.mean()
    return draw * ELEMENT_ERROR_RMS_PCT / np.sqrt(np.mean(draw ** 2))


def comparator_offsets() -> np.ndarray:
    """Eight comparator offsets at the comparator input, scaled to the design sigma, in mV.

    Their mean stays, since a common offset is a real input offset of the quantizer.
    """
    draw = np.random.default_rng(named_seed("firsigma comparator offsets")).standard_normal(8)
    return draw * OFFSET_SIGMA_MV / np.sqrt(np.mean(draw ** 2))


def indexed(prefix: str, values) -> dict:
    return {f"{prefix}{k}": round(float(value), 6) for k, value in enumerate(values)}


def read_estimates(path: Path) -> np.ndarray:
    """Rows of the estimates file: clock, update, skip and the eight estimates in 2^-16 of an element."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.size == 0 or table.shape[1] != 11:
        raise BenchError(f"{path.name} holds {table.shape} where rows of 11 numbers were expected")
    return table


def last_estimate(rows: np.ndarray, before: int) -> tuple:
    """Clock and estimates (units of one element) of the last update committed before a clock."""
    updates = rows[(rows[:, 1] == 1) & (rows[:, 0] < before)]
    if len(updates) == 0:
        raise BenchError(f"no estimate was committed before clock {before}")
    return int(updates[-1, 0]), updates[-1, 3:] * ESTIMATE_LSB


def estimate_residual(estimate, injected) -> np.ndarray:
    """Error left after correction, injected minus estimated, each with its mean removed.

    A common error of all elements is a gain error, which the calibration does not estimate.
    """
    estimate = np.asarray(estimate, dtype=float)
    injected = np.asarray(injected, dtype=float)
    if estimate.shape != (8,) or injected.shape != (8,):
        raise BenchError("eight estimates and eight injected errors are needed")
    if not np.all(np.isfinite(estimate)):
        raise BenchError("an estimate is not a number")
    return (injected - injected.mean()) - (estimate - estimate.mean())
