# ------------------------------------------------------------------------------------------
# test_mismatch_split.py   mismatch switched off outside one group
# ------------------------------------------------------------------------------------------
from pathlib import Path

from pertherm.mismatch_split import switch_off

CELLS = (Path(__file__).parent / "cases" / "mismatch_split_cells.spice").read_text()


def lines_with_switch(text):
    return [line.split()[0] for line in text.splitlines() if line.endswith("mm_ok=0")]


def test_whole_cell_kept():
    assert lines_with_switch(switch_off(CELLS, "pt_mirror", None)) == ["XMP1"]


def test_one_device_kept():
    assert lines_with_switch(switch_off(CELLS, "pt_mirror", {"X3"})) == ["X1", "XMP1"]


def test_other_elements_untouched():
    out = switch_off(CELLS, "pt_buf", None)
    assert "C1 VBN VSS 1f\n" in out
    assert lines_with_switch(out) == ["X1", "X3"]
