#!/usr/bin/env python3
"""Datasheet plots from a sign-off run folder."""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tools import waveform  # noqa: E402

LSB_PS = 10e3 / 66


def figures(log):
    """The 'name = number' lines that a bench's post script printed."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)}


def runs(spec, bench):
    """Run folders of one bench, by corner or sample, that printed figures."""
    found = {}
    for folder in sorted(spec.joinpath(bench).glob("*")):
        log = folder / "post.log"
        if log.exists():
            values = figures(log)
            if values:
                found[folder.name] = values
    return found


def transfer(spec, out):
    sweeps = runs(spec, "sweep")
    if not sweeps:
        return False
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, values in sweeps.items():
        codes = sorted(int(m.group(1)) for m in (re.match(r"width_(\d+)_ps", k) for k in values) if m)
        widths = np.array([values[f"width_{c}_ps"] for c in codes])
        codes = np.array(codes)
        top.plot(codes, widths / 1e3, marker=".", label=corner)
        line = widths[0] + (widths[-1] - widths[0]) * (codes - codes[0]) / (codes[-1] - codes[0])
        lsb = (widths[-1] - widths[0]) / (codes[-1] - codes[0])
        bottom.plot(codes, (widths - line) / lsb, marker=".", label=corner)
    top.set_ylabel("pulse width (ns)")
    top.legend()
    top.grid(True, alpha=0.3)
    bottom.set_ylabel("endpoint INL (LSB)")
    bottom.set_xlabel("code")
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "transfer.png", dpi=90)
    plt.close(fig)
    return True


def dnl(spec, out):
    found = runs(spec, "dnl")
    if not found:
        return False
    fig, axis = plt.subplots(figsize=(6, 3))
    for name, values in found.items():
        codes = sorted(int(m.group(1)) for m in (re.match(r"dnl_(\d+)$", k) for k in values) if m)
        axis.plot(codes, [values[f"dnl_{c}"] for c in codes], marker=".", label=name)
    axis.axhline(0.5, color="k", linewidth=0.8)
    axis.axhline(-0.5, color="k", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "dnl.png", dpi=90)
    plt.close(fig)
    return True


def lock(spec, out):
    waves_path = spec / "lock" / "tt" / "waves.txt"
    if not waves_path.exists():
        return False
    waves = waveform.load(waves_path)
    time = waves["time"]
    fig, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time * 1e6, waves["v(xdut.vctrl)"])
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vctrl (V)")
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "lock.png", dpi=90)
    plt.close(fig)
    return True


def main(argv):
    if len(argv) != 3:
        print("usage: plots.py SPEC_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    spec = pathlib.Path(argv[1])
    out = pathlib.Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    for name, plot in (("transfer", transfer), ("dnl", dnl), ("lock", lock)):
        print(f"plots: {name}: {'written' if plot(spec, out) else 'no runs found'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
