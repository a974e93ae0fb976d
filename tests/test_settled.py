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


@pytest.fixture
def bench_runs(monkeypatch, tmp_path):
    """A whole bench run whose measured runs give these lock outcomes in turn."""
    decks = []
    locked = []

    def simulate(folder, name, text, stop_ns, waves_name):
        decks.append((name, text))
        return None, 60.0

    def post(bench, folder, schedule_folder, vdd):
        if not locked.pop(0):
            raise settled.benchpost.NotLocked("loop not locked in the measured window")
        return {"figure": 1.0}

    (tmp_path / "lapctl.vvp").write_text("")
    monkeypatch.setattr(settled, "simulate", simulate)
    monkeypatch.setattr(settled.benchpost, "run", post)
    monkeypatch.setattr(settled.coarse, "start_point", lambda waves, release, vdd, need_lock=True: start(0.0))
    # the fixture's shift comes in with the includes
    monkeypatch.setattr(settled, "compose", lambda text, header, netlist: text + settled.REF_SHIFT + "\n")

    def run(bench, outcomes, sample=False):
        locked[:] = outcomes
        decks.clear()
        figures = settled.run(bench, tmp_path, "h", "n", 1.2, sample=sample)
        return figures, [name for name, _ in decks], decks
    return run


def test_a_table_start_runs_the_measured_deck_alone(bench_runs):
    figures, names, decks = bench_runs("sweep", [True])
    assert names == ["measured"] and figures["coarse_runs"] == 0
    assert ".param ref_shift = {ref_shift_table}" in decks[0][1]
    assert "benches/preset.spice" in decks[0][1]


def test_a_table_start_not_locked_runs_a_coarse_run_and_again(bench_runs):
    figures, names, decks = bench_runs("toggle", [False, True])
    assert names == ["measured", "coarse1", "measured"] and figures["coarse_runs"] == 1
    assert "0.30000" in decks[2][1] and "900.0e-12" in decks[2][1]


def test_a_mismatch_sample_starts_from_its_forced_run(bench_runs, monkeypatch):
    monkeypatch.setattr(settled.coarse, "forced_vctrl", lambda waves, switch, vdd: 0.29)
    figures, names, decks = bench_runs("sweep", [True], sample=True)
    assert names == ["forced", "coarse1", "measured"]
    assert figures["forced_vctrl_v"] == 0.29 and figures["coarse_runs"] == 1
    assert "vforce xdut.vctrl" in decks[0][1] and "benches/preset.spice" not in decks[0][1]
    assert "{vpreset - 0.03}" in decks[0][1] and "{vpreset + 0.01}" in decks[0][1]
    assert "v(xdut.vctrl)=0.29720" in decks[1][1] and "benches/preset.spice" not in decks[1][1]


def test_the_dnl_bench_starts_from_its_table(bench_runs):
    _, names, decks = bench_runs("dnl", [True])
    assert names == ["measured"] and ".param ref_shift_table" in decks[0][1]


def test_a_run_not_locked_after_its_coarse_run_fails(bench_runs):
    with pytest.raises(settled.benchpost.NotLocked):
        bench_runs("dnl", [False, False])
