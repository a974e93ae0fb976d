#!/usr/bin/env python3
"""Core spacing bench."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import spacing, waveform  # noqa: E402

PERIOD = 10e-9
TOLERANCE = 20e-12
RUNS = 8
STOP = 60e-9
BIAS_NODES = {"vdda", "vss", "vctrl", "imin", "ils", "vbp", "vbn", "itrack"}


def ports(netlist, cell):
    """Port names of a subcircuit, from its .subckt line and continuations."""
    text = netlist.read_text()
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+((?:.*)(?:\n\+.*)*)", text)
    if not found:
        raise SystemExit(f"core: no .subckt {cell} in {netlist}")
    words = found[1].replace("\n+", " ").split()
    return [word.lower() for word in words if "=" not in word]


def deck(folder, vctrl, vdd):
    """Ring and bias at a fixed vctrl, taps loaded as in the circuit."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    bias = ports(netlist, "bias")
    unknown = set(bias) - BIAS_NODES
    if unknown:
        raise SystemExit(f"core: bias has ports this bench does not drive: {sorted(unknown)}")
    # rename the taps, because ngspice reads a[0] in a vector expression as an index
    ring = [re.sub(r"^([ab])\[(\d+)\]$", r"tap\1\2", port) for port in ports(netlist, "ring")]
    taps = " ".join(f"v(tapa{tap})" for tap in range(spacing.TAPS))

    # load the A taps as the mux input and its wire, B0 as the PFD and logic, other B taps as a stub
    loads = [f"cloada{tap} tapa{tap} vss 10f" for tap in range(spacing.TAPS)]
    loads += [f"cloadb{tap} tapb{tap} vss {'10f' if tap == 0 else '4f'}" for tap in range(spacing.TAPS)]

    # Start from zero with uic, because the operating point of the extracted ring
    # needed source stepping, and hold the ring until every stage has settled.
    # Sink imin and ils ideally and feed itrack into a diode like the pump's.
    lines = [
        "* core spacing run",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdda 0 {vdd}",
        "vground vss 0 0",
        f"vhold hold 0 pwl(0 {vdd} 8n {vdd} 8.05n 0)",
        f"vcontrol vctrl 0 {vctrl:.6f}",
        "iminsink imin vss 5u",
        "ilssink ils vss 5u",
        "xtrack itrack itrack vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1" if "itrack" in bias else "",
        "xbias " + " ".join(bias) + " bias",
        "xring " + " ".join(ring) + " ring",
        *loads,
        ".option method=gear reltol=1e-4",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {taps}",
        f"tran 20p {STOP * 1e9:g}n uic",
        f"wrdata waves.txt {taps}",
        ".endc",
        ".end",
    ]
    path = folder / "core.sp"
    path.write_text("\n".join(line for line in lines if line) + "\n")
    return path


def run(folder, vctrl, vdd):
    """Simulate at one vctrl: (period, spacing figure)."""
    path = deck(folder, vctrl, vdd)
    log = folder / "core.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^error|timestep too small", done.stdout + done.stderr):
        raise SystemExit(f"core: ngspice failed at vctrl {vctrl:.4f} V; see {log}")
    waves = waveform.load(folder / "waves.txt")
    names = [f"v(tapa{tap})" for tap in range(spacing.TAPS)]
    time, *taps = waveform.need(waves, "time", *names)
    edges = spacing.tap_edges(time, taps, vdd / 2)
    starts = spacing.periods(edges)
    if len(starts) < 3:
        raise SystemExit(f"core: the ring made {len(starts)} periods at vctrl {vctrl:.4f} V")
    period = starts[-1] - starts[-2]
    if abs(period - (starts[-2] - starts[-3])) > 0.002 * period:
        raise SystemExit(f"core: the period still moves at vctrl {vctrl:.4f} V")
    return period, spacing.spacing_dnl(spacing.last_period(edges))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # search vctrl on frequency, which is nearly linear in it
    tried = []
    vctrl = 0.3
    for _ in range(RUNS):
        period, figure = run(folder, vctrl, vdd)
        tried.append((vctrl, 1 / period))
        print(f"core: {corner} vctrl {vctrl:.4f} V, period {period * 1e9:.4f} ns, spacing {figure:.4f} LSB", flush=True)
        if abs(period - PERIOD) < TOLERANCE:
            break
        if len(tried) == 1:
            vctrl += 0.1 if period > PERIOD else -0.1
        else:
            (v0, f0), (v1, f1) = tried[-2], tried[-1]
            if f1 == f0:
                raise SystemExit("core: the frequency does not follow vctrl")
            vctrl = v1 + (1 / PERIOD - f1) * (v1 - v0) / (f1 - f0)
        vctrl = min(max(vctrl, 0.0), vdd)
        if vctrl == tried[-1][0]:
            raise SystemExit(f"core: the ring runs at {tried[-1][1] / 1e6:.1f} MHz at vctrl {vctrl:.3f} V and no further")
    else:
        raise SystemExit(f"core: no vctrl within {TOLERANCE * 1e12:g} ps of a 10 ns period after {RUNS} runs")

    print(f"vctrl_v = {vctrl:.5f}")
    print(f"period_ns = {period * 1e9:.5f}")
    print(f"spacing_dnl_lsb = {figure:.5f}")


if __name__ == "__main__":
    main()
