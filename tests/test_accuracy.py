# ------------------------------------------------------------------------------------------
# test_accuracy.py   counts, estimates and record of the transistor points
# ------------------------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import pytest

from pertherm import accuracy, datasheet
from pertherm.accuracy import AccuracyError, Estimate, Point
from pertherm.datasheet import DatasheetError
from pertherm.model_fit import SHAPE_POINTS, read_params, ref_ring, temp_ring

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SHAPE = read_params(CASES / "model_params.par")
POINTS_CASE = CASES / "accuracy_points.csv"


def model_point(p, temp, vdd, corner="typical", sample="nominal"):
    return accuracy.counted(corner, sample, temp, vdd, float(temp_ring(p, vdd, temp, False)),
                            float(temp_ring(p, vdd, temp, True)), float(ref_ring(p, vdd, temp)))


def estimate_of(error, temp=27.0, vdd=1.2, hi=0):
    return Estimate(Point("typical", "nominal", temp, vdd), hi, temp + error, vdd)


# ---- Counting: known answers ----

def test_the_window_is_pt_ctrls_long_window_at_the_50_mhz_clk():
    rtl = (ROOT / "rtl" / "pt_ctrl.sv").read_text()
    cycles = int(re.search(r"WIN_LONG\s*=\s*(\d+)", rtl).group(1))
    assert accuracy.WINDOW_CYCLES == cycles
    assert accuracy.WINDOW_S == pytest.approx(81.92e-6, rel=1e-12)


def test_a_count_is_the_ring_edges_in_one_window_length():
    # 12.5 MHz x 81.92 us = 1024 periods exactly
    assert accuracy.ring_count(12.5e6, 0.0) == 1024
    assert accuracy.ring_count(12.5e6, 0.999) == 1024
    assert accuracy.ring_count(25e6, 0.0) == 2048
    assert accuracy.ring_count(12.5e6 * (1 - 1e-5), 0.0) == 1023


def test_the_phase_adds_the_edge_that_a_late_window_catches():
    f = 1023.4 / accuracy.WINDOW_S
    assert accuracy.ring_count(f, 0.1) == 1023
    assert accuracy.ring_count(f, 0.7) == 1024


def test_phases_are_fixed_and_spread_over_a_period():
    assert accuracy.window_phase("typical/nominal/25/1.200/0/t") == \
        accuracy.window_phase("typical/nominal/25/1.200/0/t")
    phases = [accuracy.window_phase(f"key {k}") for k in range(2000)]
    assert all(0.0 <= phase < 1.0 for phase in phases)
    assert 0.47 < sum(phases) / len(phases) < 0.53
    assert len(set(phases)) == len(phases)


def test_each_range_counts_its_own_ring():
    point = accuracy.counted("typical", "nominal", 27.0, 1.2, 10e6, 40e6, 100e6)
    assert point.count_t[0] in (819, 820)
    assert point.count_t[1] in (3276, 3277)
    assert point.count_r[0] in (8192, 8193) and point.count_r[1] in (8192, 8193)


def test_a_dead_or_saturating_ring_fails():
    with pytest.raises(AccuracyError, match="no ring frequency"):
        accuracy.ring_count(0.0, 0.5)
    with pytest.raises(AccuracyError, match="saturates"):
        accuracy.ring_count(65535 / accuracy.WINDOW_S, 0.0)
    with pytest.raises(AccuracyError, match="within one period"):
        accuracy.ring_count(12.5e6, 1.0)


# ---- Points ----

def test_the_ci_points_hold_both_ends_the_middle_and_the_supply_corners():
    points = set(accuracy.CI_POINTS)
    assert {(25.0, 1.2), (100.0, 1.2), (-40.0, 1.2), (125.0, 1.2)} <= points
    assert any(-40.0 < t < 125.0 and v == 1.2 and t not in (25.0, 100.0) for t, v in points)
    assert {(-40.0, 1.14), (-40.0, 1.26), (125.0, 1.14), (125.0, 1.26)} <= points


def test_the_record_points_cover_the_range_away_from_the_shape_points():
    points = accuracy.record_points()
    assert points[:2] == accuracy.CAL_POINTS
    at_1v2 = sorted(t for t, v in points if v == 1.2)
    assert at_1v2[0] == -40.0 and at_1v2[-1] == 125.0
    assert max(b - a for a, b in zip(at_1v2, at_1v2[1:])) <= 15.0
    off = [(t, v) for t, v in points if v != 1.2]
    temps = {t for t, _ in off}
    assert len(temps) >= 4 and {-40.0, 125.0} <= temps
    assert {1.14, 1.26} <= {v for _, v in off}
    assert not set(off) & set(SHAPE_POINTS)
    assert len(set(points)) == len(points)


def test_shares_split_the_points_once_each():
    points = accuracy.record_points()
    shares = [accuracy.share_of(points, k, 8) for k in range(1, 9)]
    assert sorted(p for share in shares for p in share) == sorted(points)
    assert max(len(s) for s in shares) - min(len(s) for s in shares) <= 1
    with pytest.raises(AccuracyError):
        accuracy.share_of(points, 9, 8)


# ---- Estimates ----

def test_the_shapes_own_part_reads_within_its_quantisation():
    points = [model_point(SHAPE, t, v) for t, v in accuracy.CI_POINTS]
    _, estimates = accuracy.part_estimates(points, SHAPE)
    assert len(estimates) == 2 * len(points)
    assert all(abs(e.error) < 0.15 for e in estimates)


def test_a_bow_that_the_shape_lacks_reads_with_its_sign():
    # 1 uV/K2 more curvature in the threshold sum: exact at 25 and 100 C, the estimate reads
    # high at -40 C and low between the calibration points
    part = dict(SHAPE, vsum_tc2_v_k2=SHAPE["vsum_tc2_v_k2"] - 1e-6)
    points = [model_point(part, t, 1.2) for t in (25.0, 100.0, -40.0, 60.0)]
    _, estimates = accuracy.part_estimates(points, SHAPE)
    low = {e.point.temp: e.error for e in estimates if e.hi == 0}
    assert abs(low[25.0]) < 0.15 and abs(low[100.0]) < 0.15
    assert low[-40.0] > 1.0
    assert low[60.0] < -0.2


def test_a_part_without_its_calibration_point_has_no_estimate():
    points = [model_point(SHAPE, t, v) for t, v in accuracy.CI_POINTS if t != 100.0]
    cal, estimates = accuracy.part_estimates(points, SHAPE)
    assert cal is None
    assert all(e.error is None and "no calibration" in e.failure for e in estimates)


def test_a_failed_calibration_point_leaves_the_part_unestimated():
    points = [model_point(SHAPE, t, v) for t, v in accuracy.CI_POINTS]
    points[0] = accuracy.failed("typical", "nominal", 25.0, 1.2, "timestep too small")
    _, estimates = accuracy.part_estimates(points, SHAPE)
    assert all(e.error is None for e in estimates)


def test_the_worst_is_the_largest_magnitude_in_either_order():
    small, large = estimate_of(+2.0), estimate_of(-3.0, temp=60.0)
    assert accuracy.worst([small, large]) is large
    assert accuracy.worst([large, small]) is large


def test_the_worst_keeps_to_its_supply_and_range():
    at_1v2 = estimate_of(+1.0)
    off = estimate_of(-4.0, vdd=1.26)
    high = estimate_of(+2.5, hi=1)
    for order in ([at_1v2, off, high], [high, off, at_1v2]):
        assert accuracy.worst(order, at_vdd=1.2) is high
        assert accuracy.worst(order, hi=0, at_vdd=1.2) is at_1v2
        assert accuracy.worst(order, hi=0) is off
    assert accuracy.worst([Estimate(Point("typical", "nominal", 27.0, 1.2), 0,
                                    failure="x")]) is None


# ---- Points file ----

def test_the_points_case_is_read_with_its_failure():
    comment, points = accuracy.read_points(POINTS_CASE)
    assert comment.startswith("Generated by pertherm/accuracy.py: ring points of")
    assert len(points) == 27
    failed = [p for p in points if p.failure]
    assert [(p.corner, p.temp, p.vdd) for p in failed] == [("fast_hot", 40.0, 1.2)]
    first = points[0]
    assert (first.corner, first.temp, first.vdd) == ("typical", 25.0, 1.2)
    assert first.ft_lo == 48579200 and first.count_t == (3979, 15000)


def test_points_are_written_and_read_back(tmp_path):
    _, points = accuracy.read_points(POINTS_CASE)
    accuracy.write_points(tmp_path / "points.csv", points, "ring points of a test")
    _, again = accuracy.read_points(tmp_path / "points.csv")
    assert again == points


def garbled(tmp_path, old, new):
    path = tmp_path / "points.csv"
    text = POINTS_CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def test_a_missing_points_file_fails(tmp_path):
    with pytest.raises(AccuracyError, match="no such points file"):
        accuracy.read_points(tmp_path / "points.csv")


def test_a_points_file_without_its_generator_line_fails(tmp_path):
    path = tmp_path / "points.csv"
    path.write_text(POINTS_CASE.read_text().split("\n", 1)[1])
    with pytest.raises(AccuracyError, match="no generator line"):
        accuracy.read_points(path)


def test_a_garbled_frequency_fails(tmp_path):
    with pytest.raises(AccuracyError, match="not a number"):
        accuracy.read_points(garbled(tmp_path, "48579200", "48579x00"))


def test_a_count_that_is_not_its_rings_fails(tmp_path):
    with pytest.raises(AccuracyError, match="is not a"):
        accuracy.read_points(garbled(tmp_path, ",3979,", ",7958,"))


def test_a_short_row_fails(tmp_path):
    with pytest.raises(AccuracyError, match="fields"):
        accuracy.read_points(garbled(tmp_path, ",3979,11683,", ",3979,"))


def test_a_point_given_twice_fails(tmp_path):
    path = tmp_path / "points.csv"
    lines = POINTS_CASE.read_text().splitlines(True)
    path.write_text("".join(lines + [lines[2]]))
    with pytest.raises(AccuracyError, match="given twice"):
        accuracy.read_points(path)


def test_a_failed_point_with_measurements_fails(tmp_path):
    path = garbled(tmp_path, ",3979,11683,15000,11683,", ",3979,11683,15000,11683,stopped")
    with pytest.raises(AccuracyError, match="failed point that holds"):
        accuracy.read_points(path)


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(AccuracyError, match="unknown corner"):
        accuracy.read_points(garbled(tmp_path, "typical,nominal,25,", "typ,nominal,25,"))


# ---- Collecting runs ----

def run_tree(tmp_path, shares, leave_out=None):
    base = tmp_path / "run" / "spec" / "accuracy_record"
    for corner in accuracy.CORNERS:
        for share in range(1, shares + 1):
            folder = base / f"{corner}_share_{share}.0"
            folder.mkdir(parents=True)
            if (corner, share) == leave_out:
                continue
            planned = accuracy.share_of(accuracy.record_points(), share, shares)
            accuracy.write_points(folder / "points.csv",
                                  [model_point(SHAPE, t, v, corner) for t, v in planned],
                                  f"ring points of a test, on commit 0123abc")
    return tmp_path / "run"


def test_collect_gathers_every_share(tmp_path):
    points, sources = accuracy.collect([(run_tree(tmp_path, 4), 4)])
    assert len(points) == 3 * len(accuracy.record_points())
    assert sources == ["commit 0123abc"]
    assert not any(p.failure for p in points)


def test_a_share_that_wrote_nothing_fails_its_points(tmp_path):
    points, _ = accuracy.collect([(run_tree(tmp_path, 4, ("slow_cold", 2)), 4)])
    failed = [p for p in points if p.failure]
    assert len(failed) == len(accuracy.share_of(accuracy.record_points(), 2, 4))
    assert all(p.corner == "slow_cold" and "wrote no points" in p.failure for p in failed)


def test_a_missing_corner_fails(tmp_path):
    run = run_tree(tmp_path, 2)
    shutil.rmtree(run / "spec" / "accuracy_record" / "fast_hot_share_2.0")
    with pytest.raises(AccuracyError, match="no run holds fast_hot"):
        accuracy.collect([(run, 2)])


def test_shares_that_differ_from_the_runs_fail(tmp_path):
    with pytest.raises(AccuracyError, match="points differ"):
        accuracy.collect([(run_tree(tmp_path, 4), 3)])


# ---- Record ----

def test_the_record_is_rebuilt_from_its_points(tmp_path):
    code = accuracy.main(["--from", str(POINTS_CASE), "--out", str(tmp_path)])
    assert code == 1   # the case holds one failed point, which fails the record's command
    text = (tmp_path / "accuracy.md").read_text()
    assert text.startswith("<!-- Generated by pertherm/accuracy.py (python3 -m pertherm.accuracy")
    assert "| fast_hot | nominal | 40 | 1.20 | both | accuracy_40C_1p20V.sp:" in text
    assert (tmp_path / "accuracy_error.png").stat().st_size < 100_000
    run, table = datasheet.accuracy(tmp_path / "accuracy.md")
    assert run == "the model in tests/cases/model_params.par, typed out for the tests " \
                  "(typical the shape itself, slow_cold with its threshold sum 30 mV up, " \
                  "fast_hot with 1 uV/K2 more curvature)"
    rows = [line for line in table.splitlines()[2:]]
    assert len(rows) == 6 and all("| nominal |" in row for row in rows)


def test_the_records_worst_is_the_bowed_corners_cold_end(tmp_path):
    _, points = accuracy.read_points(POINTS_CASE)
    results = accuracy.evaluate(points, SHAPE)
    cal, estimates = results[("fast_hot", "nominal")]
    bowed = accuracy.worst(estimates, hi=0, at_vdd=1.2)
    assert bowed.point.temp == -40.0 and bowed.error > 1.0
    _, plain = results[("typical", "nominal")]
    assert abs(accuracy.worst(plain).error) < 0.15


def test_a_record_without_its_generator_line_fails_the_datasheet(tmp_path):
    path = tmp_path / "accuracy.md"
    path.write_text("# Estimate accuracy on transistors\n")
    with pytest.raises(DatasheetError, match="no generator line"):
        datasheet.accuracy(path)


def test_a_missing_record_fails_the_datasheet(tmp_path):
    with pytest.raises(DatasheetError, match="no accuracy record"):
        datasheet.accuracy(tmp_path / "accuracy.md")


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert accuracy.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_a_part_with_no_calibration_is_listed_once(tmp_path):
    _, points = accuracy.read_points(POINTS_CASE)
    kept = [p for p in points if not (p.corner == "slow_cold" and p.temp == 100.0)]
    rows = accuracy.failure_rows(accuracy.evaluate(kept, SHAPE))
    assert [row[:3] for row in rows] == [["slow_cold", "nominal", "every point"],
                                         ["fast_hot", "nominal", "40"]]
    assert "no calibration point at 100 C" in rows[0][5]


# ---- Joint calibration beside the per-range one ----

def test_the_joint_calibration_of_the_shapes_own_part_leaves_t0_unscaled():
    grid = [(25.0, 1.2), (100.0, 1.2), (-40.0, 1.2), (125.0, 1.2), (-40.0, 1.14), (125.0, 1.26)]
    points = [model_point(SHAPE, temp, vdd) for temp, vdd in grid]
    cal, estimates = accuracy.evaluate(points, SHAPE, joint=True)[("typical", "nominal")]
    assert cal[0].t0_scale == pytest.approx(1.0, abs=0.01)
    assert cal[0].t0_scale == cal[1].t0_scale
    assert abs(accuracy.worst(estimates).error) < 0.15


def test_the_record_sets_both_calibrations_side_by_side(tmp_path):
    accuracy.main(["--from", str(POINTS_CASE), "--out", str(tmp_path)])
    text = (tmp_path / "accuracy.md").read_text()
    section = text.split("Joint calibration of both ranges", 1)[1].split("\n## ", 1)[0]
    rows = [line for line in section.splitlines() if line.startswith("| ")][1:]
    assert [row.split(" | ")[0] for row in rows] == ["| typical", "| slow_cold", "| fast_hot"]
    assert all(len(row.split(" | ")) == 7 for row in rows)
    assert "On these points the joint calibration" in section
