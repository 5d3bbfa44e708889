#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# run_logic.py   logic bench and reset test in Icarus
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "bench" / "logic"
PARAMS = "model/params/typical.par"

BENCH_SUMMARY = r"logic: failures = (\d+) checks = (\d+)"
RESET_SUMMARY = r"logic: reset_unknown_outputs = (\d+)"


class LogicError(RuntimeError):
    """The bench could not be run or read: never a pass."""


# ---- Icarus ----
def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} not found on PATH (Icarus Verilog)")
    return path


def run_bench(work: Path, top: str, sources: list[Path], plusargs: list[str]) -> str:
    """Compile and run one bench; its whole output is kept in WORK/TOP.log."""
    vvp_file = work / f"{top}.vvp"
    comp = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(vvp_file), "-s", top,
         *map(str, sources)],
        capture_output=True, text=True, cwd=work)
    (work / f"{top}.compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{comp.stdout}{comp.stderr}")

    run = subprocess.run([tool("vvp"), "-n", str(vvp_file), *plusargs],
                         capture_output=True, text=True, cwd=work)
    out = run.stdout + run.stderr
    (work / f"{top}.log").write_text(out)
    if run.returncode != 0:
        raise LogicError(f"vvp exited {run.returncode} on {top}:\n{out[-4000:]}")
    return out


def summary(out: str, pattern: str) -> re.Match:
    """The one summary line of a bench's output."""
    found = [m for m in (re.fullmatch(pattern, line.strip()) for line in out.splitlines()) if m]
    if len(found) != 1:
        raise LogicError(f"expected one summary line matching {pattern!r}, found {len(found)}:\n"
                         f"{out[-4000:]}")
    return found[0]


# ---- Both benches ----
def run(work: Path, params: Path) -> tuple[int, int, int, list[str]]:
    """Failures, checks and unknown outputs after reset, with the bench's FAIL lines."""
    if not params.is_file():
        raise LogicError(f"no parameter file {params} for the ring model")
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    model = sorted((ROOT / "model").glob("*.sv"))
    if not rtl or not model:
        raise LogicError("no SystemVerilog under rtl/ or model/")

    out = run_bench(work, "tb_pt_ctrl", [*rtl, *model, BENCH / "tb_pt_ctrl.sv"],
                    [f"+pt_params={params}"])
    m = summary(out, BENCH_SUMMARY)
    failures, checks = int(m.group(1)), int(m.group(2))
    fails = [line for line in out.splitlines() if line.startswith("FAIL")]
    if failures == 0 and fails:
        raise LogicError("FAIL lines with a zero failure count:\n" + "\n".join(fails))
    if checks == 0:
        raise LogicError("the bench made no check")

    out = run_bench(work, "tb_pt_ctrl_reset", [*rtl, BENCH / "tb_pt_ctrl_reset.sv"], [])
    unknown = int(summary(out, RESET_SUMMARY).group(1))
    return failures, checks, unknown, fails


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Compile and run the logic bench and reset test, and print their figures.")
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the compiled benches and their logs")
    parser.add_argument("--params", type=Path,
                        default=Path(os.environ.get("PT_PARAMS", ROOT / PARAMS)),
                        help="ring model parameter file (default: $PT_PARAMS, else " + PARAMS + ")")
    args = parser.parse_args(argv)

    work = args.work or Path(tempfile.mkdtemp(prefix="logic_"))
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    params = args.params if args.params.is_absolute() else Path.cwd() / args.params
    try:
        failures, checks, unknown, fails = run(work, params.resolve())
    except LogicError as err:
        print(f"logic bench: {err}", file=sys.stderr)
        return 1

    # Only the figures go to stdout: a FAIL line may hold "name = value" of its own.
    for line in fails:
        print(line, file=sys.stderr)
    print(f"logic bench: {checks} checks, ring model parameters {params}, logs in {work}",
          file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
