#!/usr/bin/env python3
"""Lock from a discharged filter."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import settled  # noqa: E402
from tools import benchpost  # noqa: E402

# Run 1.8 us first, and the deck's whole 2.2 us only when the loop has not locked 150 ns
# before that run's end, which leaves ten locked periods and a spare after the lock.
SHORT_NS = 1800.0
SHORT_MARGIN_NS = 150.0


def stop_of(deck):
    found = re.search(r"^tran \S+ (\S+)n uic", deck, re.M)
    if not found:
        raise settled.RunError("benches/lock.sp has no 'tran STEP STOPn uic' line")
    return float(found.group(1))


def run(folder, header, netlist, vdd):
    deck = (ROOT / "benches" / "lock.sp").read_text()
    full_ns = stop_of(deck)
    image = folder / "lapctl.vvp"
    if not image.exists():
        image.symlink_to(ROOT / "build" / "lapctl.vvp")

    # short run, kept when it shows the lock with time to spare
    short = re.sub(r"^(tran \S+ )\S+n uic", rf"\g<1>{SHORT_NS:g}n uic", deck, count=1, flags=re.M)
    _, seconds = settled.simulate(folder, "short", settled.compose(short, header, netlist), SHORT_NS, "waves.txt")
    figures = benchpost.run("lock", folder, ROOT / "benches" / "stim", vdd)
    if figures["lock_us"] * 1e3 <= SHORT_NS - SHORT_MARGIN_NS - figures["en_rise_ns"]:
        return {**figures, "run_ns": SHORT_NS, "cpu_s": seconds}

    # whole run
    print(f"lockrun: no lock by {SHORT_NS - SHORT_MARGIN_NS:g} ns in the short run; running {full_ns:g} ns",
          file=sys.stderr, flush=True)
    _, more = settled.simulate(folder, "full", settled.compose(deck, header, netlist), full_ns, "waves.txt")
    figures = benchpost.run("lock", folder, ROOT / "benches" / "stim", vdd)
    return {**figures, "run_ns": full_ns, "cpu_s": seconds + more}


if __name__ == "__main__":
    sys.exit(settled.bench_main("lockrun", run))
