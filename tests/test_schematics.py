import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["inj_net", "sw_array", "int_caps", "ota", "bias"]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_matches_its_generator(cell, tmp_path):
    drawn = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(ROOT / "cells/gen" / f"{cell}.py"), str(drawn)], check=True)
    assert drawn.read_text() == (ROOT / "cells" / f"{cell}.sch").read_text()
