"""Pulses at the gm-cell load, and the frames that hold them."""
from dataclasses import dataclass

import numpy as np

from tools.waveform import crossings


@dataclass
class Pulse:
    start: float
    end: float
    full: bool

    @property
    def width(self):
        return self.end - self.start


def find_pulses(time, value, vdd):
    """Every excursion above 10% of vdd, timed at 50%, marked full when it passes 90%."""
    low = 0.1 * vdd
    high = 0.9 * vdd
    mid = 0.5 * vdd
    ups = crossings(time, value, low, "rise")
    downs = crossings(time, value, low, "fall")
    if value[0] > low:
        ups = np.concatenate([[time[0]], ups])
    if value[-1] > low:
        downs = np.concatenate([downs, [time[-1]]])
    mid_ups = crossings(time, value, mid, "rise")
    mid_downs = crossings(time, value, mid, "fall")
    pulses = []
    for up, down in zip(ups, downs):
        inside = (time >= up) & (time <= down)
        peak = value[inside].max() if inside.any() else max(low, 0.0)
        starts = mid_ups[(mid_ups >= up) & (mid_ups <= down)]
        ends = mid_downs[(mid_downs >= up) & (mid_downs <= down)]
        if len(starts) and len(ends):
            pulses.append(Pulse(starts[0], ends[-1], peak > high))
        else:
            pulses.append(Pulse(up, down, False))
    return pulses


def frame_windows(frame_rises, lead):
    """Frame n runs from lead before its strobe to lead before the next one."""
    edges = np.asarray(frame_rises) - lead
    return list(zip(edges[:-1], edges[1:]))


def pulses_by_frame(pulses, windows):
    """The pulses that start inside each window."""
    return [[p for p in pulses if start <= p.start < stop] for start, stop in windows]
