# ------------------------------------------------------------------------------------------
# mismatch_split.py   tmc mismatch split by cell and device
# ------------------------------------------------------------------------------------------
"""Temperature ring mismatch split between cells and named devices."""
from __future__ import annotations

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# ---- Groups: cell, or cell and instance names ----
GROUPS = {
    "pt_bias":   ("pt_bias", None),
    "pt_mirror": ("pt_mirror", None),
    "pt_tring":  ("pt_tring", None),
    "pt_buf":    ("pt_buf", None),
}

FIGURES = ("ft_lo_mhz", "ft_hi_mhz")


# The kit's mismatch switch (instance parameter mm_ok) goes to 0 outside one group. The draws
# keep their seeds, so each group's spread is its own share of the full run's.
def switch_off(cells: str, keep_cell: str, keep_names: set[str] | None) -> str:
    lines, cell = [], None
    for line in cells.splitlines(keepends=True):
        opened = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if opened:
            cell = opened.group(1)
        is_mos = re.match(r"X\S*\s", line, re.I) and "sg13_lv_" in line
        kept = cell == keep_cell and (keep_names is None or line.split()[0] in keep_names)
        if is_mos and not kept:
            line = line.rstrip("\n") + " mm_ok=0\n"
        lines.append(line)
    return "".join(lines)


def figures(log: Path) -> dict[str, float]:
    text = log.read_text(errors="replace")
    found = {}
    for name in FIGURES:
        match = re.search(rf"{name} = ([-+0-9.eE]+)", text)
        if not match:
            raise RuntimeError(f"{log}: no {name}")
        found[name] = float(match.group(1))
    return found


def run(folder: Path, init_dir: Path) -> dict[str, float]:
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init_dir), OMP_NUM_THREADS="1",
               PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                       stderr=subprocess.STDOUT, check=True)
    return figures(folder / "run.log")


def spread(values: list[float]) -> float:
    return 100 * statistics.stdev(values) / statistics.mean(values)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff_out", type=Path, help="--out folder of the signoff tmc run")
    parser.add_argument("--work", type=Path, default=Path("build/mismatch_split"))
    parser.add_argument("--group", action="append", default=[],
                        help="extra group CELL:INST,INST (extracted instance names)")
    parser.add_argument("-j", "--jobs", type=int, default=8)
    args = parser.parse_args()

    groups = dict(GROUPS)
    for text in args.group:
        cell, names = text.split(":")
        groups[f"{cell}:{names}"] = (cell, set(names.split(",")))

    samples = sorted((args.signoff_out / "spec" / "tmc").glob("*_sample_*"),
                     key=lambda p: int(p.name.rsplit("_", 1)[1]))
    init_dir = (args.signoff_out / "spice").resolve()     # ngspice runs in each job's folder
    if not samples or not (init_dir / ".spiceinit").is_file():
        sys.exit(f"{args.signoff_out}: no tmc samples or no .spiceinit")

    # every group's decks
    jobs = []
    for name, (cell, keep) in groups.items():
        for sample in samples:
            folder = args.work / name.replace(":", "_").replace(",", "_") / sample.name
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(sample / "run.sp", folder / "run.sp")
            cells = (sample / "cells.spice").read_text()
            (folder / "cells.spice").write_text(switch_off(cells, cell, keep))
            jobs.append((name, folder))

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: (job[0], run(job[1], init_dir)), jobs))

    # table
    full = [figures(sample / "run.log") for sample in samples]
    print(f"{len(samples)} samples, sigma/mean in %")
    print(f"{'group':28s} {'low':>6s} {'high':>6s}")
    print(f"{'all':28s} {spread([f['ft_lo_mhz'] for f in full]):6.2f} "
          f"{spread([f['ft_hi_mhz'] for f in full]):6.2f}")
    for name in groups:
        own = [found for group, found in results if group == name]
        print(f"{name:28s} {spread([f['ft_lo_mhz'] for f in own]):6.2f} "
              f"{spread([f['ft_hi_mhz'] for f in own]):6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
