"""Loop gain arithmetic and the loop bench, on loops of known answer."""
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import loopgain  # noqa: E402
from tools.loopgain import LoopError  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(3, 10, 701)


def series_rc(frequency, resistance, capacitance):
    return resistance + 1 / (2j * math.pi * frequency * capacitance)


def rc_margin(icp, kvco, resistance, capacitance):
    """Crossover and margin of Icp Kvco (1 + s R C) / (s^2 C), solved in closed form."""
    a = icp * kvco / capacitance
    b = resistance * capacitance
    omega = math.sqrt((a * a * b * b + math.sqrt(a ** 4 * b ** 4 + 4 * a * a)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * b))


def rc_loop(kvco, delay=0.0):
    impedance = series_rc(FREQUENCY, 15.7e3, 9.1e-12)
    response = loopgain.vco_response(FREQUENCY, kvco, 0.0, "pole")
    return loopgain.open_loop(FREQUENCY, impedance, 10e-6, response, delay)


# known margins
def test_margin_of_rc_loop_matches_closed_form():
    print("checking the margin of an R C1 loop against its closed form")
    crossover, expected = rc_margin(10e-6, 200e6, 15.7e3, 9.1e-12)
    margin, found = loopgain.phase_margin(FREQUENCY, rc_loop(200e6), -180.0)
    assert found == pytest.approx(crossover, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)


def test_doubled_kvco_raises_margin_of_rc_loop_by_closed_form():
    print("doubling Kvco of an R C1 loop")
    single, _ = loopgain.phase_margin(FREQUENCY, rc_loop(200e6), -180.0)
    double, _ = loopgain.phase_margin(FREQUENCY, rc_loop(400e6), -180.0)
    assert double > single + 5
    assert double == pytest.approx(rc_margin(10e-6, 400e6, 15.7e3, 9.1e-12)[1], abs=0.1)


def test_sampling_delay_costs_its_phase_at_crossover():
    print("adding a 5 ns sampling delay")
    plain, crossover = loopgain.phase_margin(FREQUENCY, rc_loop(200e6), -180.0)
    delayed, same = loopgain.phase_margin(FREQUENCY, rc_loop(200e6, 5e-9), -180.0)
    assert same == pytest.approx(crossover, rel=1e-6)
    assert plain - delayed == pytest.approx(360 * crossover * 5e-9, abs=0.05)


def test_vco_pole_costs_its_phase_and_halves_gain_at_the_pole():
    print("checking a 100 MHz Kvco pole")
    tau = 1 / (2 * math.pi * 100e6)
    response = loopgain.vco_response(np.array([100e6]), 200e6, tau, "pole")
    assert abs(response[0]) == pytest.approx(200e6 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(response[0])) == pytest.approx(-45, abs=1e-9)
    delayed = loopgain.vco_response(np.array([100e6]), 200e6, 1e-9, "delay")
    assert math.degrees(np.angle(delayed[0])) == pytest.approx(-36, abs=1e-9)


def test_follower_margin_of_two_pole_amplifier():
    print("checking a two-pole amplifier in unity feedback")
    gain = 1000 / ((1 + 1j * FREQUENCY / 10e3) * (1 + 1j * FREQUENCY / 20e6))
    margin, crossover = loopgain.phase_margin(FREQUENCY, gain, 0.0)
    unity = 1000 * 10e3
    expected = 20e6 * math.sqrt((math.sqrt(1 + 4 * (unity / 20e6) ** 2) - 1) / 2)
    assert crossover == pytest.approx(expected, rel=2e-2)
    phase = math.degrees(math.atan(expected / 10e3) + math.atan(expected / 20e6))
    assert margin == pytest.approx(180 - phase, abs=0.3)


# worst of several
@pytest.mark.parametrize("values", [[62.0, 47.0, 55.0], [55.0, 47.0, 62.0]])
def test_worst_picks_smallest_in_either_order(values):
    print(f"picking the worst of {values}")
    assert loopgain.worst(values) == 47.0


@pytest.mark.parametrize("first, second", [(-120.0, -150.0), (-150.0, -120.0)])
def test_phase_margin_picks_worst_of_two_crossings(first, second):
    print(f"two unity crossings at phases {first} and {second}")
    frequency = np.array([1e6, 2e6, 3e6, 4e6, 5e6])
    magnitude = np.array([2.0, 0.5, 2.0, 0.5, 0.25])
    phase = np.array([first, first, second, second, second])
    gain = magnitude * np.exp(1j * np.radians(phase))
    margin, at = loopgain.phase_margin(frequency, gain, -180.0)
    assert margin == pytest.approx(30.0)
    assert at == pytest.approx(12 ** 0.5 * 1e6 if second == -150 else 2 ** 0.5 * 1e6, rel=1e-6)


# step fits
@pytest.mark.parametrize("kind", ["pole", "delay"])
def test_fit_recovers_gain_and_tau(kind):
    print(f"fitting a {kind} of 1.6 ns at 190 MHz/V")
    times = np.linspace(0, 70e-9, 500)
    cycles = 190e6 * loopgain.step_shape(times, 1.6e-9, kind)
    gain, tau, rms = loopgain.fit_step(times, cycles, kind)
    assert gain == pytest.approx(190e6, rel=1e-3)
    assert tau == pytest.approx(1.6e-9, rel=1e-2)
    assert rms < 1e-3


def test_fit_rejects_falling_phase():
    print("fitting a phase that falls after the step")
    times = np.linspace(0, 70e-9, 500)
    with pytest.raises(LoopError):
        loopgain.fit_step(times, -190e6 * times, "pole")


def test_phase_shift_of_known_frequency_step():
    print("pairing edges of a ring stepped 1% faster against one stepped 1% slower")
    period = 10e-9
    step = 30e-9
    base = np.arange(1e-9, step, period)
    fast = np.concatenate([base, base[-1] + np.cumsum(np.full(8, period * 0.99))])
    slow = np.concatenate([base, base[-1] + np.cumsum(np.full(8, period * 1.01))])
    times, cycles = loopgain.phase_shift([slow], [fast], step, period)
    assert np.all(np.diff(times) >= 0)
    slope = np.polyfit(times, cycles, 1)[0]
    assert slope == pytest.approx(2e6, rel=0.05)


def test_secant_step_lands_on_a_line():
    print("secant step on a straight line")
    assert loopgain.secant_step([(0.3, 80e6), (0.4, 100e6 + 20e6)], 100e6) == pytest.approx(0.35)


def test_mismatch_sign_and_size():
    print("mismatch of 10.3 uA up against 9.7 uA down, both orders")
    assert loopgain.mismatch(10.3e-6, 9.7e-6) == pytest.approx(0.06)
    assert loopgain.mismatch(9.7e-6, 10.3e-6) == pytest.approx(-0.06)
    with pytest.raises(LoopError):
        loopgain.mismatch(10e-6, -1e-6)


# bad input
def test_no_crossing_raises():
    print("a loop gain that never reaches unity")
    with pytest.raises(LoopError):
        loopgain.phase_margin(FREQUENCY, np.full(FREQUENCY.shape, 0.5 + 0j), -180.0)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_gain_raises(bad):
    print(f"a loop gain holding {bad}")
    gain = rc_loop(200e6)
    gain[300] = bad
    with pytest.raises(LoopError):
        loopgain.phase_margin(FREQUENCY, gain, -180.0)


def test_too_few_edges_raise():
    print("a period from one edge")
    with pytest.raises(LoopError):
        loopgain.mean_period([5e-9], 0, 50e-9)


def test_garbled_ac_table_raises():
    print("reading a garbled ac table")
    with pytest.raises(LoopError):
        loopgain.read_table(CASES / "loop_garbled_ac.txt", "frequency")


def test_ac_table_with_wrong_scale_raises(tmp_path):
    print("reading an ac table whose first column is time")
    path = tmp_path / "table.txt"
    path.write_text("time zre zim\n0 1 2\n1 1 2\n")
    with pytest.raises(LoopError):
        loopgain.read_table(path, "frequency")


def test_missing_ac_table_raises(tmp_path):
    print("reading an ac table that was never written")
    with pytest.raises(LoopError):
        loopgain.read_table(tmp_path / "absent.txt", "frequency")


def test_ac_table_columns_by_name(tmp_path):
    print("reading a two-row ac table")
    path = tmp_path / "table.txt"
    path.write_text(" frequency zre zim\n 1e3 15.7e3 -2e7\n 2e3 15.7e3 -1e7\n")
    table = loopgain.read_table(path, "frequency")
    assert table["zim"][1] == pytest.approx(-1e7)
    assert table["frequency"][0] == pytest.approx(1e3)


def test_mean_value_of_ramp_and_short_record():
    print("time average of a ramp, then of a record that stops early")
    time = np.linspace(0, 10e-9, 101)
    assert loopgain.mean_value(time, time / 10e-9 * 8e-6, 0, 10e-9) == pytest.approx(4e-6)
    assert loopgain.mean_value(time, time / 10e-9 * 8e-6, 5e-9, 10e-9) == pytest.approx(6e-6)
    with pytest.raises(LoopError):
        loopgain.mean_value(time, time, 0, 20e-9)


def run_bench(tmp_path, simulator):
    """Run the loop bench against a stand-in simulator script."""
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + simulator)
    fake.chmod(0o755)
    work = tmp_path / "run"
    work.mkdir()
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(work),
                       SIGNOFF_HEADER=str(CASES / "loop_header.spice"), SIGNOFF_NETLIST=str(CASES / "loop_cells.spice"),
                       SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_bench_fails_when_simulator_writes_nothing(tmp_path):
    print("loop bench with a simulator that writes no output")
    result = run_bench(tmp_path, "exit 0\n")
    assert result.returncode != 0
    assert "wrote no" in result.stderr
    assert "phase_margin_deg" not in result.stdout


def test_bench_fails_when_simulator_reports_error(tmp_path):
    print("loop bench with a simulator that reports an error")
    result = run_bench(tmp_path, "echo 'Error: bad v() syntax'\nexit 0\n")
    assert result.returncode != 0
    assert "bad v() syntax" in result.stderr


def test_bench_fails_on_garbled_simulator_output(tmp_path):
    print("loop bench with a simulator that writes a garbled table")
    result = run_bench(tmp_path, f"cp {CASES / 'loop_garbled_op.txt'} start.txt\nexit 0\n")
    assert result.returncode != 0
    assert "one operating point" in result.stderr
    assert "phase_margin_deg" not in result.stdout
