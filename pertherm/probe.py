# ------------------------------------------------------------------------------------------
# probe.py   scan-out frames against the rings' own counts
# ------------------------------------------------------------------------------------------
"""Probe bench measurement: decode pt_ctrl's scan-out frames from a transient and hold each
count against the ring's frequency times the window, both measured in the same run.

For each conversion (a rise of ring_en) the window opens `open_cycles` clk rising edges after
the clk edge that raised ring_en and lasts `window_cycles` edges. Over that window the ring's
frequency is taken from its own rising edges, f = (n - 1) / (t_last - t_first), and the expected
count is f * (t_close - t_open). The frame of each conversion is shifted out MSB first while
scan_en is high: scan_out is sampled `setup` seconds before each clk rising edge that sees
scan_en high. Frame: {count_t[15:0], count_r[15:0], range_hi, win_long, overflow, timeout}.

Any sample of scan_out, or any level of ring_en or scan_en at an edge, between 20 % and 80 % of
the supply is an unknown (review R6: an x from the logic) and fails the run, as does a missing
conversion, frame or signal.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from pertherm.raw import RawError, read_raw

FRAME_BITS = 36


class ProbeError(ValueError):
    """The run cannot be measured: never a pass."""


def rising_edges(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times at which v rises through level, linearly interpolated."""
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    return rising_edges(t, -v, -level)


def level_at(t: np.ndarray, v: np.ndarray, when: float, vdd: float, what: str) -> int:
    """Logic level of v at time `when`; an unknown level fails."""
    x = float(np.interp(when, t, v))
    if x < 0.2 * vdd:
        return 0
    if x > 0.8 * vdd:
        return 1
    raise ProbeError(f"{what} is unknown ({x:.3f} V) at {when * 1e9:.2f} ns")


@dataclass
class Frame:
    count_t: int
    count_r: int
    range_hi: int
    win_long: int
    overflow: int
    timeout: int

    @classmethod
    def from_bits(cls, bits: list[int]) -> "Frame":
        if len(bits) != FRAME_BITS:
            raise ProbeError(f"frame of {len(bits)} bits, {FRAME_BITS} expected")
        word = 0
        for b in bits:
            word = (word << 1) | b
        return cls(count_t=(word >> 20) & 0xFFFF, count_r=(word >> 4) & 0xFFFF,
                   range_hi=(word >> 3) & 1, win_long=(word >> 2) & 1,
                   overflow=(word >> 1) & 1, timeout=word & 1)


@dataclass
class Conversion:
    t_open: float
    t_close: float
    expected_t: float
    expected_r: float
    frame: Frame | None = None


def ring_expectation(edges: np.ndarray, t_open: float, t_close: float, name: str) -> float:
    inside = edges[(edges >= t_open) & (edges <= t_close)]
    if len(inside) < 3:
        raise ProbeError(f"{name}: {len(inside)} rising edges in the window; the ring is dead")
    freq = (len(inside) - 1) / (inside[-1] - inside[0])
    return freq * (t_close - t_open)


def check_signals(sig: dict[str, np.ndarray], need: list[str]) -> None:
    missing = [n for n in need if n not in sig]
    if missing:
        raise ProbeError(f"signals missing from the run: {', '.join(missing)}")


def window_times(clk: np.ndarray, t_en: float, open_cycles: int,
                 window_cycles: int) -> tuple[float, float]:
    """Opening and closing of the window of the conversion whose ring_en rose at t_en."""
    k = int(np.searchsorted(clk, t_en)) - 1  # the clk edge that raised ring_en
    if k < 0 or k + open_cycles + window_cycles >= len(clk):
        raise ProbeError(f"conversion at {t_en * 1e6:.3f} us has no complete window in the run")
    return clk[k + open_cycles], clk[k + open_cycles + window_cycles]


def scan_runs(sig: dict[str, np.ndarray], clk: np.ndarray, vdd: float,
              setup: float = 1e-9) -> list[tuple[np.ndarray, list[int]]]:
    """Each run of consecutive clk edges that see scan_en high: its sampling times and bits."""
    t = sig["time"]
    runs: list[tuple[list[float], list[int]]] = []
    times: list[float] = []
    bits: list[int] = []
    for te in clk:
        if te - setup < t[0]:
            continue
        en = level_at(t, sig["v(scan_en)"], te - setup, vdd, "scan_en")
        if en:
            times.append(te - setup)
            bits.append(level_at(t, sig["v(scan_out)"], te - setup, vdd, "scan_out"))
        elif bits:
            runs.append((times, bits))
            times, bits = [], []
    if bits:
        runs.append((times, bits))
    return [(np.array(ts), bs) for ts, bs in runs]


def measure(sig: dict[str, np.ndarray], vdd: float, open_cycles: int, window_cycles: int,
            setup: float = 1e-9) -> list[Conversion]:
    check_signals(sig, ["time", "v(clk)", "v(tclk)", "v(rclk)", "v(ring_en)", "v(scan_en)",
                        "v(scan_out)", "v(busy)"])
    t = sig["time"]
    half = vdd / 2
    clk = rising_edges(t, sig["v(clk)"], half)
    en_up = rising_edges(t, sig["v(ring_en)"], half)
    if len(en_up) == 0:
        raise ProbeError("ring_en never rose: no conversion")
    tclk = rising_edges(t, sig["v(tclk)"], half)
    rclk = rising_edges(t, sig["v(rclk)"], half)
    convs: list[Conversion] = []
    for t_en in en_up:
        t_open, t_close = window_times(clk, t_en, open_cycles, window_cycles)
        convs.append(Conversion(t_open, t_close,
                                ring_expectation(tclk, t_open, t_close, "tclk"),
                                ring_expectation(rclk, t_open, t_close, "rclk")))
    scans = scan_runs(sig, clk, vdd, setup)
    starts = [times[0] for times, _ in scans]
    decoded = []
    for _, bits in scans:
        if len(bits) < FRAME_BITS:
            raise ProbeError(f"a scan of {len(bits)} clk edges is shorter than a frame")
        decoded.append(Frame.from_bits(bits[:FRAME_BITS]))
    if len(decoded) != len(convs):
        raise ProbeError(f"{len(decoded)} frames scanned for {len(convs)} conversions")
    # frame j must be read after conversion j has ended (busy fell) and before the next ends
    busy_down = falling_edges(t, sig["v(busy)"], half)
    if len(busy_down) != len(convs):
        raise ProbeError(f"busy fell {len(busy_down)} times for {len(convs)} conversions")
    for j, t_scan in enumerate(starts):
        late = busy_down[j + 1] if j + 1 < len(busy_down) else np.inf
        if not busy_down[j] < t_scan < late:
            raise ProbeError(f"frame {j + 1} was scanned at {t_scan * 1e6:.3f} us, outside "
                             f"conversion {j + 1}'s frame ({busy_down[j] * 1e6:.3f} us on)")
    for c, f in zip(convs, decoded):
        c.frame = f
    return convs


def count_errors(conv: Conversion) -> tuple[float, float]:
    assert conv.frame is not None
    return (abs(conv.frame.count_t - conv.expected_t), abs(conv.frame.count_r - conv.expected_r))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("raw", help="ngspice raw file of the probe transient")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--open-cycles", type=int, required=True,
                    help="clk edges from the edge that raises ring_en to the window's opening")
    ap.add_argument("--window-cycles", type=int, required=True)
    ap.add_argument("--ranges", required=True,
                    help="range_hi of each conversion in order, e.g. 0,0,1")
    ap.add_argument("--restart", type=int, default=0,
                    help="1-based index of the back-to-back restart conversion (0: none)")
    args = ap.parse_args(argv)
    try:
        ranges = [int(x) for x in args.ranges.split(",")]
        if any(r not in (0, 1) for r in ranges):
            raise ProbeError(f"--ranges {args.ranges!r}: each must be 0 or 1")
        convs = measure(read_raw(args.raw), args.vdd, args.open_cycles, args.window_cycles)
        if len(convs) != len(ranges):
            raise ProbeError(f"{len(convs)} conversions for {len(ranges)} expected ranges")
    except (RawError, ProbeError, OSError) as exc:
        print(f"probe: error: {exc}", file=sys.stderr)
        return 1
    worst = 0.0
    flag_errors = 0
    for i, (c, rng) in enumerate(zip(convs, ranges), start=1):
        et, er = count_errors(c)
        f = c.frame
        assert f is not None
        flags = int(f.range_hi != rng) + f.win_long + f.overflow + f.timeout
        flag_errors += flags
        worst = max(worst, et, er)
        print(f"conversion_{i}: range_hi={f.range_hi} count_t={f.count_t} "
              f"expected_t={c.expected_t:.2f} count_r={f.count_r} expected_r={c.expected_r:.2f} "
              f"window_us={(c.t_close - c.t_open) * 1e6:.4f} flags={flags}")
        print(f"count_t_{i} = {f.count_t}")
        print(f"count_r_{i} = {f.count_r}")
        if i == args.restart:
            print(f"restart_err_lsb = {max(et, er):.4f}")
    print(f"frame_flag_errors = {flag_errors}")
    print(f"count_err_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
