# ------------------------------------------------------------------------------------------
# datasheet.py   datasheet from its template, figures and plots
# ------------------------------------------------------------------------------------------
"""Fill doc/datasheet.md.in into doc/datasheet.md and draw its plots."""
from __future__ import annotations

import argparse
import csv
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from pertherm import estimator, noise, sweep
from pertherm.model_fit import ROOT, FitError, ref_ring, temp_ring, tree_source

TEMPLATE = ROOT / "doc" / "datasheet.md.in"
OUTPUT = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
FLOW_NOTE = ROOT / "doc" / "flow.md"
PENDING = ROOT / "signoff" / "pending"
LIMITS = ROOT / "signoff" / "pertherm.limits.toml"
SWEEP_POINTS = ROOT / "doc" / "sweep_points.csv"
ACCURACY = ROOT / "doc" / "accuracy.md"
CHAIN = ROOT / "doc" / "chain.md"
ACCURACY_COLUMNS = ["corner", "part", "range", "worst at 1.2 V (C)", "at",
                    "worst over 1.14 to 1.26 V (C)", "at"]
ANALOG_NETLIST = ROOT / "spice" / "pt_analog.spice"
CTRL_RTL = ROOT / "rtl" / "pt_ctrl.sv"
HEAD_RTL = ROOT / "rtl" / "pt_head.sv"
LOGIC_MODULES = ("pt_ctrl", "pt_head", "pt_probe")
RING_PLOT = "datasheet_rings.png"
ERROR_PLOT = "datasheet_error.png"

CTRL_CONSTANTS = ("SETTLE_CYCLES", "WIN_SHORT", "WIN_LONG", "RING_OFF_MIN", "TIMEOUT_CYCLES",
                  "WAKE_CYCLES", "FRAME_BITS")
CLOCKS_MHZ = (50.0, 100.0)
# drain with both rings near 80 MHz at a 100 MHz clk (slower rings make it longer)
DRAIN_CYCLES = (8, 13)
STARTS = ("power-down", "ring-off", "bias held")
POWER_ROWS = (("wake", "wake"), ("idle_ua", "idle current"),
              ("idd_bias", "bias current, rings stopped"))
SAMPLING_ROW = "idd_sampling_high"
BIAS_ROW = "idd_bias"
CURRENT_UNIT = "uA"
NUMBER = r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
TABLE_TEMPS = (-40.0, 27.0, 125.0)
CORNER_COLOURS = {"typical": "#1f4e9c", "slow_cold": "#2a8a3e", "fast_hot": "#c0392b"}
PLOT_SIZE_IN = (6.4, 3.6)
PLOT_DPI = 100


class DatasheetError(RuntimeError):
    """A source of the datasheet that is missing or can't be read: never a blank."""


# ---- Markdown ----

def section(text: str, heading: str, source: str) -> str:
    """The body under the first heading that starts with `heading`, to the next heading."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if line.startswith("#") and line.lstrip("#").strip().startswith(heading):
            level = len(line) - len(line.lstrip("#"))
            body = []
            for later in lines[start + 1:]:
                if later.startswith("#") and len(later) - len(later.lstrip("#")) <= level:
                    break
                body.append(later)
            return "\n".join(body)
    raise DatasheetError(f"{source}: no section '{heading}'")


def split_row(line: str) -> list[str]:
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def first_table(body: str, source: str) -> tuple[str, list[str], list[list[str]]]:
    """The prose before a section's first table, the table's header and its rows."""
    lines = body.splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith("|")]
    if len(starts) < 2 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[starts[0] + 1].strip()):
        raise DatasheetError(f"{source}: no table where one is expected")
    first = starts[0]
    header = split_row(lines[first])
    rows = []
    for line in lines[first + 2:]:
        if not line.startswith("|"):
            break
        row = split_row(line)
        if len(row) != len(header):
            raise DatasheetError(f"{source}: table row of {len(row)} cells, {len(header)} "
                                 f"expected: {line!r}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{source}: table with no rows")
    prose = "\n".join(lines[:first]).strip()
    return prose, header, rows


def table(header, rows) -> str:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def reflow(prose: str) -> str:
    paragraphs = [" ".join(part.split()) for part in re.split(r"\n\s*\n", prose) if part.strip()]
    return "\n\n".join(paragraphs)


def wrap(text: str, width: int = 96) -> str:
    """Prose paragraphs filled to width; tables, headings, lists, images and comments kept."""
    out = []
    for block in re.split(r"\n\s*\n", text.strip("\n")):
        if re.match(r"\d+\. ", block):
            items = re.split(r"\n(?=\d+\. )", block)
            out.append("\n".join(textwrap.fill(" ".join(item.split()), width,
                                               subsequent_indent="   ", break_long_words=False,
                                               break_on_hyphens=False) for item in items))
        elif re.match(r"(\||#|!|<!--|- |```)", block):
            out.append(block)
        else:
            out.append(textwrap.fill(" ".join(block.split()), width, break_long_words=False,
                                     break_on_hyphens=False))
    return "\n\n".join(out) + "\n"


# ---- Sources in the project ----

def transistor_results(readme: str) -> tuple[str, list[str], list[list[str]]]:
    prose, header, rows = first_table(section(readme, "Results", "README"), "README results")
    if [cell.lower() for cell in header] != ["row", "limit", "figure", "netlist", "bench"]:
        raise DatasheetError(f"README results: unexpected columns {header}")
    kept = [row for row in rows if not row[2].startswith("not built")]
    return reflow(prose), header, kept


def results_row(readme: str, name: str) -> list[str]:
    """The Results table's row whose name, its first word, is `name`."""
    _, _, rows = transistor_results(readme)
    found = [row for row in rows if row[0].split()[:1] == [name]]
    if len(found) != 1:
        raise DatasheetError(f"README results: {len(found)} rows named {name}, one expected")
    return found[0]


def results_figure(readme: str, name: str, unit: str) -> float:
    """The first number of a Results row's figure, which must be given in `unit`."""
    figure = results_row(readme, name)[2]
    number = re.search(NUMBER, figure)
    if not number:
        raise DatasheetError(f"README results: row {name} gives no number ({figure!r})")
    given = re.match(r"\s+([^\s,;()]+)", figure[number.end():])
    if not given or given.group(1) != unit:
        raise DatasheetError(f"README results: row {name}'s figure {figure!r} is not in {unit}")
    return float(number.group())


def results_run(readme: str) -> str:
    """The run that made the Results table, as its paragraph names it."""
    prose, _, _ = transistor_results(readme)
    match = re.search(r"comes from one run, ([^()]+?)\s*\(", prose)
    if not match:
        raise DatasheetError("README results: the paragraph names no run")
    return match.group(1)


def layout_areas(readme: str) -> tuple[list[tuple[str, str]], str]:
    body = section(readme, "Results", "README")
    match = re.search(r"The drawn core:(.*?\))", " ".join(body.split()))
    if not match:
        raise DatasheetError("README results: no sentence giving the drawn core's areas")
    areas = re.findall(r"(pt_\w+) ([\d.]+) um2", match.group(1))
    run = re.search(r"\(([^()]*)\)\s*$", match.group(1))
    if len(areas) != 3 or not run:
        raise DatasheetError(f"README results: unparsed areas {match.group(1)!r}")
    return areas, run.group(1)


def flow_results(note: str) -> tuple[str, list[str], list[list[str]]]:
    prose, header, rows = first_table(section(note, "4. Results", "flow note"), "flow results")
    return reflow(prose), header, rows


def corners(limits: Path = LIMITS) -> dict[str, dict]:
    """The sign-off corners, in the order that the limits file gives them."""
    try:
        found = {corner["name"]: corner for corner in tomllib.loads(limits.read_text())["corner"]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as failure:
        raise DatasheetError(f"{limits}: no corners read ({failure})") from None
    if set(found) != set(sweep.CORNERS):
        raise DatasheetError(f"{limits}: corners {sorted(found)}, {list(sweep.CORNERS)} expected")
    return found


def corner_table(found: dict[str, dict]) -> str:
    passives = lambda c: ", ".join(sorted({c.get(k, "typical") for k in ("res", "cap", "hbt")}))
    return table(["corner", "MOS", "resistors, MIM, HBT", "VDD (V)", "temperature (C)"],
                 [[name, c["process"], passives(c), f"{c['vdd']:g}", f"{c['temp']:g}"]
                  for name, c in found.items()])


def open_rows(pending: str) -> list[str]:
    names = []
    for line in pending.splitlines():
        match = re.match(r"pertherm:spec:(\w+)\s", line)
        if match:
            names.append(match.group(1))
    return names


def analog_ports(netlist: str) -> list[str]:
    match = re.search(r"^\.subckt\s+pt_analog\s+(.*)$", netlist, re.M | re.I)
    if not match:
        raise DatasheetError("pt_analog.spice: no subcircuit pt_analog")
    return match.group(1).split()


def module_ports(rtl: str, name: str) -> list[str]:
    match = re.search(rf"module\s+{name}\s*\((.*?)\);", rtl, re.S)
    if not match:
        raise DatasheetError(f"{name}.sv: no module {name}")
    return re.findall(r"(?:input|output)\s+logic\s+(\w+)", match.group(1))


def logic_ports() -> list[str]:
    """Every port of the logic's modules: the chain's sequencer, its head and the single probe."""
    return [port for name in LOGIC_MODULES
            for port in module_ports((ROOT / "rtl" / f"{name}.sv").read_text(), name)]


def ctrl_constants(rtl: str) -> dict[str, int]:
    values = {}
    for name in CTRL_CONSTANTS:
        match = re.search(rf"localparam\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*;", rtl)
        if not match:
            raise DatasheetError(f"pt_ctrl.sv and pt_head.sv: no localparam {name}")
        values[name] = int(match.group(1))
    return values


def check_pins(text: str, ports: list[str]) -> None:
    """Every port of pt_analog and the logic's modules, and nothing else, in the pin tables."""
    listed = set()
    for body in re.split(r"\n(?=\| (?:pin|port) \|)", section(text, "2. Pins", "template"))[1:]:
        for line in body.splitlines()[2:]:
            if not line.startswith("|"):
                break
            listed.update(name.strip() for name in split_row(line)[0].split(","))
    missing, unknown = sorted(set(ports) - listed), sorted(listed - set(ports))
    if missing or unknown:
        raise DatasheetError(f"pin tables differ from the sources: missing {missing}, "
                             f"not ports {unknown}")


# ---- Noise bench ----

def noise_figures(run_dir: str | Path, corners=sweep.CORNERS) -> dict[str, dict[str, float]]:
    figures = {}
    for corner in corners:
        folder = Path(run_dir) / "spec" / "noise" / corner
        figures[corner] = noise.read_figures(folder / "run.log")
        figures[corner].update(noise.read_figures(folder / "post.log", noise.POST_FIGURES))
    return figures


def noise_table(figures: dict, found: dict[str, dict]) -> str:
    rows = []
    for corner, fig in figures.items():
        vdd, temp = found[corner]["vdd"], found[corner]["temp"]
        for name, label in (("lo", "low"), ("hi", "high")):
            rows.append([f"{corner} ({vdd:g} V, {temp:g} C)", label,
                         f"{fig[f'istarve_{name}_ua']:#.3g}", f"{fig[f'inoise_{name}_na']:#.3g}",
                         f"{fig[f'inoise_{name}_ppm']:.0f}", f"{fig[f'count_{name}']:.0f}",
                         f"{fig[f'count_noise_{name}_lsb']:.2f}",
                         f"{fig[f'temp_noise_{name}_c']:.3f}",
                         f"{fig[f'temp_noise_held_vdd_{name}_c']:.3f}"])
    return table(["corner", "range", "starve current (uA)", "current noise (nA rms)",
                  "relative (ppm)", "count, long window", "count noise (LSB rms)",
                  "temperature noise (C rms)", "at a held supply (C rms)"], rows)


# ---- Model figures ----

def model_ring_table(params: dict[str, dict]) -> str:
    rows = []
    for corner, p in params.items():
        f_lo = [float(temp_ring(p, 1.2, t, False)) for t in TABLE_TEMPS]
        f_hi = [float(temp_ring(p, 1.2, t, True)) for t in TABLE_TEMPS]
        f_r = [float(ref_ring(p, 1.2, t)) for t in TABLE_TEMPS]
        sens = 100 * (f_lo[2] - f_lo[0]) / 165.0 / f_lo[1]
        span = lambda values: " / ".join(f"{v / 1e6:.3g}" for v in values)
        rows.append([corner, span(f_lo), span(f_hi), span(f_r),
                     " / ".join(f"{h / l:.3f}" for h, l in zip(f_hi, f_lo)), f"{sens:.3f}"])
    return table(["corner", "low range (MHz)", "high range (MHz)", "reference ring (MHz)",
                  "range ratio", "sensitivity (%/K)"], rows).replace(
        "| corner |", "| corner, at -40 / 27 / 125 C |", 1)


def model_error_table(points: list[sweep.Point]) -> str:
    rows = []
    for corner in sweep.CORNERS:
        mine = [p for p in points if p.corner == corner]
        for hi, label in enumerate(("low", "high")):
            nominal, anywhere = sweep.worst(mine, hi, 1.2), sweep.worst(mine, hi)
            rows.append([corner, label, f"{nominal.error[hi]:+.3f} at {nominal.temp:g} C",
                         f"{anywhere.error[hi]:+.3f} at {anywhere.temp:g} C, "
                         f"{anywhere.vdd:.2f} V"])
    return table(["corner", "range", "worst error at 1.2 V (C)",
                  "worst error over 1.14 to 1.26 V (C)"], rows)


def agreement(path: Path = SWEEP_POINTS) -> tuple[str, str]:
    if not path.is_file():
        raise DatasheetError(f"{path}: no transistor points (make sweep)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Generated by pertherm/sweep.py"):
        raise DatasheetError(f"{path}: no generator line")
    match = re.search(r"from (the model bench's unseeded runs, .*?): model minus", lines[0])
    if not match:
        raise DatasheetError(f"{path}: the generator line names no run")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != sweep.POINT_COLUMNS:
        raise DatasheetError(f"{path}: columns {reader.fieldnames}, {sweep.POINT_COLUMNS} expected")
    worst: dict[str, tuple] = {}
    count = 0
    for row in reader:
        count += 1
        try:
            temp, vdd = float(row["temp_c"]), float(row["vdd_v"])
            for ring, key in (("low", "low_pct"), ("high", "high_pct"), ("reference", "ref_pct")):
                value = float(row[key])
                if row["corner"] not in worst or abs(value) > abs(worst[row["corner"]][0]):
                    worst[row["corner"]] = (value, ring, temp, vdd)
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: unparsed row {row}") from None
    if set(worst) != set(sweep.CORNERS) or count != len(sweep.CORNERS) * 6:
        raise DatasheetError(f"{path}: {count} points over {sorted(worst)}, six at every corner "
                             "expected")
    rows = [[corner, f"{worst[corner][0]:+.3f}", worst[corner][1],
             f"{worst[corner][2]:g} C, {worst[corner][3]:.2f} V"] for corner in sweep.CORNERS]
    return match.group(1), table(["corner", "worst difference (%)", "ring", "at"], rows)


def record_run(path: Path, name: str, heading: str) -> tuple[str, str]:
    """A generated record's text and the prose of its run section, on one line."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no {name} record (make {name})")
    text = path.read_text()
    if not text.startswith(f"<!-- Generated by pertherm/{name}.py"):
        raise DatasheetError(f"{path}: no generator line")
    return text, " ".join(section(text, heading, f"{name} record").split())


def accuracy(path: Path = ACCURACY) -> tuple[str, str]:
    """The run of the accuracy record and its worst errors: each nominal part by range, each
    mismatch sample over both ranges."""
    text, runs = record_run(path, "accuracy", "1. Runs")
    match = re.search(r"simulated on transistors by (.+?)\. The bias cell", runs)
    if not match:
        raise DatasheetError(f"{path}: the record names no run")
    _, header, rows = first_table(section(text, "2. Worst errors", "accuracy record"),
                                  "accuracy record")
    if header != ACCURACY_COLUMNS:
        raise DatasheetError(f"{path}: unexpected columns {header}")
    kept = [row for row in rows if (row[1] == "nominal") == (row[2] != "both")]
    corners_met = {row[0] for row in kept if row[1] == "nominal"}
    if corners_met != set(sweep.CORNERS):
        raise DatasheetError(f"{path}: nominal parts at {sorted(corners_met)}, "
                             f"{list(sweep.CORNERS)} expected")
    return match.group(1), table(header, kept)


def flag_text(count: int) -> str:
    return {0: "no flag bit differs", 1: "one flag bit differs"}.get(count,
                                                                      f"{count} flag bits differ")


def chain(path: Path = CHAIN) -> tuple[str, str]:
    """The two-probe run of the chain record, its heads' figures, and the scan plot's caption."""
    text, run = record_run(path, "chain", "1. Run")
    match = re.search(r"read through one scan_out by `(.+?)` \((.+?)\), in (\d+) s", run)
    if not match:
        raise DatasheetError(f"{path}: the record names no run")
    command, source, seconds = match.groups()
    frames = section(text, "2. Frames", "chain record")
    worst = re.search(r"The worst count error is ([0-9.]+) LSB, (within|outside)", frames)
    flags = re.search(r"and (\d+) flag bits differ", " ".join(frames.split()))
    if not worst or not flags or "Table 2:" not in frames:
        raise DatasheetError(f"{path}: the record gives no count errors")
    _, header, rows = first_table(frames.split("Table 2:", 1)[1], "chain record")
    want = ["head", "temperature (C)", "error (LSB)", "flag errors"]
    if any(name not in header for name in want) or header.count("error (LSB)") != 2:
        raise DatasheetError(f"{path}: unexpected columns {header}")
    err_t = header.index("error (LSB)")
    err_r = header.index("error (LSB)", err_t + 1)
    estimates = {}
    body = section(text, "3. Temperature estimates", "chain record")
    if "|" in body:
        _, est_header, est_rows = first_table(body, "chain record")
        if "estimate (C)" not in est_header:
            raise DatasheetError(f"{path}: unexpected columns {est_header}")
        estimates = {row[0]: row[est_header.index("estimate (C)")] for row in est_rows}
    kept = [[row[0], row[header.index("temperature (C)")], row[err_t], row[err_r],
             row[header.index("flag errors")], estimates.get(row[0], "none (flagged frame)")]
            for row in rows]
    prose = (f"The figure and the table below come from the chain record (Two-probe chain on "
             f"transistors, sections 1 to 3), made by `make chain`, which ran `{command}` on "
             f"{source} in {seconds} s. Both pt_analog were simulated in transistors at the "
             f"typical corner, with the bias cell, mirror and temperature ring from their "
             f"extracted layouts, and pt_ctrl with two pt_head ran in Icarus. Both frames were "
             f"decoded from the one scan stream. The worst count error is {worst.group(1)} LSB, "
             f"{worst.group(2)} the 1.5 LSB of the function rows, and "
             f"{flag_text(int(flags.group(1)))} from the conversion as started. Each estimate "
             f"is the estimator's, "
             f"from the head's own frame with the typical nominal part's calibration.")
    caption = f"transistors at typical, from `{command}` on {source}"
    return prose + "\n\n" + table(["head", "temperature (C)", "count_t error (LSB)",
                                     "count_r error (LSB)", "flag errors", "estimate (C)"],
                                    kept), caption


# ---- Plots ----

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(fig, path: Path) -> None:
    """A palette PNG, to keep each plot small in the repository."""
    from PIL import Image

    fig.savefig(path, metadata={"Software": None})
    pyplot().close(fig)
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    small.save(path, optimize=True)


def plot_rings(params: dict[str, dict], path: Path) -> None:
    from matplotlib.ticker import FuncFormatter

    plt = pyplot()
    temps = np.arange(-40.0, 125.1, 1.0)
    fig, ax = plt.subplots(figsize=PLOT_SIZE_IN, dpi=PLOT_DPI)
    for corner, p in params.items():
        colour = CORNER_COLOURS[corner]
        ax.plot(temps, temp_ring(p, 1.2, temps, False) / 1e6, color=colour, label=f"{corner} low")
        ax.plot(temps, temp_ring(p, 1.2, temps, True) / 1e6, color=colour, linestyle="--",
                label=f"{corner} high")
        ax.plot(temps, ref_ring(p, 1.2, temps) / 1e6, color=colour, linestyle=":",
                label=f"{corner} reference")
    ax.set_yscale("log")
    ax.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    ax.yaxis.set_minor_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    ax.tick_params(axis="y", which="both", labelsize=8)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("frequency at 1.2 V (MHz)")
    ax.set_xlim(-40, 125)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=6, ncol=3, loc="lower right")
    fig.tight_layout()
    save(fig, path)


def plot_errors(points: list[sweep.Point], path: Path) -> None:
    plt = pyplot()
    fig, axes = plt.subplots(1, len(sweep.CORNERS), figsize=PLOT_SIZE_IN, dpi=PLOT_DPI,
                             sharey=True)
    for ax, corner in zip(axes, sweep.CORNERS):
        mine = [p for p in points if p.corner == corner]
        temps = np.array(sorted({p.temp for p in mine}))
        colour = CORNER_COLOURS[corner]
        for hi, style, label in ((0, "-", "low"), (1, "--", "high")):
            grid = {(p.temp, round(p.vdd, 2)): p.error[hi] for p in mine}
            nominal = [grid[(t, 1.2)] for t in temps]
            low = [min(e for (tt, _), e in grid.items() if tt == t) for t in temps]
            high = [max(e for (tt, _), e in grid.items() if tt == t) for t in temps]
            ax.fill_between(temps, low, high, color=colour, alpha=0.10 + 0.08 * hi, linewidth=0)
            ax.plot(temps, nominal, color=colour, linestyle=style, linewidth=1.0,
                    label=f"{label} range")
        ax.axhline(0.0, color="black", linewidth=0.5)
        ax.set_title(corner, fontsize=9)
        ax.set_xlim(-40, 125)
        ax.set_xticks([-40, 0, 40, 80, 120])
        ax.set_xlabel("temperature (C)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, linewidth=0.3)
        ax.legend(fontsize=6, loc="upper left")
    axes[0].set_ylabel("estimate error (C)", fontsize=8)
    fig.tight_layout()
    save(fig, path)


# ---- Conversion time and energy ----

def ring_wait(constants: dict[str, int], start: str) -> int:
    """Clk cycles from an accepted start to ring_en's rise."""
    waits = {"power-down": constants["WAKE_CYCLES"] + 2, "ring-off": constants["RING_OFF_MIN"] + 2,
             "bias held": 2}
    if start not in waits:
        raise DatasheetError(f"no start '{start}', one of {list(waits)} expected")
    return waits[start]


def ring_run(constants: dict[str, int], window: int, drain: int) -> int:
    """Clk cycles from ring_en's rise to the end of busy, when ring_en falls."""
    return 1 + constants["SETTLE_CYCLES"] + window + drain + 2


def windows(constants: dict[str, int]) -> tuple[tuple[str, int], ...]:
    return (("short", constants["WIN_SHORT"]), ("long", constants["WIN_LONG"]))


def conversion_times(constants: dict[str, int]) -> str:
    labels = {"power-down": "from power-down", "ring-off": "as the previous one ends",
              "bias held": "bias held"}
    rows = []
    for name, cycles in windows(constants):
        for start in STARTS:
            low, high = (ring_wait(constants, start) + ring_run(constants, cycles, drain)
                         for drain in DRAIN_CYCLES)
            rows.append([f"{name} ({cycles} cycles)", labels[start], f"{low} to {high}"]
                        + [f"{low / mhz:.2f} to {high / mhz:.2f}" for mhz in CLOCKS_MHZ])
    return table(["window", "start", "clk cycles"]
                 + [f"at {mhz:g} MHz (us)" for mhz in CLOCKS_MHZ], rows)


def bias_phases(constants: dict[str, int], window: int, bias_on: bool,
                drain: int = DRAIN_CYCLES[1]) -> tuple[int, int]:
    """Clk cycles of one conversion with the bias up and the rings stopped, and with the rings
    running. Without bias_on the bias rises at the start and falls RING_OFF_MIN cycles after
    ring_en; with bias_on back to back, one period holds the gap from ring_en's fall to its
    next rise."""
    if bias_on:
        stopped = ring_wait(constants, "ring-off")
    else:
        stopped = ring_wait(constants, "power-down") + constants["RING_OFF_MIN"]
    return stopped, ring_run(constants, window, drain)


def conversion_energy(constants: dict[str, int], window: int, bias_on: bool, bias_ua: float,
                      sampling_ua: float, clk_mhz: float, vdd: float) -> float:
    """Energy of one conversion's analog blocks (nJ)."""
    stopped, running = bias_phases(constants, window, bias_on)
    return vdd * (bias_ua * stopped + sampling_ua * running) / clk_mhz * 1e-3


def energy_inputs(readme: str) -> dict[str, float]:
    """The bias and sampling currents of the Results table (uA): never a zero."""
    found = {"bias_ua": results_figure(readme, BIAS_ROW, CURRENT_UNIT),
             "sampling_ua": results_figure(readme, SAMPLING_ROW, CURRENT_UNIT)}
    for name, value in found.items():
        if not value > 0:
            raise DatasheetError(f"README results: {name} of {value} uA, a positive current "
                                 "expected")
    return found


def energy_table(constants: dict[str, int], bias_ua: float, sampling_ua: float,
                 vdd: float) -> str:
    rows = []
    for name, cycles in windows(constants):
        for bias_on, mode in ((False, "low, from power-down"), (True, "high, back to back")):
            stopped, running = bias_phases(constants, cycles, bias_on)
            energy = [conversion_energy(constants, cycles, bias_on, bias_ua, sampling_ua, mhz, vdd)
                      for mhz in CLOCKS_MHZ]
            rows.append([f"{name} ({cycles} cycles)", mode, stopped, running]
                        + [f"{value:#.3g}" for value in energy])
    return table(["window", "bias_on", "cycles at idd_bias", "cycles at idd_sampling_high"]
                 + [f"at {mhz:g} MHz (nJ)" for mhz in CLOCKS_MHZ], rows)


def power_table(readme: str) -> str:
    rows = []
    for name, quantity in POWER_ROWS:
        row = results_row(readme, name)
        rows.append([quantity, row[0], row[1], row[2], row[3]])
    return table(["quantity", "row", "limit", "figure", "netlist"], rows)


def current_text(readme: str, name: str, value: float) -> str:
    return f"{value:g} {CURRENT_UNIT} ({results_row(readme, name)[3]})"


# ---- Template ----

def fill(template: str, fields: dict[str, str]) -> str:
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
    if left:
        raise DatasheetError(f"template fields left unfilled: {', '.join(left)}")
    return text


def build(noise_dir: Path, noise_run: str, params_dir=None, out: Path = OUTPUT,
          template: Path = TEMPLATE, sweep_points: Path = SWEEP_POINTS,
          accuracy_record: Path = ACCURACY) -> None:
    text = template.read_text()
    readme, rtl = README.read_text(), CTRL_RTL.read_text() + HEAD_RTL.read_text()
    check_pins(text, analog_ports(ANALOG_NETLIST.read_text()) + logic_ports())
    constants = ctrl_constants(rtl)

    params_text = sweep.params_source(params_dir)
    params = {corner: sweep.corner_params(corner, params_dir) for corner in sweep.CORNERS}
    points = sweep.surface(params_dir)
    found = corners()
    figures = noise_figures(noise_dir)
    band = {round(fig["band_hi_hz"], 1) for fig in figures.values()}
    if len(band) != 1:
        raise DatasheetError(f"the noise runs disagree on their band: {sorted(band)} Hz")

    run_prose, header, rows = transistor_results(readme)
    results_name = results_run(readme)
    currents = energy_inputs(readme)
    vdd = found["typical"]["vdd"]
    flow_prose, flow_header, flow_rows = flow_results(FLOW_NOTE.read_text())
    areas, layout_run = layout_areas(readme)
    points_run, agreement_table = agreement(sweep_points)
    accuracy_run, accuracy_table = accuracy(accuracy_record)
    chain_run, chain_caption = chain()
    pending = open_rows(PENDING.read_text())
    if pending:
        names = ", ".join(pending[:-1]) + " and " + pending[-1] if len(pending) > 1 else pending[0]
        open_text = (f"The rows {names} are still open on the sign-off's pending list."
                     if len(pending) > 1 else f"The row {names} is still open on the sign-off's "
                     "pending list.")
    else:
        open_text = "No row is open on the sign-off's pending list."

    plot_rings(params, out.parent / RING_PLOT)
    plot_errors(points, out.parent / ERROR_PLOT)
    fields = {
        "GENERATED": "<!-- Generated by pertherm/datasheet.py (make datasheet) from "
                     "doc/datasheet.md.in; edit the template or the generator, not this file. -->",
        "PARAMS_SOURCE": params_text,
        "WINDOW_LONG_US": f"{constants['WIN_LONG'] * 20e-3:g}",
        "BAND_HI_KHZ": f"{band.pop() / 1e3:.2f}",
        "CONVERSION_TIME_TABLE": conversion_times(constants),
        "DRAIN_LONGEST": str(DRAIN_CYCLES[1]),
        "WAKE_US": f"{constants['WAKE_CYCLES'] * 10e-3:g}",
        "RESULTS_NAME": results_name,
        "POWER_TABLE": power_table(readme),
        "IDD_SAMPLING": current_text(readme, SAMPLING_ROW, currents["sampling_ua"]),
        "IDD_BIAS": current_text(readme, BIAS_ROW, currents["bias_ua"]),
        "TYPICAL_VDD": f"{vdd:g}",
        "BIAS_HELD_UW": f"{vdd * currents['bias_ua']:.3g}",
        "ENERGY_TABLE": energy_table(constants, currents["bias_ua"], currents["sampling_ua"], vdd),
        "TRANSISTOR_RUN": run_prose,
        "TRANSISTOR_TABLE": table(header, rows),
        "OPEN_ROWS": open_text,
        "FLOW_RUN": flow_prose,
        "FLOW_TABLE": table(flow_header, flow_rows),
        "MODEL_RING_TABLE": model_ring_table(params),
        "MODEL_ERROR_TABLE": model_error_table(points),
        "AGREEMENT_RUN": points_run,
        "AGREEMENT_TABLE": agreement_table,
        "ACCURACY_RUN": accuracy_run,
        "ACCURACY_TABLE": accuracy_table,
        "CHAIN_RUN": chain_run,
        "CHAIN_CAPTION": chain_caption,
        "LAYOUT_RUN": layout_run,
        "LAYOUT_TABLE": table(["cell", "area (um2)"], areas),
        "NOISE_RUN": f"the run `{noise_run}` on {tree_source()}",
        "NOISE_TABLE": noise_table(figures, found),
        "CORNER_TABLE": corner_table(found),
    }
    fields.update({name: str(value) for name, value in constants.items()})
    out.write_text(wrap(fill(text, fields)))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--noise", required=True, help="run folder of the noise bench")
    parser.add_argument("--noise-run", required=True,
                        help="the run that made the noise folder, as the datasheet names it")
    parser.add_argument("--params-dir", help="model parameter files, one a corner "
                        f"(default model/params, or {sweep.PARAMS_ENV})")
    parser.add_argument("--sweep-points", default=str(SWEEP_POINTS),
                        help="the transistor points that make sweep wrote")
    parser.add_argument("--accuracy", default=str(ACCURACY),
                        help="the accuracy record that make accuracy wrote")
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        build(Path(args.noise), args.noise_run, args.params_dir, Path(args.out),
              sweep_points=Path(args.sweep_points), accuracy_record=Path(args.accuracy))
    except (DatasheetError, sweep.SweepError, noise.NoiseError, FitError,
            estimator.EstimatorError, OSError) as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
