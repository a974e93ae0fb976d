"""Tap edge spacing, on ring waveforms with known answers."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import spacing  # noqa: E402

VDD = 1.2
STEP = 10e-9 / 66


def ring_waves(moved=None, periods=3, sample=5e-12):
    """Taps of an ideal 33-stage ring with 20 ps edges, edge j at j * STEP plus moved[j]."""
    moved = moved or {}
    time = np.arange(0, (periods * 66 + 2) * STEP, sample)
    taps = []
    for tap in range(33):
        value = np.zeros_like(time)
        for edge in range(tap, periods * 66 + 1, 33):
            at = edge * STEP + moved.get(edge, 0.0) + STEP / 2
            sign = 1 if edge % 2 == 0 else -1
            value += sign * VDD * np.clip((time - at) / 20e-12 + 0.5, 0, 1)
        if tap % 2:
            value += VDD
        taps.append(value)
    return time, taps


def figure(time, taps):
    return spacing.spacing_dnl(spacing.last_period(spacing.tap_edges(time, taps, VDD / 2)))


def test_even_edges_give_zero():
    print("even ring edges")
    assert figure(*ring_waves()) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("shift", [5e-12, -5e-12])
def test_one_moved_edge(shift):
    print(f"edge 150 moved by {shift * 1e12:g} ps")
    assert figure(*ring_waves({150: shift})) == pytest.approx(5e-12 / STEP, rel=1e-3)


@pytest.mark.parametrize("moved", [{140: 8e-12, 170: 3e-12}, {140: 3e-12, 170: 8e-12}])
def test_worst_of_two_moved_edges(moved):
    print(f"edges moved: {moved}")
    assert figure(*ring_waves(moved)) == pytest.approx(8e-12 / STEP, rel=1e-3)


@pytest.mark.parametrize("times, expected", [([0, 1, 2, 4, 5], 0.6), ([0, 2, 3, 4, 5], 0.6), ([0, 1, 1.5, 2.5, 4], 0.5)])
def test_unequal_steps_either_order(times, expected):
    print(f"edge times {times}")
    assert spacing.spacing_dnl(times) == pytest.approx(expected)


def test_period_has_every_edge_in_ring_order():
    time, taps = ring_waves()
    edges = spacing.tap_edges(time, taps, VDD / 2)
    window = spacing.last_period(edges)
    print(f"{len(window)} edges in the last period")
    assert len(window) == 67
    assert window[-1] - window[0] == pytest.approx(10e-9, rel=1e-6)
    assert np.diff(spacing.periods(edges)) == pytest.approx(10e-9, rel=1e-6)


def test_missing_tap_fails():
    print("tap 5 stuck low")
    time, taps = ring_waves()
    taps[5] = np.zeros_like(time)
    with pytest.raises(spacing.SpacingError):
        figure(time, taps)


def test_swapped_taps_fail():
    print("taps 3 and 4 exchanged")
    time, taps = ring_waves()
    taps[3], taps[4] = taps[4], taps[3]
    with pytest.raises(spacing.SpacingError, match="ring order"):
        figure(time, taps)


def test_garbled_samples_fail():
    print("a sample that is not a number")
    time, taps = ring_waves()
    taps[7][100] = np.nan
    with pytest.raises(spacing.SpacingError):
        figure(time, taps)


def test_short_run_fails():
    print("less than one period")
    time, taps = ring_waves(periods=1)
    keep = time < 8e-9
    with pytest.raises(spacing.SpacingError):
        figure(time[keep], [tap[keep] for tap in taps])


@pytest.mark.parametrize("times", [[0, 1], [0, 2, 1, 3], [0, 1, float("nan"), 3]])
def test_bad_edge_times_fail(times):
    print(f"edge times {times}")
    with pytest.raises(spacing.SpacingError):
        spacing.spacing_dnl(times)
