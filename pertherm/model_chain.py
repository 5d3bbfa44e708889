# ------------------------------------------------------------------------------------------
# model_chain.py   model chain's frames, estimated head by head
# ------------------------------------------------------------------------------------------
"""A chain of model probes read through pt_ctrl, each head calibrated and estimated alone."""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from pertherm import estimator
from pertherm.chain import WIN_LONG_CYCLES, ChainError, HeadFrame, decode_chain, head_estimates
from pertherm.estimator import EstimatorError
from pertherm.model_fit import ROOT

# ---- The bench ----
HEADS         = 4
CLK_HZ        = 50e6
WINDOW_S      = WIN_LONG_CYCLES / CLK_HZ
SPREADS       = ((-40.0, 27.0, 85.0, 125.0), (125.0, 85.0, 27.0, -40.0))
TOP           = "tb_model_chain"
SOURCES       = ("rtl/pt_sync.sv", "rtl/pt_ring_counter.sv", "rtl/pt_head.sv", "rtl/pt_ctrl.sv",
                 "model/pt_ring_model.sv", "model/pt_ring_osc.sv", "model/pt_analog_model.sv",
                 "bench/model/tb_model_chain.sv")
PARAMS        = ROOT / "model" / "params" / "typical.par"
WORK          = ROOT / "build" / "model_chain"
RUN_TIMEOUT_S = 300
STREAM_LINE   = re.compile(r"stream ([01]) (\S+)")
DONE_LINE     = re.compile(r"done (\d+)")


@dataclass(frozen=True)
class Conversion:
    range_hi: int
    temps: tuple[float, ...]      # head 0 first

    @property
    def calibration(self) -> bool:
        return len(set(self.temps)) == 1 and self.temps[0] in estimator.CAL_TEMPS

    def line(self) -> str:
        return " ".join([str(self.range_hi), *(f"{temp:g}" for temp in self.temps)]) + "\n"


@dataclass(frozen=True)
class Estimate:
    conversion: int
    range_hi: int
    head: int
    temp_c: float
    estimate_c: float
    vdd: float

    @property
    def error(self) -> float:
        return self.estimate_c - self.temp_c


@dataclass
class Readout:
    conversions: list[Conversion]
    frames: list[list[HeadFrame]]  # one list a conversion, in stream order
    estimates: list[Estimate]

    @property
    def worst(self) -> float:
        return max(abs(e.error) for e in self.estimates)


def conversions(heads: int = HEADS, spreads=SPREADS) -> list[Conversion]:
    points = [(temp,) * heads for temp in estimator.CAL_TEMPS] + [tuple(s) for s in spreads]
    for point in points:
        if len(point) != heads:
            raise ChainError(f"a point of {len(point)} temperatures for {heads} heads")
    return [Conversion(hi, tuple(float(t) for t in point))
            for point in points for hi in estimator.RANGES]


# ---- Icarus ----

def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise ChainError(f"{name} not found on PATH (Icarus Verilog)")
    return path


def run_bench(work: Path, params: Path, convs: list[Conversion], heads: int) -> str:
    if not params.is_file():
        raise ChainError(f"no parameter file {params} for the ring model")
    work.mkdir(parents=True, exist_ok=True)
    points = work / "points.txt"
    points.write_text("".join(c.line() for c in convs))
    vvp_file = work / f"{TOP}.vvp"
    comp = subprocess.run([tool("iverilog"), "-g2012", "-Wall", f"-P{TOP}.N_HEADS={heads}",
                           "-s", TOP, "-o", str(vvp_file), *[str(ROOT / s) for s in SOURCES]],
                          capture_output=True, text=True, cwd=work)
    (work / f"{TOP}.compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise ChainError(f"iverilog failed:\n{comp.stdout}{comp.stderr}")
    try:
        run = subprocess.run([tool("vvp"), "-n", str(vvp_file), f"+points={points}",
                              f"+pt_params={params}"],
                             capture_output=True, text=True, cwd=work, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ChainError(f"the chain bench ran past {RUN_TIMEOUT_S} s") from None
    (work / f"{TOP}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ChainError(f"vvp exited {run.returncode}:\n{(run.stdout + run.stderr)[-2000:]}")
    if run.stderr.strip():
        raise ChainError(f"vvp wrote to stderr:\n{run.stderr[-2000:]}")
    return run.stdout


# ---- Streams ----

def check_frame(entry: HeadFrame, conv: Conversion, index: int) -> None:
    f = entry.frame
    if f.overflow or f.timeout:
        raise ChainError(f"conversion {index}: head {entry.head}'s frame is flagged (overflow "
                         f"{f.overflow}, timeout {f.timeout})")
    if f.range_hi != conv.range_hi or f.win_long != 1:
        raise ChainError(f"conversion {index}: head {entry.head}'s frame names range "
                         f"{f.range_hi} and win_long {f.win_long}, for range {conv.range_hi} "
                         f"and the long window")


def read_streams(text: str, convs: list[Conversion], heads: int) -> list[list[HeadFrame]]:
    streams, done = [], None
    for number, line in enumerate(text.splitlines(), 1):
        stream = STREAM_LINE.fullmatch(line.strip())
        finish = DONE_LINE.fullmatch(line.strip())
        if done is None and stream:
            streams.append((int(stream.group(1)), stream.group(2)))
        elif done is None and finish:
            done = int(finish.group(1))
        else:
            raise ChainError(f"unparsed line {number} of the bench's output: {line!r}")
    if done is None:
        raise ChainError("the bench's output has no done line: it did not finish")
    if not len(streams) == done == len(convs):
        raise ChainError(f"{len(streams)} streams and done {done} for {len(convs)} conversions")

    frames = []
    for index, (conv, (hi, bits)) in enumerate(zip(convs, streams)):
        if hi != conv.range_hi:
            raise ChainError(f"stream {index} is of range {hi}, set {conv.range_hi}")
        try:
            decoded = decode_chain([int(b) if b in "01" else b for b in bits], heads)
        except ChainError as exc:
            raise ChainError(f"stream {index}: {exc}") from None
        for entry in decoded:
            check_frame(entry, conv, index)
        frames.append(decoded)
    return frames


# ---- Calibration and estimates ----

def calibrate_heads(convs: list[Conversion], frames: list[list[HeadFrame]], shape: dict,
                    heads: int) -> dict:
    counts = {head: {} for head in range(heads)}
    for conv, decoded in zip(convs, frames):
        if conv.calibration:
            for entry in decoded:
                counts[entry.head][(conv.range_hi, conv.temps[entry.head])] = (
                    entry.frame.count_t, entry.frame.count_r)
    cals = {}
    for head, head_counts in counts.items():
        try:
            cals[head] = estimator.calibrate(shape, head_counts, WINDOW_S)
        except EstimatorError as exc:
            raise ChainError(f"calibration of head {head}: {exc}") from None
    return cals


def estimate_heads(convs: list[Conversion], frames: list[list[HeadFrame]], shape: dict,
                   cals: dict) -> list[Estimate]:
    rows = []
    for index, (conv, decoded) in enumerate(zip(convs, frames)):
        if conv.calibration:
            continue
        found = head_estimates(decoded, shape, cals, CLK_HZ)
        for entry in decoded:
            temp, vdd = found[entry.head]
            rows.append(Estimate(index, conv.range_hi, entry.head, conv.temps[entry.head], temp,
                                 vdd))
    if not rows:
        raise ChainError("no conversion beyond the calibration: nothing was estimated")
    return rows


def measure(work: Path, params: Path = PARAMS, heads: int = HEADS, spreads=SPREADS) -> Readout:
    convs = conversions(heads, spreads)
    text = run_bench(Path(work).resolve(), Path(params).resolve(), convs, heads)
    frames = read_streams(text, convs, heads)
    shape = estimator.load_shape()
    cals = calibrate_heads(convs, frames, shape, heads)
    return Readout(convs, frames, estimate_heads(convs, frames, shape, cals))


def report(readout: Readout) -> list[str]:
    lines = [f"conversion {e.conversion} range {e.range_hi} head {e.head}: set {e.temp_c:g} C, "
             f"estimate {e.estimate_c:.3f} C, supply {e.vdd:.4f} V, error {e.error:+.3f} C"
             for e in readout.estimates]
    return lines + [f"chain_model_err_c = {readout.worst:.4f}"]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=WORK,
                        help=f"folder for the compiled bench and its logs (default {WORK})")
    parser.add_argument("--params", type=Path, default=PARAMS,
                        help=f"ring model parameter file (default {PARAMS})")
    args = parser.parse_args(argv)
    try:
        readout = measure(args.work, args.params)
    except (ChainError, EstimatorError, OSError) as exc:
        print(f"model chain: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(report(readout)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
