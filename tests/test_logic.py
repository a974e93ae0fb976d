"""Lap controller RTL in Icarus: the self-checking bench and its reset test."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_bench(folder):
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "logic-bench", f"LOGIC_DIR={folder}"],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout[-3000:])
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    return {name: int(value) for name, value in figures.items()}


def test_lapctl_bench_passes_with_known_outputs(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
