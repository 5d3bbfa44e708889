# ------------------------------------------------------------------------------------------
# model_fit.py   ring model fitted to block simulations
# ------------------------------------------------------------------------------------------
"""The ring model's equations, its parameter files, and its fit to ngspice block runs.

The equations are those of model/pt_ring_model.sv, written again here for the fit and the
estimator; tests/test_model_fit.py holds the two to the same numbers.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ---- Constants, as in the SystemVerilog model ----
K_B = 1.380649e-23
Q_E = 1.602176634e-19
T0_K = 300.15
V0 = 1.2
N_INV = 11.0

PARAM_KEYS = (
    "is0_a", "is_tc", "n_slope", "vsum0_v", "vsum_tc_v_k", "vsum_tc2_v_k2",
    "ratio0", "ratio_tc_k", "ratio_tc2_k2", "ratio_v",
    "c_eff_f", "vx0_v", "vx_tc_v_k", "t0_s",
    "r_k", "r_mu", "r_alpha", "vtr0_v", "vtr_tc_v_k",
)

# The starved edge's shape and the reference ring's shape, fitted by `make model` at each
# corner from ring points; a bench run refits the rest from its own simulations.
SHAPE_KEYS = ("vx0_v", "vx_tc_v_k", "t0_s", "r_mu", "r_alpha", "vtr0_v", "vtr_tc_v_k")

# A fit's start where no parameter file exists yet: round figures of the typical corner.
START = {
    "is0_a": 5e-7, "is_tc": 1.5, "n_slope": 1.3, "vsum0_v": 0.75, "vsum_tc_v_k": -1.3e-3,
    "vsum_tc2_v_k2": 0.0, "ratio0": 4.0, "ratio_tc_k": 0.0, "ratio_tc2_k2": 0.0,
    "ratio_v": 0.0, "c_eff_f": 5e-14, "vx0_v": 0.45, "vx_tc_v_k": -7.5e-4, "t0_s": 3e-11,
    "r_k": 2e8, "r_mu": 1.4, "r_alpha": 1.3, "vtr0_v": 0.38, "vtr_tc_v_k": -8e-4,
}

# ---- Grids ----
DC_SUPPLY = (1.14, 1.26, 0.03)
DC_TEMP = (-40.0, 125.0, 15.0)
FIT_POINT = (27.0, 1.2)
SHAPE_POINTS = ((-40.0, 1.2), (0.0, 1.2), (27.0, 1.2), (60.0, 1.2), (125.0, 1.2),
                (-15.0, 1.23), (80.0, 1.17))
CHECK_POINTS = ((-40.0, 1.14), (-40.0, 1.26), (27.0, 1.14), (27.0, 1.26),
                (125.0, 1.14), (125.0, 1.26))

NGSPICE_TIMEOUT_S = 900
STEP_SHARE = 1.0 / 300          # a ring point's largest time step, in periods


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
    return p["ratio0"] * (1.0 + p["ratio_tc_k"] * dt + p["ratio_tc2_k2"] * dt ** 2
                          + p["ratio_v"] * (np.asarray(v, float) - V0))


def ref_ring(p: dict, v, t):
    tk = np.asarray(t, float) + 273.15
    v = np.asarray(v, float)
    vtr = p["vtr0_v"] + p["vtr_tc_v_k"] * (np.asarray(t, float) - 27.0)
    over = np.maximum(v - vtr, 1e-9)
    return p["r_k"] * (tk / T0_K) ** (-p["r_mu"]) * over ** p["r_alpha"] / v


def temp_ring(p: dict, v, t, hi):
    current = stack_current(p, v, t) * np.where(hi, range_ratio(p, v, t), 1.0)
    swing = np.asarray(v, float) - (p["vx0_v"] + p["vx_tc_v_k"] * (np.asarray(t, float) - 27.0))
    unstarved = p["t0_s"] * ref_ring(p, V0, 27.0) / ref_ring(p, v, t)
    return 1.0 / (N_INV * (p["c_eff_f"] * swing / current + unstarved))


# ---- Least squares ----

def least_squares(residual, x0, scale, iterations: int = 60) -> np.ndarray:
    """Levenberg-Marquardt on residual(x) with a numerical Jacobian; x is scaled by `scale`."""
    scale = np.asarray(scale, float)
    z = np.asarray(x0, float) / scale
    f = lambda zz: np.asarray(residual(zz * scale), float)
    r = f(z)
    if not np.all(np.isfinite(r)):
        raise FitError("the fit's start gives a residual that is not finite")
    damping = 1e-3
    for _ in range(iterations):
        jac = np.empty((r.size, z.size))
        for k in range(z.size):
            dz = np.zeros_like(z)
            dz[k] = 1e-6 * max(1.0, abs(z[k]))
            jac[:, k] = (f(z + dz) - r) / dz[k]
        grad = jac.T @ r
        hess = jac.T @ jac
        improved = False
        for _ in range(20):
            step = np.linalg.solve(hess + damping * np.diag(np.diag(hess) + 1e-12), -grad)
            r_new = f(z + step)
            if np.all(np.isfinite(r_new)) and r_new @ r_new < r @ r:
                z, r = z + step, r_new
                damping = max(damping / 3.0, 1e-9)
                improved = True
                break
            damping *= 4.0
        if not improved or np.max(np.abs(step)) < 1e-10:
            break
    return z * scale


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
    v: np.ndarray        # supply, V
    t: np.ndarray        # temperature, C
    starve_lo: np.ndarray
    starve_hi: np.ndarray
    inverter: np.ndarray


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
    data = {}
    for name in ("lo", "hi"):
        table = read_wrdata(work / f"dc_{name}.txt", 4)
        if len(table) != v.size or not np.allclose(table[:, 0], v.ravel(), atol=1e-6):
            raise FitError(f"dc_{name}.txt: {len(table)} rows, not the grid of {v.size}")
        i_n, i_p, i_rn, i_rp = (np.abs(table[:, k]) for k in (1, 2, 3, 4))
        if np.any(np.minimum(i_n, i_p) <= 0):
            raise FitError(f"dc_{name}.txt: a starve current is zero")
        data[name] = 2.0 / (1.0 / i_n + 1.0 / i_p)
        data["inverter"] = 2.0 / (1.0 / i_rn + 1.0 / i_rp)
    return DcData(v.ravel(), t.ravel(), data["lo"], data["hi"], data["inverter"])


def ring_deck_points(points, guess: dict | None) -> str:
    """The control lines for each ring point, with steps and stops from a guess of the model."""
    template = (ROOT / "bench/model/ring_point.sp").read_text()
    blocks = []
    for index, (temp, vdd) in enumerate(points):
        if guess is not None:
            f_lo = float(temp_ring(guess, vdd, temp, False))
            f_hi = float(temp_ring(guess, vdd, temp, True))
        else:
            f_lo, f_hi = 5e6, 20e6
        f_lo, f_hi = 0.8 * f_lo, 0.8 * f_hi       # room for a model that reads fast
        blocks.append(fill(template, {
            "TAG": f"p{index}", "TEMP": f"{temp:g}", "VDD": f"{vdd:g}", "VMID": f"{vdd / 2:g}",
            "STEP_LO": f"{STEP_SHARE / f_lo:.3e}", "STOP_LO": f"{5e-9 + 6.0 / f_lo:.3e}",
            "STEP_HI": f"{STEP_SHARE / f_hi:.3e}", "STOP_HI": f"{5e-9 + 6.0 / f_hi:.3e}"}))
    return "\n".join(blocks)


def run_rings(work: Path, header: str, netlist: str, points, guess: dict | None,
              name: str = "model_ring") -> np.ndarray:
    """Rows of (temp, vdd, f_t low, f_t high, f_r) in Hz, one a point, in order."""
    deck = work / f"{name}.sp"
    deck.write_text(fill((ROOT / "bench/model/model_ring.sp").read_text(), {
        "HEADER": header, "NETLIST": netlist, "ROOT": ROOT,
        "RINGS": ring_deck_points(points, guess)}))
    out = run_ngspice(deck, work / f"{name}.log")
    rows = {}
    for line in out.splitlines():
        fields = line.split()
        if fields[:1] == ["ring"]:
            if len(fields) != 7:
                raise FitError(f"{name}: unparsed ring line {line!r}")
            try:
                rows[fields[1]] = [float(x) for x in fields[2:]]
            except ValueError:
                raise FitError(f"{name}: unparsed ring line {line!r}") from None
    table = []
    for index, (temp, vdd) in enumerate(points):
        row = rows.get(f"p{index}")
        if row is None:
            raise FitError(f"{name}: no ring line for point {index} ({temp} C, {vdd} V)")
        if abs(row[0] - temp) > 1e-6 or abs(row[1] - vdd) > 1e-6:
            raise FitError(f"{name}: point {index} reads {row[:2]}, not ({temp}, {vdd})")
        if not all(math.isfinite(x) and x > 0 for x in row[2:]):
            raise FitError(f"{name}: point {index} has no frequency: {row[2:]}")
        table.append(row)
    return np.array(table)


# ---- Fits ----

def fit_starve(dc: DcData, start: dict) -> dict:
    """EKV stack current to the low-range starve current, and the range ratio's shape."""
    keys = ("is0_a", "is_tc", "n_slope", "vsum0_v", "vsum_tc_v_k", "vsum_tc2_v_k2")
    x0 = [start[k] for k in keys]
    scale = [abs(x) if x else 1e-6 for x in x0]
    scale[5] = 1e-6

    def residual(x):
        p = dict(zip(keys, x))
        return np.log(stack_current(p, dc.v, dc.t) / dc.starve_lo)

    fitted = dict(zip(keys, least_squares(residual, x0, scale)))
    ratio = dc.starve_hi / dc.starve_lo
    dt, dv = dc.t - 27.0, dc.v - V0
    basis = np.column_stack([np.ones_like(dt), dt, dt ** 2, dv])
    coef, *_ = np.linalg.lstsq(basis, ratio, rcond=None)
    fitted.update(ratio_tc_k=coef[1] / coef[0], ratio_tc2_k2=coef[2] / coef[0],
                  ratio_v=coef[3] / coef[0])
    return fitted


def fit_levels(p: dict, point: np.ndarray) -> dict:
    """c_eff, ratio0 and r_k from one ring point at 27 C and 1.2 V (rows of run_rings)."""
    temp, vdd, f_lo, f_hi, f_r = point
    p = dict(p, r_k=1.0, ratio0=1.0)
    r_k = f_r / float(ref_ring(p, vdd, temp))
    p["r_k"] = r_k
    unstarved = p["t0_s"] * float(ref_ring(p, V0, 27.0) / ref_ring(p, vdd, temp))
    current = float(stack_current(p, vdd, temp))
    swing = vdd - (p["vx0_v"] + p["vx_tc_v_k"] * (temp - 27.0))
    starved_lo = 1.0 / (N_INV * f_lo) - unstarved
    starved_hi = 1.0 / (N_INV * f_hi) - unstarved
    if starved_lo <= 0 or starved_hi <= 0 or swing <= 0:
        raise FitError(f"ring point at 27 C leaves no starved part (t0 {p['t0_s']:.3g} s)")
    c_eff = starved_lo * current / swing
    ratio_shape = float(range_ratio(dict(p, ratio0=1.0), vdd, temp))
    return {"c_eff_f": c_eff, "ratio0": starved_lo / starved_hi / ratio_shape, "r_k": r_k}


def fit_shape(p: dict, rings: np.ndarray, point27: np.ndarray) -> dict:
    """The starved edge's and the reference ring's shape from ring points over T and V."""
    temp, vdd = rings[:, 0], rings[:, 1]

    ref_keys = ("r_mu", "r_alpha", "vtr0_v", "vtr_tc_v_k")

    def ref_residual(x):
        q = dict(p, **dict(zip(ref_keys, x)), r_k=1.0)
        model = ref_ring(q, vdd, temp)
        return np.log(model / rings[:, 4]) - np.mean(np.log(model / rings[:, 4]))

    x_ref = least_squares(ref_residual, [p[k] for k in ref_keys], [1.0, 1.0, 0.3, 1e-3])
    p = dict(p, **dict(zip(ref_keys, x_ref)))

    edge_keys = ("vx0_v", "vx_tc_v_k", "t0_s")

    def edge_residual(x):
        q = dict(p, **dict(zip(edge_keys, x)))
        q.update(fit_levels(q, point27))
        return np.concatenate([np.log(temp_ring(q, vdd, temp, False) / rings[:, 2]),
                               np.log(temp_ring(q, vdd, temp, True) / rings[:, 3]),
                               np.log(ref_ring(q, vdd, temp) / rings[:, 4])])

    x_edge = least_squares(edge_residual, [p[k] for k in edge_keys], [0.3, 1e-3, 1e-11])
    p = dict(p, **dict(zip(edge_keys, x_edge)))
    p.update(fit_levels(p, point27))
    return p


def model_error_pct(p: dict, rings: np.ndarray) -> np.ndarray:
    """Model minus transistor frequency over transistor, percent: columns low, high, ref."""
    temp, vdd = rings[:, 0], rings[:, 1]
    model = np.column_stack([temp_ring(p, vdd, temp, False), temp_ring(p, vdd, temp, True),
                             ref_ring(p, vdd, temp)])
    return 100.0 * (model / rings[:, 2:5] - 1.0)


def fit_block_runs(work: Path, header: str, netlist: str, shape: dict) -> tuple[dict, DcData, np.ndarray]:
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
