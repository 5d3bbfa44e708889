#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# rules.py   latch-up and wide-metal spacing measured on one GDS
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import sys

import klayout.db as db

# ---- Layers (GDS layer/datatype of the kit's layer table, sg13g2.lyp) -------------------
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
IND         = (27, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

# ---- Rules (the kit's KLayout deck and its default values) ------------------------------
# LU.b: every part of N+Activ in PWell within 20 um of a pSD-PWell tie
LU_B_UM = 20.0

# name, layer, line wider than (um), parallel run above (um), least space (um), kit rule
WIDE_RULES = [
    ("m1_wide",          METAL1,    0.30,  1.0, 0.22),   # M1.e
    ("m1_wide10",        METAL1,   10.0,  10.0, 0.60),   # M1.f
    ("m2_wide",          METAL2,    0.39,  1.0, 0.24),   # M2.e
    ("m2_wide10",        METAL2,   10.0,  10.0, 0.60),   # M2.f
    ("m3_wide",          METAL3,    0.39,  1.0, 0.24),   # M3.e
    ("m3_wide10",        METAL3,   10.0,  10.0, 0.60),   # M3.f
    ("m4_wide",          METAL4,    0.39,  1.0, 0.24),   # M4.e
    ("m4_wide10",        METAL4,   10.0,  10.0, 0.60),   # M4.f
    ("m5_wide",          METAL5,    0.39,  1.0, 0.24),   # M5.e
    ("m5_wide10",        METAL5,   10.0,  10.0, 0.60),   # M5.f
    ("topmetal2_wide",   TOPMETAL2, 5.0,  50.0, 5.00),   # TM2.bR, recommended in the kit
]

# The worst space is reported for pairs up to twice the rule apart; wider pairs are not listed.
WINDOW = 2.0

# Vertices of the disk that grows the ties. An inscribed 256-gon falls short of the circle by
# 0.008 % of the radius (1.5 nm at 20 um), so the worst distance errs on the long side.
DISK_POINTS = 256


class InputError(Exception):
    """The layout cannot be measured: never a pass."""


# ---- Input ------------------------------------------------------------------------------
def load(path: str, cell_name: str | None) -> tuple[db.Layout, db.Cell]:
    try:
        with open(path, "rb") as stream:
            magic = stream.read(4)
    except OSError as err:
        raise InputError(f"cannot open {path}: {err.strerror}") from err
    if magic != b"\x00\x06\x00\x02":
        raise InputError(f"{path} is not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise InputError(f"cannot read {path}: {err}") from err

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise InputError(f"{path} needs exactly one top cell or --cell (top cells: {names})")
    return layout, tops[0]


def flat(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ---- LU.b -------------------------------------------------------------------------------
def disk(radius: int) -> db.Polygon:
    angles = [2.0 * math.pi * k / DISK_POINTS for k in range(DISK_POINTS)]
    return db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
                       for angle in angles])


def grown(region: db.Region, radius: int) -> db.Region:
    """The region and every point within radius of it."""
    if radius == 0:
        return region

    # Each outline edge is swept by the disk on its own: Region.minkowski_sum gives the same
    # shape but takes 10 to 90 times longer on guard rings.
    circle = disk(radius)
    return region + db.Region([circle.minkowski_sum(edge, False) for edge in region.edges().each()])


def worst_tie_distance(nplus: db.Region, ties: db.Region) -> int:
    """Smallest radius (dbu) around the ties that covers every part of nplus."""
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latch_up(layout: db.Layout, cell: db.Cell) -> tuple[dict[str, float], int]:
    dbu = layout.dbu

    # N+ active and contacted substrate ties (the kit's nact_fet and ptap)
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    outside_pwell = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - flat(layout, cell, NSD_BLOCK) - outside_pwell).merged()
    ties = ((activ & psd) - outside_pwell).interacting(flat(layout, cell, CONT)).merged()

    figures = {"lu_b_nplus_areas": nplus.count(), "lu_b_ties": ties.count()}
    if nplus.is_empty():
        figures["lu_b_violations"] = 0
        return figures, 0

    far = nplus - grown(ties, round(LU_B_UM / dbu))
    violations = nplus.interacting(far).count()
    worst = worst_tie_distance(nplus, ties) * dbu if not ties.is_empty() else math.inf
    figures["lu_b_worst_um"] = worst
    figures["lu_b_violations"] = violations
    return figures, violations


# ---- Wide-line spacing ------------------------------------------------------------------
def wide_space(layout: db.Layout, cell: db.Cell) -> tuple[dict[str, float], int]:
    dbu = layout.dbu
    figures: dict[str, float] = {}
    total = 0
    for name, layer, width, run, space in WIDE_RULES:
        metal = flat(layout, cell, layer)
        candidates = metal - flat(layout, cell, IND) if layer == TOPMETAL2 else metal

        # wide part: what survives shrinking and regrowing by half the width, as the kit does
        half = round(width / 2 / dbu)
        wide = candidates.sized(-half).sized(half)

        # Shielding is off. With it on (the kit's setting), a wide line's own edge on the metal
        # layer hides it, so two wide lines facing each other are never measured.
        reach = round(WINDOW * space / dbu)
        pairs = metal.separation_check(wide, reach, False, db.Region.Euclidian, None,
                                       round(run / dbu) + 1, None, False)

        limit = round(space / dbu)
        markers = db.EdgePairs([pair for pair in pairs.each() if pair.distance() < limit])
        violations = markers.polygons().merged().count()
        figures[f"{name}_space_violations"] = violations
        if not pairs.is_empty():
            figures[f"{name}_space_worst_um"] = min(pair.distance() for pair in pairs.each()) * dbu
        total += violations
    return figures, total


# ---- Main -------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on one GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        layers = [ACTIV, PSD, NWELL, CONT] + [rule[1] for rule in WIDE_RULES]
        if all(flat(layout, cell, layer).is_empty() for layer in layers):
            raise InputError(f"{args.gds}: cell {cell.name} has no shape on any measured layer")
    except InputError as err:
        print(f"rules: {err}", file=sys.stderr)
        return 2

    latch_figures, latch_violations = latch_up(layout, cell)
    space_figures, space_violations = wide_space(layout, cell)
    for name, value in {**latch_figures, **space_figures}.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if latch_violations or space_violations else 0


if __name__ == "__main__":
    sys.exit(main())
