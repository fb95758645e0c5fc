import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_in(tree, *args):
    return subprocess.run([sys.executable, "scripts/seq_sim.py", *args], cwd=tree,
                          capture_output=True, text=True)


def figures(output):
    return {name: int(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def copy_tree(tmp_path):
    tree = tmp_path / "tree"
    for part in ("rtl", "scripts", "tests/seq", "tests/faults"):
        shutil.copytree(ROOT / part, tree / part)
    return tree


def test_clean_bench_passes(tmp_path):
    result = run_in(copy_tree(tmp_path), "tb")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["failures"] == 0
    assert found["checks"] >= 100


def test_injection_on_the_wrong_edge_is_caught(tmp_path):
    tree = copy_tree(tmp_path)
    patch = tree / "tests/faults/seq_inj_rising_edge.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True, capture_output=True)
    result = run_in(tree, "tb")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0


def test_reset_leaves_no_unknown_output(tmp_path):
    result = run_in(copy_tree(tmp_path), "reset")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unknown_outputs": 0}


def test_broken_rtl_fails(tmp_path):
    tree = copy_tree(tmp_path)
    (tree / "rtl/sequencer.sv").write_text("module sequencer(; endmodule\n")
    result = run_in(tree, "tb")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_unknown_bench_fails(tmp_path):
    assert run_in(copy_tree(tmp_path), "nothing").returncode != 0
