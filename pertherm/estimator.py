# ------------------------------------------------------------------------------------------
# estimator.py   temperature and supply from both ring counts
# ------------------------------------------------------------------------------------------
"""Temperature and supply solved together from a conversion's two counts.

The estimator's form is the ring model's own equations with the shape coefficients of the
typical corner (model/params/typical.par, written by `make model`). A part's calibration counts,
both rings in both ranges at 25 C and 100 C and 1.2 V, set for each range the temperature
ring's level, the threshold-sum offset, and the reference ring's level and mobility exponent.
The offset moves the stack's threshold sum, the starved edge's opposing threshold and the
reference inverters' threshold together, because all three are the bias pair's devices.

The joint calibration takes both ranges together: they share the stack current, its offset,
the unstarved delay and the reference ring, so the same six counts set each range's level, one
offset, a scale on the unstarved delay t0, and the reference ring's level and mobility exponent.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pertherm.model_fit import ROOT, read_params, ref_ring, temp_ring

SHAPE_FILE = ROOT / "model" / "params" / "typical.par"
CAL_TEMPS = (25.0, 100.0)
CAL_VDD = 1.2
RANGES = (0, 1)

# Share of the threshold-sum offset that each threshold takes: the opposing threshold of a
# starved edge is one device's, as is the reference inverters' mean threshold.
EDGE_SHARE = 0.5
REF_SHARE = 0.5

# The estimate is searched for within these bounds; an answer outside them is no answer.
TEMP_BOUNDS = (-70.0, 160.0)
VDD_BOUNDS = (1.0, 1.4)


class EstimatorError(ValueError):
    """Counts or a calibration that give no temperature: never a guess."""


@dataclass(frozen=True)
class RangeCal:
    level: float             # temperature ring, measured over the shape's
    offset_v: float          # threshold-sum offset
    ref_level: float         # reference ring, measured over the shape's
    ref_mu: float            # reference ring's mobility exponent, added to the shape's
    t0_scale: float = 1.0    # unstarved delay over the shape's (joint calibration only)


def load_shape(path: str | Path = SHAPE_FILE) -> dict[str, float]:
    return read_params(path)


def shifted(shape: dict, offset_v: float, ref_mu: float, t0_scale: float = 1.0) -> dict:
    q = dict(shape)
    q["vsum0_v"] += offset_v
    q["vx0_v"] += EDGE_SHARE * offset_v
    q["vtr0_v"] += REF_SHARE * offset_v
    q["r_mu"] += ref_mu
    q["t0_s"] *= t0_scale
    return q


def frequencies(shape: dict, cal: RangeCal, hi: int, vdd, temp):
    q = shifted(shape, cal.offset_v, cal.ref_mu, cal.t0_scale)
    return cal.level * temp_ring(q, vdd, temp, bool(hi)), cal.ref_level * ref_ring(q, vdd, temp)


def _check_count(name: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise EstimatorError(f"{name}: not a count: {value!r}") from None
    if not math.isfinite(number) or number <= 0 or number != int(number):
        raise EstimatorError(f"{name}: not a positive whole count: {value!r}")
    return number


def _check_range(hi) -> int:
    if isinstance(hi, bool) or not isinstance(hi, (int, np.integer)) or int(hi) not in RANGES:
        raise EstimatorError(f"range must be 0 (low) or 1 (high), not {hi!r}")
    return int(hi)


def _solve(func, x0, scale, bounds, what: str) -> np.ndarray:
    """Newton's method on n equations in n unknowns, damped and kept within bounds."""
    x = np.array(x0, float)
    scale = np.asarray(scale, float)
    size = len(x)
    for _ in range(60):
        r = np.asarray(func(x), float)
        if not np.all(np.isfinite(r)):
            raise EstimatorError(f"{what}: the equations are not finite at {x}")
        if np.max(np.abs(r)) < 1e-12:
            return x
        jac = np.empty((size, size))
        for k in range(size):
            dx = np.zeros(size)
            dx[k] = 1e-6 * scale[k]
            jac[:, k] = (np.asarray(func(x + dx), float) - r) / dx[k]
        try:
            step = np.linalg.solve(jac, -r)
        except np.linalg.LinAlgError:
            raise EstimatorError(f"{what}: singular at {x}") from None
        step = np.clip(step, -5 * scale, 5 * scale)
        x = x + step
        for k, (low, high) in enumerate(bounds):
            if not low <= x[k] <= high:
                raise EstimatorError(f"{what}: no answer within {low} to {high} "
                                     f"(search reached {x[k]:.4g})")
    raise EstimatorError(f"{what}: no convergence")


def _calibration_frequencies(counts: dict, window_s: float) -> dict[int, dict]:
    """{range: {temp: [f_t, f_r]}} from the calibration counts, each checked."""
    if not (math.isfinite(window_s) and window_s > 0):
        raise EstimatorError(f"window must be a positive time, not {window_s!r}")
    f = {}
    for hi in RANGES:
        f[hi] = {}
        for temp in CAL_TEMPS:
            pair = counts.get((hi, temp))
            if pair is None or len(pair) != 2:
                raise EstimatorError(f"calibration count missing: range {hi}, {temp:g} C")
            f[hi][temp] = [_check_count(f"calibration range {hi} {temp:g} C", c) / window_s
                           for c in pair]
    return f


def calibrate(shape: dict, counts: dict, window_s: float,
              joint: bool = False) -> dict[int, RangeCal]:
    """counts[(range, temp)] = (count_t, count_r) at 1.2 V, for both ranges at 25 and 100 C."""
    f_all = _calibration_frequencies(counts, window_s)
    if joint:
        return _calibrate_joint(shape, f_all)
    cal = {}
    for hi in RANGES:
        f = f_all[hi]
        t_lo, t_hi = CAL_TEMPS
        slope_t = math.log(f[t_hi][0] / f[t_lo][0])
        slope_r = math.log(f[t_hi][1] / f[t_lo][1])

        def ratios(x):
            trial = RangeCal(1.0, x[0], 1.0, x[1])
            ft_a, fr_a = frequencies(shape, trial, hi, CAL_VDD, t_lo)
            ft_b, fr_b = frequencies(shape, trial, hi, CAL_VDD, t_hi)
            return [math.log(ft_b / ft_a) - slope_t, math.log(fr_b / fr_a) - slope_r]

        offset_v, ref_mu = _solve(ratios, (0.0, 0.0), (0.01, 0.1), ((-0.3, 0.3), (-3.0, 3.0)),
                                  f"calibration of range {hi}")
        unit = RangeCal(1.0, offset_v, 1.0, ref_mu)
        ft_a, fr_a = frequencies(shape, unit, hi, CAL_VDD, t_lo)
        cal[hi] = RangeCal(f[t_lo][0] / float(ft_a), offset_v, f[t_lo][1] / float(fr_a), ref_mu)
    return cal


def _calibrate_joint(shape: dict, f: dict[int, dict]) -> dict[int, RangeCal]:
    """Both ranges at once: one offset, one t0 scale and one reference ring for the part.

    The reference ring runs alike in both ranges, so its two counts at each temperature are
    taken together.
    """
    t_lo, t_hi = CAL_TEMPS
    f_r = {temp: 0.5 * (f[0][temp][1] + f[1][temp][1]) for temp in CAL_TEMPS}
    slopes = [math.log(f[hi][t_hi][0] / f[hi][t_lo][0]) for hi in RANGES]
    slopes.append(math.log(f_r[t_hi] / f_r[t_lo]))

    def ratios(x):
        trial = RangeCal(1.0, x[0], 1.0, x[1], x[2])
        model = []
        for hi in RANGES:
            ft_a, _ = frequencies(shape, trial, hi, CAL_VDD, t_lo)
            ft_b, _ = frequencies(shape, trial, hi, CAL_VDD, t_hi)
            model.append(math.log(ft_b / ft_a))
        _, fr_a = frequencies(shape, trial, 0, CAL_VDD, t_lo)
        _, fr_b = frequencies(shape, trial, 0, CAL_VDD, t_hi)
        model.append(math.log(fr_b / fr_a))
        return [m - s for m, s in zip(model, slopes)]

    offset_v, ref_mu, t0_scale = _solve(ratios, (0.0, 0.0, 1.0), (0.01, 0.1, 0.1),
                                        ((-0.3, 0.3), (-3.0, 3.0), (0.0, 5.0)),
                                        "joint calibration")
    cal = {}
    for hi in RANGES:
        unit = RangeCal(1.0, offset_v, 1.0, ref_mu, t0_scale)
        ft_a, fr_a = frequencies(shape, unit, hi, CAL_VDD, t_lo)
        cal[hi] = RangeCal(f[hi][t_lo][0] / float(ft_a), offset_v, f_r[t_lo] / float(fr_a),
                           ref_mu, t0_scale)
    return cal


def estimate(shape: dict, cal: dict[int, RangeCal], hi, count_t, count_r,
             window_s: float) -> tuple[float, float]:
    """(temperature in C, supply in V) from one conversion's counts in range hi."""
    hi = _check_range(hi)
    if hi not in cal:
        raise EstimatorError(f"no calibration for range {hi}")
    f_t = _check_count("count_t", count_t) / window_s
    f_r = _check_count("count_r", count_r) / window_s

    def equations(x):
        model_t, model_r = frequencies(shape, cal[hi], hi, x[1], x[0])
        return [math.log(model_t / f_t), math.log(model_r / f_r)]

    temp, vdd = _solve(equations, (27.0, CAL_VDD), (10.0, 0.02), (TEMP_BOUNDS, VDD_BOUNDS),
                       "estimate")
    return float(temp), float(vdd)
