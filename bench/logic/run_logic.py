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

CHAINS = (1, 4)   # heads: pt_probe, then pt_ctrl with four pt_head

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


def compile_bench(work: Path, top: str, name: str, sources: list[Path],
                  parameters: dict[str, int]) -> Path:
    """Compile one bench into WORK/NAME.vvp; the compiler's output is kept in NAME.compile.log."""
    vvp_file = work / f"{name}.vvp"
    overrides = [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    comp = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", *overrides, "-o", str(vvp_file), "-s", top,
         *map(str, sources)],
        capture_output=True, text=True, cwd=work)
    (work / f"{name}.compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise LogicError(f"iverilog failed on {name}:\n{comp.stdout}{comp.stderr}")
    return vvp_file


def run_benches(work: Path, runs: dict[str, tuple[Path, list[str]]]) -> dict[str, str]:
    """Run compiled benches side by side; each one's whole output is kept in WORK/NAME.log."""
    vvp = tool("vvp")
    procs = {}
    for name, (vvp_file, plusargs) in runs.items():
        with open(work / f"{name}.log", "w") as log:
            procs[name] = subprocess.Popen([vvp, "-n", str(vvp_file), *plusargs], stdout=log,
                                           stderr=subprocess.STDOUT, cwd=work)
    outs, errors = {}, []
    for name, proc in procs.items():
        proc.wait()
        outs[name] = (work / f"{name}.log").read_text()
        if proc.returncode != 0:
            errors.append(f"vvp exited {proc.returncode} on {name}:\n{outs[name][-4000:]}")
    if errors:
        raise LogicError("\n".join(errors))
    return outs


def summary(out: str, pattern: str) -> re.Match:
    """The one summary line of a bench's output."""
    found = [m for m in (re.fullmatch(pattern, line.strip()) for line in out.splitlines()) if m]
    if len(found) != 1:
        raise LogicError(f"expected one summary line matching {pattern!r}, found {len(found)}:\n"
                         f"{out[-4000:]}")
    return found[0]


# ---- Both benches ----
def run(work: Path, params: Path) -> tuple[int, dict[int, int], int, list[str]]:
    """Failures, checks by chain length and unknown outputs after reset, with the FAIL lines."""
    if not params.is_file():
        raise LogicError(f"no parameter file {params} for the ring model")
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    model = sorted((ROOT / "model").glob("*.sv"))
    if not rtl or not model:
        raise LogicError("no SystemVerilog under rtl/ or model/")

    runs = {}
    for heads in CHAINS:
        name = f"tb_pt_ctrl_{heads}"
        vvp_file = compile_bench(work, "tb_pt_ctrl", name,
                                 [*rtl, *model, BENCH / "tb_pt_ctrl.sv"], {"N_HEADS": heads})
        runs[name] = (vvp_file, [f"+pt_params={params}"])
    vvp_file = compile_bench(work, "tb_pt_ctrl_reset", "tb_pt_ctrl_reset",
                             [*rtl, BENCH / "tb_pt_ctrl_reset.sv"], {})
    runs["tb_pt_ctrl_reset"] = (vvp_file, [])
    outs = run_benches(work, runs)

    failures, checks, fails = 0, {}, []
    for heads in CHAINS:
        name = f"tb_pt_ctrl_{heads}"
        out = outs[name]
        m = summary(out, BENCH_SUMMARY)
        chain_fails = [line for line in out.splitlines() if line.startswith("FAIL")]
        if int(m.group(1)) == 0 and chain_fails:
            raise LogicError(f"FAIL lines with a zero failure count in {name}:\n"
                             + "\n".join(chain_fails))
        if int(m.group(2)) == 0:
            raise LogicError(f"the bench made no check on the chain of {heads}")
        failures += int(m.group(1))
        checks[heads] = int(m.group(2))
        fails += [f"chain of {heads}: {line}" for line in chain_fails]

    unknown = int(summary(outs["tb_pt_ctrl_reset"], RESET_SUMMARY).group(1))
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
    counted = ", ".join(f"chain of {heads}: {n} checks" for heads, n in checks.items())
    print(f"logic bench: {counted}, ring model parameters {params}, logs in {work}",
          file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
