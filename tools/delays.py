"""Ring stage and tap path delays."""
import math

import numpy as np

from tools import waveform

STAGES = 33
EDGES = 2 * STAGES
DIRECTIONS = ("rise", "fall")
LSB = 10e-9 / EDGES

# A tap buffer inverts, so its tap rises on the ring node's falling edge
NODE_EDGE = {"rise": "fall", "fall": "rise"}


class DelayError(ValueError):
    pass


def tap_direction(step):
    """Direction of the tap edge that comes step ring edges after tap 0 rises."""
    return "rise" if step % 2 == 0 else "fall"


def other(direction):
    return "fall" if direction == "rise" else "rise"


def closing_step(tap, direction):
    """Ring edges from tap 0 rising to the edge of tap in direction, within one period."""
    if not 0 <= tap < STAGES or direction not in DIRECTIONS:
        raise DelayError(f"no tap {tap} {direction}")
    return tap if tap_direction(tap) == direction else tap + STAGES


def crossings(time, value, level, name):
    """Both kinds of crossing of one signal, failing on a signal that is short or not finite."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape or len(time) < 2 or not np.all(np.isfinite(value)):
        raise DelayError(f"{name}: samples missing or not finite")
    return {edge: waveform.crossings(time, value, level, edge) for edge in ("rise", "fall")}


def next_edge(times, after, name):
    later = times[times > after]
    if len(later) == 0:
        raise DelayError(f"{name}: no edge after {after * 1e9:.3f} ns")
    return float(later[0])


def nearest_edge(times, at, within, name):
    if len(times) == 0:
        raise DelayError(f"{name}: no edges")
    index = int(np.argmin(np.abs(times - at)))
    if abs(times[index] - at) > within:
        raise DelayError(f"{name}: no edge within {within * 1e12:.0f} ps of {at * 1e9:.3f} ns")
    return float(times[index])


def walk_period(nodes, start):
    """Times of the 67 ring edges of the period that opens on node 0 falling at start.

    Each edge must be the first crossing of its node after the edge before it, and in
    the direction that the ring's order gives, so that a swapped node or edge is refused.
    """
    times = [start]
    for step in range(1, EDGES + 1):
        node = step % STAGES
        edge = NODE_EDGE[tap_direction(step)]
        opposite = other(edge)
        at = next_edge(nodes[node][edge], times[-1], f"node {node}")
        later = nodes[node][opposite][nodes[node][opposite] > times[-1]]
        if len(later) and later[0] < at:
            raise DelayError(f"node {node} {opposite}s at {later[0] * 1e9:.3f} ns, out of ring order")
        times.append(at)
    return times


def stage_delays(nodes, start, stop):
    """Mean stage delays by (stage, tap direction) and the mean period, over the whole
    periods that open on node 0 falling between start and stop."""
    if len(nodes) != STAGES:
        raise DelayError(f"{len(nodes)} ring nodes, not {STAGES}")
    opens = nodes[0]["fall"]
    opens = opens[(opens >= start) & (opens <= stop)]
    walks = []
    for at in opens[:-1]:
        times = walk_period(nodes, at)
        if times[-1] > stop:
            break
        walks.append(np.diff(times))
    if not walks:
        raise DelayError(f"no whole ring period between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    steps = np.mean(walks, axis=0)
    delays = {}
    for step, delay in enumerate(steps, start=1):
        delays[(step % STAGES, tap_direction(step))] = float(delay)
    periods = np.sum(walks, axis=1)
    return delays, float(np.mean(periods)), len(walks)


def plan(first_open, period):
    """Planned measurements, one tap a period: (opening time, tap, direction).

    Each tap closes the pulse on its edge in the first half period, which leaves the
    second half for its other edge and for the next selection. Tap 0 closes on its
    falling edge instead, because its rising edge is the opening edge itself, where
    the latch is still being set and the close comes about 30 ps early.
    """
    if not period > 0:
        raise DelayError("the period must be positive")
    return [(first_open + tap * period, tap, tap_direction(tap) if tap else "fall") for tap in range(STAGES)]


def path_delays(nodes, taps, mout, pulse, clock, measurements, period):
    """Open, clock, close and selected A buffer delays of the planned measurements.

    nodes, taps: crossings of every ring node and A tap; mout, pulse, clock: those of
    the mux output, the pulse and b0. In each period the opening edge is node 0 falling
    nearest the plan, and both edges of the selected tap's node are taken nearest their
    places in the period. The pulse must rise within a quarter period of the opening edge
    and fall within half a period of the closing one. A tap's other edge has no pulse to
    close, so its close delay is its own delay to the mux output plus the mean delay from
    the mux output to the pulse's fall of the taps that closed on that direction.
    """
    quarter = period / 4
    opens, clocks, closes = [], [], {}
    mux, buffers = {}, {"rise": [], "fall": []}
    pulser = {"rise": [], "fall": []}
    for planned, tap, direction in measurements:
        name = f"tap {tap}"
        opening = nearest_edge(nodes[0]["fall"], planned, quarter, f"{name}: node 0")

        # both edges of the selected tap, to the mux output
        edges = {}
        for each in DIRECTIONS:
            target = opening + closing_step(tap, each) * period / EDGES
            edges[each] = nearest_edge(nodes[tap][NODE_EDGE[each]], target, quarter, f"{name}: node {tap}")
            output = nearest_edge(mout[each], edges[each], quarter, f"{name} {each}: mux output")
            mux[(tap, each)] = output - edges[each]
            buffers[each].append(next_edge(taps[tap][each], edges[each], f"{name}: a{tap}") - edges[each])

        # pulse opened by this period's opening edge and closed by the tap
        rise = next_edge(pulse["rise"], opening, f"{name}: pulse")
        if rise - opening > quarter:
            raise DelayError(f"{name}: the pulse did not open within {quarter * 1e12:.0f} ps of node 0")
        fall = next_edge(pulse["fall"], rise, f"{name}: pulse")
        close = fall - edges[direction]
        if not 0 < close < period / 2:
            raise DelayError(f"{name} {direction}: tap path not found, the pulse fell "
                             f"{close * 1e12:.0f} ps from its edge")
        closes[(tap, direction)] = close
        pulser[direction].append(close - mux[(tap, direction)])
        opens.append(rise - opening)
        clocks.append(next_edge(clock["rise"], opening, f"{name}: b0") - opening)

    # close delays of the edges that closed no pulse
    if not pulser["rise"] or not pulser["fall"]:
        raise DelayError("no pulse closed on one of the directions")
    for tap in range(STAGES):
        for direction in DIRECTIONS:
            if (tap, direction) not in closes:
                if (tap, other(direction)) not in closes:
                    raise DelayError(f"tap {tap} was never measured")
                closes[(tap, direction)] = mux[(tap, direction)] + float(np.mean(pulser[direction]))
    return {
        "open": float(np.mean(opens)),
        "open_spread": float(np.ptp(opens)),
        "clock": float(np.mean(clocks)),
        "close": closes,
        "mux": mux,
        "pulser_rise": float(np.mean(pulser["rise"])),
        "pulser_fall": float(np.mean(pulser["fall"])),
        "pulser_spread": float(max(np.ptp(pulser["rise"]), np.ptp(pulser["fall"]))),
        "buffer_rise": float(np.mean(buffers["rise"])),
        "buffer_fall": float(np.mean(buffers["fall"])),
    }


def clock_delay(node, clock, measurements, period):
    """Mean delay from node 0 falling to a clock's rise, over the planned periods."""
    found = []
    for planned, _, _ in measurements:
        opening = nearest_edge(node["fall"], planned, period / 4, "node 0")
        rise = next_edge(clock["rise"], opening, "clock")
        if rise - opening > period / 4:
            raise DelayError(f"the clock did not rise within {period / 4 * 1e12:.0f} ps of node 0")
        found.append(rise - opening)
    if not found:
        raise DelayError("no period planned")
    return float(np.mean(found))


def write_parameters(path, period, stages, paths, comments=()):
    """The model's parameter file, times in ps."""
    lines = [f"# {comment}" for comment in comments]
    lines.append(f"period_ps {period * 1e12:.3f}")
    for stage in range(STAGES):
        for direction in DIRECTIONS:
            lines.append(f"stage {stage} {direction} {stages[(stage, direction)] * 1e12:.3f}")
    for tap in range(STAGES):
        for direction in DIRECTIONS:
            lines.append(f"close {tap} {direction} {paths['close'][(tap, direction)] * 1e12:.3f}")
    lines.append(f"open {paths['open'] * 1e12:.3f}")
    lines.append(f"clock {paths['clock'] * 1e12:.3f}")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def step_terms(stage, close, lsb_ps):
    """The step from code 32 to 33 split into the error budget's terms, in LSB.

    stage and close map (tap, direction) to ps. The terms add up to the step's DNL:
    ring rise and fall asymmetry, stage 0 against the mean falling stage, close path rise
    and fall difference of taps 0 and 32, tap 0 against tap 32, and the mean stage
    against the LSB.
    """
    wanted = [(k, d) for k in range(STAGES) for d in DIRECTIONS]
    for table, name in ((stage, "stage"), (close, "close")):
        missing = [key for key in wanted if not math.isfinite(table.get(key, math.nan))]
        if missing:
            raise DelayError(f"no {name} delay for {missing[:4]}")
    if not lsb_ps > 0:
        raise DelayError("the LSB must be positive")

    rises = np.mean([stage[(k, "rise")] for k in range(STAGES)])
    falls = np.mean([stage[(k, "fall")] for k in range(STAGES)])
    terms = {
        "stage_asymmetry": (falls - rises) / 2 / lsb_ps,
        "stage0": (stage[(0, "fall")] - falls) / lsb_ps,
        "close_rise_fall": (close[(0, "fall")] - close[(0, "rise")]
                            + close[(32, "fall")] - close[(32, "rise")]) / 2 / lsb_ps,
        "tap_0_32": (close[(0, "fall")] + close[(0, "rise")]
                     - close[(32, "fall")] - close[(32, "rise")]) / 2 / lsb_ps,
        "mean_stage": ((falls + rises) / 2 - lsb_ps) / lsb_ps,
    }
    step = stage[(0, "fall")] + close[(0, "fall")] - close[(32, "rise")]
    terms["dnl"] = step / lsb_ps - 1
    return {name: float(value) for name, value in terms.items()}


def agreement(transistor, model, lsb=LSB):
    """Difference of two pulse widths in LSB."""
    if not (math.isfinite(transistor) and math.isfinite(model)) or transistor <= 0 or model <= 0:
        raise DelayError(f"widths must be positive, not {transistor} and {model}")
    return abs(transistor - model) / lsb


def statements(text):
    """Lines of a SPICE netlist with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def subcircuits(text):
    """Ports and body statements of every subcircuit, by lower-case name."""
    cells = {}
    current = None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(words)
    return cells


def tap_driver(cells, cell, port):
    """Net whose inverter drives port of cell, looked up one level of instances down."""
    _, body = cells[cell]
    gates = set()
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1].lower()
        if model in cells:
            ports, _ = cells[model]
            if port in nodes[:-1] and len(ports) == len(nodes) - 1:
                inner = ports[nodes.index(port)]
                driver = tap_driver(cells, model, inner)
                if driver in ports:
                    gates.add(nodes[ports.index(driver)])
        elif "mos" in model and len(nodes) >= 5 and port in (nodes[0], nodes[2]):
            gates.add(nodes[1])
    if len(gates) != 1:
        raise DelayError(f"{cell}: {len(gates)} nets drive {port}, not one")
    return gates.pop()


def ring_nodes(text, cell="ring", stages=STAGES):
    """Names of the ring nodes inside cell, node k being the one that tap a[k] inverts."""
    cells = subcircuits(text)
    if cell not in cells:
        raise DelayError(f"no subcircuit {cell}")
    ports = [port.lower() for port in cells[cell][0]]
    nodes = []
    for tap in range(stages):
        if f"a[{tap}]" not in ports:
            raise DelayError(f"{cell} has no port a[{tap}]")
        node = tap_driver(cells, cell, f"a[{tap}]")
        if node.lower() in ports:
            raise DelayError(f"tap a[{tap}] is driven from the port {node}, not a ring node")
        nodes.append(node)
    if len(set(nodes)) != stages:
        raise DelayError("two taps invert the same ring node")
    return nodes
