"""Edge spacing of the ring's A taps."""
import numpy as np

from tools import waveform

TAPS = 33


class SpacingError(ValueError):
    pass


def tap_edges(time, taps, level):
    """Every crossing of every tap, as (time, tap, rising) sorted by time."""
    edges = []
    for tap, value in enumerate(taps):
        value = np.asarray(value, dtype=float)
        if value.shape != np.shape(time) or not np.all(np.isfinite(value)):
            raise SpacingError(f"tap {tap}: samples missing or not finite")
        for rising, edge in ((True, "rise"), (False, "fall")):
            edges += [(float(at), tap, rising) for at in waveform.crossings(time, value, level, edge)]
    edges.sort()
    return edges


def periods(edges):
    """Times of the rising edges of tap 0."""
    return [at for at, tap, rising in edges if tap == 0 and rising]


def last_period(edges, taps=TAPS):
    """Edge times of the last whole period that opens on tap 0 rising, and the edge that closes it.

    In a ring of inverting stages behind inverting taps, tap k+1 switches after
    tap k, the other way. Edges that keep to any other order are refused.
    """
    starts = [index for index, (_, tap, rising) in enumerate(edges) if tap == 0 and rising]
    if len(starts) < 2:
        raise SpacingError(f"{len(starts)} rising edges of tap 0, need two")
    window = edges[starts[-2]:starts[-1] + 1]
    if len(window) != 2 * taps + 1:
        raise SpacingError(f"{len(window) - 1} edges in the last period, not {2 * taps}")
    for step, (at, tap, rising) in enumerate(window):
        if tap != step % taps or rising != (step % 2 == 0):
            edge = "rising" if rising else "falling"
            raise SpacingError(f"edge {step} of the period at {at:.4g} s is tap {tap} {edge}, out of ring order")
    return [at for at, _, _ in window]


def spacing_dnl(times):
    """Largest difference between one step of consecutive edges and the mean step, over the mean step."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 3:
        raise SpacingError("need at least three edge times")
    if not np.all(np.isfinite(times)):
        raise SpacingError("edge times not finite")
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise SpacingError("edge times out of order")
    mean = steps.mean()
    return float(np.max(np.abs(steps - mean)) / mean)
