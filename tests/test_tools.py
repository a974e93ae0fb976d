"""Measurement code of the DATOR benches, on signals with known answers."""
import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import benchpost, linearity, lock, pulses, waveform  # noqa: E402

CASES = ROOT / "tests" / "cases"
LSB = 10e-9 / 66
VDD = 1.2


def ramp_waves(signals, stop=200e-9, step=10e-12):
    """Waves of piecewise-constant signals with 20 ps linear edges at their change times."""
    time = np.arange(0, stop, step)
    waves = {"time": time}
    for name, (start_level, changes) in signals.items():
        value = np.full_like(time, start_level * VDD)
        level = start_level
        for at, new in changes:
            value += (new - level) * VDD * np.clip((time - at) / 20e-12 + 0.5, 0, 1)
            level = new
        waves[name] = value
    return waves


def ramp_square(time, rises, width):
    """Pulses of the given width at each rise, with 20 ps linear edges centred on their times."""
    value = np.zeros_like(time)
    for rise in rises:
        value += VDD * (np.clip((time - rise) / 20e-12 + 0.5, 0, 1) - np.clip((time - rise - width) / 20e-12 + 0.5, 0, 1))
    return value


# crossings

def test_crossing_of_a_ramp_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert waveform.crossings(time, value, 0.25, "rise") == pytest.approx([1.25])
    assert len(waveform.crossings(time, value, 0.25, "fall")) == 0


def test_falling_edge_is_not_taken_for_a_rising_one():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waveform.crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert waveform.crossings(time, value, 0.5, "fall") == pytest.approx([2.5])
    with pytest.raises(ValueError):
        waveform.crossings(time, value, 0.5, "up")


def test_garbled_wave_file_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.load(CASES / "garbled_waves.txt")
    with pytest.raises(waveform.WaveformError):
        waveform.load(CASES / "backwards_waves.txt")
    with pytest.raises(OSError):
        waveform.load(CASES / "no_such_file.txt")


def test_missing_vector_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.need({"time": np.zeros(2)}, "time", "v(pulse)")


# pulses

def test_pulse_widths_and_swing():
    waves = ramp_waves({"v(pulse)": (0, [(1e-9, 1), (3e-9, 0), (10e-9, 1), (10.5e-9, 0)])}, stop=20e-9)
    found = pulses.find_pulses(waves["time"], waves["v(pulse)"], VDD)
    assert [p.width for p in found] == pytest.approx([2e-9, 0.5e-9], abs=1e-13)
    assert all(p.full for p in found)
    assert found[0].start == pytest.approx(1e-9, abs=1e-13)


def test_runt_pulse_is_not_full():
    time = np.arange(0, 10e-9, 5e-12)
    value = np.where((time > 2e-9) & (time < 3e-9), 0.7 * VDD, 0.0)
    found = pulses.find_pulses(time, value, VDD)
    assert len(found) == 1 and not found[0].full


def test_pulses_are_sorted_into_frames():
    found = [pulses.Pulse(1e-9, 2e-9, True), pulses.Pulse(41e-9, 45e-9, True), pulses.Pulse(43e-9, 44e-9, True)]
    windows = pulses.frame_windows([0.5e-9, 40.5e-9, 80.5e-9, 120.5e-9], 5e-9)
    grouped = pulses.pulses_by_frame(found, windows)
    assert [len(g) for g in grouped] == [1, 2, 0]


# linearity

def test_line_fit_gives_slope_and_intercept():
    codes = np.arange(0, 128, 4)
    slope, intercept = linearity.line_fit(codes, 300e-12 + LSB * codes)
    assert slope == pytest.approx(LSB, rel=1e-6)
    assert intercept == pytest.approx(300e-12, rel=1e-6)
    slope, intercept = linearity.line_fit(codes, 300e-12 - LSB * codes)
    assert slope == pytest.approx(-LSB, rel=1e-6)


def test_endpoint_inl_of_a_bow():
    codes = np.arange(0, 128)
    bow = 0.8 * LSB * np.sin(np.pi * codes / 127)
    widths = 200e-12 + LSB * codes + bow
    assert linearity.endpoint_inl(codes, widths) == pytest.approx(0.8, rel=1e-3)
    assert linearity.endpoint_inl(codes[::-1], widths[::-1]) == pytest.approx(0.8, rel=1e-3)


def test_dnl_picks_the_worst_step_in_either_order():
    base = {c: 250e-12 + LSB * c for c in range(16, 51)}
    for first_code, second_code in ((25, 40), (40, 25)):
        widths = dict(base)
        for code in range(first_code, 51):
            widths[code] += 0.3 * LSB if first_code == 25 else -0.2 * LSB
        for code in range(second_code, 51):
            widths[code] += -0.2 * LSB if first_code == 25 else 0.3 * LSB
        worst, values = linearity.dnl(widths, 16, 50)
        step = (widths[50] - widths[16]) / 34
        expected = max(abs(0.3 * LSB / step + LSB / step - 1), abs(-0.2 * LSB / step + LSB / step - 1))
        assert worst == pytest.approx(expected, rel=1e-6)
        assert worst > 0.25


def test_dnl_needs_every_code():
    widths = {c: LSB * c for c in range(16, 51) if c != 33}
    with pytest.raises(ValueError):
        linearity.dnl(widths, 16, 50)


# lock

def edge_train(count, period=10e-9, start=2e-9, offset=0.0):
    return start + period * np.arange(count) + offset


def test_phase_sign_ring_late_is_positive():
    ref = edge_train(20)
    assert lock.phases(ref, ref + 40e-12) == pytest.approx(np.full(20, 40e-12))
    assert lock.phases(ref, ref - 40e-12) == pytest.approx(np.full(20, -40e-12))


def test_locked_train_has_no_faults():
    ref = edge_train(60)
    assert lock.lock_faults(ref, ref + 30e-12, 0, 1e-6) == []


def test_slow_ring_and_drifting_phase_are_faults():
    ref = edge_train(60)
    slow = edge_train(60, period=10.03e-9)
    faults = lock.lock_faults(ref, slow, 0, 1e-6)
    assert any("period" in f for f in faults)
    drifting = ref + np.linspace(0, 200e-12, 60)
    faults = lock.lock_faults(ref, drifting, 0, 1e-6)
    assert any("phase" in f for f in faults)


def test_final_phase_of_a_late_and_an_early_ring():
    ref = edge_train(40)
    assert lock.final_phase(ref, ref + 40e-12) == pytest.approx(40e-12)
    assert lock.final_phase(ref, ref - 65e-12) == pytest.approx(-65e-12)
    with pytest.raises(ValueError):
        lock.final_phase(ref, ref[:5])


def pump_waves(up_at, up_width, down_at, down_width):
    time = np.arange(0, 30e-9, 5e-12)
    return time, ramp_square(time, [up_at], up_width), ramp_square(time, [down_at], down_width)


def test_first_pump_pulse_is_up_with_its_width():
    time, up, down = pump_waves(10e-9, 0.6e-9, 10.55e-9, 0.15e-9)
    direction, width = lock.first_pump_pulse(time, up, down, 5e-9, VDD / 2)
    assert direction == "up"
    assert width == pytest.approx(0.6e-9, abs=5e-12)


def test_first_pump_pulse_down_when_the_ring_leads():
    time, up, down = pump_waves(11.2e-9, 0.15e-9, 10e-9, 1.3e-9)
    direction, width = lock.first_pump_pulse(time, up, down, 5e-9, VDD / 2)
    assert direction == "down"
    assert width == pytest.approx(1.3e-9, abs=5e-12)


def test_first_pump_pulse_ignores_pulses_before_the_release():
    time, up, down = pump_waves(10e-9, 0.6e-9, 20e-9, 0.8e-9)
    assert lock.first_pump_pulse(time, up, down, 12e-9, VDD / 2) == ("down", pytest.approx(0.8e-9, abs=5e-12))


def test_first_pump_pulse_fails_without_a_pulse_or_its_end():
    time, up, down = pump_waves(10e-9, 0.6e-9, 10.55e-9, 0.15e-9)
    with pytest.raises(ValueError):
        lock.first_pump_pulse(time, up, down, 15e-9, VDD / 2)
    stuck = np.where(time > 10e-9, VDD, 0.0)
    with pytest.raises(ValueError):
        lock.first_pump_pulse(time, stuck, np.zeros_like(time), 5e-9, VDD / 2)


def test_lock_time_of_a_settling_phase():
    ref = edge_train(300)
    error = 1e-9 * np.exp(-np.arange(300) / 20.0)
    ring = ref + error
    # phase within 75 ps from edge n where 1 ns exp(-n/20) <= 75 ps, and periods within 20 ps
    n_phase = int(np.ceil(20 * np.log(1e-9 / 75e-12)))
    steps = np.abs(np.diff(error))
    n_period = int(np.nonzero(steps <= 20e-12)[0][0]) + 1
    first_good = max(n_phase, n_period)
    en_rise = 0.0
    # the ring edge first_good follows reference edge first_good, after which all stays good
    expected = ref[first_good] - en_rise
    got = lock.lock_time(en_rise, ref, ring, ref[-1] + 1e-9)
    assert got == pytest.approx(expected, abs=1e-12)


def test_lock_time_is_none_when_not_locked():
    ref = edge_train(100)
    assert lock.lock_time(0.0, ref, edge_train(100, period=10.1e-9), 1e-6) is None


def test_startup_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 20001)
    tau = 20e-9
    current = np.where(time > 100e-9, 10e-6 * (1 - np.exp(-(time - 100e-9) / tau)), 0.0)
    assert lock.startup_time(time, current, 100e-9, 10e-6) == pytest.approx(tau * np.log(10), rel=2e-3)


def test_startup_of_a_dead_reference_reports_the_run_length():
    time = np.linspace(0, 1e-6, 101)
    current = np.full_like(time, 3e-6)
    assert lock.startup_time(time, current, 100e-9, 10e-6) == pytest.approx(0.9e-6)


# whole bench post-processing

def write_sweep(folder, widths_ps, codes, measure_from, frame0=162.5e-9, lock_error=0.0, bench="sweep",
                oe=None, supply_current=None, first_up_ps=400, period_error_ps=None):
    """Waveforms of a locked bench: ref, ring tap 0, frame strobe and pulses. period_error_ps
    moves the ring edge after the opening of frame n by that much, which lengthens that
    frame's first ring period."""
    step = 10e-12
    frames = len(codes)
    stop = frame0 + 40e-9 * frames + 10e-9
    time = np.arange(0, stop, step)
    ref_rises = 2e-9 + 10e-9 * np.arange(int(stop / 10e-9) + 1)
    ring_rises = ref_rises + 20e-12 + lock_error * (ref_rises > 1e-6)
    for frame, error in (period_error_ps or {}).items():
        after = np.searchsorted(ring_rises, frame0 + 40e-9 * frame - 0.2e-9)
        ring_rises[after] += error * 1e-12
    frame_rises = frame0 + 40e-9 * np.arange(frames + 1)
    starts = [frame0 + 40e-9 * n - 0.2e-9 for n in range(frames) if n and widths_ps[n] is not None]
    pulse = np.zeros_like(time)
    for start, width in zip(starts, [w for n, w in enumerate(widths_ps) if n and w is not None]):
        pulse += ramp_square(time, [start], width * 1e-12)
    columns = {
        "time": time,
        "v(pulse)": pulse,
        "v(frame)": ramp_square(time, frame_rises, 10e-9),
        "v(ref)": ramp_square(time, ref_rises, 5e-9),
        "v(xdut.b0)": ramp_square(time, ring_rises, 5e-9),
    }
    release = frame0 - 0.5e-9
    columns["v(xdut.up)"] = ramp_square(time, [release + 0.1e-9], first_up_ps * 1e-12)
    columns["v(xdut.dn)"] = ramp_square(time, [release + 0.1e-9 + first_up_ps * 1e-12 - 0.1e-9], 0.15e-9)
    if supply_current is not None:
        columns["v(vdda)"] = np.full_like(time, VDD)
        columns["i(vsupa)"] = np.full_like(time, -supply_current)
    with open(folder / "waves.txt", "w") as stream:
        stream.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            stream.write(" ".join(f"{x:.6e}" for x in row) + "\n")
    oe = oe or [1] * frames
    frame0_ns = frame0 * 1e9
    schedule = {"bench": bench, "frame0_ns": frame0_ns, "frame_ns": 40, "stop_ns": stop * 1e9,
                "measure_from_frame": measure_from, "measure_from_ns": frame0_ns + 40 * measure_from - 5,
                "codes": codes,
                "code_changes_ns": [[0.0, 0]] + [[frame0_ns + 40 * (n - 1) + 8, c] for n, c in enumerate(codes) if n],
                "oe_changes_ns": [[frame0_ns + 40 * n - 25, level] for n, level in enumerate(oe)]}
    (folder / f"{bench}.json").write_text(json.dumps(schedule))


def test_sweep_figures_from_known_widths(tmp_path):
    codes = [0, 0] + list(range(0, 125, 4)) + [127]
    widths = [None, None] + [300 + LSB * 1e12 * c for c in codes[2:]]
    write_sweep(tmp_path, widths, codes, 2)
    figures = benchpost.run("sweep", tmp_path, tmp_path, VDD)
    assert figures["bad_pulses"] == 0
    assert figures["lsb_ps"] == pytest.approx(151.515, abs=0.05)
    assert figures["offset_ps"] == pytest.approx(300, abs=2)
    assert figures["inl_lsb"] < 0.05
    assert figures["first_pump_up"] == 1
    assert figures["first_pump_ns"] == pytest.approx(0.4, abs=0.01)


def test_sweep_counts_a_missing_pulse_and_a_backward_step(tmp_path):
    codes = [0, 0] + list(range(0, 125, 4)) + [127]
    widths = [None, None] + [300 + LSB * 1e12 * c for c in codes[2:]]
    widths[10] = None
    widths[20] = widths[19] - 5
    write_sweep(tmp_path, widths, codes, 2)
    figures = benchpost.run("sweep", tmp_path, tmp_path, VDD)
    assert figures["bad_pulses"] == 2


def test_sweep_fails_when_the_loop_is_not_locked(tmp_path):
    codes = [0, 0] + list(range(0, 125, 4)) + [127]
    widths = [None, None] + [300 + LSB * 1e12 * c for c in codes[2:]]
    write_sweep(tmp_path, widths, codes, 2, lock_error=200e-12)
    with pytest.raises(benchpost.BenchError):
        benchpost.run("sweep", tmp_path, tmp_path, VDD)


def dnl_schedule():
    """Codes 16 to 50 after four frames of code 16, of which the last is measured too."""
    order = list(range(16, 51))
    return [order[0]] * 4 + order


def test_dnl_prints_the_frame_period_spread_and_the_loop_free_dnl(tmp_path):
    print("benchpost: one frame 15 ps slow, its width longer by its code's share, in either order")
    codes = dnl_schedule()
    for slow_code, other in ((33, 0.0), (20, -6.0)):
        errors = {n: (15.0 if code == slow_code else other if code == 40 else 0.0)
                  for n, code in enumerate(codes) if n >= 3}
        widths = [None] * 3 + [300 + LSB * 1e12 * code + code * errors[n] / 66 for n, code in enumerate(codes)
                               if n >= 3]
        write_sweep(tmp_path, widths, codes, 3, bench="dnl", period_error_ps=errors)
        figures = benchpost.run("dnl", tmp_path, tmp_path, VDD)
        assert figures["frame_period_spread_ps"] == pytest.approx(15.0 - min(other, 0.0), abs=0.1)
        # the slow frame's step, up and then down, against a nearly exact corrected DNL
        assert figures["dnl_lsb"] == pytest.approx(slow_code * 15.0 / 66 / (LSB * 1e12), abs=0.01)
        assert figures["dnl_period_corrected_lsb"] < 0.005


def test_command_line_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "waves.txt").write_text((CASES / "garbled_waves.txt").read_text())
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "benchpost.py"), "sweep"],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "=" not in result.stdout


def test_command_line_fails_without_waves(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "benchpost.py"), "power"],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 1


def test_first_pulse_error_takes_the_worst_burst_in_either_order(tmp_path):
    steady = 100 * LSB * 1e12 + 300
    for errors in ((0.1, 0.4, 0.2), (0.4, 0.2, 0.1)):
        oe = [0, 0] + [1, 1, 1, 0] * 3
        widths = [None, None]
        for error in errors:
            widths += [steady + error * LSB * 1e12, steady, steady, None]
        write_sweep(tmp_path, widths, [100] * len(oe), 2, bench="toggle", oe=oe)
        figures = benchpost.run("toggle", tmp_path, tmp_path, VDD)
        assert figures["first_error_lsb"] == pytest.approx(0.4, abs=0.005)
        assert [figures[f"burst{n}_error_lsb"] for n in (1, 2, 3)] == pytest.approx(list(errors), abs=0.005)


def test_toggle_fails_on_a_pulse_with_oe_low(tmp_path):
    steady = 100 * LSB * 1e12 + 300
    oe = [0, 0] + [1, 1, 1, 0] * 3
    widths = [None, None] + [steady, steady, steady, steady] * 3
    write_sweep(tmp_path, widths, [100] * len(oe), 2, bench="toggle", oe=oe)
    with pytest.raises(benchpost.BenchError):
        benchpost.run("toggle", tmp_path, tmp_path, VDD)


def test_power_of_a_known_supply_current(tmp_path):
    codes = [64] * 12
    write_sweep(tmp_path, [None] * 12, codes, 2, bench="power", supply_current=250e-6)
    figures = benchpost.run("power", tmp_path, tmp_path, VDD)
    assert figures["analog_uw"] == pytest.approx(300.0, rel=1e-6)


def test_en_drop_time_from_en_to_a_low_pulse():
    waves = ramp_waves({"v(pulse)": (0, [(20e-9, 1), (50.8e-9, 0)]), "v(en_buf)": (1, [(50e-9, 0)])})
    figures = benchpost.endrop_figures(waves, {}, VDD)
    # the pulse crosses 10% 8 ps after its 50% point
    assert figures["en_drop_low_ns"] == pytest.approx(0.808, abs=0.002)


def test_en_drop_fails_when_the_pulse_was_not_open():
    waves = ramp_waves({"v(pulse)": (0, [(20e-9, 1), (40e-9, 0)]), "v(en_buf)": (1, [(50e-9, 0)])})
    with pytest.raises(benchpost.BenchError):
        benchpost.endrop_figures(waves, {}, VDD)


def test_en_pulse_recovery_figures():
    ring = [(t, level) for k, t0 in enumerate(np.arange(100e-9, 400e-9, 10e-9)) for t, level in ((t0, 1), (t0 + 5e-9, 0))]
    waves = ramp_waves({
        "v(en_buf)": (1, [(30e-9, 0), (32e-9, 1)]),
        "v(xdut.hold)": (0, [(30.1e-9, 1), (95e-9, 0)]),
        "v(xdut.b0)": (0, ring),
        "v(pulse)": (0, [(200e-9, 1), (209.8e-9, 0), (240e-9, 1), (249.7e-9, 0)]),
    }, stop=400e-9)
    figures = benchpost.enpulse_figures(waves, {}, VDD)
    assert figures["hold_restarted"] == 1
    assert figures["release_after_en_ns"] == pytest.approx(65.0, abs=0.01)
    assert figures["recovered_period_ns"] == pytest.approx(10.0, abs=0.001)
    assert figures["recovered_width_ps"] == pytest.approx(9700, abs=1)


def test_sweep_pairs_codes_after_the_ring_slipped_three_cycles(tmp_path):
    # the ring lost 30 ns before frame 3, so frame n >= 4 carries the code scheduled for n + 1
    codes = [0, 0, 0, 0] + list(range(0, 125, 4)) + [127, 127]
    frame0 = 162.5e-9
    starts = [frame0 + 40e-9 * n + (30e-9 if n >= 3 else 0.0) for n in range(len(codes) + 1)]
    in_effect = [codes[n] if n < 4 else codes[min(n + 1, len(codes) - 1)] for n in range(len(codes))]
    widths = [None] + [300 + LSB * 1e12 * code for code in in_effect[1:]]
    step = 10e-12
    stop = starts[-1] + 10e-9
    time = np.arange(0, stop, step)


    ref_rises = 2e-9 + 10e-9 * np.arange(int(stop / 10e-9) + 1)
    pulse = sum(ramp_square(time, [starts[n] - 0.2e-9], widths[n] * 1e-12) for n in range(1, len(codes)))
    columns = {"time": time, "v(pulse)": pulse, "v(frame)": ramp_square(time, starts, 10e-9),
               "v(ref)": ramp_square(time, ref_rises, 5e-9), "v(xdut.b0)": ramp_square(time, ref_rises + 20e-12, 5e-9),
               "v(xdut.up)": ramp_square(time, [frame0 - 0.4e-9], 0.3e-9), "v(xdut.dn)": np.zeros_like(time)}
    with open(tmp_path / "waves.txt", "w") as stream:
        stream.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            stream.write(" ".join(f"{x:.6e}" for x in row) + "\n")
    frame0_ns = frame0 * 1e9
    schedule = {"bench": "sweep", "frame0_ns": frame0_ns, "frame_ns": 40, "stop_ns": stop * 1e9,
                "measure_from_frame": 4, "measure_from_ns": frame0_ns + 40 * 3 - 5, "codes": codes,
                "code_changes_ns": [[0.0, 0]] + [[frame0_ns + 40 * (n - 1) + 8, c] for n, c in enumerate(codes) if n],
                "oe_changes_ns": [[0.0, 1]]}
    (tmp_path / "sweep.json").write_text(json.dumps(schedule))
    figures = benchpost.run("sweep", tmp_path, tmp_path, VDD)
    assert figures["bad_pulses"] == 0
    assert figures["lsb_ps"] == pytest.approx(151.515, abs=0.05)
    assert figures["width_0_ps"] == pytest.approx(300, abs=1)
    assert figures["width_127_ps"] == pytest.approx(300 + 127 * LSB * 1e12, abs=1)
