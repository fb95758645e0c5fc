import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import read_figures  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "read_figures.py"
VDD = 1.8
CYCLE = 160e-9
STEP = 25e-12


def pulse(time, fall, width=5e-9, edge=50e-12):
    """A 0-to-VDD pulse whose falling edge crosses VDD/2 at `fall`."""
    rise = fall - width
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((fall - time) / edge + 0.5, 0, 1)
    return VDD * np.minimum(up, down)


def write_run(path, skews_ps, gain=0.1, cycles=4, offset_mv=0.0, repeat_mv=0.0, idd=150e-6):
    """Two read frames of 2 warm-up and `cycles` read cycles.

    X steps by the read law (-,-,+,+ fast) times the skew term plus `offset_mv`, and by `repeat_mv`
    in every cycle alike.
    """
    frame = (2 + cycles) * CYCLE
    time = np.arange(0, 2 * frame + 50e-9, STEP)
    signals = {name: np.zeros_like(time) for name in read_figures.COLUMNS}
    signals["idd"][:] = idd
    law = [-1, -1, 1, 1] if cycles == 4 else [-1, 1]

    x = 0.0
    for read_index, skew_ps in enumerate(skews_ps):
        start = read_index * frame
        x = 0.3e-3 * (read_index + 1)
        sample_x0 = start + 2 * CYCLE - 20e-9
        signals["read"] += pulse(time, sample_x0)
        signals["x"][time >= start] = x
        for cycle in range(cycles):
            t_s = start + (2 + cycle) * CYCLE + 20e-9
            signals["en"] += pulse(time, t_s + 5e-9, width=15e-9)
            signals["phi_ref"] += pulse(time, t_s)
            signals["phi_channel"] += pulse(time, t_s + skew_ps * 1e-12)
            x += law[cycle] * (gain * 1e-3 * skew_ps + offset_mv * 1e-3) + repeat_mv * 1e-3
            signals["x"][time >= t_s + 40e-9] = x
            if cycle + 1 in (cycles // 2, cycles):
                signals["read"] += pulse(time, t_s + 135e-9)

    columns = []
    for name in read_figures.COLUMNS:
        columns += [time, signals[name]]
    np.savetxt(path, np.column_stack(columns))


def run(path, bench="detect_fast", cycles=4):
    time, signals = read_figures.load(path)
    return read_figures.figures(read_figures.reads(time, signals, VDD, cycles), bench, cycles)


def test_gain_and_sign(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, [2.0, -2.0], gain=0.1)
    result = run(path)
    assert result["gain"] == pytest.approx(0.1, rel=0.02)
    assert result["sign_ok"] == 1
    assert result["skew_a_ps"] == pytest.approx(2.0, abs=0.02)
    assert result["idd_ua"] == pytest.approx(150, rel=1e-3)


def test_reads_in_either_order(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, [-2.0, 2.0], gain=0.07)
    result = run(path)
    assert result["gain"] == pytest.approx(0.07, rel=0.02)
    assert result["sign_ok"] == 1


def test_swapped_sign_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, [2.0, -2.0], gain=-0.1)
    result = run(path)
    assert result["gain"] == pytest.approx(-0.1, rel=0.02)
    assert result["sign_ok"] == 0


def test_slow_reads(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, [2.0, -2.0], gain=0.12, cycles=2)
    result = run(path, bench="detect_slow", cycles=2)
    assert result["gain"] == pytest.approx(0.12, rel=0.02)


def test_zero_skew_residue(tmp_path):
    # an error in every cycle alike cancels in the read; one that follows the read law shows as skew
    path = tmp_path / "run.dat"
    write_run(path, [0.0, 2.0], gain=0.1, offset_mv=0.5, repeat_mv=3.0)
    result = run(path, bench="zero_fast")
    assert result["gain"] == pytest.approx(0.1, rel=0.02)
    assert result["residue_ps"] == pytest.approx(5.0, rel=0.02)


def test_zero_skew_picks_the_zero_read_in_either_order(tmp_path):
    first, second = tmp_path / "a.dat", tmp_path / "b.dat"
    write_run(first, [0.0, 2.0], offset_mv=0.05)
    write_run(second, [2.0, 0.0], offset_mv=0.05)
    assert run(first, "zero_fast")["residue_ps"] == pytest.approx(0.5, rel=0.05)
    assert run(second, "zero_fast")["residue_ps"] == pytest.approx(0.5, rel=0.05)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "detect_fast", str(tmp_path / "none.dat"),
                             "--cycles", "4", "--vdd", "1.8"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "gain" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 2\n3 4 five\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "detect_fast", str(path),
                             "--cycles", "4", "--vdd", "1.8"], capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_strobe_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, [2.0, -2.0])
    data = np.loadtxt(path)
    data[:, 3] = 0.0
    np.savetxt(path, data)
    with pytest.raises(read_figures.DataError):
        run(path)


def test_no_injection_read_as_charge(tmp_path):
    # 1 mV of read is 15 aC on each 30 fF feedback cap
    path = tmp_path / "run.dat"
    write_run(path, [0.0, 0.0], gain=0.1, offset_mv=0.25, repeat_mv=2.0)
    result = run(path, bench="no_injection")
    assert result["read_a_ac"] == pytest.approx(15.0, rel=0.02)
    assert result["read_b_ac"] == pytest.approx(15.0, rel=0.02)
