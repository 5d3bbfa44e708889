"""The conversion control's self-checking bench and reset test, compiled with Icarus Verilog.

Each bench is compiled with `iverilog -g2012` and run with `vvp` in a temporary folder. A test
fails on a missing tool, a compile error, a run error, a missing or unparsed summary line, or a
non-zero figure: `logic: failures = N checks = M` (N must be 0, M above a floor) and
`logic: reset_unknown_outputs = N` (N must be 0).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "bench" / "logic"
RUN_TIMEOUT_S = 600

# The bench makes about 440 checks; far fewer means that whole parts did not run.
MIN_CHECKS = 400


def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH: the logic bench needs Icarus Verilog")
    return path


def _run_bench(tmp_path: Path, top: str) -> str:
    assert RTL, "no SystemVerilog under rtl/"
    vvp_file = tmp_path / f"{top}.vvp"
    comp = subprocess.run(
        [_tool("iverilog"), "-g2012", "-Wall", "-o", str(vvp_file), "-s", top,
         *map(str, RTL), str(BENCH / f"{top}.sv")],
        capture_output=True, text=True, cwd=tmp_path)
    if comp.returncode != 0:
        pytest.fail(f"iverilog failed on {top}:\n{comp.stdout}{comp.stderr}")
    run = subprocess.run([_tool("vvp"), "-n", str(vvp_file)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=RUN_TIMEOUT_S)
    out = run.stdout + run.stderr
    if run.returncode != 0:
        pytest.fail(f"vvp exited {run.returncode} on {top}:\n{out[-4000:]}")
    return out


def _summary(out: str, pattern: str) -> re.Match:
    found = [m for m in (re.fullmatch(pattern, line.strip()) for line in out.splitlines()) if m]
    if len(found) != 1:
        pytest.fail(f"expected one summary line matching {pattern!r}, found {len(found)}:\n"
                    f"{out[-4000:]}")
    return found[0]


def test_logic_bench(tmp_path):
    out = _run_bench(tmp_path, "tb_pt_ctrl")
    m = _summary(out, r"logic: failures = (\d+) checks = (\d+)")
    failures, checks = int(m.group(1)), int(m.group(2))
    fails = "\n".join(line for line in out.splitlines() if line.startswith("FAIL"))
    assert failures == 0, f"{failures} of {checks} checks failed:\n{fails}"
    assert not fails, f"FAIL lines with a zero failure count:\n{fails}"
    assert checks >= MIN_CHECKS, f"only {checks} checks ran (expected at least {MIN_CHECKS})"


def test_logic_reset(tmp_path):
    out = _run_bench(tmp_path, "tb_pt_ctrl_reset")
    m = _summary(out, r"logic: reset_unknown_outputs = (\d+)")
    assert int(m.group(1)) == 0, f"unknown outputs after reset:\n{out[-4000:]}"
