#!/usr/bin/env python3
"""DATOR model bench."""
import concurrent.futures
import os
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ringbias  # noqa: E402
import settled  # noqa: E402
import spicerun  # noqa: E402
from tools import benchpost, delays, model, waveform  # noqa: E402

# Block run: measure from the first tap 0 edge 15 ns after the ring's release, with arm
# windows 4 ns wide around their edges, and select the next tap 1.5 ns after the later edge
# of the tap before. The close path takes up to 1.9 ns at ss_cold through the pulser's
# mirror, and a tap wired two slots off closes 0.3 ns later still, so the close window
# stays open 1 ns longer.
SETTLE = 15e-9
WINDOW = 2e-9
CLOSE_LATE = 1e-9
CHANGE_DELAY = 1.5e-9

# select, polarity and arm lines
LINE_EDGE_NS = 0.1
LINE_RESISTANCE = "2k"
EN_RISE_NS = 20.0
FORCE_FALL_NS = 30.0

# Keep the vctrl search's 20 ps step, because a 50 ps step moved the ring period by 27 ps.
STEP = "20p"

# Agreement run at code 64, and the period that the loop locks to
AGREE_CODE = 64
LOCKED_PERIOD = 10e-9

# block outputs, clk0 being the logic's clock buffered from b0 in the pulser
OUTPUTS = ("mout", "pulse", "clk0")

SELECT_GROUPS = 6
LINES = ([f"sel_hi{group}" for group in range(SELECT_GROUPS)] + [f"sel_lo{slot}" for slot in range(SELECT_GROUPS)]
         + ["pol", "arm_open", "arm_close", "force_low", "en"])


class BenchError(RuntimeError):
    pass


def top_nets(text, cell):
    """Nets of the cell's instance in the top netlist's text, with the taps renamed as in the
    ring and bias deck."""
    found = [words for words in (line.split() for line in delays.statements(text))
             if words[0].lower().startswith("x") and words[-1].lower() == cell]
    if len(found) != 1:
        raise BenchError(f"the top netlist has {len(found)} instances of {cell}, not one")
    return [re.sub(r"^([ab])(\d+)$", r"tap\1\2", net) for net in found[0][1:-1]]


def instance(name, netlist, cell, nets):
    """Instance line of a cell, checked against its ports in the netlist of this run."""
    ports = ringbias.ports(netlist, cell)
    if len(ports) != len(nets):
        raise BenchError(f"{cell} has {len(ports)} ports in this run's netlist, but {len(nets)} nets")
    return f"{name} {' '.join(nets)} {cell}"


def wire_loads(text, nets):
    """The top netlist's wire and pin capacitors on the nets of this bench."""
    loads = []
    for name, first, second, value in re.findall(r"(?im)^(c\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text):
        first, second = (re.sub(r"^([ab])(\d+)$", r"tap\1\2", net) for net in (first, second))
        if first in nets and second in nets:
            loads.append((name, first, second, value))
    loaded = {first for _, first, _, _ in loads}
    missing = [net for net in [f"tapa{tap}" for tap in range(delays.STAGES)] + ["tapb0"] if net not in loaded]
    if missing:
        raise BenchError(f"the top netlist loads none of {missing}")
    return [f"{name}_bench {first} {second} {value}" for name, first, second, value in loads]


def line_sources(measurements, period, vdd):
    """PWL sources of the select, polarity and arm lines, each through its resistor."""
    changes = {line: [] for line in LINES}
    changes["en"].append((EN_RISE_NS * 1e-9, 1))
    changes["force_low"] = [(0.0, 1), (FORCE_FALL_NS * 1e-9, 0)]
    change = 0.0
    for opening, tap, direction in measurements:
        target = opening + delays.closing_step(tap, direction) * period / delays.EDGES
        for group in range(SELECT_GROUPS):
            changes[f"sel_hi{group}"].append((change, int(tap // SELECT_GROUPS == group)))
            changes[f"sel_lo{group}"].append((change, int(tap % SELECT_GROUPS == group)))
        changes["pol"].append((change, int(direction == "fall")))
        changes["arm_open"] += [(opening - WINDOW, 1), (opening + WINDOW, 0)]
        changes["arm_close"] += [(target - WINDOW, 1), (target + WINDOW + CLOSE_LATE, 0)]
        last = opening + max(delays.closing_step(tap, each) for each in delays.DIRECTIONS) * period / delays.EDGES
        change = last + CHANGE_DELAY
        if change > target + period - WINDOW - 1e-9:
            raise BenchError("the next selection would come too close to its arm window")

    lines = []
    for line in LINES:
        points = ["0 0"]
        level = 0
        for at, new in changes[line]:
            if new != level:
                at_ns = max(at * 1e9, LINE_EDGE_NS)
                points += [f"{at_ns:.4f}n {vdd if level else 0}", f"{at_ns + LINE_EDGE_NS:.4f}n {vdd if new else 0}"]
                level = new
        lines.append(f"v{line} {line}_source 0 pwl({' '.join(points)})")
        lines.append(f"r{line} {line}_source {line} {LINE_RESISTANCE}")
    return lines


def block_deck(folder, header, netlist, vctrl, vdd, measurements, period, ring, stop):
    """Ring and bias at vctrl with the mux, pulser and PFD input as in the circuit."""
    base = ringbias.deck(folder, header, netlist, vctrl, vdd, "blocks").read_text()

    # keep the ring and bias deck's sources and cells, drop its tap loads and its analysis
    kept = []
    for line in base.split(".control")[0].splitlines():
        if not re.match(r"cload[ab]\d+ ", line):
            kept.append(line)
    if not any(line.startswith("xring ") and " tapa0 " in f"{line} " for line in kept):
        raise BenchError("the ring and bias deck no longer names its taps tapa0 to tapa32")
    kept[0] = "* ring, bias, mux, pulser and PFD input at a fixed vctrl"

    # the blocks that load the ring as in the top netlist, and the gm-cell switch of 20 fF
    top = (ROOT / "netlist" / "dator.spice").read_text()
    mux = top_nets(top, "mux")
    pulser = top_nets(top, "pulser")
    nets = {"vdda", "vss", "vbp", "vbn", "hold", *LINES, *OUTPUTS}
    nets |= {f"tap{side}{tap}" for side in "ab" for tap in range(delays.STAGES)}
    stray = sorted(set(mux + pulser) - nets)
    if stray:
        raise BenchError(f"the mux and pulser have nets that this bench does not drive: {stray}")
    pfd = {"ref": "vss", "fb": "tapb0", "en": "vss", "hold": "vdda", "up": "pfd_up", "upb": "pfd_upb",
           "dn": "pfd_dn", "dnb": "pfd_dnb"}
    cells = [
        instance("xmux", netlist, "mux", mux),
        instance("xpulser", netlist, "pulser", pulser),
        instance("xpfd", netlist, "pfd", [pfd.get(port, port) for port in ringbias.ports(netlist, "pfd")]),
        "xload vss pulse vss vss sg13_lv_nmos w=12u l=0.13u ng=1 m=1",
    ]

    probes = [f"v(tapa{tap})" for tap in range(delays.STAGES)] + [f"v({net})" for net in ("tapb0", *OUTPUTS)]
    nodes = [f"xring.{name}" for name in ring]
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"v({name})" for name in nodes) + " " + " ".join(probes),
        f"tran {STEP} {stop * 1e9:.1f}n uic",
        *[f'let node{index} = "{name}"' for index, name in enumerate(nodes)],
        "wrdata blocks.txt " + " ".join(f"node{index}" for index in range(delays.STAGES)) + " " + " ".join(probes),
        ".endc",
        ".end",
    ]
    text = "\n".join(kept + cells + wire_loads(top, nets) + line_sources(measurements, period, vdd) + control) + "\n"
    path = pathlib.Path(folder) / "blocks.sp"
    path.write_text(text)
    return path


def measure_blocks(folder, header, netlist, vctrl, vdd, first_open, period):
    """Stage delays and tap paths from one run of the blocks, and the run's CPU seconds."""
    ring = delays.ring_nodes(pathlib.Path(netlist).read_text())
    measurements = delays.plan(first_open, period)
    stop = measurements[-1][0] + period + WINDOW
    deck = block_deck(folder, header, netlist, vctrl, vdd, measurements, period, ring, stop)
    seconds = spicerun.run(folder, deck.name, "model")

    # edges of every ring node, A tap, b0 and the pulse
    waves = waveform.load(folder / "blocks.txt")
    if waves["time"][-1] < stop - 1e-9:
        raise BenchError(f"the block run stopped at {waves['time'][-1] * 1e9:.1f} ns")
    time = waves["time"]
    level = vdd / 2
    nodes = [delays.crossings(time, *waveform.need(waves, f"node{tap}"), level, f"node {tap}")
             for tap in range(delays.STAGES)]
    taps = [delays.crossings(time, *waveform.need(waves, f"v(tapa{tap})"), level, f"a{tap}")
            for tap in range(delays.STAGES)]
    mout = delays.crossings(time, *waveform.need(waves, "v(mout)"), level, "mout")
    pulse = delays.crossings(time, *waveform.need(waves, "v(pulse)"), level, "pulse")
    clock = delays.crossings(time, *waveform.need(waves, "v(tapb0)"), level, "b0")
    logic = delays.crossings(time, *waveform.need(waves, "v(clk0)"), level, "clk0")

    stages, mean_period, count = delays.stage_delays(nodes, measurements[0][0] - period / 4, stop)
    paths = delays.path_delays(nodes, taps, mout, pulse, clock, measurements, period)
    paths["logic_clock"] = delays.clock_delay(nodes[0], logic, measurements, period)
    print(f"model: {count} ring periods and {len(measurements)} tap paths measured", file=sys.stderr, flush=True)
    return stages, mean_period, paths, seconds


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, header, netlist, vdd):
    figures = {}
    start = children_seconds()

    # vctrl of a 10 ns period, ring and bias alone
    search = folder / "search"
    search.mkdir(exist_ok=True)
    vctrl, period, edges = ringbias.find_vctrl(search, header, netlist, vdd, "model")
    searched = children_seconds()
    figures["search_cpu_s"] = searched - start

    # Run the whole circuit at code 64 beside the blocks, because it needs nothing of
    # theirs, and the planted mux fault runs this bench again after every row.
    agree = folder / "agree"
    agree.mkdir(exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        whole = pool.submit(settled.run, "agree", agree, header, netlist, vdd, spicerun.sample())

        # blocks at that vctrl
        blocks = folder / "blocks"
        blocks.mkdir(exist_ok=True)
        first_open = edges[0] - period * ((edges[0] - ringbias.HOLD - SETTLE) // period)
        stages, mean_period, paths, block_seconds = measure_blocks(blocks, header, netlist, vctrl, vdd,
                                                                   first_open, period)
        figures["blocks_cpu_s"] = block_seconds
        transistors = whole.result()
    figures["transistor_cpu_s"] = children_seconds() - searched - block_seconds

    # Scale the stage delays to the locked period, because the search stops within 20 ps
    # of it and the loop trims the rest through the same starving current.
    scale = LOCKED_PERIOD / mean_period
    stages = {key: delay * scale for key, delay in stages.items()}

    # parameter file
    parameters_path = folder / "parameters.txt"
    delays.write_parameters(parameters_path, LOCKED_PERIOD, stages, paths, [
        f"DATOR model parameters from the block run in {blocks}",
        f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vctrl {vctrl:.5f} V, "
        f"ring period {mean_period * 1e12:.3f} ps, stage delays scaled by {scale:.6f}"])
    print(f"model: parameters in {parameters_path}", file=sys.stderr, flush=True)

    # real-number model over every code
    modelled = children_seconds()
    parameters = model.read_parameters(parameters_path)
    widths = model.run_model(parameters_path, folder / "model")
    equation = model.analytic_widths(parameters)
    difference = model.largest_difference(widths, equation)
    if difference > model.AGREEMENT_PS:
        raise BenchError(f"the model's widths differ from its equation by up to {difference:.3f} ps")
    result = model.figures(widths, parameters)
    terms = delays.step_terms(parameters.stage, parameters.close, result["lsb_ps"])
    figures["model_cpu_s"] = children_seconds() - modelled
    print(f"model: inl_lsb {result['inl_lsb']:.4f} at code {result['inl_code']}, "
          f"width at code {AGREE_CODE} {widths[AGREE_CODE]:.3f} ps", file=sys.stderr, flush=True)

    # model against transistors at code 64
    transistor = transistors["transistor_width_64_ps"]
    figures.update({
        "inl_lsb": result["inl_lsb"],
        "agreement_lsb": delays.agreement(transistor * 1e-12, widths[AGREE_CODE] * 1e-12),
        "model_width_64_ps": widths[AGREE_CODE],
        "transistor_width_64_ps": transistor,
        "transistor_width_64_spread_ps": transistors["transistor_width_64_spread_ps"],
        "model_lsb_ps": result["lsb_ps"],
        "model_offset_ps": result["offset_ps"],
        "model_inl_code": result["inl_code"],
        "model_odd_even_lsb": result["odd_even_lsb"],
    })
    figures.update({f"model_step33_{name}_lsb": value for name, value in terms.items()})
    figures.update({
        "model_block_period_ps": mean_period * 1e12,
        "model_open_ps": paths["open"] * 1e12,
        "model_open_spread_ps": paths["open_spread"] * 1e12,
        "model_clock_ps": paths["clock"] * 1e12,
        "model_clk0_ps": paths["logic_clock"] * 1e12,
        "model_a_buffer_rise_ps": paths["buffer_rise"] * 1e12,
        "model_a_buffer_fall_ps": paths["buffer_fall"] * 1e12,
        "model_pulser_rise_ps": paths["pulser_rise"] * 1e12,
        "model_pulser_fall_ps": paths["pulser_fall"] * 1e12,
        "model_pulser_spread_ps": paths["pulser_spread"] * 1e12,
        "search_vctrl_v": vctrl,
        "search_period_ps": period * 1e12,
    })
    return figures


def main():
    try:
        folder, header, netlist, vdd = spicerun.environment()
        figures = run(folder, header, netlist, vdd)
    except (BenchError, delays.DelayError, model.ModelError, ringbias.SearchError, settled.RunError, spicerun.SpiceError,
            benchpost.BenchError, waveform.WaveformError, ValueError, KeyError, OSError) as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print("# inl_lsb and model_* are the real-number model's figures and parameters, from this corner's "
          "block runs on transistors; transistor_* come from the whole circuit on transistors, and "
          "agreement_lsb compares the two; search_* come from the ring and bias search; *_cpu_s are "
          "the CPU seconds of each part")
    benchpost.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
