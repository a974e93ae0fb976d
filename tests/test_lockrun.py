"""Short and whole lock runs, with the simulator replaced by a list of outcomes."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lockrun  # noqa: E402


@pytest.fixture
def lock_runs(monkeypatch, tmp_path):
    """A lock bench whose runs give these lock times in turn, with en rising at 5 ns."""
    runs = []
    found = []

    def simulate(folder, name, text, stop_ns, waves_name):
        runs.append((name, stop_ns, text))
        return None, 100.0

    def post(bench, folder, schedule_folder, vdd):
        return {"en_rise_ns": 5.0, "lock_us": found.pop(0), "startup_ns": 7.0}

    (tmp_path / "lapctl.vvp").write_text("")
    monkeypatch.setattr(lockrun.settled, "simulate", simulate)
    monkeypatch.setattr(lockrun.settled, "compose", lambda text, header, netlist: text)
    monkeypatch.setattr(lockrun.benchpost, "run", post)

    def run(*lock_us):
        found[:] = lock_us
        runs.clear()
        return lockrun.run(tmp_path, "h", "n", 1.2), runs
    return run


def test_an_early_lock_keeps_the_short_run(lock_runs):
    figures, runs = lock_runs(1.19)
    assert [(name, stop) for name, stop, _ in runs] == [("short", 1800.0)]
    assert "tran 50p 1800n uic" in runs[0][2] and "2200n" not in runs[0][2]
    assert figures["lock_us"] == 1.19 and figures["run_ns"] == 1800.0


def test_a_lock_too_near_the_end_runs_the_whole_deck(lock_runs):
    figures, runs = lock_runs(1.66, 1.67)
    assert [(name, stop) for name, stop, _ in runs] == [("short", 1800.0), ("full", 2200.0)]
    assert figures["lock_us"] == 1.67 and figures["run_ns"] == 2200.0 and figures["cpu_s"] == 200.0


def test_no_lock_in_the_short_run_takes_the_whole_runs_figure(lock_runs):
    # an unlocked run reports its own length, which must not stand
    figures, _ = lock_runs(1.795, 2.195)
    assert figures["lock_us"] == 2.195


def test_the_margin_edge(lock_runs):
    # en rises at 5 ns, so the lock must come by 1.645 us after it
    assert lock_runs(1.645)[0]["run_ns"] == 1800.0
    assert lock_runs(1.6451, 1.6451)[0]["run_ns"] == 2200.0


def test_a_deck_without_its_tran_line_fails():
    with pytest.raises(lockrun.settled.RunError):
        lockrun.stop_of("title\n.control\n.endc\n")
