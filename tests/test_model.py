# ------------------------------------------------------------------------------------------
# test_model.py   ring model equations, parameter files and residuals
# ------------------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pertherm import model_bench
from pertherm.model_fit import (FitError, least_squares, read_params, ref_ring, temp_ring,
                                write_params)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PARAMS = CASES / "model_params.par"


def sv_points(tmp_path, params):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("Icarus Verilog is needed for the model's tests")
    out = tmp_path / "points.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(out), str(ROOT / "model/pt_ring_model.sv"),
                    str(CASES / "tb_model_points.sv")], check=True)
    run = subprocess.run([vvp, "-n", str(out), f"+pt_params={params}"], capture_output=True,
                         text=True, cwd=tmp_path)
    return run, [line.split()[1:] for line in run.stdout.splitlines()
                 if line.startswith("point")]


# ---- SystemVerilog and Python equations ----

def test_python_equations_match_the_systemverilog_model(tmp_path):
    p = read_params(PARAMS)
    run, rows = sv_points(tmp_path, PARAMS)
    assert run.returncode == 0, run.stdout + run.stderr
    assert len(rows) == 5
    for temp, vdd, hi, f_t, f_r in rows:
        t, v, h = float(temp), float(vdd), int(hi)
        assert float(f_t) == pytest.approx(float(temp_ring(p, v, t, bool(h))), rel=1e-9)
        assert float(f_r) == pytest.approx(float(ref_ring(p, v, t)), rel=1e-9)


def test_high_range_runs_near_the_ratio_faster_and_heat_speeds_the_ring():
    p = read_params(PARAMS)
    low, high = temp_ring(p, 1.2, 27.0, False), temp_ring(p, 1.2, 27.0, True)
    assert 3.0 < high / low < p["ratio0"]
    assert temp_ring(p, 1.2, 125.0, False) > 1.5 * temp_ring(p, 1.2, -40.0, False)


def test_systemverilog_model_stops_on_a_missing_key(tmp_path):
    cut = tmp_path / "cut.par"
    cut.write_text("".join(line for line in PARAMS.read_text().splitlines(True)
                           if not line.startswith("t0_s")))
    run, rows = sv_points(tmp_path, cut)
    assert rows == []
    assert "23 of 24 keys" in run.stdout + run.stderr


# ---- Parameter files ----

def test_parameter_file_round_trip(tmp_path):
    p = read_params(PARAMS)
    write_params(tmp_path / "again.par", p, ["written by the test"])
    assert read_params(tmp_path / "again.par") == pytest.approx(p, rel=1e-8)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("t0_s          = 3.0e-11\n", ""),
    lambda text: text.replace("r_alpha       = 1.3", "r_alpha       = 1,3"),
    lambda text: text.replace("r_alpha       = 1.3", "r_alpha       = nan"),
    lambda text: text + "r_beta = 2\n",
])
def test_garbled_parameter_file_fails(tmp_path, edit):
    bad = tmp_path / "bad.par"
    bad.write_text(edit(PARAMS.read_text()))
    with pytest.raises(FitError):
        read_params(bad)


# ---- Fit and residuals ----

def test_least_squares_finds_a_known_line():
    x = np.linspace(0, 1, 11)
    fit = least_squares(lambda c: c[0] + c[1] * x - (2.0 - 3.0 * x), [0.0, 0.0], [1.0, 1.0])
    assert fit == pytest.approx([2.0, -3.0], abs=1e-8)


def test_residual_grid_interpolates_between_check_points():
    check = np.array([[t, v, 0, 0, 0] for t, v in model_bench.CHECK_POINTS])
    # model reads 1 % high at -40 C and 2 % low at 125 C, at both supplies, all rings
    pct = np.array([[1.0] * 3 if t < 0 else [-2.0] * 3 if t > 100 else [0.0] * 3
                    for t, _ in model_bench.CHECK_POINTS])
    grid = model_bench.residual_grid(check, pct)
    assert model_bench.residual_at(grid, 27.0, 1.2) == pytest.approx([0, 0, 0])
    assert model_bench.residual_at(grid, -40.0, 1.2)[0] == pytest.approx(1 / 1.01 - 1)
    assert model_bench.residual_at(grid, 125.0, 1.17)[2] == pytest.approx(1 / 0.98 - 1)
    assert model_bench.residual_at(grid, 76.0, 1.2)[1] == pytest.approx(0.5 * (1 / 0.98 - 1))


def test_residual_grid_without_its_check_points_fails():
    check = np.array([[t, v, 0, 0, 0] for t, v in model_bench.CHECK_POINTS[:-1]])
    with pytest.raises(FitError):
        model_bench.residual_grid(check, np.zeros((len(check), 3)))
