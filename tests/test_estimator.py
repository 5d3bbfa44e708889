# ------------------------------------------------------------------------------------------
# test_estimator.py   temperature from both ring counts, after calibration
# ------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

from pertherm import estimator
from pertherm.estimator import EstimatorError, RangeCal
from pertherm.model_fit import read_params

SHAPE = read_params(Path(__file__).parent / "cases" / "model_params.par")
WINDOW = 0.1                       # long enough that counting rounds off little
PART = {0: RangeCal(1.04, 0.015, 0.97, 0.05), 1: RangeCal(0.98, 0.012, 0.97, 0.04)}


def counts(hi, temp, vdd, part=PART, window=WINDOW):
    f_t, f_r = estimator.frequencies(SHAPE, part[hi], hi, vdd, temp)
    return round(float(f_t) * window), round(float(f_r) * window)


def calibration_counts(part=PART):
    return {(hi, temp): counts(hi, temp, estimator.CAL_VDD, part)
            for hi in (0, 1) for temp in estimator.CAL_TEMPS}


@pytest.fixture(scope="module")
def cal():
    return estimator.calibrate(SHAPE, calibration_counts(), WINDOW)


# ---- Known answers ----

def test_calibration_recovers_the_parts_offset_and_levels(cal):
    for hi in (0, 1):
        assert cal[hi].offset_v == pytest.approx(PART[hi].offset_v, abs=2e-5)
        assert cal[hi].level == pytest.approx(PART[hi].level, rel=1e-4)
        assert cal[hi].ref_mu == pytest.approx(PART[hi].ref_mu, abs=1e-3)


@pytest.mark.parametrize("hi, temp, vdd", [(0, -40.0, 1.14), (0, 60.0, 1.2), (1, 125.0, 1.26),
                                           (1, 0.0, 1.17)])
def test_estimate_returns_the_temperature_and_supply(cal, hi, temp, vdd):
    temp_est, vdd_est = estimator.estimate(SHAPE, cal, hi, *counts(hi, temp, vdd), WINDOW)
    assert temp_est == pytest.approx(temp, abs=0.05)
    assert vdd_est == pytest.approx(vdd, abs=2e-4)


def test_a_hotter_part_reads_hotter(cal):
    cold = estimator.estimate(SHAPE, cal, 0, *counts(0, 30.0, 1.2), WINDOW)[0]
    hot = estimator.estimate(SHAPE, cal, 0, *counts(0, 32.0, 1.2), WINDOW)[0]
    assert hot - cold == pytest.approx(2.0, abs=0.05)


# ---- Joint calibration of both ranges ----

# One part: one offset, one t0 scale and one reference ring for both ranges.
JOINT_PART = {0: RangeCal(1.04, 0.015, 0.97, 0.05, 1.3), 1: RangeCal(0.98, 0.015, 0.97, 0.05, 1.3)}


@pytest.fixture(scope="module")
def joint_cal():
    return estimator.calibrate(SHAPE, calibration_counts(JOINT_PART), WINDOW, joint=True)


def test_joint_calibration_recovers_the_t0_scale_and_offset(joint_cal):
    for hi in (0, 1):
        assert joint_cal[hi].t0_scale == pytest.approx(1.3, abs=0.01)
        assert joint_cal[hi].offset_v == pytest.approx(0.015, abs=2e-5)
        assert joint_cal[hi].level == pytest.approx(JOINT_PART[hi].level, rel=1e-4)
        assert joint_cal[hi].ref_mu == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("hi, temp, vdd", [(0, -40.0, 1.14), (1, 125.0, 1.26), (1, -40.0, 1.2)])
def test_joint_calibration_estimates_the_part(joint_cal, hi, temp, vdd):
    temp_est, _ = estimator.estimate(SHAPE, joint_cal, hi, *counts(hi, temp, vdd, JOINT_PART),
                                     WINDOW)
    assert temp_est == pytest.approx(temp, abs=0.05)


def test_per_range_calibration_misses_a_scaled_t0(cal):
    per_range = estimator.calibrate(SHAPE, calibration_counts(JOINT_PART), WINDOW)
    temp_est, _ = estimator.estimate(SHAPE, per_range, 1, *counts(1, -40.0, 1.2, JOINT_PART),
                                     WINDOW)
    assert abs(temp_est + 40.0) > 0.1


def test_joint_calibration_with_a_missing_point_fails():
    cal_counts = calibration_counts(JOINT_PART)
    del cal_counts[(0, 100.0)]
    with pytest.raises(EstimatorError):
        estimator.calibrate(SHAPE, cal_counts, WINDOW, joint=True)


# ---- Wrong inputs fail ----

@pytest.mark.parametrize("hi", [2, -1, "1", 1.0, True])
def test_wrong_range_fails(cal, hi):
    with pytest.raises(EstimatorError):
        estimator.estimate(SHAPE, cal, hi, *counts(0, 27.0, 1.2), WINDOW)


def test_high_range_counts_read_as_low_range_fail(cal):
    with pytest.raises(EstimatorError):
        estimator.estimate(SHAPE, cal, 0, *counts(1, 27.0, 1.2), WINDOW)


def test_swapped_counts_fail(cal):
    count_t, count_r = counts(0, 27.0, 1.2)
    with pytest.raises(EstimatorError):
        estimator.estimate(SHAPE, cal, 0, count_r, count_t, WINDOW)


@pytest.mark.parametrize("bad", [0, -5, 12.5, float("nan"), "many", None])
def test_garbled_count_fails(cal, bad):
    with pytest.raises(EstimatorError):
        estimator.estimate(SHAPE, cal, 0, bad, 1000, WINDOW)


def test_missing_calibration_point_fails():
    cal_counts = calibration_counts()
    del cal_counts[(1, 100.0)]
    with pytest.raises(EstimatorError):
        estimator.calibrate(SHAPE, cal_counts, WINDOW)


def test_garbled_calibration_fails():
    cal_counts = calibration_counts()
    cal_counts[(0, 25.0)] = (cal_counts[(0, 25.0)][0], "x")
    with pytest.raises(EstimatorError):
        estimator.calibrate(SHAPE, cal_counts, WINDOW)


def test_calibration_with_its_temperatures_swapped_fails():
    cal_counts = calibration_counts()
    for hi in (0, 1):
        cal_counts[(hi, 25.0)], cal_counts[(hi, 100.0)] = (cal_counts[(hi, 100.0)],
                                                          cal_counts[(hi, 25.0)])
    with pytest.raises(EstimatorError):
        estimator.calibrate(SHAPE, cal_counts, WINDOW)


def test_missing_range_calibration_fails(cal):
    with pytest.raises(EstimatorError):
        estimator.estimate(SHAPE, {0: cal[0]}, 1, *counts(1, 27.0, 1.2), WINDOW)
