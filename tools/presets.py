#!/usr/bin/env python3
"""Stored starting points of the benches that start locked."""
import json
import pathlib
import sys

GENERATED_BY = "tools/presets.py (make presets), from the coarse runs of a signoff run"


class PresetError(RuntimeError):
    pass


def collect(spec_folder):
    """Starting point of every coarse run under a signoff spec folder, by deck fingerprint.

    Every run of a preset bench must have left one. A whole signoff run's benches that
    start locked leave theirs too, and its other benches leave none.
    """
    folders = sorted(path for path in pathlib.Path(spec_folder).glob("*/*") if path.is_dir())
    folders = [path for path in folders if path.parent.name.startswith("preset_") or (path / "start.json").exists()]
    if not folders:
        raise PresetError(f"no runs with a starting point under {spec_folder}")
    starts = {}
    for folder in folders:
        name = f"{folder.parent.name}/{folder.name}"
        path = folder / "start.json"
        if not path.exists():
            raise PresetError(f"{name} left no start.json; see its command.log")
        try:
            entry = json.loads(path.read_text())
            key, bench, start = entry["key"], entry["bench"], entry["start"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise PresetError(f"{name}/start.json is garbled: {error}") from error
        if start.get("coarse_runs", 0) < 1:
            raise PresetError(f"{name} started from a stored point, not from a coarse run")
        starts[key] = {"run": name, "bench": bench, "start": start}
    return starts


def main(argv):
    if len(argv) != 3:
        print("usage: presets.py SPEC_FOLDER OUTPUT", file=sys.stderr)
        return 2
    try:
        starts = collect(argv[1])
    except PresetError as error:
        print(f"presets: {error}", file=sys.stderr)
        return 1
    table = {"generated_by": GENERATED_BY, "starts": starts}
    pathlib.Path(argv[2]).write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")
    print(f"presets: {len(starts)} starting points written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
