# ------------------------------------------------------------------------------------------
# test_chain.py   chain decoding, head estimates, chain bench
# ------------------------------------------------------------------------------------------
"""Known-answer tests of the chain bench's measurement (pertherm.chain)."""
from pathlib import Path

import numpy as np
import pytest

from pertherm import chain, estimator
from pertherm.chain import ChainError, HeadFrame
from pertherm.estimator import RangeCal
from pertherm.model_fit import read_params
from pertherm.probe import Frame
from synth import VDD, frame_bits, printed_figures, square, write_raw

CASES = Path(__file__).parent / "cases"


def frames_for(heads: int) -> list[tuple[int, int, int]]:
    """(head, count_t, count_r) with a different count in every head, head N-1 first."""
    return [(head, 1000 + 37 * head, 5000 + 101 * head) for head in reversed(range(heads))]


def stream_of(frames, range_hi=1) -> list[int]:
    bits = []
    for _, count_t, count_r in frames:
        bits += frame_bits(count_t, count_r, range_hi)
    return bits


# ---- Stream decoding ----

@pytest.mark.parametrize("heads", [1, 2, 4])
def test_known_frames_decode_head_n_minus_1_first(heads):
    frames = frames_for(heads)
    decoded = chain.decode_chain(stream_of(frames), heads)
    assert [d.head for d in decoded] == list(reversed(range(heads)))
    for entry, (head, count_t, count_r) in zip(decoded, frames):
        assert entry.head == head
        assert (entry.frame.count_t, entry.frame.count_r) == (count_t, count_r)
        assert (entry.frame.range_hi, entry.frame.win_long, entry.frame.overflow,
                entry.frame.timeout) == (1, 0, 0, 0)


def test_a_frame_takes_its_flags_with_it():
    bits = frame_bits(10, 20, 0, 1, 0, 1) + frame_bits(30, 40, 1, 0, 1, 0)
    head_1, head_0 = chain.decode_chain(bits, 2)
    assert (head_1.head, head_1.frame.timeout, head_1.frame.win_long) == (1, 1, 1)
    assert (head_0.head, head_0.frame.overflow, head_0.frame.range_hi) == (0, 1, 1)


@pytest.mark.parametrize("heads", [1, 2, 4])
def test_a_stream_one_bit_short_fails(heads):
    with pytest.raises(ChainError, match="bits"):
        chain.decode_chain(stream_of(frames_for(heads))[:-1], heads)


def test_a_stream_one_bit_long_fails():
    with pytest.raises(ChainError, match="bits"):
        chain.decode_chain(stream_of(frames_for(2)) + [0], 2)


def test_a_stream_read_for_the_wrong_chain_length_fails():
    with pytest.raises(ChainError):
        chain.decode_chain(stream_of(frames_for(4)), 2)


@pytest.mark.parametrize("unknown", ["x", None, 0.5, 2])
def test_an_unknown_level_fails(unknown):
    bits = stream_of(frames_for(2))
    bits[40] = unknown
    with pytest.raises(ChainError, match="bit 40 is unknown"):
        chain.decode_chain(bits, 2)


@pytest.mark.parametrize("heads", [0, -1, 1.5, True])
def test_a_chain_has_one_head_or_more(heads):
    with pytest.raises(ChainError):
        chain.decode_chain([], heads)


# ---- Head estimates ----

SHAPE = read_params(CASES / "model_params.par")
CLK_HZ = 50e6
PARTS = {0: {0: RangeCal(1.04, 0.015, 0.97, 0.05), 1: RangeCal(0.98, 0.012, 0.97, 0.04)},
         1: {0: RangeCal(0.95, -0.010, 1.03, -0.02), 1: RangeCal(1.02, -0.008, 1.03, -0.03)}}


def counts(part, hi, temp, window):
    f_t, f_r = estimator.frequencies(SHAPE, part[hi], hi, 1.2, temp)
    return round(float(f_t) * window), round(float(f_r) * window)


def calibrated(part, window):
    cal_counts = {(hi, temp): counts(part, hi, temp, window)
                  for hi in (0, 1) for temp in estimator.CAL_TEMPS}
    return estimator.calibrate(SHAPE, cal_counts, window)


@pytest.fixture(scope="module")
def cals():
    window = chain.WIN_LONG_CYCLES / CLK_HZ
    return {head: calibrated(part, window) for head, part in PARTS.items()}


def chain_frames(temps, hi=1, win_long=1):
    window = (chain.WIN_LONG_CYCLES if win_long else chain.WIN_SHORT_CYCLES) / CLK_HZ
    frames = []
    for head in reversed(range(len(temps))):
        count_t, count_r = counts(PARTS[head], hi, temps[head], window)
        frames.append(HeadFrame(head, Frame(count_t, count_r, hi, win_long, 0, 0)))
    return frames


@pytest.mark.parametrize("hi", [0, 1])
def test_each_head_reads_its_own_temperature(cals, hi):
    found = chain.head_estimates(chain_frames([40.0, 95.0], hi), SHAPE, cals, CLK_HZ)
    assert found[0][0] == pytest.approx(40.0, abs=0.3)
    assert found[1][0] == pytest.approx(95.0, abs=0.3)
    assert found[1][1] == pytest.approx(1.2, abs=2e-3)


def test_a_head_needs_its_own_calibration(cals):
    swapped = {0: cals[1], 1: cals[0]}
    found = chain.head_estimates(chain_frames([40.0, 95.0]), SHAPE, swapped, CLK_HZ)
    assert abs(found[0][0] - 40.0) > 3.0 or abs(found[1][0] - 95.0) > 3.0


def test_the_frames_window_bit_sets_the_window(cals):
    short = chain.head_estimates(chain_frames([60.0, 60.0], win_long=0), SHAPE, cals, CLK_HZ)
    for head in (0, 1):
        assert short[head][0] == pytest.approx(60.0, abs=6.0)
    assert chain.window_seconds(Frame(1, 1, 0, 0, 0, 0), CLK_HZ) == pytest.approx(5.12e-6)
    assert chain.window_seconds(Frame(1, 1, 0, 1, 0, 0), CLK_HZ) == pytest.approx(81.92e-6)


def test_a_missing_calibration_fails(cals):
    with pytest.raises(ChainError, match="no calibration for head 1"):
        chain.head_estimates(chain_frames([40.0, 95.0]), SHAPE, {0: cals[0]}, CLK_HZ)


def test_a_flagged_frame_gives_no_temperature(cals):
    frames = chain_frames([40.0, 95.0])
    dead = frames[0].frame
    frames[0] = HeadFrame(1, Frame(dead.count_t, dead.count_r, 1, 1, 0, 1))
    with pytest.raises(ChainError, match="head 1's frame is flagged"):
        chain.head_estimates(frames, SHAPE, cals, CLK_HZ)


def test_a_zero_count_fails(cals):
    frames = chain_frames([40.0, 95.0])
    frames[1] = HeadFrame(0, Frame(0, 5000, 1, 1, 0, 0))
    with pytest.raises(ChainError, match="head 0"):
        chain.head_estimates(frames, SHAPE, cals, CLK_HZ)


# ---- Per-instance temperature offset ----

def test_warm_script_alters_every_device_of_the_instance_alone():
    text, count = chain.warm_script((CASES / "chain_listing.txt").read_text(), "xdut1", 50)
    lines = text.splitlines()
    assert lines[0] == "*ng_script"
    assert count == 5
    assert "alter n.xdut1.xbias.x0.nsg13_lv_nmos dta=50" in lines
    assert "alter n.xdut1.xtr.x3.nsg13_lv_pmos dta=55" in lines  # its own offset kept
    assert "alter c.xdut1.xtr.c7 dtemp=50" in lines
    assert "alter c.xdut1.xrr.xcn.c1 dtemp=50" in lines
    assert "alter r.xdut1.xrr.xcn.r1 dtemp=50" in lines
    assert not any("xdut0" in line or "xdut10" in line or "xct1" in line for line in lines)
    assert chain.warm_report(text.replace("echo ", "")) == (5, 50.0)


def test_warm_script_fails_on_a_device_it_cannot_offset():
    listing = (CASES / "chain_listing.txt").read_text()
    listing += "   220 : d.xdut1.xesd.d1 vdd 0 dantenna\n"
    with pytest.raises(ChainError, match="kind 'd'"):
        chain.warm_script(listing, "xdut1", 50)


def test_warm_script_fails_on_no_device():
    with pytest.raises(ChainError, match="no device"):
        chain.warm_script((CASES / "chain_listing.txt").read_text(), "xdut2", 50)


def test_a_log_without_the_offset_report_fails():
    with pytest.raises(ChainError, match="did not run"):
        chain.warm_report("Circuit: * run at tt, 1.2 v, 27 c\n")
    with pytest.raises(ChainError, match="no device"):
        chain.warm_report("warm_devices = 0\nwarm_k = 50\n")


# ---- Chain bench on a synthetic run ----

FCLK = 100e6
OPEN, WINDOW, TAIL = 128, 256, 4
RINGS = {"tclk0": 60.3e6, "rclk0": 81.1e6, "tclk1": 77.7e6, "rclk1": 80.2e6}


def chain_run(order=(1, 0), tail_level=1, count_scale=1.0, rings=RINGS, step=0.1e-9):
    """One conversion of a two-head chain and its scan, head `order[0]`'s frame first."""
    period = 1 / FCLK
    k_en, k_busy, k_scan = 10, 10 + OPEN + WINDOW + 20, 10 + OPEN + WINDOW + 40
    t = np.arange(0, (k_scan + 2 * 36 + TAIL + 20) * period, step)
    sig = {"time": t, "v(clk)": square(t, FCLK)}
    sig["v(ring_en)"] = np.where((t >= k_en * period + 0.3e-9) & (t < k_busy * period), VDD, 0.0)
    sig["v(busy)"] = np.where((t >= (k_en - 2) * period) & (t < k_busy * period + 0.3e-9), VDD,
                              0.0)
    for name, freq in rings.items():
        sig[f"v({name})"] = square(t, freq, 0.37)
    t_open, t_close = (k_en + OPEN) * period, (k_en + OPEN + WINDOW) * period
    bits = []
    for head in order:
        count_t = round(rings[f"tclk{head}"] * (t_close - t_open) * count_scale)
        count_r = round(rings[f"rclk{head}"] * (t_close - t_open))
        bits += frame_bits(count_t, count_r, 1)
    bits += [tail_level] * TAIL
    t_s0 = (k_scan - 0.5) * period
    t_en0 = t_s0 - 0.2 * period
    sig["v(scan_en)"] = np.where((t >= t_en0) & (t < t_en0 + len(bits) * period), VDD, 0.0)
    scan_out = np.zeros_like(t)
    for index, bit in enumerate(bits):
        low = t_s0 + index * period - 0.2 * period
        scan_out[(t >= low) & (t < low + period)] = VDD * bit
    sig["v(scan_out)"] = scan_out
    return sig


def run_bench(tmp_path, sig, capsys, log="warm_devices = 532\nwarm_k = 50\n", warm=True):
    raw = tmp_path / "chain.raw"
    write_raw(raw, sig)
    argv = ["bench", str(raw), "--vdd", "1.2", "--temp", "27", "--heads", "2", "--open-cycles",
            str(OPEN), "--window-cycles", str(WINDOW), "--range", "1", "--sample-ns", "5",
            "--tail", str(TAIL)]
    if warm:
        (tmp_path / "run.log").write_text(log)
        argv += ["--warm-head", "1", "--warm-log", str(tmp_path / "run.log")]
    rc = chain.main(argv)
    out = capsys.readouterr()
    return rc, printed_figures(out.out), out.err, out.out


def test_both_frames_read_within_one_lsb(tmp_path, capsys):
    rc, fig, err, out = run_bench(tmp_path, chain_run(), capsys)
    assert rc == 0, err
    assert fig["count_err_lsb"] <= 1.0
    assert fig["frame_flag_errors"] == 0
    # 77.7 MHz x 2.56 us = 198.9 edges; 60.3 MHz x 2.56 us = 154.4
    assert fig["count_t_head1"] in (198, 199, 200)
    assert fig["count_t_head0"] in (153, 154, 155)
    assert fig["warm_devices"] == 532
    assert out.index("head_1:") < out.index("head_0:")
    assert "temp_c=77" in out and "temp_c=27" in out
    summary = (tmp_path / "chain.json").read_text()
    assert '"count_err_lsb"' in summary


def test_frames_in_the_wrong_order_are_caught(tmp_path, capsys):
    rc, fig, _, _ = run_bench(tmp_path, chain_run(order=(0, 1)), capsys)
    assert rc == 0
    assert fig["count_err_lsb"] > 40


def test_a_doubled_count_is_caught(tmp_path, capsys):
    rc, fig, _, _ = run_bench(tmp_path, chain_run(count_scale=2.0), capsys)
    assert rc == 0
    assert fig["count_err_lsb"] > 100


def test_a_chain_longer_than_its_frames_fails(tmp_path, capsys):
    rc, _, err, _ = run_bench(tmp_path, chain_run(tail_level=0), capsys)
    assert rc == 1 and "not 2 x 36 bits long" in err


def test_an_unknown_scan_level_fails(tmp_path, capsys):
    sig = chain_run()
    sig["v(scan_out)"][sig["v(scan_en)"] > VDD / 2] = 0.5 * VDD
    rc, _, err, _ = run_bench(tmp_path, sig, capsys)
    assert rc == 1 and "unknown" in err


def test_a_warm_head_with_the_slower_ring_fails(tmp_path, capsys):
    rings = dict(RINGS, tclk1=50.1e6)
    rc, _, err, _ = run_bench(tmp_path, chain_run(rings=rings), capsys)
    assert rc == 1 and "did not take" in err


def test_a_run_whose_offset_script_did_not_run_fails(tmp_path, capsys):
    rc, _, err, _ = run_bench(tmp_path, chain_run(), capsys, log="Circuit: chain\n")
    assert rc == 1 and "did not run" in err


def test_a_dead_ring_fails(tmp_path, capsys):
    sig = chain_run()
    sig["v(rclk0)"] = np.zeros_like(sig["time"])
    rc, _, err, _ = run_bench(tmp_path, sig, capsys, warm=False)
    assert rc == 1 and "dead" in err


def test_a_missing_ring_fails(tmp_path, capsys):
    sig = chain_run()
    del sig["v(tclk1)"]
    rc, _, err, _ = run_bench(tmp_path, sig, capsys, warm=False)
    assert rc == 1 and "missing" in err
