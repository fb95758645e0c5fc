import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_grid_is_the_generator_output(tmp_path):
    out = tmp_path / "grid.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts/sampling_grid.py"), "--out", str(out)], check=True)
    assert out.read_text() == (ROOT / "benches/common/sampling_grid.spice").read_text()


def test_grid_points_are_two_ps_apart_on_odd_picoseconds_after_the_delay(tmp_path):
    out = tmp_path / "grid.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts/sampling_grid.py"), "--out", str(out)], check=True)
    text = out.read_text().replace("\n+", " ")
    body = text[text.index("pwl(") + 4:text.index(" r=0")]
    values = body.split()
    times = [int(t[:-1]) for t in values[2:-2:2]]
    assert times[0] == 79700 and times[-1] == 80200
    assert all(b - a == 2 for a, b in zip(times, times[1:]))
    assert "td={shift+351p}" in text
    # 79.700 ns + 0.351 ns puts the first point at 80.051 ns
    assert (times[0] + 351) % 2 == 1
