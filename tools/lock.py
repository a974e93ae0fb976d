"""Loop lock: ring periods, phase against the reference, lock and start-up times."""
import numpy as np

from tools.waveform import crossings

PERIOD = 10e-9
PERIOD_TOLERANCE = 20e-12
PHASE_TOLERANCE = 75e-12
FINAL_EDGES = 10


def phases(ref_edges, ring_edges):
    """Phase of each ring edge against the nearest reference edge, with the ring edge times."""
    ref_edges = np.asarray(ref_edges)
    ring_edges = np.asarray(ring_edges)
    if len(ref_edges) == 0 or len(ring_edges) == 0:
        raise ValueError("no edges to compare")
    index = np.clip(np.searchsorted(ref_edges, ring_edges), 1, len(ref_edges) - 1)
    before = ref_edges[index - 1]
    after = ref_edges[index]
    nearest = np.where(ring_edges - before < after - ring_edges, before, after)
    return ring_edges - nearest


def final_phase(ref_edges, ring_edges):
    """Mean phase of the last ten ring edges against the reference, ring late positive."""
    if len(ring_edges) < FINAL_EDGES:
        raise ValueError(f"only {len(ring_edges)} ring edges, {FINAL_EDGES} needed for the final phase")
    return float(np.mean(phases(ref_edges, ring_edges)[-FINAL_EDGES:]))


def first_pump_pulse(time, up, down, after, level):
    """Direction ('up' or 'down') and width of the first pump pulse that starts after a time."""
    starts = []
    for name, value in (("up", up), ("down", down)):
        rises = crossings(time, value, level, "rise")
        falls = crossings(time, value, level, "fall")
        rises = rises[rises > after]
        if len(rises):
            ends = falls[falls > rises[0]]
            if len(ends) == 0:
                raise ValueError(f"the first {name} pulse never ends")
            starts.append((rises[0], name, ends[0] - rises[0]))
    if not starts:
        raise ValueError("no pump pulse after the release")
    _, name, width = min(starts)
    return name, float(width)


def lock_faults(ref_edges, ring_edges, start, stop):
    """Reasons why the loop is not locked between start and stop; empty when it is."""
    ring_edges = np.asarray(ring_edges)
    inside = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]
    if len(inside) < FINAL_EDGES + 1:
        return [f"only {len(inside)} ring edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns"]
    faults = []
    periods = np.diff(inside)
    worst = np.max(np.abs(periods - PERIOD))
    if worst > PERIOD_TOLERANCE:
        faults.append(f"a ring period is {worst * 1e12:.1f} ps off 10 ns")
    phase = phases(ref_edges, inside)
    final = np.mean(phase[-FINAL_EDGES:])
    drift = np.max(np.abs(phase - final))
    if drift > PHASE_TOLERANCE:
        faults.append(f"the phase moves {drift * 1e12:.1f} ps from its final value")
    return faults


def lock_time(en_rise, ref_edges, ring_edges, stop):
    """Time from en rising to the reference edge after which the loop stays locked to stop.

    Returns None when the loop is not locked at the end.
    """
    ref_edges = np.asarray(ref_edges)
    ring_edges = np.asarray(ring_edges)
    ring_edges = ring_edges[ring_edges <= stop]
    if len(ring_edges) < FINAL_EDGES + 1:
        return None
    phase = phases(ref_edges, ring_edges)
    final = np.mean(phase[-FINAL_EDGES:])
    periods = np.diff(ring_edges)
    good_period = np.abs(periods - PERIOD) <= PERIOD_TOLERANCE
    good_phase = np.abs(phase - final) <= PHASE_TOLERANCE
    # an edge is good when its phase and the period that ends on it are good
    good = good_phase.copy()
    good[1:] &= good_period
    good[0] = False
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    last_bad = ring_edges[bad[-1]]
    refs = ref_edges[ref_edges >= last_bad]
    if len(refs) == 0:
        return None
    return float(refs[0] - en_rise)


def startup_time(time, current, en_rise, design_current, settle_fraction=0.9):
    """Time from en rising to the current reaching 90% of its final value.

    A current that ends below half its design value gives the run length.
    """
    time = np.asarray(time)
    current = np.asarray(current)
    after = time >= en_rise
    if not after.any():
        raise ValueError("en rises after the end of the run")
    final = current[-1]
    if final < 0.5 * design_current:
        return float(time[-1] - en_rise)
    target = settle_fraction * final
    reached = np.nonzero(after & (current >= target))[0]
    return float(time[reached[0]] - en_rise)
