import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import read_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "read_figures.py"
GRID = f"{ROOT / 'benches/common/sampling_grid.spice'}:sampling_grid_fast"
VDD = 1.8
CYCLE = 160e-9
STEP = 25e-12
TAP_LEVEL = 0.45
STEP_V = 0.08
SLOPE = 30e6


def pulse(time, fall, width=5e-9, edge=50e-12):
    """A 0-to-VDD pulse whose falling edge crosses VDD/2 at `fall`."""
    rise = fall - width
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((fall - time) / edge + 0.5, 0, 1)
    return VDD * np.minimum(up, down)


def ramp(time, centre, direction):
    """Common-mode step of STEP_V at SLOPE, centred on `centre`, going up for direction +1."""
    return direction * np.clip((time - centre) * SLOPE, -STEP_V / 2, STEP_V / 2)


def write_run(path, skews_ps, gain=0.1, cycles=4, chop_mv=0.0, repeat_mv=0.0, idd=150e-6,
              late_ns=0.0, drift_uv=0.0):
    """Read frames of a reset cycle, a warm-up cycle and `cycles` read cycles.

    X steps by the skew term and `repeat_mv` in every read cycle alike, and by `chop_mv` with
    alternating sign. The taps ramp through t_s, their ramp centred `late_ns` after it, and every
    tap level moves by `drift_uv` a cycle.
    """
    frame = (2 + cycles) * CYCLE
    total = len(skews_ps) * frame
    time = np.arange(0, total + 100e-9, STEP)
    signals = {name: np.zeros_like(time) for name in read_figures.COLUMNS}
    signals["idd"][:] = idd
    signals["tap_r"][:] = TAP_LEVEL
    signals["sum_p"][:] = TAP_LEVEL
    signals["sum_n"][:] = TAP_LEVEL

    # taps alternate their ramp direction in every cycle
    for index in range(int(total / CYCLE) + 1):
        t_s = index * CYCLE + 60e-9
        direction = 1 if index % 2 == 0 else -1
        window = (time >= t_s - CYCLE / 2) & (time < t_s + CYCLE / 2)
        signals["tap_r"][window] += ramp(time[window], t_s + late_ns * 1e-9, direction)
    signals["tap_r"] += drift_uv * 1e-6 * time / CYCLE
    signals["tap_f"] = signals["tap_r"].copy()

    x = 0.0
    for read_index, skew_ps in enumerate(skews_ps):
        start = read_index * frame
        x = 0.3e-3 * (read_index + 1)
        signals["x"][time >= start + 55e-9] = x
        for cycle in range(2 + cycles):
            t_s = start + cycle * CYCLE + 60e-9
            signals["en"] += pulse(time, t_s + 10e-9, width=25e-9)
            signals["phi_ref"] += pulse(time, t_s)
            signals["phi_channel"] += pulse(time, t_s + skew_ps * 1e-12)
            if cycle >= 2:
                x += gain * 1e-3 * skew_ps + chop_mv * 1e-3 * (-1) ** cycle + repeat_mv * 1e-3
                signals["x"][time >= t_s + 40e-9] = x
            if cycle in (1, cycles + 1):
                signals["read"] += pulse(time, t_s + 140e-9)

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
    assert result["read_a_mv"] == pytest.approx(0.8, rel=0.02)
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


def test_offset_larger_than_the_signal_fails_the_sign(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, [2.0, -2.0], gain=0.1, repeat_mv=0.3)
    result = run(path)
    assert result["sign_ok"] == 0
    assert result["residue_tone_ps"] == pytest.approx(3.0, rel=0.02)


def test_slow_reads(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, [2.0, -2.0], gain=0.12, cycles=2)
    result = run(path, bench="detect_slow", cycles=2)
    assert result["gain"] == pytest.approx(0.12, rel=0.02)


def test_chopped_offset_cancels_and_a_repeated_error_reads_as_skew(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, [0.0, 2.0], gain=0.1, chop_mv=5.0, repeat_mv=0.5)
    result = run(path, bench="zero_fast")
    assert result["gain"] == pytest.approx(0.1, rel=0.02)
    assert result["residue_ps"] == pytest.approx(5.0, rel=0.02)


def test_zero_skew_picks_the_zero_read_in_either_order(tmp_path):
    first, second = tmp_path / "a.dat", tmp_path / "b.dat"
    write_run(first, [0.0, 2.0], repeat_mv=0.05)
    write_run(second, [2.0, 0.0], repeat_mv=0.05)
    assert run(first, "zero_fast")["residue_ps"] == pytest.approx(0.5, rel=0.05)
    assert run(second, "zero_fast")["residue_ps"] == pytest.approx(0.5, rel=0.05)


def test_tap_offset_by_direction(tmp_path):
    # ramps centred 0.1 ns after t_s: the tap is 3 mV short of its mean when rising, over it when falling
    path = tmp_path / "run.dat"
    write_run(path, [2.0, -2.0], late_ns=0.1)
    result = run(path)
    assert result["delta_rise_mv"] == pytest.approx(-3.0, rel=0.05)
    assert result["delta_fall_mv"] == pytest.approx(3.0, rel=0.05)
    assert result["slope_rise_mv_ns"] == pytest.approx(30.0, rel=0.02)
    assert result["slope_fall_mv_ns"] == pytest.approx(-30.0, rel=0.02)
    assert result["slope_mismatch_pct"] == pytest.approx(0.0, abs=0.01)


def test_tap_drift_per_cycle(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, [2.0, -2.0], drift_uv=40.0)
    assert run(path)["tap_step_uv"] == pytest.approx(40.0, rel=0.05)
    still = tmp_path / "still.dat"
    write_run(still, [2.0, -2.0])
    assert run(still)["tap_step_uv"] < 1.0


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "detect_fast", str(tmp_path / "none.dat"),
                             "--cycles", "4", "--vdd", "1.8", "--grid", GRID],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "gain" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 2\n3 4 five\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "detect_fast", str(path),
                             "--cycles", "4", "--vdd", "1.8", "--grid", GRID],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_strobe_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, [2.0, -2.0])
    data = np.loadtxt(path)
    data[:, 3] = 0.0
    np.savetxt(path, data)
    with pytest.raises(read_figures.DataError):
        run(path)


def test_wrong_cycle_count_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, [2.0, -2.0], cycles=4)
    with pytest.raises(read_figures.DataError):
        run(path, cycles=2)


def test_no_injection_read_as_charge(tmp_path):
    # 1 mV of read is 15 aC on each 30 fF feedback cap
    path = tmp_path / "run.dat"
    write_run(path, [0.0, 0.0], gain=0.1, repeat_mv=0.25)
    result = run(path, bench="no_injection")
    assert result["read_a_ac"] == pytest.approx(15.0, rel=0.02)
    assert result["read_b_ac"] == pytest.approx(15.0, rel=0.02)


def write_grid(path, windows_ns, name="grid_test"):
    """A grid subcircuit with 2 ps points over each (start, stop) window, in ns."""
    points = ["0p 0"]
    for start, stop in windows_ns:
        for k, time_ps in enumerate(range(int(start * 1000), int(stop * 1000) + 1, 2)):
            points.append(f"{time_ps}p {0.001 if k % 2 else 0}")
    path.write_text(f".subckt {name} shift=0\nvgrid grid 0 pwl(" + "\n+ ".join(points)
                    + " td={shift})\n.ends\n")


def test_committed_fast_grid_windows():
    path, _, name = GRID.rpartition(":")
    windows = read_figures.grid_windows(path, name)
    assert len(windows) == 8
    assert windows[0][0] == pytest.approx(560.051e-9, abs=1e-15)
    assert windows[0][1] == pytest.approx(560.551e-9, abs=1e-15)
    assert windows[-1][0] == pytest.approx(2000.051e-9, abs=1e-15)


def test_grid_shift_moves_the_windows(tmp_path):
    grid = tmp_path / "grid.spice"
    write_grid(grid, [(100.0, 100.5), (260.0, 260.5)])
    plain = read_figures.grid_windows(grid, "grid_test")
    moved = read_figures.grid_windows(grid, "grid_test", shift=-0.3e-9)
    assert plain[1] == pytest.approx((260.0e-9, 260.5e-9), abs=1e-15)
    assert moved[1] == pytest.approx((259.7e-9, 260.2e-9), abs=1e-15)


def test_edge_inside_and_outside_the_grid(tmp_path):
    windows = [(100.0e-9, 100.5e-9), (260.0e-9, 260.5e-9)]
    read_figures.check_on_grid(np.array([100.25e-9, 260.3e-9]), windows)
    read_figures.check_on_grid(np.array([260.3e-9, 100.25e-9]), windows)
    for late in ([100.25e-9, 260.49e-9], [260.49e-9, 100.25e-9]):
        with pytest.raises(read_figures.DataError):
            read_figures.check_on_grid(np.array(late), windows)
    with pytest.raises(read_figures.DataError):
        read_figures.check_on_grid(np.array([180e-9]), windows)


def test_reads_check_every_judged_edge_against_the_grid(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, [2.0, -2.0])
    time, signals = read_figures.load(path)
    # read cycles of the synthetic run have t_s at 60 ns + (2, 3, 4, 5, 8, 9, 10, 11) x 160 ns
    judged = [60.0 + 160.0 * k for k in (2, 3, 4, 5, 8, 9, 10, 11)]
    grid = tmp_path / "grid.spice"
    write_grid(grid, [(t - 0.25, t + 0.25) for t in judged])
    windows = read_figures.grid_windows(grid, "grid_test")
    records = read_figures.reads(time, signals, VDD, 4, windows)
    assert len(records) == 2
    write_grid(grid, [(t - 0.25, t + 0.25) for t in judged[:-1]])
    with pytest.raises(read_figures.DataError):
        read_figures.reads(time, signals, VDD, 4, read_figures.grid_windows(grid, "grid_test"))


def test_missing_or_garbled_grid_fails(tmp_path):
    with pytest.raises(read_figures.DataError):
        read_figures.grid_windows(tmp_path / "none.spice", "grid_test")
    grid = tmp_path / "grid.spice"
    write_grid(grid, [(100.0, 100.5)])
    with pytest.raises(read_figures.DataError):
        read_figures.grid_windows(grid, "other_grid")
    grid.write_text(".subckt grid_test shift=0\nvgrid grid 0 pwl(0p 0 10xp 0.001)\n.ends\n")
    with pytest.raises(read_figures.DataError):
        read_figures.grid_windows(grid, "grid_test")
    path = tmp_path / "run.dat"
    write_run(path, [2.0, -2.0])
    result = subprocess.run([sys.executable, str(SCRIPT), "detect_fast", str(path), "--cycles", "4",
                             "--vdd", "1.8", "--grid", str(grid)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "gain" not in result.stdout
