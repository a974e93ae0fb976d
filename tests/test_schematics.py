"""The committed schematics are exactly what their generators write."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATORS = ["ring_bias", "loop", "mux", "pulser"]


@pytest.mark.parametrize("generator", GENERATORS)
def test_generator_reproduces_committed_files(generator, tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "generators" / f"{generator}.py"), str(tmp_path)],
                   check=True, capture_output=True)
    written = sorted(tmp_path.iterdir())
    assert written, "the generator wrote nothing"
    for path in written:
        committed = ROOT / "xschem" / path.name
        assert committed.exists(), f"{path.name} is not committed"
        assert path.read_text() == committed.read_text(), f"{path.name} differs from its generator's output"
