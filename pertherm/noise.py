# ------------------------------------------------------------------------------------------
# noise.py   conversion noise from the starve current's noise
# ------------------------------------------------------------------------------------------
"""Post script of the noise bench: the count's and the temperature's rms noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
estimate. The bench's .noise gives the starve current's rms noise over the long window's band,
relative to the current; the corner's ring model turns it into count and temperature noise.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from pertherm.model_fit import FitError, ref_ring, temp_ring
from pertherm.sweep import WINDOW_S, SweepError, corner_params

RANGES = ("lo", "hi")
FIGURES = ("band_hi_hz",) + tuple(f"{name}_{r}_{unit}" for r in RANGES
                                  for name, unit in (("istarve", "ua"), ("inoise", "na"),
                                                     ("inoise", "ppm")))
POST_FIGURES = tuple(f"{name}_{r}{unit}" for r in RANGES
                     for name, unit in (("count", ""), ("current_share", ""),
                                        ("count_noise", "_lsb"), ("temp_noise", "_c"),
                                        ("temp_noise_held_vdd", "_c")))
FIGURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S*)\s*")

# Steps of the numerical derivatives: share of the starve current, C, V.
CURRENT_STEP = 1e-4
TEMP_STEP = 0.01
VDD_STEP = 1e-4


class NoiseError(ValueError):
    """A noise figure that is missing or can't be read: never a zero."""


def read_figures(path: str | Path, names=FIGURES) -> dict[str, float]:
    """The bench's figures, each printed once as `name = number` in its log."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such log")
    found: dict[str, list[str]] = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise NoiseError(f"{path}: {name} printed {len(values)} times, once expected")
        try:
            value = float(values[0])
        except ValueError:
            raise NoiseError(f"{path}: {name} is not a number: {values[0]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{path}: {name} is not a positive figure: {values[0]!r}")
        figures[name] = value
    return figures


# ---- Model slopes ----

def current_share(p: dict, vdd: float, temp: float, hi: bool) -> float:
    """d ln f_t / d ln I: the share of the ring's period that the starve current sets."""
    up = float(temp_ring(dict(p, is0_a=p["is0_a"] * (1 + CURRENT_STEP)), vdd, temp, hi))
    down = float(temp_ring(dict(p, is0_a=p["is0_a"] * (1 - CURRENT_STEP)), vdd, temp, hi))
    return math.log(up / down) / math.log((1 + CURRENT_STEP) / (1 - CURRENT_STEP))


def temp_per_log_ft(p: dict, vdd: float, temp: float, hi: bool) -> tuple[float, float]:
    """Temperature's change per unit of ln f_t: as the estimator solves temperature and supply
    together with f_r held, and from the ring's own slope at a held supply."""
    def logs(t, v):
        return np.log([float(temp_ring(p, v, t, hi)), float(ref_ring(p, v, t))])

    d_temp = (logs(temp + TEMP_STEP, vdd) - logs(temp - TEMP_STEP, vdd)) / (2 * TEMP_STEP)
    d_vdd = (logs(temp, vdd + VDD_STEP) - logs(temp, vdd - VDD_STEP)) / (2 * VDD_STEP)
    det = d_temp[0] * d_vdd[1] - d_vdd[0] * d_temp[1]
    if not (math.isfinite(det) and det != 0 and math.isfinite(d_temp[0]) and d_temp[0] != 0):
        raise NoiseError(f"the model gives no temperature slope at {temp:g} C, {vdd:g} V")
    return float(d_vdd[1] / det), float(1.0 / d_temp[0])


def conversion_noise(p: dict, vdd: float, temp: float, hi: bool, current_noise: float,
                     window_s: float = WINDOW_S) -> dict[str, float]:
    """Count, its rms noise in LSB and the temperature's rms noise in C, for a relative rms
    noise of the starve current over the window's band."""
    if not (math.isfinite(current_noise) and current_noise > 0):
        raise NoiseError(f"relative current noise must be positive, not {current_noise!r}")
    count = float(temp_ring(p, vdd, temp, hi)) * window_s
    if not (math.isfinite(count) and count > 0):
        raise NoiseError(f"the model gives no ring at {temp:g} C, {vdd:g} V")
    share = current_share(p, vdd, temp, hi)
    solved, held = temp_per_log_ft(p, vdd, temp, hi)
    return {"count": count, "share": share,
            "count_noise_lsb": count * share * current_noise,
            "temp_noise_c": abs(solved) * share * current_noise,
            "temp_noise_held_vdd_c": abs(held) * share * current_noise}


def bench_noise(figures: dict, p: dict, vdd: float, temp: float) -> dict[str, float]:
    """The post figures of one bench run, both ranges."""
    out = {}
    for hi, name in enumerate(RANGES):
        noise = conversion_noise(p, vdd, temp, bool(hi), figures[f"inoise_{name}_ppm"] * 1e-6)
        out[f"count_{name}"] = noise["count"]
        out[f"current_share_{name}"] = noise["share"]
        out[f"count_noise_{name}_lsb"] = noise["count_noise_lsb"]
        out[f"temp_noise_{name}_c"] = noise["temp_noise_c"]
        out[f"temp_noise_held_vdd_{name}_c"] = noise["temp_noise_held_vdd_c"]
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", help="the noise deck's log (run.log in the run folder)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--params-dir", help="model parameter files, one a corner "
                        "(default model/params, or PT_PARAMS_DIR)")
    args = parser.parse_args(argv)
    try:
        figures = read_figures(args.log)
        p = corner_params(args.corner, args.params_dir)
        for name, value in bench_noise(figures, p, args.vdd, args.temp).items():
            print(f"{name} = {value:.5g}")
    except (NoiseError, SweepError, FitError) as failure:
        print(f"noise bench: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
