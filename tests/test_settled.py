"""Choice among coarse runs, with the simulator replaced by a list of outcomes."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import settled  # noqa: E402
from tools import coarse  # noqa: E402

DECK = "title\n.include $ROOT/benches/preset.spice\n.param ref_shift = 0\n"


def start(drift, preset=0.30, shift=900.0):
    return {"early_drift_ps": drift, "preset_mid_v": preset, "preset_vctrl_v": preset, "ref_shift_ps": shift}


@pytest.fixture
def outcomes(monkeypatch, tmp_path):
    """Coarse runs that give these starts in turn; None is a run not locked at its end."""
    results = []
    decks = []

    def simulate(folder, name, text, stop_ns, waves_name):
        decks.append(text)
        return len(decks) - 1, 60.0

    def start_point(waves, release, vdd, need_lock=True):
        found = results[waves]
        if found is None:
            if need_lock:
                raise coarse.NotLocked("coarse run not locked at its end")
            return start(0.0, preset=0.5, shift=777.0)
        return found

    monkeypatch.setattr(settled, "simulate", simulate)
    monkeypatch.setattr(settled.coarse, "start_point", start_point)
    monkeypatch.setattr(settled, "compose", lambda text, header, netlist: text)

    def run(*found):
        results[:] = found
        decks.clear()
        return settled.coarse_start(tmp_path, DECK, settled.with_shift(DECK, "1n"), "h", "n", 1.2), decks
    return run


def test_a_run_locked_near_its_start_is_taken(outcomes):
    chosen, decks = outcomes(start(-8.0), start(0.0, preset=0.9))
    assert chosen["coarse_runs"] == 1 and chosen["preset_mid_v"] == 0.30
    assert len(decks) == 1


def test_a_run_locked_far_from_its_start_is_run_again_from_its_end(outcomes):
    chosen, decks = outcomes(start(240.0, preset=0.31, shift=1150.0), start(5.0, preset=0.32))
    assert chosen["coarse_runs"] == 2 and chosen["preset_mid_v"] == 0.32
    assert chosen["coarse_cpu_s"] == 120.0
    assert "0.31000" in decks[1] and "1150.0e-12" in decks[1]


def test_an_unlocked_last_run_falls_back_to_the_last_locked_one(outcomes):
    chosen, decks = outcomes(start(240.0, preset=0.31), start(58.0, preset=0.33), None)
    assert chosen["coarse_runs"] == 3 and chosen["preset_mid_v"] == 0.33
    assert len(decks) == 3


def test_no_locked_run_fails(outcomes):
    with pytest.raises(coarse.NotLocked):
        outcomes(None, None, None)
