# ------------------------------------------------------------------------------------------
# synth.py   synthetic probe transients for the tests
# ------------------------------------------------------------------------------------------
"""Synthetic probe transients with known answers, written as ngspice binary raw files."""
from __future__ import annotations

import numpy as np

VDD = 1.2


def write_raw(path, sig: dict[str, np.ndarray]) -> None:
    names = list(sig)
    n = len(sig[names[0]])
    head = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    head.append("Binary:")
    data = np.stack([sig[k] for k in names], axis=1).astype("<f8")
    with open(path, "wb") as fh:
        fh.write(("\n".join(head) + "\n").encode())
        fh.write(data.tobytes())


def square(t, freq, phase=0.0):
    return np.where(((t * freq + phase) % 1.0) < 0.5, VDD, 0.0)


def frame_bits(count_t, count_r, range_hi, win_long=0, overflow=0, timeout=0):
    word = (count_t << 20) | (count_r << 4) | (range_hi << 3) | (win_long << 2) | (overflow << 1) | timeout
    return [(word >> (35 - i)) & 1 for i in range(36)]


def probe_run(ft, fr, conversions, open_cycles=130, window=256, fclk=50e6, step=0.1e-9,
              count_scale=1.0, scan_edge_shift=0):
    """A run of len(conversions) conversions; each item is range_hi. The frame of each is
    scanned after it; its counts are the true ring edges in the window times count_scale."""
    tclk_per = 1 / fclk
    per_conv = (open_cycles + window + 80) * tclk_per
    t_end = 0.2e-6 + len(conversions) * per_conv + 0.5e-6
    t = np.arange(0, t_end, step)
    clk = square(t, fclk, 0.0)  # rising edges at k / fclk
    tclk = square(t, ft, 0.13)
    rclk = square(t, fr, 0.71)
    ring_en = np.zeros_like(t)
    scan_en = np.zeros_like(t)
    scan_out = np.zeros_like(t)
    busy = np.zeros_like(t)
    for j, rng in enumerate(conversions):
        k_en = 10 + j * int(per_conv * fclk)
        t_en = k_en * tclk_per + 0.3e-9  # ring_en follows its clk edge
        t_open = (k_en + open_cycles) * tclk_per
        t_close = (k_en + open_cycles + window) * tclk_per
        t_done = t_close + 20 * tclk_per
        ring_en[(t >= t_en) & (t < t_done)] = VDD
        busy[(t >= t_en - 0.5 * tclk_per) & (t < t_done)] = VDD
        nt = int(np.floor(t_close * ft + 0.13) - np.floor(t_open * ft + 0.13))
        nr = int(np.floor(t_close * fr + 0.71) - np.floor(t_open * fr + 0.71))
        bits = frame_bits(int(round(nt * count_scale)) & 0xFFFF, int(round(nr * count_scale)) & 0xFFFF, rng)
        k_scan = k_en + open_cycles + window + 30 + scan_edge_shift
        t_s0 = (k_scan - 0.5) * tclk_per
        scan_en[(t >= t_s0) & (t < t_s0 + 36 * tclk_per)] = VDD
        for b, bit in enumerate(bits):
            lo = t_s0 + b * tclk_per - 0.2 * tclk_per
            scan_out[(t >= lo) & (t < lo + tclk_per)] = VDD * bit
    return {"time": t, "v(clk)": clk, "v(tclk)": tclk, "v(rclk)": rclk, "v(ring_en)": ring_en,
            "v(scan_en)": scan_en, "v(scan_out)": scan_out, "v(busy)": busy}


def printed_figures(text: str) -> dict[str, float]:
    """The 'name = value' lines that a measurement script prints."""
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures[key.strip()] = float(value)
    return figures
