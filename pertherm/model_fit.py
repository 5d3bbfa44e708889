# ------------------------------------------------------------------------------------------
# model_fit.py   ring model fitted to block simulations
# ------------------------------------------------------------------------------------------
"""The ring model's equations, its parameter files, and its fit to ngspice block runs.

The equations are those of model/pt_ring_model.sv, written again here for the fit and the
estimator; tests/test_model.py holds the two to the same numbers.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.optimize

ROOT = Path(__file__).resolve().parent.parent

# ---- Constants, as in the SystemVerilog model ----
K_B = 1.380649e-23
Q_E = 1.602176634e-19
T0_K = 300.15
V0 = 1.2
N_INV = 11.0

PARAM_KEYS = (
    "is0_a", "is_tc", "n_slope", "vsum0_v", "vsum_tc_v_k", "vsum_tc2_v_k2", "starve_v",
    "ratio0", "ratio_tc_k", "ratio_tc2_k2", "ratio_v", "ratio_v2",
    "c_eff_f", "vx0_v", "vx_tc_v_k", "vx_tc2_v_k2", "t0_s",
    "r_k", "r_mu", "r_alpha", "vtr0_v", "vtr_tc_v_k", "r_tc2_k2", "r_tv_k_v",
)

# The starved edge's shape and the reference ring's shape, fitted by `make model` at each
# corner from ring points; a bench run refits the rest from its own simulations.
SHAPE_KEYS = ("starve_v", "vx0_v", "vx_tc_v_k", "vx_tc2_v_k2", "t0_s", "ratio_tc_k",
              "ratio_tc2_k2", "ratio_v", "ratio_v2", "r_mu", "r_alpha", "vtr0_v", "vtr_tc_v_k",
              "r_tc2_k2", "r_tv_k_v")
SHAPE_BOUNDS = {
    "starve_v": (-3.0, 3.0), "vx0_v": (-0.5, 1.1), "vx_tc_v_k": (-5e-3, 5e-3),
    "vx_tc2_v_k2": (-1e-4, 1e-4), "t0_s": (0.0, 1e-9), "ratio_tc_k": (-1e-2, 1e-2),
    "ratio_tc2_k2": (-1e-4, 1e-4), "ratio_v": (-3.0, 3.0), "ratio_v2": (-50.0, 50.0),
    "r_mu": (-3.0, 5.0), "r_alpha": (0.5, 3.0), "vtr0_v": (-0.5, 0.95),
    "vtr_tc_v_k": (-5e-3, 5e-3), "r_tc2_k2": (-1e-4, 1e-4), "r_tv_k_v": (-0.1, 0.1),
}

# A fit's start where no parameter file exists yet: round figures of the typical corner.
START = {
    "is0_a": 5e-7, "is_tc": 1.5, "n_slope": 1.3, "vsum0_v": 0.75, "vsum_tc_v_k": -1.3e-3,
    "vsum_tc2_v_k2": 0.0, "ratio0": 4.0, "ratio_tc_k": 0.0, "ratio_tc2_k2": 0.0,
    "ratio_v": 0.0, "ratio_v2": 0.0, "c_eff_f": 5e-14, "vx0_v": 0.45, "vx_tc_v_k": -7.5e-4,
    "vx_tc2_v_k2": 0.0, "t0_s": 3e-11, "starve_v": 0.0, "r_k": 2e8, "r_mu": 1.0,
    "r_alpha": 1.3, "vtr0_v": 0.4, "vtr_tc_v_k": -1e-3, "r_tc2_k2": 0.0, "r_tv_k_v": 0.0,
}

# ---- Grids ----
DC_SUPPLY = (1.14, 1.26, 0.03)
DC_TEMP = (-40.0, 125.0, 15.0)
FIT_POINT = (27.0, 1.2)
SHAPE_POINTS = ((27.0, 1.2), (-40.0, 1.2), (0.0, 1.2), (60.0, 1.2), (125.0, 1.2),
                (-15.0, 1.23), (80.0, 1.17), (-20.0, 1.14), (10.0, 1.26), (70.0, 1.14),
                (100.0, 1.26), (-40.0, 1.17), (-40.0, 1.23), (125.0, 1.17), (125.0, 1.23))
CHECK_POINTS = ((-40.0, 1.14), (-40.0, 1.26), (27.0, 1.14), (27.0, 1.26),
                (125.0, 1.14), (125.0, 1.26))

NGSPICE_TIMEOUT_S = 1800
STEP_SHARE = 1.0 / 400          # a ring point's largest time step, in periods
BLIND_STEP_S = 0.05e-9          # the same where no model guesses the period yet
STEADY_TOLERANCE = 2e-3         # the last period of a ring point over its first, relative
PAUSE_ROOM = 1.05               # a ring point's pause past its guessed last edge, relative


class FitError(RuntimeError):
    """A block simulation or a fit that can't be trusted: never a pass."""


# ---- Parameter files ----

def read_params(path: str | Path) -> dict[str, float]:
    params: dict[str, float] = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
        if not match or match.group(1) not in PARAM_KEYS:
            raise FitError(f"{path}:{number}: not a model parameter line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {line!r}") from None
        if not math.isfinite(value):
            raise FitError(f"{path}:{number}: not finite: {line!r}")
        params[match.group(1)] = value
    missing = [key for key in PARAM_KEYS if key not in params]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return params


def write_params(path: str | Path, params: dict[str, float], notes: list[str]) -> None:
    lines = ["# " + "-" * 90,
             f"# {Path(path).name}   fitted ring model parameters",
             "# " + "-" * 90]
    lines += [f"# {note}" for note in notes]
    lines += [f"{key:<14}= {params[key]:.9g}" for key in PARAM_KEYS]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# ---- Provenance ----

def git(*args: str) -> str:
    run = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise FitError(f"git {' '.join(args)}: {run.stderr.strip()}")
    return run.stdout.strip()


def tree_source() -> str:
    """The commit that a run was made from, and whether the sources (all but doc/) differed."""
    head = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--", ".", ":!doc")
    return f"commit {head}" + (" with changes not committed" if dirty else "")


# ---- Equations ----

def stack_current(p: dict, v, t):
    tk = np.asarray(t, float) + 273.15
    ut = K_B * tk / Q_E
    dt = np.asarray(t, float) - 27.0
    vsum = p["vsum0_v"] + p["vsum_tc_v_k"] * dt + p["vsum_tc2_v_k2"] * dt ** 2
    x = np.logaddexp(0.0, (np.asarray(v, float) - vsum) / (2.0 * p["n_slope"] * ut))
    return p["is0_a"] * (tk / T0_K) ** p["is_tc"] * x * x


def range_ratio(p: dict, v, t):
    dt = np.asarray(t, float) - 27.0
    dv = np.asarray(v, float) - V0
    return p["ratio0"] * (1.0 + p["ratio_tc_k"] * dt + p["ratio_tc2_k2"] * dt ** 2
                          + p["ratio_v"] * dv + p["ratio_v2"] * dv ** 2)


def ref_ring(p: dict, v, t):
    tk = np.asarray(t, float) + 273.15
    v = np.asarray(v, float)
    vtr = p["vtr0_v"] + p["vtr_tc_v_k"] * (np.asarray(t, float) - 27.0)
    over = np.maximum(v - vtr, 1e-9)
    dt = np.asarray(t, float) - 27.0
    return (p["r_k"] * (tk / T0_K) ** (-p["r_mu"]) * over ** p["r_alpha"] / v
            * (1.0 + p["r_tc2_k2"] * dt ** 2 + p["r_tv_k_v"] * dt * (v - V0)))


def temp_ring(p: dict, v, t, hi):
    dt, dv = np.asarray(t, float) - 27.0, np.asarray(v, float) - V0
    current = (stack_current(p, v, t) * (1.0 + p["starve_v"] * dv)
               * np.where(hi, range_ratio(p, v, t), 1.0))
    swing = np.asarray(v, float) - (p["vx0_v"] + p["vx_tc_v_k"] * dt + p["vx_tc2_v_k2"] * dt ** 2)
    unstarved = p["t0_s"] * ref_ring(p, V0, 27.0) / ref_ring(p, v, t)
    return 1.0 / (N_INV * (p["c_eff_f"] * swing / current + unstarved))


# ---- Least squares ----

def least_squares(residual, x0, scale) -> np.ndarray:
    """Trust-region least squares on residual(x), x scaled by `scale`; fails unless it converges."""
    r0 = np.asarray(residual(np.asarray(x0, float)), float)
    if not np.all(np.isfinite(r0)):
        raise FitError("the fit's start gives a residual that is not finite")
    fit = scipy.optimize.least_squares(residual, x0, x_scale=np.asarray(scale, float),
                                       max_nfev=20000)
    if not fit.success or not np.all(np.isfinite(fit.fun)):
        raise FitError(f"fit did not converge: {fit.message}")
    return fit.x


# ---- Decks ----

def fill(template: str, fields: dict[str, object]) -> str:
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
    if left:
        raise FitError(f"deck fields left unfilled: {', '.join(left)}")
    return text


def run_ngspice(deck: Path, log: Path) -> str:
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                             text=True, timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise FitError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise FitError(f"{deck.name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    out = run.stdout + run.stderr
    log.write_text(out)
    if run.returncode != 0:
        raise FitError(f"{deck.name}: ngspice exited {run.returncode} (log {log})")
    bad = [line for line in out.splitlines()
           if re.search(r"\berror\b|aborted|failed\s*$", line, re.IGNORECASE)
           and "gmin stepping failed" not in line and "source stepping failed" not in line]
    if bad:
        raise FitError(f"{deck.name}: {bad[0].strip()} (log {log})")
    return out


def grid(start: float, stop: float, step: float) -> np.ndarray:
    return np.round(np.arange(start, stop + step / 2, step), 6)


@dataclass
class DcData:
    v: np.ndarray         # supply, V
    t: np.ndarray         # temperature, C
    starve: np.ndarray    # low-range starve current, harmonic mean of NMOS and PMOS, A
    inverter: np.ndarray  # reference inverter drive current, the same mean, A


def read_wrdata(path: Path, columns: int) -> np.ndarray:
    if not path.is_file():
        raise FitError(f"{path.name}: ngspice wrote no data")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != columns + 1:
            raise FitError(f"{path.name}: unparsed line {line!r}")
        rows.append([float(x) for x in fields])
    if not rows:
        raise FitError(f"{path.name}: no data rows")
    return np.array(rows)


def run_dc(work: Path, header: str, netlist: str) -> DcData:
    deck = work / "model_dc.sp"
    deck.write_text(fill((ROOT / "bench/model/model_dc.sp").read_text(), {
        "HEADER": header, "NETLIST": netlist,
        "VSTART": DC_SUPPLY[0], "VSTOP": DC_SUPPLY[1] + 1e-4, "VSTEP": DC_SUPPLY[2],
        "TSTART": DC_TEMP[0], "TSTOP": DC_TEMP[1], "TSTEP": DC_TEMP[2]}))
    run_ngspice(deck, work / "model_dc.log")
    supplies, temps = grid(*DC_SUPPLY), grid(*DC_TEMP)
    v, t = np.meshgrid(supplies, temps)
    table = read_wrdata(work / "dc_lo.txt", 4)
    if len(table) != v.size or not np.allclose(table[:, 0], v.ravel(), atol=1e-6):
        raise FitError(f"dc_lo.txt: {len(table)} rows, not the grid of {v.size}")
    i_n, i_p, i_rn, i_rp = (np.abs(table[:, k]) for k in (1, 2, 3, 4))
    if np.any(np.minimum.reduce([i_n, i_p, i_rn, i_rp]) <= 0):
        raise FitError("dc_lo.txt: a probe current is zero")
    harmonic = lambda a, b: 2.0 / (1.0 / a + 1.0 / b)
    return DcData(v.ravel(), t.ravel(), harmonic(i_n, i_p), harmonic(i_rn, i_rp))


def ring_point_guess(point, guess: dict | None) -> tuple[float, ...]:
    """(step, pause, stop) of the low and the high range's transient at one point, from a guess.

    The measures need the seventh rising edge of the temperature ring and, in the low range,
    the nineteenth of the reference ring. Each transient pauses where the guess puts those
    edges with PAUSE_ROOM to spare, and runs on to its stop only where one is still missing;
    the stop lasts for the slower of eight temperature-ring periods and twenty reference-ring
    periods at 0.8 times the guessed frequencies. A blind run has no pause.
    """
    temp, vdd = point
    if guess is None:
        f_lo, f_hi, f_r = 5e6, 20e6, 20e6
        step_lo = step_hi = BLIND_STEP_S
        stop_lo, stop_hi = 5e-9 + max(8.0 / f_lo, 20.0 / f_r), 5e-9 + 8.0 / f_hi
        return step_lo, stop_lo, stop_lo, step_hi, stop_hi, stop_hi
    f_lo = float(temp_ring(guess, vdd, temp, False))
    f_hi = float(temp_ring(guess, vdd, temp, True))
    f_r = float(ref_ring(guess, vdd, temp))
    step_lo, step_hi = STEP_SHARE / f_lo, STEP_SHARE / f_hi
    pause_lo = 5e-9 + PAUSE_ROOM * max(7.0 / f_lo, 19.0 / f_r)
    pause_hi = 5e-9 + PAUSE_ROOM * 7.0 / f_hi
    stop_lo = 5e-9 + max(8.0 / f_lo, 20.0 / f_r) / 0.8     # room for a model that reads fast
    stop_hi = 5e-9 + 8.0 / f_hi / 0.8
    return step_lo, pause_lo, stop_lo, step_hi, pause_hi, stop_hi


def parse_ring_lines(out: str, what: str) -> dict[str, dict[str, list[float]]]:
    rows: dict[str, dict[str, list[float]]] = {}
    for line in out.splitlines():
        fields = line.split()
        if fields[:1] in (["ring_lo"], ["ring_hi"]):
            if len(fields) != (7 if fields[0] == "ring_lo" else 6):
                raise FitError(f"{what}: unparsed ring line {line!r}")
            try:
                values = [float(x) for x in fields[2:]]
            except ValueError:
                raise FitError(f"{what}: unparsed ring line {line!r}") from None
            rows.setdefault(fields[1], {})[fields[0]] = values
    return rows


def run_ring_point(work: Path, header: str, netlist: str, point, guess: dict | None,
                   name: str) -> list[float]:
    """(temp, vdd, f_t low, f_t high, f_r) at one point, in Hz.

    ngspice now and then stops a ring with 'timestep too small' at a point that runs with a
    slightly other step, or at an operating point that converges with firmer shunts; such a
    point is run once more with its steps at 0.6 times and 10 GOhm shunts (design failure 34).
    """
    temp, vdd = point
    step_lo, pause_lo, stop_lo, step_hi, pause_hi, stop_hi = ring_point_guess(point, guess)
    template = (ROOT / "bench/model/ring_point.sp").read_text()
    for attempt, (shrink, rshunt) in enumerate(((1.0, "1e12"), (0.6, "1e10"))):
        control = fill(template, {
            "TAG": "p", "TEMP": f"{temp:g}", "VDD": f"{vdd:g}", "VMID": f"{vdd / 2:g}",
            "STEP_LO": f"{shrink * step_lo:.3e}", "PAUSE_LO": f"{pause_lo:.3e}",
            "STOP_LO": f"{stop_lo:.3e}", "STEP_HI": f"{shrink * step_hi:.3e}",
            "PAUSE_HI": f"{pause_hi:.3e}", "STOP_HI": f"{stop_hi:.3e}"})
        deck = work / f"{name}{'_retry' if attempt else ''}.sp"
        deck.write_text(fill((ROOT / "bench/model/model_ring.sp").read_text(), {
            "HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "RSHUNT": rshunt,
            "RINGS": control}))
        try:
            out = run_ngspice(deck, deck.with_suffix(".log"))
            break
        except FitError as failure:
            if attempt or "timestep too small" not in deck.with_suffix(".log").read_text().lower():
                raise failure
    got = parse_ring_lines(out, name).get("p", {})
    if set(got) != {"ring_lo", "ring_hi"}:
        raise FitError(f"{name}: no ring lines for ({temp} C, {vdd} V)")
    low, high = got["ring_lo"], got["ring_hi"]
    if low[:2] != high[:2] or abs(low[0] - temp) > 1e-6 or abs(low[1] - vdd) > 1e-6:
        raise FitError(f"{name}: the point reads {low[:2]}, not ({temp}, {vdd})")
    row = [temp, vdd, low[2], high[2], low[3]]
    if not all(math.isfinite(x) and x > 0 for x in row[2:]):
        raise FitError(f"{name}: no frequency at ({temp} C, {vdd} V): {row[2:]}")
    for what, step in (("low", low[4]), ("high", high[3])):
        if not abs(step - 1.0) < STEADY_TOLERANCE:
            raise FitError(f"{name}: the {what} range is not steady at ({temp} C, {vdd} V): "
                           f"one period over the last is {step:.5f}")
    return row


def run_rings(work: Path, header: str, netlist: str, points, guess: dict | None,
              name: str = "model_ring") -> np.ndarray:
    """Rows of (temp, vdd, f_t low, f_t high, f_r) in Hz, one a point, in order."""
    return np.array([run_ring_point(work, header, netlist, point, guess, f"{name}_p{index}")
                     for index, point in enumerate(points)])


# ---- Fits ----

def fit_starve(dc: DcData, start: dict) -> dict:
    """EKV stack current to the low-range starve current."""
    keys = ("is0_a", "is_tc", "n_slope", "vsum0_v", "vsum_tc_v_k", "vsum_tc2_v_k2")
    x0 = [start[k] for k in keys]
    scale = [abs(x) if x else 1e-6 for x in x0]
    scale[5] = 1e-6

    def residual(x):
        p = dict(zip(keys, x))
        return np.log(stack_current(p, dc.v, dc.t) / dc.starve)

    fitted = dict(zip(keys, least_squares(residual, x0, scale)))
    return fitted


def fit_ref_dc(dc: DcData, start: dict) -> dict:
    """Reference ring's shape from its inverters' drive current: f_r follows I / V."""
    keys = ("r_mu", "r_alpha", "vtr0_v", "vtr_tc_v_k")

    def residual(x):
        q = dict(start, **dict(zip(keys, x)), r_k=1.0)
        ratio = np.log(ref_ring(q, dc.v, dc.t) * dc.v / dc.inverter)
        return ratio - np.mean(ratio)

    return dict(zip(keys, least_squares(residual, [start[k] for k in keys],
                                        [1.0, 1.0, 0.3, 1e-3])))


def fit_levels(p: dict, point: np.ndarray) -> dict:
    """c_eff, ratio0 and r_k from one ring point (a row of run_rings)."""
    temp, vdd, f_lo, f_hi, f_r = point
    p = dict(p, r_k=1.0)
    r_k = f_r / float(ref_ring(p, vdd, temp))
    p["r_k"] = r_k
    # with c_eff = 1 F and no unstarved part, 1 / (N f) is the swing over the current
    bare = dict(p, c_eff_f=1.0, t0_s=0.0, ratio0=1.0)
    swing_per_current_lo = 1.0 / (N_INV * float(temp_ring(bare, vdd, temp, False)))
    swing_per_current_hi = 1.0 / (N_INV * float(temp_ring(bare, vdd, temp, True)))
    unstarved = p["t0_s"] * float(ref_ring(p, V0, 27.0) / ref_ring(p, vdd, temp))
    starved_lo = 1.0 / (N_INV * f_lo) - unstarved
    starved_hi = 1.0 / (N_INV * f_hi) - unstarved
    if starved_lo <= 0 or starved_hi <= 0 or swing_per_current_lo <= 0:
        raise FitError(f"ring point at {temp:g} C leaves no starved part (t0 {p['t0_s']:.3g} s)")
    c_eff = starved_lo / swing_per_current_lo
    ratio0 = c_eff * swing_per_current_hi / starved_hi
    return {"c_eff_f": c_eff, "ratio0": ratio0, "r_k": r_k}


def fit_shape(p: dict, rings: np.ndarray, point27: np.ndarray) -> dict:
    """The starved edge's, the range ratio's and the reference ring's shape from ring points
    over temperature and supply; the levels follow the point at 27 C and 1.2 V."""
    temp, vdd = rings[:, 0], rings[:, 1]
    low = np.array([SHAPE_BOUNDS[k][0] for k in SHAPE_KEYS])
    high = np.array([SHAPE_BOUNDS[k][1] for k in SHAPE_KEYS])
    scale = (high - low) / 100.0

    def residual(x):
        q = dict(p, **dict(zip(SHAPE_KEYS, x)))
        try:
            q.update(fit_levels(q, point27))
        except FitError:
            return np.full(3 * len(rings), 1.0)
        return np.concatenate([np.log(temp_ring(q, vdd, temp, False) / rings[:, 2]),
                               np.log(temp_ring(q, vdd, temp, True) / rings[:, 3]),
                               np.log(ref_ring(q, vdd, temp) / rings[:, 4])])

    start = np.clip([p[k] for k in SHAPE_KEYS], low, high)
    fit = scipy.optimize.least_squares(residual, start, bounds=(low, high), x_scale=scale,
                                       max_nfev=20000)
    if not fit.success:
        raise FitError(f"shape fit did not converge: {fit.message}")
    p = dict(p, **dict(zip(SHAPE_KEYS, fit.x)))
    p.update(fit_levels(p, point27))
    return p


def model_error_pct(p: dict, rings: np.ndarray) -> np.ndarray:
    """Model minus transistor frequency over transistor, percent: columns low, high, ref."""
    temp, vdd = rings[:, 0], rings[:, 1]
    model = np.column_stack([temp_ring(p, vdd, temp, False), temp_ring(p, vdd, temp, True),
                             ref_ring(p, vdd, temp)])
    return 100.0 * (model / rings[:, 2:5] - 1.0)


def fit_block_runs(work: Path, header: str, netlist: str,
                   shape: dict) -> tuple[dict, DcData, np.ndarray]:
    """One bench run's fit: dc sweeps and the 27 C ring point, on the corner's shape."""
    dc = run_dc(work, header, netlist)
    p = dict(shape)
    p.update(fit_starve(dc, shape))
    point27 = run_rings(work, header, netlist, [FIT_POINT], p, name="model_ring_fit")[0]
    p.update(fit_levels(p, point27))
    return p, dc, point27


def signoff_paths() -> tuple[str, str]:
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise FitError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise FitError(f"{path}: no such file")
    return header, netlist
