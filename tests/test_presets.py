"""Stored starting points: deck fingerprints, table lookup and the table's generator."""
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import settled  # noqa: E402
from tools import presets  # noqa: E402

START = {"preset_mid_v": 0.3, "preset_vctrl_v": 0.3, "ref_shift_ps": 850.0, "coarse_runs": 1}


@pytest.fixture
def run_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    header = tmp_path / "run1" / "header.spice"
    netlist = tmp_path / "run1" / "cells.spice"
    header.parent.mkdir()
    header.write_text(".option seed=1\n.temp 27\n")
    netlist.write_text(".subckt ring a b\n.ends\n")
    return header, netlist


def deck(header, netlist):
    return f"title\n.include {header}\n.include {netlist}\n.include {settled.ROOT}/benches/x.spice\n"


def test_fingerprint_ignores_where_the_run_and_project_lie(run_files, tmp_path):
    header, netlist = run_files
    other = tmp_path / "run2"
    other.mkdir()
    (other / "header.spice").write_text(header.read_text())
    (other / "cells.spice").write_text(netlist.read_text())
    first = settled.fingerprint(deck(header, netlist), header, netlist)
    second = settled.fingerprint(deck(other / "header.spice", other / "cells.spice"),
                                 other / "header.spice", other / "cells.spice")
    assert first == second
    (other / "cells.spice").write_text("* The cells of another bench\n" + netlist.read_text())
    third = settled.fingerprint(deck(other / "header.spice", other / "cells.spice"),
                                other / "header.spice", other / "cells.spice")
    assert third == first


def test_fingerprint_follows_cells_models_and_deck(run_files):
    header, netlist = run_files
    first = settled.fingerprint(deck(header, netlist), header, netlist)
    assert settled.fingerprint(deck(header, netlist) + ".option klu\n", header, netlist) != first
    netlist.write_text(".subckt ring a b c\n.ends\n")
    second = settled.fingerprint(deck(header, netlist), header, netlist)
    assert second != first
    header.write_text(".option seed=2\n.temp 27\n")
    assert settled.fingerprint(deck(header, netlist), header, netlist) not in (first, second)


def test_stored_start_is_found_by_its_key(tmp_path):
    table = tmp_path / "presets.json"
    table.write_text(json.dumps({"starts": {"abc": {"run": "x", "start": START}}}))
    assert settled.stored_start("abc", table) == START
    assert settled.stored_start("abd", table) is None
    assert settled.stored_start("abc", tmp_path / "missing.json") is None


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "presets.json"
    table.write_text("{ not json")
    with pytest.raises(settled.RunError):
        settled.stored_start("abc", table)
    table.write_text(json.dumps({"entries": {}}))
    with pytest.raises(settled.RunError):
        settled.stored_start("abc", table)
    table.write_text(json.dumps({"starts": {"abc": {"start": {"preset_mid_v": 0.3}}}}))
    with pytest.raises(settled.RunError):
        settled.stored_start("abc", table)
    table.write_text(json.dumps({"starts": {"abc": [0.3]}}))
    with pytest.raises(settled.RunError):
        settled.stored_start("abc", table)


def write_start(folder, key, start=START):
    folder.mkdir(parents=True)
    (folder / "start.json").write_text(json.dumps({"key": key, "bench": "dnl", "start": start}))


def test_generator_collects_every_run(tmp_path):
    write_start(tmp_path / "preset_dnl" / "tt", "k1")
    write_start(tmp_path / "preset_dnl" / "tt_sample_1", "k2", {**START, "preset_mid_v": 0.34})
    starts = presets.collect(tmp_path)
    assert set(starts) == {"k1", "k2"}
    assert starts["k2"]["start"]["preset_mid_v"] == 0.34
    assert starts["k1"]["run"] == "preset_dnl/tt"


def test_generator_fails_on_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(presets.PresetError, match="no runs"):
        presets.collect(tmp_path)
    write_start(tmp_path / "preset_dnl" / "tt", "k1")
    (tmp_path / "preset_dnl" / "ff_hot").mkdir()
    with pytest.raises(presets.PresetError, match="no start.json"):
        presets.collect(tmp_path)
    (tmp_path / "preset_dnl" / "ff_hot" / "start.json").write_text("{\"key\": 1")
    with pytest.raises(presets.PresetError, match="garbled"):
        presets.collect(tmp_path)


def test_generator_takes_a_whole_run_and_skips_benches_without_a_start(tmp_path):
    write_start(tmp_path / "dnl" / "tt", "k1")
    (tmp_path / "lock" / "tt").mkdir(parents=True)
    starts = presets.collect(tmp_path)
    assert list(starts) == ["k1"]
    assert starts["k1"]["run"] == "dnl/tt"


def test_generator_refuses_a_run_that_did_not_simulate(tmp_path):
    write_start(tmp_path / "preset_dnl" / "tt", "k1", {**START, "coarse_runs": 0})
    with pytest.raises(presets.PresetError, match="stored point"):
        presets.collect(tmp_path)


def test_generator_merges_a_planted_fault_run_under_its_name(tmp_path):
    write_start(tmp_path / "spec" / "power" / "tt", "k1")
    fault = tmp_path / "faults" / "pulser_slip" / "run" / "spec"
    write_start(fault / "power" / "tt", "k2", {**START, "preset_mid_v": 0.31})
    starts = presets.merge([tmp_path / "spec", fault])
    assert starts["k1"]["run"] == "power/tt"
    assert starts["k2"]["run"] == "pulser_slip:power/tt"
    assert starts["k2"]["start"]["preset_mid_v"] == 0.31


def test_generator_refuses_one_deck_with_two_starts(tmp_path):
    write_start(tmp_path / "a" / "power" / "tt", "k1")
    write_start(tmp_path / "b" / "power" / "tt", "k1", {**START, "preset_mid_v": 0.31})
    with pytest.raises(presets.PresetError, match="different starts"):
        presets.merge([tmp_path / "a", tmp_path / "b"])
    write_start(tmp_path / "c" / "power" / "tt", "k1")
    assert list(presets.merge([tmp_path / "a", tmp_path / "c"])) == ["k1"]
