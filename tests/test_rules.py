# ------------------------------------------------------------------------------------------
# test_rules.py   known answers of pertherm.rules on drawn layouts
# ------------------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pertherm import rules
from pertherm.rules import ACTIV, CONT, IND, METAL1, METAL2, METAL3, METAL4, METAL5, NSD_BLOCK
from pertherm.rules import NWELL, PSD, PWELL_BLOCK, TOPMETAL2

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE_UM = 0.005


# ---- Drawing and running ----------------------------------------------------------------
def draw(path, shapes, child_shapes=(), child_offsets=()):
    """Write a GDS (1 nm grid) of (layer, x1, y1, x2, y2) boxes in um, optionally with a child."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("CHILD")
        for layer, *box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for dx, dy in child_offsets:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))
    layout.write(str(path))
    return path


def measure(path, capsys, *options):
    status = rules.main([str(path), *options])
    out = capsys.readouterr()
    figures = {}
    for line in out.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, out.err


def check(tmp_path, capsys, shapes, **drawing):
    return measure(draw(tmp_path / "case.gds", shapes, **drawing), capsys)


def tie(x1, y1, x2, y2):
    """P+ active with a contact in its middle."""
    xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
    contact = (CONT, xm - 0.08, ym - 0.08, xm + 0.08, ym + 0.08)
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2), contact]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# ---- Layer numbers against the kit ------------------------------------------------------
def test_layers_match_kit_layer_table():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"
    text = (kit / "sg13g2.lyp").read_text()
    table = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text))
    expected = {"Activ.drawing": ACTIV, "Cont.drawing": CONT, "nSD.block": NSD_BLOCK,
                "pSD.drawing": PSD, "NWell.drawing": NWELL, "PWell.block": PWELL_BLOCK,
                "IND.drawing": IND, "Metal1.drawing": METAL1, "Metal2.drawing": METAL2,
                "Metal3.drawing": METAL3, "Metal4.drawing": METAL4, "Metal5.drawing": METAL5,
                "TopMetal2.drawing": TOPMETAL2}
    for name, layer in expected.items():
        assert table[name] == f"{layer[0]}/{layer[1]}", name


# ---- Clean layout -----------------------------------------------------------------------
def test_clean_layout_passes(tmp_path, capsys):
    shapes = tie(0, 0, 1, 1) + nplus(3, 0, 5, 1) + [
        (METAL1, 0, 3, 0.5, 8), (METAL1, 0.75, 3, 0.95, 8),
        (METAL2, 0, 10, 0.5, 15), (METAL2, 0.8, 10, 1.0, 15),
    ]
    status, fig, err = check(tmp_path, capsys, shapes)
    assert status == 0, err
    assert fig["lu_b_nplus_areas"] == 1
    assert fig["lu_b_ties"] == 1
    assert fig["lu_b_violations"] == 0
    assert abs(fig["lu_b_worst_um"] - 4.0) < TOLERANCE_UM
    assert abs(fig["m1_wide_space_worst_um"] - 0.25) < TOLERANCE_UM
    assert abs(fig["m2_wide_space_worst_um"] - 0.30) < TOLERANCE_UM
    assert all(fig[name] == 0 for name in fig if name.endswith("_violations"))


# ---- LU.b -------------------------------------------------------------------------------
# The tie is the unit square at the origin. Each N+ area's far edge sets the worst distance.
@pytest.mark.parametrize("far, status", [(19.9, 0), (20.1, 1)])
def test_lu_b_straight(tmp_path, capsys, far, status):
    got, fig, _ = check(tmp_path, capsys, tie(0, 0, 1, 1) + nplus(far + 1 - 0.5, 0, far + 1, 1))
    assert got == status
    assert abs(fig["lu_b_worst_um"] - far) < TOLERANCE_UM
    assert fig["lu_b_violations"] == status


# far corner at (12, 16) x scale from the tie's corner: Euclidean 20 x scale, never 16 or 28
@pytest.mark.parametrize("scale, status", [(0.995, 0), (1.005, 1)])
def test_lu_b_diagonal_is_euclidean(tmp_path, capsys, scale, status):
    x, y = 1 + 12 * scale, 1 + 16 * scale
    got, fig, _ = check(tmp_path, capsys, tie(0, 0, 1, 1) + nplus(x - 0.5, y - 0.5, x, y))
    assert got == status
    assert abs(fig["lu_b_worst_um"] - 20 * scale) < TOLERANCE_UM


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_lu_b_worst_of_two_areas(tmp_path, capsys, order):
    near = nplus(-9, 0, -8, 1)            # 9 um from the tie
    far = nplus(13, 0, 15, 1)             # 14 um from the tie
    areas = near + far if order == "near_first" else far + near
    status, fig, _ = check(tmp_path, capsys, tie(0, 0, 1, 1) + areas)
    assert status == 0
    assert fig["lu_b_nplus_areas"] == 2
    assert abs(fig["lu_b_worst_um"] - 14.0) < TOLERANCE_UM


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_lu_b_counts_only_the_far_area(tmp_path, capsys, order):
    near = nplus(-9, 0, -8, 1)
    far = nplus(20, 0, 22, 1)             # 21 um from the tie
    areas = near + far if order == "near_first" else far + near
    status, fig, _ = check(tmp_path, capsys, tie(0, 0, 1, 1) + areas)
    assert status == 1
    assert fig["lu_b_violations"] == 1
    assert abs(fig["lu_b_worst_um"] - 21.0) < TOLERANCE_UM


def test_lu_b_nearest_tie_counts(tmp_path, capsys):
    shapes = tie(0, 0, 1, 1) + tie(40, 0, 41, 1) + nplus(24, 0, 25, 1)
    status, fig, _ = check(tmp_path, capsys, shapes)
    assert status == 0
    assert abs(fig["lu_b_worst_um"] - 16.0) < TOLERANCE_UM


def test_lu_b_long_area_measured_at_its_far_end(tmp_path, capsys):
    # one N+ strip starting 2 um from the tie and ending 22 um from it
    status, fig, _ = check(tmp_path, capsys, tie(0, 0, 1, 1) + nplus(3, 0, 23, 1))
    assert status == 1
    assert abs(fig["lu_b_worst_um"] - 22.0) < TOLERANCE_UM


@pytest.mark.parametrize("spoiler", [
    "no_contact", "tie_in_nwell", "tie_in_pwell_block",
])
def test_lu_b_tie_that_does_not_count(tmp_path, capsys, spoiler):
    good = tie(0, 0, 1, 1)
    bad = {"no_contact": [(ACTIV, 24, 0, 25, 1), (PSD, 24, 0, 25, 1)],
           "tie_in_nwell": tie(24, 0, 25, 1) + [(NWELL, 23, -1, 26, 2)],
           "tie_in_pwell_block": tie(24, 0, 25, 1) + [(PWELL_BLOCK, 23, -1, 26, 2)]}[spoiler]
    status, fig, _ = check(tmp_path, capsys, good + bad + nplus(28, 0, 30, 1))
    assert status == 1
    assert fig["lu_b_ties"] == 1
    assert abs(fig["lu_b_worst_um"] - 29.0) < TOLERANCE_UM


@pytest.mark.parametrize("cover", [NWELL, PSD, NSD_BLOCK, PWELL_BLOCK])
def test_lu_b_active_that_is_not_nplus(tmp_path, capsys, cover):
    shapes = tie(0, 0, 1, 1) + nplus(40, 0, 42, 1) + [(cover, 39, -1, 43, 2)]
    status, fig, _ = check(tmp_path, capsys, shapes)
    assert status == 0
    assert fig["lu_b_nplus_areas"] == 0
    assert fig["lu_b_violations"] == 0


def test_lu_b_without_any_tie_fails(tmp_path, capsys):
    status, fig, _ = check(tmp_path, capsys, nplus(0, 0, 1, 1))
    assert status == 1
    assert fig["lu_b_ties"] == 0
    assert fig["lu_b_violations"] == 1


def test_lu_b_flattens_hierarchy(tmp_path, capsys):
    # the child holds the tie; its second placement is 20.5 um from the N+ area's far edge
    status, fig, _ = check(tmp_path, capsys, nplus(100, 0, 101, 1),
                           child_shapes=tie(0, 0, 1, 1), child_offsets=[(0, 0), (79.5, 0)])
    assert status == 1
    assert fig["lu_b_ties"] == 2
    assert abs(fig["lu_b_worst_um"] - 20.5) < TOLERANCE_UM


# ---- Wide-line spacing ------------------------------------------------------------------
# figure prefix, layer, wide line, narrow line, space, run, line of exactly the rule's width
RULES = {
    "m1_wide":        (METAL1,    0.31,  0.20, 0.22,  1.0, 0.30),
    "m2_wide":        (METAL2,    0.40,  0.20, 0.24,  1.0, 0.39),
    "m3_wide":        (METAL3,    0.40,  0.20, 0.24,  1.0, 0.39),
    "m4_wide":        (METAL4,    0.40,  0.20, 0.24,  1.0, 0.39),
    "m5_wide":        (METAL5,    0.40,  0.20, 0.24,  1.0, 0.39),
    "m1_wide10":      (METAL1,   10.01,  0.20, 0.60, 10.0, 10.0),
    "m3_wide10":      (METAL3,   10.01,  0.20, 0.60, 10.0, 10.0),
    "topmetal2_wide": (TOPMETAL2, 5.01,  2.00, 5.00, 50.0, 5.0),
}


def pair(layer, wide, narrow, space, run, length=None):
    """A wide line from x = 0 leftwards and a narrow one at the given space, overlapping by run."""
    length = length or run + 4
    return [(layer, -wide, 0, 0, length), (layer, space, 2, space + narrow, 2 + run)]


@pytest.mark.parametrize("name", RULES)
@pytest.mark.parametrize("offset, status", [(-0.01, 1), (0.01, 0)])
def test_wide_space_threshold(tmp_path, capsys, name, offset, status):
    layer, wide, narrow, space, run, _ = RULES[name]
    got, fig, _ = check(tmp_path, capsys, pair(layer, wide, narrow, space + offset, run + 0.5))
    assert got == status
    assert fig[f"{name}_space_violations"] == status
    assert abs(fig[f"{name}_space_worst_um"] - (space + offset)) < TOLERANCE_UM


@pytest.mark.parametrize("name", RULES)
def test_narrow_lines_at_small_space_pass(tmp_path, capsys, name):
    layer, _, narrow, space, run, rule_width = RULES[name]
    got, fig, _ = check(tmp_path, capsys, pair(layer, rule_width, narrow, space - 0.02, run + 0.5))
    assert got == 0
    assert fig[f"{name}_space_violations"] == 0
    assert f"{name}_space_worst_um" not in fig


@pytest.mark.parametrize("name", RULES)
@pytest.mark.parametrize("run_offset, status", [(-0.1, 0), (0.1, 1)])
def test_wide_space_needs_parallel_run(tmp_path, capsys, name, run_offset, status):
    layer, wide, narrow, space, run, _ = RULES[name]
    got, fig, _ = check(tmp_path, capsys, pair(layer, wide, narrow, space - 0.02, run + run_offset,
                                               length=run + 4))
    assert got == status
    assert fig[f"{name}_space_violations"] == status


@pytest.mark.parametrize("name", ["m1_wide", "m4_wide", "m1_wide10", "topmetal2_wide"])
@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_wide_space_worst_of_two(tmp_path, capsys, name, order):
    layer, wide, narrow, space, run, _ = RULES[name]
    length = run + 4
    near, far = space + 0.02, space + 0.05
    left = (layer, -wide - near - narrow, 1, -wide - near, 1 + run + 1)
    right = (layer, far, 1, far + narrow, 1 + run + 1)
    if order == "far_first":
        left = (layer, -wide - far - narrow, 1, -wide - far, 1 + run + 1)
        right = (layer, near, 1, near + narrow, 1 + run + 1)
    got, fig, _ = check(tmp_path, capsys, [(layer, -wide, 0, 0, length), left, right])
    assert got == 0
    assert abs(fig[f"{name}_space_worst_um"] - near) < TOLERANCE_UM


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_wide_space_counts_each_violation(tmp_path, capsys, order):
    near, far = 0.20, 0.21
    spaces = (near, far) if order == "near_first" else (far, near)
    shapes = [(METAL1, 0, 0, 1, 5), (METAL1, -spaces[0] - 0.2, 1, -spaces[0], 4),
              (METAL1, 1 + spaces[1], 1, 1 + spaces[1] + 0.2, 4)]
    got, fig, _ = check(tmp_path, capsys, shapes)
    assert got == 1
    assert fig["m1_wide_space_violations"] == 2
    assert abs(fig["m1_wide_space_worst_um"] - near) < TOLERANCE_UM


# The kit's own deck (KLayout 0.30, shielded) passes this pair.
def test_two_wide_lines_are_one_violation(tmp_path, capsys):
    got, fig, _ = check(tmp_path, capsys, pair(METAL2, 0.5, 0.5, 0.23, 2.0))
    assert got == 1
    assert fig["m2_wide_space_violations"] == 1


def test_topmetal2_inductor_is_not_a_wide_line(tmp_path, capsys):
    shapes = pair(TOPMETAL2, 5.01, 2.0, 4.0, 51.0) + [(IND, -10, -1, -1, 60)]
    got, fig, _ = check(tmp_path, capsys, shapes)
    assert got == 0
    assert fig["topmetal2_wide_space_violations"] == 0


def test_other_layers_are_not_mixed(tmp_path, capsys):
    # a wide Metal1 line beside a narrow Metal2 one
    shapes = [(METAL1, -1, 0, 0, 5), (METAL2, 0.1, 1, 0.3, 4)]
    got, fig, _ = check(tmp_path, capsys, shapes)
    assert got == 0
    assert "m1_wide_space_worst_um" not in fig


# ---- Input that cannot be measured ------------------------------------------------------
def test_missing_file(tmp_path, capsys):
    status, fig, err = measure(tmp_path / "absent.gds", capsys)
    assert status == 2
    assert fig == {}
    assert "cannot open" in err


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nthis is text, not a stream\n" * 20)
    status, fig, err = measure(path, capsys)
    assert status == 2
    assert fig == {}


def test_truncated_gds(tmp_path, capsys):
    path = draw(tmp_path / "cut.gds", tie(0, 0, 1, 1))
    path.write_bytes(path.read_bytes()[:60])
    status, _, _ = measure(path, capsys)
    assert status == 2


def test_empty_layout(tmp_path, capsys):
    status, fig, err = check(tmp_path, capsys, [])
    assert status == 2
    assert fig == {}


def test_only_unmeasured_layers(tmp_path, capsys):
    status, _, _ = check(tmp_path, capsys, [((63, 0), 0, 0, 1, 1)])
    assert status == 2


def test_two_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    for name, x in (("A", 0), ("B", 30)):
        cell = layout.create_cell(name)
        for layer, *box in nplus(x, 0, x + 1, 1):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert measure(path, capsys)[0] == 2
    assert measure(path, capsys, "--cell", "C")[0] == 2
    status, fig, _ = measure(path, capsys, "--cell", "B")
    assert status == 1
    assert fig["lu_b_nplus_areas"] == 1


def test_exit_status_of_the_command(tmp_path):
    clean = draw(tmp_path / "clean.gds", tie(0, 0, 1, 1) + nplus(3, 0, 4, 1))
    far = draw(tmp_path / "far.gds", tie(0, 0, 1, 1) + nplus(30, 0, 31, 1))
    statuses = [subprocess.run([sys.executable, "-m", "pertherm.rules", str(path)], cwd=ROOT,
                               capture_output=True).returncode
                for path in (clean, far, tmp_path / "absent.gds")]
    assert statuses == [0, 1, 2]
