# ------------------------------------------------------------------------------------------
# test_wake.py   wake bench measurement against known answers
# ------------------------------------------------------------------------------------------
"""Known-answer tests of the wake bench's measurement (pertherm.wake)."""
import numpy as np

from pertherm import wake
from synth import VDD, printed_figures, write_raw

T_BEN = 0.2e-6
T_EN = 0.21e-6
STEP = 0.1e-9


def wake_run(f0=20e6, error=0.05, tau=0.5e-6, t_end=8e-6, ben_pulses=1):
    """A ring at f0 (1 - error exp(-(t - T_BEN)/tau)) from EN's rise: the band of 5e-4 is
    reached at tau ln(error / 5e-4) after BIAS_EN."""
    t = np.arange(0.0, t_end, STEP)
    freq = f0 * (1.0 - error * np.exp(-(t - T_BEN) / tau))
    phase = np.cumsum(freq) * STEP
    phase -= np.interp(T_EN, t, phase)
    tclk = np.where(t > T_EN, VDD / 2 * (1 - np.cos(2 * np.pi * phase)), 0.0)
    ben = np.where(t > T_BEN, VDD, 0.0)
    if ben_pulses == 2:
        ben = np.where((t > 0.05e-6) & (t < 0.1e-6), VDD, ben)
    en = np.where(t > T_EN, VDD, 0.0)
    return {"time": t, "v(tclk)": tclk, "v(ben)": ben, "v(en)": en}


def run(tmp_path, capsys, sig, extra=()):
    path = tmp_path / "wake_0.raw"
    write_raw(path, sig)
    rc = wake.main([str(path), "--vdd", "1.2", "--span", "0.1e-6", *extra])
    out = capsys.readouterr()
    return rc, printed_figures(out.out), out.err


def test_known_wake_time(tmp_path, capsys):
    rc, fig, err = run(tmp_path, capsys, wake_run())
    assert rc == 0, err
    # 0.5 us x ln(100) = 2.30 us; a window starts in band up to half its span earlier, and
    # on an edge, one period (50 ns) apart
    assert 2.20e3 <= fig["wake_ns"] <= 2.35e3
    assert abs(fig["wake_cycles"] - fig["wake_ns"] / 10) < 1e-6
    assert abs(fig["settled_mhz"] - 20.0) < 0.01


def test_slower_wake_reads_longer(tmp_path, capsys):
    # twice the time constant: twice the wake time
    rc, fig, err = run(tmp_path, capsys, wake_run(tau=1e-6, t_end=12e-6))
    assert rc == 0, err
    assert 4.50e3 <= fig["wake_ns"] <= 4.66e3


def test_third_edge_from_enable(tmp_path, capsys):
    # a settled 10 MHz ring, 1 - cos of its phase: its third rising edge is 2.25 periods after EN
    rc, fig, err = run(tmp_path, capsys, wake_run(f0=10e6, error=0.0))
    assert rc == 0, err
    assert abs(fig["third_edge_ns"] - 225.0) < 0.5
    assert fig["wake_ns"] < 0.0 + (T_EN - T_BEN) * 1e9 + 100.0


def test_slow_drift_reads_as_a_long_wake(tmp_path, capsys):
    # 3 us: the windows drift out of band of the run's last ones until late in the run
    rc, fig, err = run(tmp_path, capsys, wake_run(tau=3e-6))
    assert rc == 0, err
    assert fig["wake_ns"] > 5e3


def test_unsettled_run_fails(tmp_path, capsys):
    # still moving by 0.4 % a window where the settled tail begins
    rc, fig, err = run(tmp_path, capsys, wake_run(error=0.5, tau=3e-6, t_end=4e-6))
    assert rc == 1
    assert "still outside" in err
    assert fig == {}


def test_missing_vector_fails(tmp_path, capsys):
    sig = wake_run()
    del sig["v(ben)"]
    rc, _, err = run(tmp_path, capsys, sig)
    assert rc == 1
    assert "v(ben)" in err


def test_second_wake_in_one_run_fails(tmp_path, capsys):
    rc, _, err = run(tmp_path, capsys, wake_run(ben_pulses=2))
    assert rc == 1
    assert "once each" in err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "wake_0.raw"
    path.write_text("Title: x\nNo. Variables: two\n")
    rc = wake.main([str(path), "--vdd", "1.2"])
    assert rc == 1
    assert "wake:" in capsys.readouterr().err
