#!/usr/bin/env python3
"""Benches that start locked."""
import json
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402
from tools import benchpost, coarse, waveform  # noqa: E402

BENCHES = ("sweep", "dnl", "toggle", "power")

# Coarse run: the hold, then seven frames of settling from the corner's preset
COARSE_STOP_NS = 440
RELEASE_NS = 162.0
COARSE_RUNS = 3

COARSE_CONTROL = """.control
set wr_singlescale
set wr_vecnames
save v(xdut.xlpf.mid) v(xdut.vctrl) v(ref) v(xdut.b0)
tran 50p {stop}n uic
wrdata coarse.txt v(xdut.xlpf.mid) v(xdut.vctrl) v(ref) v(xdut.b0)
.endc
"""

# Forced run of a mismatch sample: vctrl held 30 mV under the table preset until 235 ns,
# then 10 mV over it, 60 ns of ring each
FORCED_STOP_NS = 300
FORCED_SWITCH_NS = 235.0
FORCED_CONTROL = """vforce xdut.vctrl 0 pwl(0 {{vpreset - 0.03}} {switch}n {{vpreset - 0.03}} {edge}n {{vpreset + 0.01}})
.control
set wr_singlescale
set wr_vecnames
save v(xdut.vctrl) v(xdut.b0)
tran 50p {stop}n uic
wrdata forced.txt v(xdut.vctrl) v(xdut.b0)
.endc
"""
FORCED_PRESET = ".ic v(xdut.xlpf.mid)={vpreset} v(xdut.xlpf.xc1.1)={vpreset}"

# A sample's preset lies this far over its lock voltage: the filter's loss while en is low
# less the kick of the first comparison (6.8 to 7.6 mV at tt in runs V1 and E)
HOLD_DROP_LESS_KICK = 0.0072

FILTER_PRESET = ".include $ROOT/benches/preset.spice"
REF_SHIFT = ".param ref_shift = 0"


# The benches drive en, oe and code through kit buffers
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


class RunError(RuntimeError):
    pass


def inline(text):
    """Text with every project include written out, so that $ROOT inside them is resolved too."""
    def expand(match):
        return inline((ROOT / match.group(1)).read_text())
    text = re.sub(r"^\.include \$ROOT/(\S+)$", expand, text, flags=re.M)
    return text.replace("$ROOT/build/lapctl.vvp", "./lapctl.vvp").replace("$ROOT", str(ROOT))


def compose(deck, header, netlist):
    """The bench deck with the models and cells of this corner, and the project's files inline."""
    title, body = deck.split("\n", 1)
    return f"{title}\n.include {header}\n.include {KIT_CELLS}\n.include {netlist}\n{inline(body)}\n"


def with_shift(text, value):
    """The composed deck with the fixture's reference shift set to value, a number or an expression."""
    if text.count(REF_SHIFT) != 1:
        raise RunError("the fixture does not define the reference shift once")
    return text.replace(REF_SHIFT, f".param ref_shift = {value}")


def simulate(folder, name, text, stop_ns, waves_name):
    """Run one deck in ngspice and return its waves and CPU seconds, failing on any error or a
    short run."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        seconds = spicerun.run(folder, deck.name, "settled")
    except spicerun.SpiceError as error:
        raise RunError(str(error)) from None
    waves = waveform.load(folder / waves_name)
    if waves["time"][-1] < (stop_ns - 1.0) * 1e-9:
        raise RunError(f"{deck.name} stopped at {waves['time'][-1] * 1e9:.1f} ns, short of {stop_ns} ns")
    return waves, seconds


def preset_line(start):
    """Initial conditions of both filter capacitors and their inner plates."""
    vctrl = start["preset_vctrl_v"]
    mid = start["preset_mid_v"]
    return (f".ic v(xdut.vctrl)={vctrl:.5f} v(xdut.xlpf.mid)={mid:.5f} "
            f"v(xdut.xlpf.xc1.1)={mid:.5f} v(xdut.xlpf.xc2.1)={vctrl:.5f}")


def coarse_start(folder, coarse_deck, text, header, netlist, vdd):
    """Starting point from the first coarse run that ends locked near where it started, each run
    starting where the last ended. Past the last run, the last locked one stands."""
    locked = None
    seconds = 0.0
    for count in range(1, COARSE_RUNS + 1):
        waves, run_seconds = simulate(folder, f"coarse{count}", text, COARSE_STOP_NS, "coarse.txt")
        seconds += run_seconds
        try:
            start = {**coarse.start_point(waves, RELEASE_NS * 1e-9, vdd), "coarse_runs": count,
                     "coarse_cpu_s": seconds}
            locked = start
            if not coarse.started_far(start) or count == COARSE_RUNS:
                return start
            # A mismatch sample can lock so far from the table voltage that the early phase misleads
            print(f"settled: locked, but with {start['early_drift_ps']:.1f} ps of early drift; "
                  f"running coarse run {count + 1} from its end", file=sys.stderr, flush=True)
        except coarse.NotLocked as error:
            if count == COARSE_RUNS:
                if locked is None:
                    raise
                print(f"settled: {error}; starting from coarse run {locked['coarse_runs']}",
                      file=sys.stderr, flush=True)
                return {**locked, "coarse_runs": count, "coarse_cpu_s": seconds}
            # A mismatch sample can lock far enough from the table voltage to need more than one run
            print(f"settled: {error}; running coarse run {count + 1} from its end", file=sys.stderr, flush=True)
            start = coarse.start_point(waves, RELEASE_NS * 1e-9, vdd, need_lock=False)
        text = with_shift(compose(coarse_deck.replace(FILTER_PRESET, preset_line(start)), header, netlist),
                          f"{start['ref_shift_ps']:.1f}e-12")


def forced_vctrl(folder, deck, header, netlist, vdd):
    """vctrl of a 10 ns period in this sample, from the whole circuit with vctrl forced.

    A ring and bias run can't find it, because ngspice draws each device's mismatch in the
    order of the deck, so that only the whole circuit's deck gives the sample's devices."""
    control = FORCED_CONTROL.format(switch=FORCED_SWITCH_NS, edge=FORCED_SWITCH_NS + 0.1, stop=FORCED_STOP_NS)
    text = re.sub(r"\.control.*?\.endc\n", control, deck, flags=re.S).replace(FILTER_PRESET, FORCED_PRESET)
    waves, seconds = simulate(folder, "forced", with_shift(compose(text, header, netlist), "{ref_shift_table}"),
                              FORCED_STOP_NS, "forced.txt")
    vctrl = coarse.forced_vctrl(waves, FORCED_SWITCH_NS * 1e-9, vdd)
    print(f"settled: a 10 ns period at vctrl {vctrl:.4f} V in the forced run", file=sys.stderr, flush=True)
    return {"forced_vctrl_v": vctrl, "forced_cpu_s": seconds}


def measured(bench, folder, deck, text, vdd):
    """Run the measured deck and return its figures."""
    stop_ns = float(re.search(r"^tran \S+ (\S+)n uic", deck, re.M).group(1))
    _, seconds = simulate(folder, "measured", text, stop_ns, "waves.txt")
    return {**benchpost.run(bench, folder, ROOT / "benches" / "stim", vdd), "measured_cpu_s": seconds}


def run(bench, folder, header, netlist, vdd, sample=False):
    """Figures of one bench that starts locked."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()

    # d_cosim takes the logic image by a short path
    image = folder / "lapctl.vvp"
    if not image.exists():
        image.symlink_to(ROOT / "build" / "lapctl.vvp")
    if deck.count(FILTER_PRESET) != 1:
        raise RunError(f"benches/{bench}.sp does not include the filter preset once")

    # Run the measured deck straight from the bench's table at a nominal corner, because the
    # table holds a start from which it was locked. A coarse run follows only if it was not.
    if not sample:
        try:
            figures = measured(bench, folder, deck, with_shift(compose(deck, header, netlist), "{ref_shift_table}"), vdd)
            return {"coarse_runs": 0, "coarse_cpu_s": 0.0, **figures}
        except benchpost.NotLocked as error:
            print(f"settled: {error}; starting again from a coarse run", file=sys.stderr, flush=True)

    # coarse run from the bench's table, or from a sample's forced run
    coarse_deck = re.sub(r"\.control.*?\.endc\n", COARSE_CONTROL.format(stop=COARSE_STOP_NS), deck, flags=re.S)
    first = coarse_deck
    forced = {}
    if sample:
        forced = forced_vctrl(folder, deck, header, netlist, vdd)
        preset = forced["forced_vctrl_v"] + HOLD_DROP_LESS_KICK
        first = coarse_deck.replace(FILTER_PRESET, preset_line({"preset_vctrl_v": preset, "preset_mid_v": preset}))
    text = with_shift(compose(first, header, netlist), "{ref_shift_table}")
    start = {**forced, **coarse_start(folder, coarse_deck, text, header, netlist, vdd)}
    (folder / "start.json").write_text(json.dumps({"bench": bench, "start": start}, indent=1) + "\n")

    # measured run from the coarse run's filter voltages, with the reference aligned to the ring
    text = with_shift(compose(deck.replace(FILTER_PRESET, preset_line(start)), header, netlist),
                      f"{start['ref_shift_ps']:.1f}e-12")
    return {**start, **measured(bench, folder, deck, text, vdd)}


def bench_main(label, measure):
    """Run measure(folder, header, netlist, vdd) in signoff's environment and print its figures,
    or say why it failed and return 1."""
    try:
        figures = measure(*spicerun.environment())
    except (RunError, spicerun.SpiceError, benchpost.BenchError, waveform.WaveformError, ValueError,
            OSError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    benchpost.print_figures(figures)
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: settled.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return bench_main(f"settled: {argv[1]}",
                      lambda folder, header, netlist, vdd: run(argv[1], folder, header, netlist, vdd,
                                                               sample=spicerun.sample()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
