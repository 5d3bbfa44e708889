# ------------------------------------------------------------------------------------------
# sweep.py   model surface over supply and temperature
# ------------------------------------------------------------------------------------------
"""The ring model's surface at each corner, its estimate error, and the transistor points.

Every corner's nominal part is the model with that corner's parameter file. Its counts are
taken over the long window as whole periods, floor(f x window), and it is calibrated like a
part, at 25 C and 100 C and 1.2 V in both ranges, with the typical corner's shape. The
transistor points are the `check` lines of the model bench's unseeded runs, model minus
transistor, at points that the bench's own fit did not use.
"""
from __future__ import annotations

import argparse
import csv
import math
import os
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from pertherm import estimator
from pertherm.model_fit import (CHECK_POINTS, ROOT, FitError, git, read_params, ref_ring, temp_ring,
                                tree_source)

CORNERS = ("typical", "slow_cold", "fast_hot")
SUPPLIES = tuple(round(1.14 + 0.01 * k, 2) for k in range(13))
TEMPS = tuple(float(t) for t in range(-40, 126, 5))
WINDOW_S = 4096 * 20e-9          # the long window at the 50 MHz clk
PARAMS_DIR = ROOT / "model" / "params"
PARAMS_ENV = "PT_PARAMS_DIR"
SHAPE_CORNER = "typical"

SURFACE_COLUMNS = ("corner", "vdd_v", "temp_c", "ft_lo_mhz", "ft_hi_mhz", "fr_mhz",
                   "count_t_lo", "count_t_hi", "count_r", "err_lo_c", "err_hi_c")
POINT_COLUMNS = ("corner", "temp_c", "vdd_v", "low_pct", "high_pct", "ref_pct")

CHECK_LINE = re.compile(r"check (\S+) C (\S+) V: low ([+-]\d+\.\d+) % high ([+-]\d+\.\d+) % "
                        r"ref ([+-]\d+\.\d+) %")


class SweepError(RuntimeError):
    """A sweep input that is missing or can't be read: never a skipped point."""


# ---- Parameter files ----

def params_dir(given: str | Path | None = None) -> Path:
    return Path(given or os.environ.get(PARAMS_ENV) or PARAMS_DIR)


def corner_params(corner: str, directory: str | Path | None = None) -> dict[str, float]:
    path = params_dir(directory) / f"{corner}.par"
    if not path.is_file():
        raise SweepError(f"no parameter file for corner {corner!r}: {path} (make model)")
    return read_params(path)


def params_source(directory: str | Path | None = None) -> str:
    """The parameter files' origin, as a figure's caption names it."""
    folder = params_dir(directory).resolve()
    if folder != PARAMS_DIR.resolve():
        return f"the parameter files in {folder} (not committed)"
    if git("status", "--porcelain", "--", "model/params"):
        raise SweepError("model/params has changes that are not committed; commit them first")
    commit = git("log", "-1", "--format=%h", "--", "model/params")
    if not commit:
        raise SweepError("model/params has no commit (make model)")
    return f"model/params at commit {commit}"


# ---- Model surface ----

def whole_periods(f_hz: float, window_s: float = WINDOW_S) -> int:
    count = math.floor(f_hz * window_s)
    if count <= 0:
        raise SweepError(f"no whole period of a {f_hz:.4g} Hz ring in the window")
    return count


def counts(p: dict, hi: int, vdd: float, temp: float, window_s: float = WINDOW_S):
    return (whole_periods(float(temp_ring(p, vdd, temp, bool(hi))), window_s),
            whole_periods(float(ref_ring(p, vdd, temp)), window_s))


def calibrate_part(p: dict, shape: dict, window_s: float = WINDOW_S):
    cal_counts = {(hi, temp): counts(p, hi, estimator.CAL_VDD, temp, window_s)
                  for hi in estimator.RANGES for temp in estimator.CAL_TEMPS}
    return estimator.calibrate(shape, cal_counts, window_s)


@dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    temp: float
    ft_lo: float
    ft_hi: float
    fr: float
    count_t: tuple[int, int]
    count_r: int
    error: tuple[float, float]


def corner_surface(corner: str, p: dict, shape: dict, supplies=SUPPLIES, temps=TEMPS,
                   window_s: float = WINDOW_S) -> list[Point]:
    cal = calibrate_part(p, shape, window_s)
    points = []
    for vdd in supplies:
        for temp in temps:
            count_t, errors = [], []
            for hi in estimator.RANGES:
                c_t, c_r = counts(p, hi, vdd, temp, window_s)
                try:
                    temp_est, _ = estimator.estimate(shape, cal, hi, c_t, c_r, window_s)
                except estimator.EstimatorError as failure:
                    raise SweepError(f"{corner}, range {hi}, {temp:g} C, {vdd:g} V: "
                                     f"{failure}") from None
                count_t.append(c_t)
                errors.append(temp_est - temp)
            points.append(Point(corner, vdd, temp, float(temp_ring(p, vdd, temp, False)),
                                float(temp_ring(p, vdd, temp, True)),
                                float(ref_ring(p, vdd, temp)), tuple(count_t), c_r,
                                tuple(errors)))
    return points


def surface(directory=None, corners=CORNERS) -> list[Point]:
    shape = corner_params(SHAPE_CORNER, directory)
    return [point for corner in corners
            for point in corner_surface(corner, corner_params(corner, directory), shape)]


# ---- Transistor points ----

def read_check_lines(log: str | Path) -> list[tuple[float, float, float, float, float]]:
    """(temp, vdd, low, high, ref) of every check point, model minus transistor in percent."""
    log = Path(log)
    if not log.is_file():
        raise SweepError(f"{log}: no such log (the model bench's run)")
    rows, finished = {}, False
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("model bench:"):
            raise SweepError(f"{log}: the model bench failed: {line}")
        finished |= line.startswith("err_supply_residual_c = ")
        if not line.startswith("check "):
            continue
        match = CHECK_LINE.fullmatch(line.strip())
        if not match:
            raise SweepError(f"{log}: unparsed check line {line!r}")
        temp, vdd, low, high, ref = (float(x) for x in match.groups())
        key = (round(temp, 3), round(vdd, 4))
        if key in rows:
            raise SweepError(f"{log}: point {temp:g} C, {vdd:g} V given twice")
        rows[key] = (temp, vdd, low, high, ref)
    if not finished:
        raise SweepError(f"{log}: the model bench's run did not finish "
                         "(no err_supply_residual_c)")
    wanted = {(round(t, 3), round(v, 4)) for t, v in CHECK_POINTS}
    if set(rows) != wanted:
        missing = sorted(wanted - set(rows))
        raise SweepError(f"{log}: {len(rows)} check points, {len(wanted)} expected"
                         + (f" (missing {missing})" if missing else ""))
    return [rows[(round(t, 3), round(v, 4))] for t, v in CHECK_POINTS]


def transistor_points(run_dir: str | Path, corners=CORNERS) -> dict[str, list]:
    return {corner: read_check_lines(Path(run_dir) / "spec" / "model" / corner / "command.log")
            for corner in corners}


# ---- Tables ----

def surface_rows(points: list[Point]) -> list[list[str]]:
    return [[p.corner, f"{p.vdd:.2f}", f"{p.temp:.0f}", f"{p.ft_lo / 1e6:.4f}",
             f"{p.ft_hi / 1e6:.4f}", f"{p.fr / 1e6:.4f}", str(p.count_t[0]), str(p.count_t[1]),
             str(p.count_r), f"{p.error[0]:+.4f}", f"{p.error[1]:+.4f}"] for p in points]


def point_rows(checks: dict[str, list]) -> list[list[str]]:
    return [[corner, f"{t:g}", f"{v:.2f}", f"{lo:+.3f}", f"{hi:+.3f}", f"{ref:+.3f}"]
            for corner, rows in checks.items() for t, v, lo, hi, ref in rows]


def write_csv(path: Path, comment: str, columns, rows) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def worst(points: list[Point], hi: int, at_vdd: float | None = None) -> Point:
    chosen = [p for p in points if at_vdd is None or abs(p.vdd - at_vdd) < 1e-9]
    return max(chosen, key=lambda p: abs(p.error[hi]))


def summary(points: list[Point], checks: dict[str, list], params_text: str,
            run_text: str) -> str:
    lines = ["<!-- Generated by pertherm/sweep.py (make sweep); edit the generator, not this "
             "file. -->", "", "# Supply and temperature sweep", "",
             f"The surface table beside this summary was computed by pertherm/sweep.py from "
             f"{params_text}. It covers 1.14 to 1.26 V in 10 mV steps and -40 to 125 C in "
             "5 C steps at every corner. Each corner's nominal part is the model with that "
             "corner's parameters, calibrated at 25 C and 100 C and 1.2 V in both ranges with "
             "the typical corner's shape, and each count is the whole number of ring periods "
             "in the long window (4096 cycles of a 50 MHz clk). Every figure here comes from "
             "the model.", "",
             "The worst estimate errors of each corner's nominal part are given below, with "
             "the point where each occurs.", "",
             "| corner | range | worst at 1.2 V (C) | at | worst over the supply (C) | at |",
             "|---|---|---|---|---|---|"]
    by_corner = {corner: [p for p in points if p.corner == corner] for corner in CORNERS}
    by_corner = {corner: mine for corner, mine in by_corner.items() if mine}
    for corner, mine in by_corner.items():
        for hi, name in enumerate(("low", "high")):
            at_nominal, anywhere = worst(mine, hi, 1.2), worst(mine, hi)
            lines.append(f"| {corner} | {name} | {at_nominal.error[hi]:+.3f} | "
                         f"{at_nominal.temp:g} C | {anywhere.error[hi]:+.3f} | "
                         f"{anywhere.temp:g} C, {anywhere.vdd:.2f} V |")
    lines += ["", "The ring frequencies of the surface span the ranges below.", "",
              "| corner | low range (MHz) | high range (MHz) | reference ring (MHz) |",
              "|---|---|---|---|"]
    for corner, mine in by_corner.items():
        span = lambda values: f"{min(values) / 1e6:.2f} to {max(values) / 1e6:.2f}"
        lines.append(f"| {corner} | {span([p.ft_lo for p in mine])} | "
                     f"{span([p.ft_hi for p in mine])} | {span([p.fr for p in mine])} |")
    lines += ["", "## Transistor points", "",
              f"The transistor points come from the model bench's unseeded run at each "
              f"corner ({run_text}). Each is the model minus the transistor rings, over the "
              "transistor rings, at a point that the bench's own fit did not use. The "
              "bench's model is fitted in the same run on the corner's shape, so it is close "
              "to, and not the same as, the parameter file of the surface. The bias cell, "
              "mirror and temperature ring are their extracted layouts, and the reference "
              "ring and buffers are schematic.", "",
              "| corner | worst (%) | ring | at |", "|---|---|---|---|"]
    for corner, rows in checks.items():
        cells = [(abs(row[2 + k]), row[2 + k], ring, row[0], row[1])
                 for row in rows for k, ring in enumerate(("low", "high", "reference"))]
        _, value, ring, temp, vdd = max(cells)
        lines.append(f"| {corner} | {value:+.3f} | {ring} | {temp:g} C, {vdd:.2f} V |")
    return "\n".join(line if line.startswith(("|", "<", "#")) or not line
                     else textwrap.fill(line, 96, break_on_hyphens=False)
                     for line in lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params-dir", help="model parameter files, one a corner "
                        f"(default model/params, or {PARAMS_ENV})")
    parser.add_argument("--transistor", required=True,
                        help="run folder of `signoff sim signoff/pertherm.toml model`")
    parser.add_argument("--run", default="signoff sim signoff/pertherm.toml model -j 3 --samples 0",
                        help="the command that made the run folder, as the tables name it")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the tables")
    args = parser.parse_args(argv)
    try:
        params_text = params_source(args.params_dir)
        checks = transistor_points(args.transistor)
        points = surface(args.params_dir)
        run_text = f"`{args.run}` on {tree_source()}"
        out = Path(args.out)
        write_csv(out / "sweep.csv", f"Generated by pertherm/sweep.py (make sweep) from "
                  f"{params_text}: the model's rings and estimate error; do not edit.",
                  SURFACE_COLUMNS, surface_rows(points))
        write_csv(out / "sweep_points.csv", f"Generated by pertherm/sweep.py (make sweep) "
                  f"from the model bench's unseeded runs, {run_text}: model minus "
                  "transistor; do not edit.", POINT_COLUMNS, point_rows(checks))
        (out / "sweep.md").write_text(summary(points, checks, params_text, run_text))
    except (SweepError, FitError, estimator.EstimatorError) as failure:
        print(f"sweep: {failure}", file=sys.stderr)
        return 1
    print(f"sweep: {len(points)} points at {len(CORNERS)} corners, "
          f"{sum(len(rows) for rows in checks.values())} transistor points, tables in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
