# ------------------------------------------------------------------------------------------
# test_probe.py   probe bench measurement against known answers
# ------------------------------------------------------------------------------------------
"""Known-answer tests of the probe bench's measurement (pertherm.probe, pertherm.raw)."""
import numpy as np
import pytest

from pertherm import probe
from pertherm.raw import RawError, read_raw
from synth import VDD, frame_bits, printed_figures, probe_run, write_raw

ARGS = ["--vdd", "1.2", "--open-cycles", "130", "--window-cycles", "256"]


def run(tmp_path, sig, ranges, capsys, restart=0):
    path = tmp_path / "probe.raw"
    write_raw(path, sig)
    rc = probe.main([str(path), *ARGS, "--ranges", ranges, "--restart", str(restart)])
    out = capsys.readouterr()
    return rc, printed_figures(out.out), out.err


def test_known_counts_within_one_lsb(tmp_path, capsys):
    sig = probe_run(21.3e6, 80.1e6, [0, 0, 1])
    rc, fig, err = run(tmp_path, sig, "0,0,1", capsys, restart=2)
    assert rc == 0, err
    # 21.3 MHz x 5.12 us = 109.1 counts; 80.1 MHz x 5.12 us = 410.1
    assert fig["count_t_1"] in (108, 109, 110)
    assert fig["count_r_1"] in (409, 410, 411)
    assert fig["count_err_lsb"] <= 1.0
    assert fig["restart_err_lsb"] <= 1.0
    assert fig["frame_flag_errors"] == 0


def test_doubled_count_is_caught(tmp_path, capsys):
    # review R6: each ring edge counted twice
    sig = probe_run(21.3e6, 80.1e6, [0, 1], count_scale=2.0)
    rc, fig, _ = run(tmp_path, sig, "0,1", capsys)
    assert rc == 0
    assert fig["count_err_lsb"] > 100


def test_wrong_range_bit_is_a_flag_error(tmp_path, capsys):
    sig = probe_run(21.3e6, 80.1e6, [0, 1])
    rc, fig, _ = run(tmp_path, sig, "1,0", capsys)
    assert rc == 0
    assert fig["frame_flag_errors"] == 2


def test_worst_is_taken_in_either_order(tmp_path, capsys):
    # the bad conversion first, then last: the worst is the same
    a = probe_run(21.3e6, 80.1e6, [0])
    b = probe_run(21.3e6, 80.1e6, [0], count_scale=1.1)
    for order in ((b, a), (a, b)):
        sigs = [dict(s) for s in order]
        t_off = sigs[0]["time"][-1] + 1e-10
        joined = {k: np.concatenate([sigs[0][k], sigs[1][k] + (t_off if k == "time" else 0)])
                  for k in sigs[0]}
        rc, fig, err = run(tmp_path, joined, "0,0", capsys)
        assert rc == 0, err
        # the reference count 410 read as 451
        assert 39 <= fig["count_err_lsb"] <= 43


def test_scan_sampled_one_edge_late_misreads(tmp_path, capsys):
    # a frame shifted by one clk edge (a swapped edge convention) must not pass
    sig = probe_run(21.3e6, 80.1e6, [0])
    late = dict(sig)
    late["v(scan_out)"] = np.roll(sig["v(scan_out)"], int(20e-9 / 0.1e-9))
    rc, fig, _ = run(tmp_path, late, "0", capsys)
    assert rc == 0
    assert fig["count_err_lsb"] > 50 or fig["frame_flag_errors"] > 0


def test_unknown_scan_level_fails(tmp_path, capsys):
    sig = probe_run(21.3e6, 80.1e6, [0])
    bad = dict(sig)
    so = sig["v(scan_out)"].copy()
    en = sig["v(scan_en)"] > VDD / 2
    so[en] = 0.5 * VDD  # an x from the logic, through the output bridge
    bad["v(scan_out)"] = so
    rc, _, err = run(tmp_path, bad, "0", capsys)
    assert rc == 1 and "unknown" in err


def test_dead_ring_fails(tmp_path, capsys):
    sig = probe_run(21.3e6, 80.1e6, [0])
    sig["v(tclk)"] = np.zeros_like(sig["time"])
    rc, _, err = run(tmp_path, sig, "0", capsys)
    assert rc == 1 and "dead" in err


def test_missing_signal_fails(tmp_path, capsys):
    sig = probe_run(21.3e6, 80.1e6, [0])
    del sig["v(scan_out)"]
    rc, _, err = run(tmp_path, sig, "0", capsys)
    assert rc == 1 and "missing" in err


def test_frame_count_must_match(tmp_path, capsys):
    sig = probe_run(21.3e6, 80.1e6, [0, 0])
    sig["v(scan_en)"][sig["time"] > sig["time"][-1] / 2] = 0
    rc, _, err = run(tmp_path, sig, "0,0", capsys)
    assert rc == 1 and "frames" in err


def test_frame_decode_field_order():
    f = probe.Frame.from_bits(frame_bits(0xA5C3, 0x1234, 1, 0, 1, 0))
    assert (f.count_t, f.count_r, f.range_hi, f.win_long, f.overflow, f.timeout) == (0xA5C3, 0x1234, 1, 0, 1, 0)
    with pytest.raises(probe.ProbeError):
        probe.Frame.from_bits([0] * 35)


def test_rising_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.2, 0.0, 1.2])
    assert np.allclose(probe.rising_edges(t, v, 0.6), [0.5, 2.5])
    assert np.allclose(probe.falling_edges(t, v, 0.6), [1.5])


def test_raw_ascii_case_reads():
    sig = read_raw("tests/cases/small_ascii_raw.txt")
    assert list(sig) == ["time", "v(a)"]
    assert np.allclose(sig["v(a)"], [0.0, 0.6, 1.2])


@pytest.mark.parametrize("name", ["garbled_header_raw.txt", "truncated_binary_raw.txt"])
def test_raw_garbled_fails(name):
    with pytest.raises(RawError):
        read_raw(f"tests/cases/{name}")


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(str(tmp_path / "none.raw"))


def test_frame_scanned_before_its_conversion_ended_fails(tmp_path, capsys):
    sig = probe_run(21.3e6, 80.1e6, [0])
    # busy held high past the scan: the frame read is not this conversion's
    sig["v(busy)"] = np.where(sig["time"] > 1e-6, VDD, 0.0)
    sig["v(busy)"][-10:] = 0.0
    rc, _, err = run(tmp_path, sig, "0", capsys)
    assert rc == 1 and "scanned" in err


def test_scan_runs_gives_each_runs_sampling_times_and_bits():
    sig = probe_run(21.3e6, 80.1e6, [0, 1])
    clk = probe.rising_edges(sig["time"], sig["v(clk)"], VDD / 2)
    runs = probe.scan_runs(sig, clk, VDD)
    assert len(runs) == 2
    for (times, bits), rng in zip(runs, (0, 1)):
        assert len(times) == len(bits) == probe.FRAME_BITS
        assert np.allclose(np.diff(times), 20e-9)
        assert bits[32] == rng


def test_window_times_count_from_the_edge_that_raised_ring_en():
    clk = np.arange(1, 1000) * 10e-9
    t_open, t_close = probe.window_times(clk, 100.3e-9, 128, 256)
    assert t_open == pytest.approx(100e-9 + 128 * 10e-9)
    assert t_close == pytest.approx(100e-9 + (128 + 256) * 10e-9)
    with pytest.raises(probe.ProbeError, match="no complete window"):
        probe.window_times(clk, 9000.3e-9, 128, 256)
