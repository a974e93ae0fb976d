"""The ngspice runner of the command benches, with ngspice replaced by a script."""
import os
import pathlib
import stat
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402


def test_error_lines_in_any_case_and_a_failed_step_void_a_run():
    print("spicerun: error lines and a failed step are found, notes that name errors are not")
    log = "\n".join([
        "Note: No compatibility mode selected!",
        "Error: unknown subckt: xdut",
        "  error on line 12",
        "ERROR - simulation aborted",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
        "Reducing trtol to 1 for xspice 'A' devices, no errors",
        "Warning: errors are shown below",
    ])
    assert spicerun.failures(log) == ["Error: unknown subckt: xdut", "error on line 12",
                                      "ERROR - simulation aborted",
                                      "doAnalyses: TRAN:  Timestep too small; time = 1e-07"]
    assert spicerun.failures("Note: Simulation executed from .control section\n") == []


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the given log and exits with the given code."""
    tools = tmp_path / "tools"
    tools.mkdir()

    def make(log, code):
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{log}\nEND\nexit {code}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
        folder = tmp_path / "run"
        folder.mkdir(exist_ok=True)
        (folder / "bench.sp").write_text("title\n.end\n")
        return folder
    return make


def test_a_clean_run_keeps_its_log_and_gives_its_cpu_time(fake_ngspice):
    print("spicerun: a clean run")
    folder = fake_ngspice("Note: Simulation executed from .control section", 0)
    seconds = spicerun.run(folder, "bench.sp", "test")
    assert seconds >= 0.0
    assert "executed" in (folder / "bench.log").read_text()


def test_a_non_zero_exit_fails(fake_ngspice):
    print("spicerun: ngspice exits 1 with a clean log")
    folder = fake_ngspice("Note: nothing wrong printed", 1)
    with pytest.raises(spicerun.SpiceError, match="exit 1"):
        spicerun.run(folder, "bench.sp", "test")


def test_an_error_line_fails_with_a_zero_exit(fake_ngspice):
    print("spicerun: ngspice exits 0 after an error line")
    folder = fake_ngspice("Error: no such vector v(pulse)", 0)
    with pytest.raises(spicerun.SpiceError, match="no such vector"):
        spicerun.run(folder, "bench.sp", "test")


def test_a_missing_environment_fails(monkeypatch):
    print("spicerun: signoff's environment without the netlist")
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(spicerun.SpiceError, match="SIGNOFF_NETLIST"):
        spicerun.environment()
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "one")
    with pytest.raises(spicerun.SpiceError, match="incomplete"):
        spicerun.environment()
