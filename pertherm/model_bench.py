# ------------------------------------------------------------------------------------------
# model_bench.py   model fit, model counts and estimate errors
# ------------------------------------------------------------------------------------------
"""Command bench `model`: fit the ring model to this run's block simulations, count both rings
of the model in Icarus over the long window, calibrate the part and print its estimate errors.

An unseeded run also simulates the transistor rings at points that the fit did not use, prints
the model's worst error there, and adds that transistor-minus-model residual to the model's
frequencies before counting; its estimate errors are printed as err_1v2_residual_c and
err_supply_residual_c. With --shape the run fits the corner's shape coefficients from
ring points over temperature and supply instead, for `make model`.
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from pertherm import estimator
from pertherm.model_fit import (CHECK_POINTS, FIT_POINT, ROOT, SHAPE_POINTS, START, FitError,
                                fit_block_runs, fit_levels, fit_ref_dc, fit_shape, fit_starve,
                                model_error_pct, read_params, run_dc, run_rings, signoff_paths,
                                tree_source, write_params)

WINDOW_S = 4096 * 20e-9          # the long window at the 50 MHz clk
SWEEP_TEMPS = np.arange(-40.0, 125.0 + 1e-9, 5.0)
SWEEP_SUPPLIES = (1.14, 1.17, 1.2, 1.23, 1.26)
RESIDUAL_TEMPS = (-40.0, 27.0, 125.0)
RESIDUAL_SUPPLIES = (1.14, 1.2, 1.26)
ICARUS_TIMEOUT_S = 300
MODEL_SOURCES = ("model/pt_ring_model.sv", "model/pt_ring_osc.sv",
                 "bench/model/tb_model_counts.sv")


def residual_grid(check: np.ndarray, model_pct: np.ndarray) -> np.ndarray:
    """Transistor-over-model minus one on RESIDUAL_TEMPS x RESIDUAL_SUPPLIES, per ring column.

    The fit point (27 C, 1.2 V) matches by construction; a node at 1.2 V that no check point
    holds takes the mean of its neighbours in supply.
    """
    grid = np.full((len(RESIDUAL_TEMPS), len(RESIDUAL_SUPPLIES), 3), np.nan)
    residual = 1.0 / (1.0 + model_pct / 100.0) - 1.0
    for row, res in zip(check, residual):
        i, j = RESIDUAL_TEMPS.index(row[0]), RESIDUAL_SUPPLIES.index(row[1])
        grid[i, j] = res
    grid[RESIDUAL_TEMPS.index(FIT_POINT[0]), RESIDUAL_SUPPLIES.index(FIT_POINT[1])] = 0.0
    for i in range(len(RESIDUAL_TEMPS)):
        if np.isnan(grid[i, 1]).any():
            grid[i, 1] = 0.5 * (grid[i, 0] + grid[i, 2])
    if np.isnan(grid).any():
        raise FitError("the check points leave the residual grid incomplete")
    return grid


def residual_at(grid: np.ndarray, temp: float, vdd: float) -> np.ndarray:
    along_v = np.array([[np.interp(vdd, RESIDUAL_SUPPLIES, grid[i, :, k]) for k in range(3)]
                        for i in range(len(RESIDUAL_TEMPS))])
    return np.array([np.interp(temp, RESIDUAL_TEMPS, along_v[:, k]) for k in range(3)])


def model_counts(work: Path, params_file: Path, grid: np.ndarray | None, seed: int):
    """{(range, temp, vdd): (count_t, count_r)} from the model in Icarus."""
    lines, wanted = [], set()
    for hi in (0, 1):
        for temp in SWEEP_TEMPS:
            for vdd in SWEEP_SUPPLIES:
                res = residual_at(grid, temp, vdd) if grid is not None else np.zeros(3)
                lines.append(f"{temp:.1f} {vdd:.2f} {hi} {res[hi]:.6e} {res[2]:.6e}")
                wanted.add((hi, round(float(temp), 1), round(vdd, 2)))
    (work / "model_points.txt").write_text("\n".join(lines) + "\n")
    vvp = work / "model_counts.vvp"
    try:
        comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp),
                               *[str(ROOT / s) for s in MODEL_SOURCES]],
                              capture_output=True, text=True, cwd=work)
        if comp.returncode != 0:
            raise FitError(f"iverilog failed:\n{comp.stdout}{comp.stderr}")
        run = subprocess.run(["vvp", "-n", str(vvp), f"+pt_params={params_file}",
                              f"+points={work / 'model_points.txt'}",
                              f"+window_ns={WINDOW_S * 1e9:.3f}", f"+seed={seed}"],
                             capture_output=True, text=True, cwd=work, timeout=ICARUS_TIMEOUT_S)
    except FileNotFoundError as missing:
        raise FitError(f"Icarus Verilog not found: {missing}") from None
    except subprocess.TimeoutExpired:
        raise FitError(f"the model's counts ran past {ICARUS_TIMEOUT_S} s") from None
    (work / "model_counts.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FitError(f"vvp exited {run.returncode}:\n{(run.stdout + run.stderr)[-2000:]}")
    counts = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["count"]:
            if len(fields) != 6:
                raise FitError(f"unparsed count line {line!r}")
            key = (int(fields[3]), round(float(fields[1]), 1), round(float(fields[2]), 2))
            counts[key] = (int(fields[4]), int(fields[5]))
    if set(counts) != wanted:
        raise FitError(f"the model gave {len(counts)} of {len(wanted)} counts")
    return counts


def estimate_errors(counts: dict, work: Path) -> tuple[float, float]:
    shape = estimator.load_shape()
    cal_counts = {(hi, temp): counts[(hi, temp, estimator.CAL_VDD)]
                  for hi in (0, 1) for temp in estimator.CAL_TEMPS}
    cal = estimator.calibrate(shape, cal_counts, WINDOW_S)
    rows, err_1v2, err_supply = [], 0.0, 0.0
    for (hi, temp, vdd), (count_t, count_r) in sorted(counts.items()):
        temp_est, vdd_est = estimator.estimate(shape, cal, hi, count_t, count_r, WINDOW_S)
        error = abs(temp_est - temp)
        rows.append(f"{hi},{temp:.1f},{vdd:.2f},{count_t},{count_r},{temp_est:.3f},{vdd_est:.4f}")
        err_supply = max(err_supply, error)
        if abs(vdd - estimator.CAL_VDD) < 1e-9:
            err_1v2 = max(err_1v2, error)
    (work / "estimate.csv").write_text("range,temp_c,vdd,count_t,count_r,temp_est_c,vdd_est\n"
                                       + "\n".join(rows) + "\n")
    return err_1v2, err_supply


def shape_run(work: Path, header: str, netlist: str, start: dict, corner: str) -> None:
    dc = run_dc(work, header, netlist)
    p = dict(start)
    p.update(fit_starve(dc, start))
    p.update(fit_ref_dc(dc, p))
    point27 = run_rings(work, header, netlist, [FIT_POINT], None, name="model_ring_fit")[0]
    p.update(fit_levels(p, point27))
    others = [point for point in SHAPE_POINTS if point != FIT_POINT]
    rings = np.vstack([point27, run_rings(work, header, netlist, others, p,
                                          name="model_ring_shape")])
    np.savetxt(work / "shape_points.csv", rings, delimiter=",", fmt="%.9g",
               header="temp_c,vdd,f_t_low_hz,f_t_high_hz,f_r_hz")
    p = fit_shape(p, rings, point27)
    err = model_error_pct(p, rings)
    write_params(work / f"{corner}.par", p, [
        f"Generated by pertherm/model_bench.py --shape (make model) at corner {corner}:",
        "dc sweeps of the starve current and ring points over temperature and supply,",
        f"on the netlists that signoff/pertherm.toml configures, on {tree_source()}.",
        f"Worst error at the fit's ring points: {np.max(np.abs(err)):.3f} %."])
    print(f"shape_err_pct = {np.max(np.abs(err)):.4f}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--shape", action="store_true",
                        help="fit the corner's shape coefficients (make model)")
    args = parser.parse_args(argv)
    try:
        header, netlist = signoff_paths()
        work = Path(os.environ.get("SIGNOFF_DIR", "."))
        corner = os.environ.get("SIGNOFF_CORNER", "")
        seed_text = os.environ.get("SIGNOFF_SEED", "")
        shape_file = ROOT / "model" / "params" / f"{corner}.par"
        if args.shape:
            start = read_params(shape_file) if shape_file.is_file() else dict(START)
            shape_run(work, header, netlist, start, corner)
            return 0
        if not shape_file.is_file():
            raise FitError(f"no shape file for corner {corner!r}: {shape_file} (make model)")
        shape = read_params(shape_file)

        p, _, _ = fit_block_runs(work, header, netlist, shape)
        params_file = work / "pt_model.par"
        write_params(params_file, p, [f"Fitted by the model bench at {corner}, "
                                      f"sample {seed_text or 'none'}."])
        grid = None
        if not seed_text:
            check = run_rings(work, header, netlist, CHECK_POINTS, p, name="model_ring_check")
            err = model_error_pct(p, check)
            for row, e in zip(check, err):
                print(f"check {row[0]:g} C {row[1]:g} V: low {e[0]:+.3f} % high {e[1]:+.3f} % "
                      f"ref {e[2]:+.3f} %")
            print(f"ring_err_pct = {np.max(np.abs(err)):.4f}")
            grid = residual_grid(check, err)
        counts = model_counts(work, params_file, grid, 1 + int(seed_text or 0))
        err_1v2, err_supply = estimate_errors(counts, work)
        # The unseeded reading adds the transistor residual: its own names keep it apart from
        # the samples' figures, which the locked rows read.
        suffix = "_residual" if grid is not None else ""
        print(f"err_1v2{suffix}_c = {err_1v2:.4f}")
        print(f"err_supply{suffix}_c = {err_supply:.4f}")
    except (FitError, estimator.EstimatorError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
