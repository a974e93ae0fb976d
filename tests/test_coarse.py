"""Filter preset from a coarse run, on signals with known answers."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import coarse, waveform  # noqa: E402

VDD = 1.2
RELEASE = 162e-9


def square(time, rises, width):
    phase = np.zeros_like(time, dtype=bool)
    for rise in rises:
        phase |= (time >= rise) & (time < rise + width)
    return np.where(phase, VDD, 0.0)


def coarse_waves(start=0.30, lost=0.010, locked=0.32, ring_period=10e-9, stop=640e-9, delay=0.8e-9,
                 phase=-0.1e-9, shift=0.0, early=0.0, drift=0.0, kick=0.0):
    """A coarse run whose reference moved by shift after the release, and whose ring starts
    delay after the release. The first cycle adds kick to the filter, which then settles to
    locked. The ring runs at phase plus an error that is early at the aligned edge, grows by
    drift a period until the sixth edge, and then decays."""
    time = np.arange(0, stop, 2e-12)
    mid = np.where(time < 5e-9, start - lost * time / 5e-9, start - lost)
    mid = np.where(time > RELEASE + 0.5e-9, mid + kick, mid)
    settling = time > RELEASE + 12e-9
    held = start - lost + kick
    mid = np.where(settling, locked + (held - locked) * np.exp(-(time - RELEASE - 12e-9) / 60e-9), mid)
    ref = 2e-9 + 10e-9 * np.arange(70)
    ref = np.where(ref > RELEASE + 1e-9, ref + shift, ref)
    count = np.arange(1, np.sum(ref >= RELEASE))
    error = early + drift * (np.minimum(count, 6) - coarse.ALIGNED_EDGE)
    error = error * np.exp(-np.maximum(count - 6, 0) / 3.0)
    ring = RELEASE + shift + ring_period * count + phase + error
    ring = np.concatenate([[RELEASE + delay], ring])
    return {"time": time, "v(xdut.xlpf.mid)": mid, "v(xdut.vctrl)": mid + 0.002,
            "v(ref)": square(time, ref, 5e-9), "v(xdut.b0)": square(time, ring, 5e-9)}


def test_preset_adds_back_the_drop_before_release():
    preset = coarse.start_point(coarse_waves(), RELEASE, VDD)
    assert preset["hold_drop_v"] == pytest.approx(0.010, abs=1e-4)
    assert preset["kick_v"] == pytest.approx(0.0, abs=1e-5)
    assert preset["locked_mid_v"] == pytest.approx(0.32, abs=1e-3)
    assert preset["preset_mid_v"] == pytest.approx(0.33, abs=1e-3)
    assert preset["preset_vctrl_v"] == pytest.approx(0.332, abs=1e-3)


def test_a_filter_that_gained_voltage_is_preset_lower():
    preset = coarse.start_point(coarse_waves(lost=-0.020, locked=0.45), RELEASE, VDD)
    assert preset["hold_drop_v"] == pytest.approx(-0.020, abs=1e-4)
    assert preset["preset_mid_v"] == pytest.approx(0.43, abs=1e-3)


def test_kick_of_the_first_comparison_is_taken_off():
    preset = coarse.start_point(coarse_waves(kick=0.0015), RELEASE, VDD)
    assert preset["kick_v"] == pytest.approx(0.0015, abs=2e-5)
    assert preset["preset_mid_v"] == pytest.approx(0.3285, abs=2e-4)
    preset = coarse.start_point(coarse_waves(kick=-0.004, shift=0.9e-9), RELEASE, VDD)
    assert preset["kick_v"] == pytest.approx(-0.004, abs=2e-5)
    assert preset["preset_mid_v"] == pytest.approx(0.334, abs=2e-4)


def test_settled_voltage_weighs_the_two_capacitors():
    time = np.array([0.0, 1.0])
    value = coarse.settled_voltage(time, np.array([0.3, 0.3]), np.array([0.3, 0.4]), 1.0)
    assert value == pytest.approx(0.3 + 0.1 * 0.25 / 9.35, abs=1e-6)


def test_reference_shift_corrects_the_early_phase_error():
    start = coarse.start_point(coarse_waves(delay=0.8e-9, phase=-0.1e-9, shift=1.0e-9, early=0.15e-9),
                               RELEASE, VDD)
    assert start["release_delay_ps"] == pytest.approx(800, abs=2)
    assert start["locked_phase_ps"] == pytest.approx(-100, abs=2)
    assert start["early_phase_ps"] == pytest.approx(50, abs=2)
    assert start["ref_shift_ps"] == pytest.approx(1150, abs=3)
    start = coarse.start_point(coarse_waves(phase=0.25e-9, shift=0.6e-9, early=-0.2e-9), RELEASE, VDD)
    assert start["ref_shift_ps"] == pytest.approx(400, abs=3)


def test_reference_shift_takes_off_the_early_drift():
    start = coarse.start_point(coarse_waves(phase=-0.1e-9, shift=1.0e-9, early=0.15e-9, drift=-30e-12),
                               RELEASE, VDD)
    assert start["early_drift_ps"] == pytest.approx(-30, abs=1)
    assert start["ref_shift_ps"] == pytest.approx(1210, abs=3)
    start = coarse.start_point(coarse_waves(phase=-0.1e-9, shift=1.0e-9, early=0.15e-9, drift=20e-12),
                               RELEASE, VDD)
    assert start["early_drift_ps"] == pytest.approx(20, abs=1)
    assert start["ref_shift_ps"] == pytest.approx(1110, abs=3)


def test_unlocked_coarse_run_fails_unless_an_estimate_is_asked():
    waves = coarse_waves(ring_period=10.05e-9)
    with pytest.raises(coarse.NotLocked, match="not locked"):
        coarse.start_point(waves, RELEASE, VDD)
    estimate = coarse.start_point(waves, RELEASE, VDD, need_lock=False)
    assert estimate["preset_mid_v"] == pytest.approx(0.33, abs=1e-3)
    assert estimate["ref_shift_ps"] == pytest.approx(0.0, abs=1)
    waves = coarse_waves(ring_period=10.05e-9, shift=0.7e-9, early=0.3e-9)
    estimate = coarse.start_point(waves, RELEASE, VDD, need_lock=False)
    assert estimate["ref_shift_ps"] == pytest.approx(700, abs=3)


def test_short_coarse_run_and_missing_node_fail():
    with pytest.raises(ValueError, match="too soon"):
        coarse.start_point(coarse_waves(stop=200e-9), RELEASE, VDD)
    waves = coarse_waves()
    del waves["v(xdut.xlpf.mid)"]
    with pytest.raises(waveform.WaveformError):
        coarse.start_point(waves, RELEASE, VDD)


def test_a_run_that_locked_far_from_its_start_is_run_again():
    near = coarse.start_point(coarse_waves(drift=-10e-12), RELEASE, VDD)
    assert not coarse.started_far(near)
    for drift in (-45e-12, 45e-12):
        far = coarse.start_point(coarse_waves(drift=drift), RELEASE, VDD)
        assert coarse.started_far(far)
    with pytest.raises(KeyError):
        coarse.started_far({"ref_shift_ps": 900.0})


def forced_waves(low_period, high_period, low=0.28, high=0.32, switch=235e-9, stop=300e-9, start=173.5e-9):
    """A ring started at start, with vctrl and the period at one level up to switch and at
    another after it."""
    time = np.arange(0, stop, 2e-12)
    rises = list(np.arange(start, switch, low_period))
    rises += list(np.arange(rises[-1] + high_period, stop, high_period))
    vctrl = np.where(time < switch, low, high)
    return {"time": time, "v(xdut.vctrl)": vctrl, "v(xdut.b0)": square(time, rises, 2e-9)}


def test_forced_vctrl_interpolates_on_frequency():
    # 1/10.5 ns at 0.28 V and 1/9.5 ns at 0.32 V: 100 MHz lies 0.4875 of the way up
    found = coarse.forced_vctrl(forced_waves(10.5e-9, 9.5e-9), 235e-9, VDD)
    expected = 0.28 + (1e8 - 1 / 10.5e-9) / (1 / 9.5e-9 - 1 / 10.5e-9) * 0.04
    assert found == pytest.approx(expected, abs=1e-4)
    assert found == pytest.approx(0.2995, abs=1e-3)


def test_forced_vctrl_extrapolates_beyond_the_higher_level():
    found = coarse.forced_vctrl(forced_waves(11.4e-9, 10.2e-9, low=0.29), 235e-9, VDD)
    assert 0.32 < found < 0.33


def test_forced_vctrl_fails_when_the_ring_slows_at_the_higher_level():
    with pytest.raises(ValueError, match="no faster"):
        coarse.forced_vctrl(forced_waves(9.5e-9, 10.5e-9), 235e-9, VDD)


def test_forced_vctrl_fails_with_too_few_periods():
    with pytest.raises(ValueError, match="3 needed"):
        coarse.forced_vctrl(forced_waves(10e-9, 10e-9, stop=250e-9), 235e-9, VDD)


def test_forced_vctrl_fails_without_the_ring():
    waves = forced_waves(10e-9, 10e-9)
    del waves["v(xdut.b0)"]
    with pytest.raises(waveform.WaveformError):
        coarse.forced_vctrl(waves, 235e-9, VDD)


def test_forced_vctrl_fails_when_vctrl_was_not_raised():
    with pytest.raises(ValueError, match="not forced higher"):
        coarse.forced_vctrl(forced_waves(10.5e-9, 9.5e-9, low=0.32, high=0.28), 235e-9, VDD)
