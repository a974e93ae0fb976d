"""Ring and bias at a fixed vctrl."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402
from tools import spacing, waveform  # noqa: E402

PERIOD = 10e-9
TOLERANCE = 20e-12
RUNS = 8
FIRST_STEP_LIMIT = 0.1

# Take the first step on a typical Kvco of ring and bias, 250 to 370 MHz/V over the corners
KVCO = 300e6
BIAS_NODES = {"vdda", "vss", "vctrl", "imin", "ils", "vbp", "vbn", "itrack"}

# Hold the ring for 40 ns, because an 8 ns hold let some mismatch samples start with
# three edges circulating. Run three periods of the slowest corner after it.
HOLD = 40e-9
STOP = 92e-9


class SearchError(RuntimeError):
    pass


def ports(netlist, cell):
    """Port names of a subcircuit, from its .subckt line and continuations."""
    text = pathlib.Path(netlist).read_text()
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+((?:.*)(?:\n\+.*)*)", text)
    if not found:
        raise SearchError(f"no .subckt {cell} in {netlist}")
    words = found[1].replace("\n+", " ").split()
    return [word.lower() for word in words if "=" not in word]


def deck(folder, header, netlist, vctrl, vdd, name):
    """Ring and bias at a fixed vctrl, taps loaded as in the circuit."""
    bias = ports(netlist, "bias")
    unknown = set(bias) - BIAS_NODES
    if unknown:
        raise SearchError(f"bias has ports this bench does not drive: {sorted(unknown)}")

    # rename the taps, because ngspice reads a[0] in a vector expression as an index
    ring = [re.sub(r"^([ab])\[(\d+)\]$", r"tap\1\2", port) for port in ports(netlist, "ring")]
    taps = " ".join(f"v(tapa{tap})" for tap in range(spacing.TAPS))

    # load the A taps as the mux input and its wire, B0 as the PFD and logic, other B taps as a stub
    loads = [f"cloada{tap} tapa{tap} vss 10f" for tap in range(spacing.TAPS)]
    loads += [f"cloadb{tap} tapb{tap} vss {'10f' if tap == 0 else '4f'}" for tap in range(spacing.TAPS)]

    # Start from zero with uic, because the operating point of the extracted ring
    # needed source stepping. Sink imin and ils ideally and feed itrack into a diode
    # like the pump's.
    hold_ns = HOLD * 1e9
    lines = [
        "* ring and bias at a fixed vctrl",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdda 0 {vdd}",
        "vground vss 0 0",
        f"vhold hold 0 pwl(0 {vdd} {hold_ns:g}n {vdd} {hold_ns + 0.05:g}n 0)",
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
        f"wrdata {name}.txt {taps}",
        ".endc",
        ".end",
    ]
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text("\n".join(line for line in lines if line) + "\n")
    return path


def run(folder, header, netlist, vctrl, vdd, name="ringbias"):
    """Simulate at one vctrl: the last period and the edges of the last whole period."""
    folder = pathlib.Path(folder)
    path = deck(folder, header, netlist, vctrl, vdd, name)
    try:
        spicerun.run(folder, path.name, "ringbias")
    except spicerun.SpiceError as error:
        raise SearchError(f"ngspice failed at vctrl {vctrl:.4f} V: {error}") from None
    waves = waveform.load(folder / f"{name}.txt")
    names = [f"v(tapa{tap})" for tap in range(spacing.TAPS)]
    time, *taps = waveform.need(waves, "time", *names)
    edges = spacing.tap_edges(time, taps, vdd / 2)
    starts = spacing.periods(edges)
    if len(starts) < 3:
        raise SearchError(f"the ring made {len(starts)} periods at vctrl {vctrl:.4f} V")
    period = starts[-1] - starts[-2]
    if abs(period - (starts[-2] - starts[-3])) > 0.002 * period:
        raise SearchError(f"the period still moves at vctrl {vctrl:.4f} V")
    return period, spacing.last_period(edges)


def next_vctrl(tried, vdd):
    """Next vctrl of a search on frequency, which is nearly linear in vctrl."""
    vctrl, frequency = tried[-1]
    if len(tried) == 1:
        step = min(max((1 / PERIOD - frequency) / KVCO, -FIRST_STEP_LIMIT), FIRST_STEP_LIMIT)
        return min(max(vctrl + step, 0.0), vdd)
    (v0, f0), (v1, f1) = tried[-2], tried[-1]
    if f1 == f0:
        raise SearchError("the frequency does not follow vctrl")
    return min(max(v1 + (1 / PERIOD - f1) * (v1 - v0) / (f1 - f0), 0.0), vdd)


def first_vctrl(vdd):
    """Nominal vctrl of a 10 ns period at ss_cold, ff_hot or tt, by the corner's supply."""
    return 0.3670 if vdd < 1.1 else (0.3053 if vdd > 1.3 else 0.3028)


def find_vctrl(folder, header, netlist, vdd, label=""):
    """vctrl of a 10 ns period: (vctrl, period, edges of the last period)."""
    tried = []
    vctrl = first_vctrl(vdd)
    for _ in range(RUNS):
        period, edges = run(folder, header, netlist, vctrl, vdd)
        tried.append((vctrl, 1 / period))
        print(f"ringbias: {label} vctrl {vctrl:.4f} V, period {period * 1e9:.4f} ns", file=sys.stderr, flush=True)
        if abs(period - PERIOD) < TOLERANCE:
            return vctrl, period, edges
        vctrl = next_vctrl(tried, vdd)
        if vctrl == tried[-1][0]:
            raise SearchError(f"the ring runs at {tried[-1][1] / 1e6:.1f} MHz at vctrl {vctrl:.3f} V and no further")
    raise SearchError(f"no vctrl within {TOLERANCE * 1e12:g} ps of a 10 ns period after {RUNS} runs")

