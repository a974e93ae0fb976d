"""Ring stage and tap path delays, on edges with known answers."""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import delays, model  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
PERIOD = 10e-9
STEP = PERIOD / delays.EDGES

# Known ring: stage k rises in 160 + k ps and falls in the rest of a 151.5 ps mean
RISE = {k: (160.0 + k) * PS for k in range(delays.STAGES)}
FALL = {k: 2 * PERIOD / delays.EDGES - RISE[k] for k in range(delays.STAGES)}

# Known paths: ring node to mux output 300 ps plus 2 ps a tap rising and 280 ps falling,
# mux output to the pulse's fall 100 ps rising and 150 ps falling, open 250 ps, clock 90 ps
OPEN = 250 * PS
CLOCK = 90 * PS
BUFFER = {"rise": 70 * PS, "fall": 55 * PS}
PULSER = {"rise": 100 * PS, "fall": 150 * PS}


def mux_delay(tap, direction):
    return (300 + 2 * tap) * PS if direction == "rise" else 280 * PS


def close_delay(tap, direction):
    return mux_delay(tap, direction) + PULSER[direction]


def known_delay(step):
    direction = delays.tap_direction(step)
    stage = step % delays.STAGES
    return RISE[stage] if direction == "rise" else FALL[stage]


def ring_edges(periods, start=5e-9, swap=None):
    """Crossings of every ring node for whole periods from node 0 falling at start."""
    nodes = [{"rise": [], "fall": []} for _ in range(delays.STAGES)]
    at = start
    nodes[0]["fall"].append(at)
    for step in range(1, periods * delays.EDGES + 1):
        at += known_delay(step % delays.EDGES)
        node = step % delays.STAGES
        nodes[node][delays.NODE_EDGE[delays.tap_direction(step)]].append(at)
    if swap:
        first, second = swap
        nodes[first], nodes[second] = nodes[second], nodes[first]
    return [{edge: np.array(times) for edge, times in node.items()} for node in nodes]


def opening_times(nodes, measurements):
    return [nodes[0]["fall"][np.argmin(np.abs(nodes[0]["fall"] - planned))] for planned, _, _ in measurements]


def path_edges(nodes, measurements, wiring=None):
    """A tap, mux output, pulse and b0 crossings of a mux and pulser with the known paths.

    wiring maps a selected tap to the tap whose edges really reach the mux output.
    """
    wiring = wiring or {}
    rises, falls, clocks = [], [], []
    taps = [{"rise": [], "fall": []} for _ in range(delays.STAGES)]
    mout = {"rise": [], "fall": []}
    for node, edges in enumerate(nodes):
        for edge, times in edges.items():
            direction = "rise" if edge == "fall" else "fall"
            taps[node][direction] += list(times + BUFFER[direction])
    for opening, (_, tap, direction) in zip(opening_times(nodes, measurements), measurements):
        source = wiring.get(tap, tap)
        for each in delays.DIRECTIONS:
            step = delays.closing_step(source, each)
            at = opening + sum(known_delay(s) for s in range(1, step + 1)) + mux_delay(source, each)
            mout[each].append(at)
            if each == direction:
                falls.append(at + PULSER[each])
        rises.append(opening + OPEN)
        clocks.append(opening + CLOCK)
    pulse = {"rise": np.array(rises), "fall": np.array(falls)}
    clock = {"rise": np.array(clocks), "fall": np.array(clocks) + PERIOD / 2}
    taps = [{edge: np.sort(times) for edge, times in tap.items()} for tap in taps]
    mout = {edge: np.sort(times) for edge, times in mout.items()}
    return taps, mout, pulse, clock


@pytest.fixture(scope="module")
def planned():
    measurements = delays.plan(5e-9, PERIOD)
    periods = round((measurements[-1][0] - 5e-9) / PERIOD) + 2
    return measurements, ring_edges(periods)


# stage delays

def test_stage_delays_known_ring():
    print("walking a known ring for three periods")
    nodes = ring_edges(3)
    stages, period, count = delays.stage_delays(nodes, 0, 1e-6)
    assert count == 3
    assert period == pytest.approx(PERIOD, abs=1e-15)
    assert stages[(5, "rise")] == pytest.approx(165 * PS, abs=1e-15)
    assert stages[(5, "fall")] == pytest.approx(FALL[5], abs=1e-15)
    assert stages[(0, "fall")] == pytest.approx(FALL[0], abs=1e-15)
    assert sum(stages.values()) == pytest.approx(PERIOD, abs=1e-15)


def test_stage_delays_refuse_swapped_nodes():
    print("swapping ring nodes 4 and 6")
    with pytest.raises(delays.DelayError, match="out of ring order|no edge"):
        delays.stage_delays(ring_edges(3, swap=(4, 6)), 0, 1e-6)


def test_stage_delays_refuse_a_short_run():
    nodes = ring_edges(1)
    nodes[0]["fall"] = nodes[0]["fall"][:1]
    with pytest.raises(delays.DelayError, match="no whole ring period"):
        delays.stage_delays(nodes, 0, 1e-6)
    with pytest.raises(delays.DelayError, match="ring nodes"):
        delays.stage_delays(ring_edges(3)[:32], 0, 1e-6)


# plan

def test_plan_selects_every_tap_once():
    measurements = delays.plan(0.0, PERIOD)
    assert [tap for _, tap, _ in measurements] == list(range(delays.STAGES))
    assert [direction for _, _, direction in measurements[:3]] == ["fall", "fall", "rise"]
    assert measurements[-1][0] == pytest.approx(32 * PERIOD)


def test_closing_steps():
    assert delays.closing_step(0, "rise") == 0
    assert delays.closing_step(0, "fall") == 33
    assert delays.closing_step(31, "rise") == 64
    assert delays.closing_step(31, "fall") == 31
    with pytest.raises(delays.DelayError):
        delays.closing_step(33, "rise")


# tap paths

def test_path_delays_known_answer(planned):
    measurements, nodes = planned
    print(f"pairing {len(measurements)} planned pulses")
    taps, mout, pulse, clock = path_edges(nodes, measurements)
    paths = delays.path_delays(nodes, taps, mout, pulse, clock, measurements, PERIOD)
    assert paths["open"] == pytest.approx(OPEN, abs=1e-15)
    assert paths["clock"] == pytest.approx(CLOCK, abs=1e-15)
    assert paths["close"][(20, "rise")] == pytest.approx(440 * PS, abs=1e-15)
    assert paths["close"][(20, "fall")] == pytest.approx(430 * PS, abs=1e-15)
    assert paths["close"][(0, "rise")] == pytest.approx(400 * PS, abs=1e-15)
    assert paths["pulser_rise"] == pytest.approx(100 * PS, abs=1e-15)
    assert paths["pulser_fall"] == pytest.approx(150 * PS, abs=1e-15)
    assert paths["buffer_rise"] == pytest.approx(70 * PS, abs=1e-15)
    assert paths["buffer_fall"] == pytest.approx(55 * PS, abs=1e-15)


def test_clock_delay_known_answer(planned):
    measurements, nodes = planned
    _, _, _, clock = path_edges(nodes, measurements)
    assert delays.clock_delay(nodes[0], clock, measurements, PERIOD) == pytest.approx(CLOCK, abs=1e-15)
    late = {"rise": clock["rise"] + PERIOD / 2, "fall": clock["fall"]}
    with pytest.raises(delays.DelayError, match="did not rise"):
        delays.clock_delay(nodes[0], late, measurements, PERIOD)


def test_path_delays_show_exchanged_taps(planned):
    measurements, nodes = planned
    print("exchanging taps 7 and 9 in the mux")
    taps, mout, pulse, clock = path_edges(nodes, measurements, wiring={7: 9, 9: 7})
    paths = delays.path_delays(nodes, taps, mout, pulse, clock, measurements, PERIOD)
    two_steps = known_delay(8) + known_delay(9)
    assert paths["close"][(7, "fall")] == pytest.approx(430 * PS + two_steps, abs=1e-15)
    assert paths["close"][(9, "fall")] == pytest.approx(430 * PS - two_steps, abs=1e-15)
    assert paths["close"][(7, "rise")] == pytest.approx(418 * PS + known_delay(41) + known_delay(42), abs=1e-15)
    assert paths["close"][(8, "rise")] == pytest.approx(416 * PS, abs=1e-15)


def test_path_delays_fail_on_a_lost_close(planned):
    measurements, nodes = planned
    taps, mout, pulse, clock = path_edges(nodes, measurements)
    pulse["fall"] = np.delete(pulse["fall"], 10)
    with pytest.raises(delays.DelayError, match="tap path not found|did not open"):
        delays.path_delays(nodes, taps, mout, pulse, clock, measurements, PERIOD)


def test_path_delays_fail_on_a_missing_tap(planned):
    measurements, nodes = planned
    taps, mout, pulse, clock = path_edges(nodes, measurements)
    with pytest.raises(delays.DelayError, match="tap 32 was never measured"):
        delays.path_delays(nodes, taps, mout, pulse, clock, measurements[:-1], PERIOD)


def test_path_delays_fail_on_a_lost_mux_edge(planned):
    measurements, nodes = planned
    taps, mout, pulse, clock = path_edges(nodes, measurements)
    mout["rise"] = mout["rise"][mout["rise"] < 100e-9]
    with pytest.raises(delays.DelayError, match="mux output"):
        delays.path_delays(nodes, taps, mout, pulse, clock, measurements, PERIOD)


def test_nearest_edge_picks_the_nearer_in_both_orders():
    assert delays.nearest_edge(np.array([1.0, 1.3]), 1.2, 0.5, "x") == 1.3
    assert delays.nearest_edge(np.array([1.1, 1.3]), 1.18, 0.5, "x") == 1.1
    with pytest.raises(delays.DelayError, match="no edge within"):
        delays.nearest_edge(np.array([1.0, 3.0]), 2.0, 0.5, "x")


def test_crossings_refuse_garbled_samples():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(delays.DelayError, match="not finite"):
        delays.crossings(time, np.where(time > 5e-10, np.nan, 0.0), 0.6, "n0")
    with pytest.raises(delays.DelayError, match="missing"):
        delays.crossings(time, np.zeros(5), 0.6, "n0")


# parameter file

def test_parameter_file_reads_back(planned, tmp_path):
    measurements, nodes = planned
    taps, mout, pulse, clock = path_edges(nodes, measurements)
    paths = delays.path_delays(nodes, taps, mout, pulse, clock, measurements, PERIOD)
    stages, period, _ = delays.stage_delays(nodes, 0, 1e-6)
    path = tmp_path / "parameters.txt"
    delays.write_parameters(path, period, stages, paths, ["known ring"])
    print(f"reading {path} back")
    parameters = model.read_parameters(path)
    assert parameters.period_ps == pytest.approx(10000.0, abs=1e-3)
    assert parameters.stage_delay(7, "rise") == pytest.approx(167.0, abs=1e-3)
    assert parameters.close_delay(32, "rise") == pytest.approx(464.0, abs=1e-3)
    assert parameters.open_ps == pytest.approx(250.0, abs=1e-3)


# error budget split

def budget_tables(stage0_fall=None, close0_fall=430.0, close32_rise=464.0):
    stage = {(k, "rise"): RISE[k] / PS for k in range(delays.STAGES)}
    stage.update({(k, "fall"): FALL[k] / PS for k in range(delays.STAGES)})
    if stage0_fall is not None:
        stage[(0, "fall")] = stage0_fall
    close = {(k, d): close_delay(k, d) / PS for k in range(delays.STAGES) for d in delays.DIRECTIONS}
    close[(0, "fall")] = close0_fall
    close[(32, "rise")] = close32_rise
    return stage, close


def test_step_terms_known_answer():
    stage, close = budget_tables()
    lsb = 10000.0 / 66
    terms = delays.step_terms(stage, close, lsb)
    # falls average 151.515 - 16 - 0.5 ... rises 176 ps, so the asymmetry is -(176 - lsb)
    assert terms["stage_asymmetry"] == pytest.approx(-(176.0 - lsb) / lsb, abs=1e-9)
    assert terms["stage0"] == pytest.approx((FALL[0] / PS - (2 * lsb - 176.0)) / lsb, abs=1e-9)
    assert terms["close_rise_fall"] == pytest.approx(((430 - 400) + (430 - 464)) / 2 / lsb, abs=1e-9)
    assert terms["tap_0_32"] == pytest.approx((830 - 894) / 2 / lsb, abs=1e-9)
    assert terms["mean_stage"] == pytest.approx(0.0, abs=1e-9)
    step = FALL[0] / PS + 430 - 464
    assert terms["dnl"] == pytest.approx(step / lsb - 1, abs=1e-9)
    parts = sum(value for name, value in terms.items() if name != "dnl")
    assert parts == pytest.approx(terms["dnl"], abs=1e-9)


def test_step_terms_follow_the_sign_of_each_path():
    lsb = 10000.0 / 66
    late = delays.step_terms(*budget_tables(close0_fall=480.0, close32_rise=420.0), lsb)
    early = delays.step_terms(*budget_tables(close0_fall=420.0, close32_rise=480.0), lsb)
    assert late["dnl"] - early["dnl"] == pytest.approx(120.0 / lsb, abs=1e-9)
    assert late["close_rise_fall"] > 0 > early["close_rise_fall"]


def test_step_terms_refuse_missing_entries():
    stage, close = budget_tables()
    del close[(32, "rise")]
    with pytest.raises(delays.DelayError, match="no close delay"):
        delays.step_terms(stage, close, 151.5)
    stage, close = budget_tables()
    stage[(3, "fall")] = math.nan
    with pytest.raises(delays.DelayError, match="no stage delay"):
        delays.step_terms(stage, close, 151.5)


# agreement

def test_agreement_in_both_orders():
    assert delays.agreement(1000e-12, 1075.7575e-12) == pytest.approx(0.5, abs=1e-4)
    assert delays.agreement(1075.7575e-12, 1000e-12) == pytest.approx(0.5, abs=1e-4)
    assert delays.agreement(2e-9, 2e-9 + 2 * delays.LSB) == pytest.approx(2.0)


def test_agreement_refuses_bad_widths():
    for transistor, modelled in ((math.nan, 1e-9), (1e-9, -1e-9), (0.0, 1e-9), (1e-9, math.inf)):
        with pytest.raises(delays.DelayError):
            delays.agreement(transistor, modelled)


# ring nodes in a netlist

def test_ring_nodes_of_a_flat_extraction():
    text = (CASES / "delays_ring_flat.spice").read_text()
    assert delays.ring_nodes(text, stages=3) == ["n[0]", "n[1]", "net7"]


def test_ring_nodes_of_stage_instances():
    text = (CASES / "delays_ring_stages.spice").read_text()
    assert delays.ring_nodes(text, stages=3) == ["n[0]", "n[1]", "n[2]"]


def test_ring_nodes_refuse_a_tap_with_two_drivers():
    text = (CASES / "delays_ring_shorted.spice").read_text()
    with pytest.raises(delays.DelayError, match="2 nets drive a\\[1\\]"):
        delays.ring_nodes(text, stages=3)
    with pytest.raises(delays.DelayError, match="no subcircuit"):
        delays.ring_nodes(text, cell="mux", stages=3)
