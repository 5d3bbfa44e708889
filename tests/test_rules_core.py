# ------------------------------------------------------------------------------------------
# test_rules_core.py   LU.b and wide-metal spacing on the drawn core
# ------------------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ["pt_bias", "pt_mirror", "pt_tring"]


@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_cell_meets_rules(cell):
    gds = ROOT / "build" / "extracted" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds.relative_to(ROOT)} is missing: run `make layout` first")

    run = subprocess.run([sys.executable, "-m", "pertherm.rules", str(gds), "--cell", cell],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert run.returncode == 0, run.stdout + run.stderr

    # every drawn cell holds NMOS, so an empty N+ layer means the layers were not found
    assert int(figures["lu_b_nplus_areas"]) > 0
    assert float(figures["lu_b_worst_um"]) <= 20.0
    violations = {name: value for name, value in figures.items() if name.endswith("_violations")}
    assert len(violations) == 12
    assert all(value == "0" for value in violations.values()), violations
