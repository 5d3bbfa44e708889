# ------------------------------------------------------------------------------------------
# wake.py   the ring's frequency settling after a bias wake
# ------------------------------------------------------------------------------------------
"""Wake bench measurement: how long after BIAS_EN's rise the temperature ring's frequency,
averaged over whole periods, stays within a band of its settled value.

TCLK's rising edges are counted from EN's rise. As in the rings bench, each window holds as
many whole periods as fit in `span`, at least one and at most `max_periods`; a window starts on
every edge in turn, and its frequency is its periods over its length. The settled value is the
frequency over the run's last `tail_windows` windows. The wake time runs from BIAS_EN's rise to
the start of the first window from which every later window is within `band` of the settled
value. A wake that is still outside the band where the tail begins has not settled within the
run, and fails.
"""
from __future__ import annotations

import argparse
import sys

import numpy as np

from pertherm.probe import rising_edges
from pertherm.raw import RawError, read_raw

CLK_NS = 10.0   # the clk that the logic is timed for, 100 MHz


class WakeError(ValueError):
    """The run cannot be measured: never a pass."""


def whole_periods(edges: np.ndarray, start: float, stop: float) -> float:
    """Frequency over the whole periods between the edges in [start, stop]."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise WakeError(f"fewer than two edges between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def settle_time(edges: np.ndarray, t_from: float, span: float, max_periods: int,
                tail_windows: int, band: float) -> tuple[float, float]:
    """(time of the first window start from which every window is in band, settled value)."""
    if len(edges) < 4:
        raise WakeError(f"only {len(edges)} ring edges after the enable")
    period = float(np.median(np.diff(edges)))
    per_window = min(max_periods, max(1, int(span // period)))
    n_tail = tail_windows * per_window
    if n_tail + per_window >= len(edges):
        raise WakeError(f"{len(edges)} ring edges: too few for a settled tail of {n_tail} periods")
    t_end = edges[-1]
    tail_start = edges[-1 - n_tail]
    settled = whole_periods(edges, tail_start, t_end)
    starts = edges[:-per_window]
    freqs = per_window / (edges[per_window:] - starts)
    outside = np.nonzero(np.abs(freqs / settled - 1.0) > band)[0]
    if len(outside) == 0:
        first = 0
    else:
        first = int(outside[-1]) + 1
    if first >= len(starts) or starts[first] >= tail_start:
        raise WakeError(f"the frequency is still outside {band * 100:.3g} % of its settled value "
                        f"where the settled tail begins ({tail_start * 1e6:.3f} us)")
    return float(starts[first] - t_from), settled


def measure(path: str, vdd: float, span: float, max_periods: int, tail_windows: int,
            band: float) -> dict[str, float]:
    """Figures of one wake: its time from BIAS_EN's rise, in ns and in clk cycles."""
    try:
        vectors = read_raw(path)
    except (OSError, RawError) as err:
        raise WakeError(str(err)) from err
    for name in ("time", "v(tclk)", "v(ben)", "v(en)"):
        if name not in vectors:
            raise WakeError(f"{path}: no vector {name}")
    t = vectors["time"]
    half = vdd / 2.0
    ben_rises = rising_edges(t, vectors["v(ben)"], half)
    en_rises = rising_edges(t, vectors["v(en)"], half)
    if len(ben_rises) != 1 or len(en_rises) != 1:
        raise WakeError(f"{path}: BIAS_EN rose {len(ben_rises)} times and EN {len(en_rises)}, "
                        "once each expected")
    t_ben, t_en = float(ben_rises[0]), float(en_rises[0])
    edges = rising_edges(t, vectors["v(tclk)"], half)
    edges = edges[edges > t_en]
    wake, settled = settle_time(edges, t_ben, span, max_periods, tail_windows, band)
    if len(edges) < 3:
        raise WakeError(f"{path}: fewer than three ring edges after the enable")
    return {"wake_ns": wake * 1e9, "wake_cycles": wake * 1e9 / CLK_NS,
            "third_edge_ns": (edges[2] - t_en) * 1e9, "settled_mhz": settled / 1e6}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="+", help="one raw file a wake case, in case order")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--span", type=float, default=1e-6, help="window span, s")
    parser.add_argument("--max-periods", type=int, default=16, help="periods a window at most")
    parser.add_argument("--tail-windows", type=int, default=2, help="windows of the settled tail")
    parser.add_argument("--band", type=float, default=5e-4, help="settling band, fraction")
    parser.add_argument("--names", default="", help="comma-separated suffix a case")
    args = parser.parse_args(argv)
    suffixes = args.names.split(",") if args.names else [""] * len(args.raw)
    if len(suffixes) != len(args.raw):
        print("wake: one name a raw file", file=sys.stderr)
        return 2
    try:
        for path, suffix in zip(args.raw, suffixes):
            figures = measure(path, args.vdd, args.span, args.max_periods, args.tail_windows,
                              args.band)
            for name, value in figures.items():
                print(f"{name}{suffix} = {value:.6g}")
    except WakeError as err:
        print(f"wake: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
