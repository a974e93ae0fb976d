#!/usr/bin/env python3
"""Stored starting points of the benches that start locked."""
import json
import pathlib
import sys

GENERATED_BY = "tools/presets.py (make presets), from the coarse runs of a signoff run"


class PresetError(RuntimeError):
    pass


def label_of(spec_folder):
    """Prefix that names a planted fault's run, empty for the project's own."""
    parts = pathlib.Path(spec_folder).resolve().parts
    return f"{parts[parts.index('faults') + 1]}:" if "faults" in parts[:-1] else ""


def collect(spec_folder):
    """Starting point of every coarse run under a signoff spec folder, by deck fingerprint.

    Every run of a preset bench must have left one. A whole signoff run's benches that
    start locked leave theirs too, and its other benches leave none. So do the runs of a
    planted fault, under build/signoff/NAME/faults/FAULT/run/spec.
    """
    folders = sorted(path for path in pathlib.Path(spec_folder).glob("*/*") if path.is_dir())
    folders = [path for path in folders if path.parent.name.startswith("preset_") or (path / "start.json").exists()]
    if not folders:
        raise PresetError(f"no runs with a starting point under {spec_folder}")
    label = label_of(spec_folder)
    starts = {}
    for folder in folders:
        name = f"{label}{folder.parent.name}/{folder.name}"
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


def merge(spec_folders):
    """Starting points of several spec folders; one deck must not give two."""
    starts = {}
    for folder in spec_folders:
        for key, entry in collect(folder).items():
            if key in starts and starts[key]["start"] != entry["start"]:
                raise PresetError(f"{entry['run']} and {starts[key]['run']} ran the same deck to different starts")
            starts.setdefault(key, entry)
    return starts


def main(argv):
    if len(argv) < 3:
        print("usage: presets.py SPEC_FOLDER... OUTPUT", file=sys.stderr)
        return 2
    try:
        starts = merge(argv[1:-1])
    except PresetError as error:
        print(f"presets: {error}", file=sys.stderr)
        return 1
    table = {"generated_by": GENERATED_BY, "starts": starts}
    pathlib.Path(argv[-1]).write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")
    print(f"presets: {len(starts)} starting points written to {argv[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
