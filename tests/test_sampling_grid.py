import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import read_figures  # noqa: E402


def generate(tmp_path):
    out = tmp_path / "grid.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts/sampling_grid.py"), "--out", str(out)], check=True)
    return out


def test_committed_grid_is_the_generator_output(tmp_path):
    assert generate(tmp_path).read_text() == (ROOT / "benches/common/sampling_grid.spice").read_text()


def points_of(text, name):
    block = text.replace("\n+", " ").split(f".subckt {name} ")[1]
    values = block[block.index("pwl(") + 4:block.index(" td=")].split()
    return [int(value[:-1]) for value in values[0::2]]


@pytest.mark.parametrize("name, slots, cycles", [
    ("sampling_grid_fast", 1, (3, 4, 5, 6, 9, 10, 11, 12)),
    ("sampling_grid_slow", 4, (3, 4, 7, 8)),
])
def test_windows_of_the_judged_cycles_on_odd_picoseconds(tmp_path, name, slots, cycles):
    text = generate(tmp_path).read_text()
    times = points_of(text, name)[1:]
    assert all(time % 2 == 1 for time in times)
    windows = read_figures.grid_windows(tmp_path / "grid.spice", name)
    assert len(windows) == len(cycles)
    for (start, stop), cycle in zip(windows, cycles):
        t_s = (80 + 160 * slots * cycle) * 1e-9
        # the sampling edges cross at about t_s + 0.28 ns at tt and t_s + 0.40 ns at ss_n40C_1v62
        assert start == pytest.approx(t_s + 0.051e-9, abs=1e-15)
        assert stop == pytest.approx(t_s + 0.551e-9, abs=1e-15)
        read_figures.check_on_grid([t_s + 0.28e-9, t_s + 0.40e-9], [(start, stop)])
    inside = [time for time in times if windows[0][0] <= time * 1e-12 <= windows[0][1] + 1e-15]
    assert all(b - a == 2 for a, b in zip(inside, inside[1:]))
