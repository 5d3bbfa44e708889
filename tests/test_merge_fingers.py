# ------------------------------------------------------------------------------------------
# test_merge_fingers.py   parallel fingers of an extracted netlist joined
# ------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

from pertherm.merge_fingers import NetlistError, merge_netlist

CASE = (Path(__file__).parent / "cases" / "merge_fingers_cell.spice").read_text()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def param(fields, key):
    return next(float(f.split("=")[1]) for f in fields if f.startswith(key + "="))


def test_reversed_fingers_join_with_their_areas():
    out = devices(merge_netlist(CASE, "test"))
    joined = out["X0"]
    assert joined[1:5] == ["A", "G", "VDD", "VDD"]
    assert param(joined, "w") == pytest.approx(0.6e-6)
    assert param(joined, "ng") == 2
    assert param(joined, "ad") == pytest.approx(57e-15 + 43e-15)
    assert param(joined, "as") == pytest.approx(0.1e-12)
    assert param(joined, "pd") == pytest.approx(0.68e-6 + 0.32e-6)


def test_series_and_other_length_stay_apart():
    out = devices(merge_netlist(CASE, "test"))
    assert sorted(out) == ["X0", "X2", "X3"]
    assert param(out["X3"], "l") == pytest.approx(0.26e-6)


def test_capacitance_kept():
    assert "Cw0 A VDD 1.5e-15" in merge_netlist(CASE, "test")


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        merge_netlist(CASE.replace("w=0.3u l=0.26u", "w=0.3q l=0.26u"), "test")


def test_empty_or_unknown_instance_fails():
    with pytest.raises(NetlistError):
        merge_netlist("* nothing\n", "test")
    with pytest.raises(NetlistError):
        merge_netlist(CASE.replace("Cw0 A VDD 1.5e-15", "X9 A B res 1k"), "test")
