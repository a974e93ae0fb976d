"""Starting point of a measured run, from a coarse run."""
import numpy as np

from tools import lock, waveform

# Last stretches of the coarse run, checked for lock and averaged for the filter voltages
LOCK_WINDOW = 120e-9
AVERAGE_WINDOW = 100e-9

# Ring edge after the release whose phase is aligned, past the kick of the first UP pulse
ALIGNED_EDGE = 2

# Ring periods after the aligned edge that give the coarse run's early frequency error
DRIFT_PERIODS = 3

# Filter voltages are sampled this long before a reference edge, once the last pump pulse has spread
SAMPLE_LEAD = 0.3e-9

# Early drift beyond which a locked coarse run started too far from its lock voltage for its
# early phase to stand for the measured run's
EARLY_DRIFT_LIMIT = 30e-12

# C2 over C1 + C2 of the loop filter (0.25 pF and 9.1 pF), for the voltage that the two settle to
C2_SHARE = 0.25 / (0.25 + 9.1)


class NotLocked(ValueError):
    pass


def settled_voltage(time, mid, vctrl, at):
    """Voltage that C1 on mid and C2 on vctrl share once the charge between them has spread."""
    mid_at = float(np.interp(at, time, mid))
    return mid_at + C2_SHARE * (float(np.interp(at, time, vctrl)) - mid_at)


def start_point(waves, release, vdd, need_lock=True):
    """Filter voltages and reference shift for the measured run, from a coarse run.

    The measured run loses what the coarse run lost between power-up and the ring's release
    (the filter discharge while en is low), so that drop is added back. The first comparison
    after the release is a long UP pulse, and its charge less that of a locked cycle (the kick)
    is taken off, so that the filter holds its locked voltage from the second comparison on.
    The coarse run may have moved every reference edge after the release already. The
    measured run moves them further by the coarse run's phase error at an early ring edge, less
    the drift that the coarse run's early frequency error built up by then, so that its ring
    starts at the locked phase. The coarse run must be locked over its last stretch unless
    need_lock is false, which gives the filter voltages at its end and its own shift, for a
    further coarse run.
    """
    time, mid, vctrl = waveform.need(waves, "time", "v(xdut.xlpf.mid)", "v(xdut.vctrl)")
    ref, ring = (waveform.crossings(time, value, vdd / 2, "rise")
                 for value in waveform.need(waves, "v(ref)", "v(xdut.b0)"))
    stop = time[-1]
    if release >= stop - LOCK_WINDOW:
        raise ValueError(f"the coarse run ends {stop * 1e9:.1f} ns, too soon after the release")
    faults = lock.lock_faults(ref, ring, stop - LOCK_WINDOW, stop)
    if faults and need_lock:
        raise NotLocked("coarse run not locked at its end: " + "; ".join(faults))

    # release edge and the ring's first edges after it
    index = int(np.argmin(np.abs(ref - release)))
    edge = ref[index]
    if abs(edge - release) > 1e-9 or index + 1 >= len(ref):
        raise ValueError(f"no reference edge at the release, {release * 1e9:.1f} ns")
    shift = float(ref[index + 1] - edge - lock.PERIOD)
    started = ring[ring > edge]
    if len(started) <= ALIGNED_EDGE + DRIFT_PERIODS:
        raise ValueError("the ring never started")
    release_delay = float(started[0] - edge)
    locked_phase = lock.final_phase(ref, ring)
    early_phase = float(lock.phases(ref, started[ALIGNED_EDGE:ALIGNED_EDGE + 1])[0])
    drift = float(np.mean(np.diff(started[ALIGNED_EDGE:ALIGNED_EDGE + DRIFT_PERIODS + 1])) - lock.PERIOD)

    # drop while held, and kick of the first comparison
    before = edge - SAMPLE_LEAD
    drop = float(mid[0] - np.interp(before, time, mid))
    kick = (settled_voltage(time, mid, vctrl, ref[index + 1] - SAMPLE_LEAD)
            - settled_voltage(time, mid, vctrl, before))

    last = time >= stop - AVERAGE_WINDOW
    locked_mid = float(np.mean(mid[last]))
    locked_vctrl = float(np.mean(vctrl[last]))

    # An unlocked run's early phases can lie a whole period off, so keep its own shift
    aligned_shift = shift + early_phase - ALIGNED_EDGE * drift - locked_phase if not faults else shift
    return {
        "locked_mid_v": locked_mid,
        "locked_vctrl_v": locked_vctrl,
        "hold_drop_v": drop,
        "kick_v": kick,
        "preset_mid_v": locked_mid + drop - kick,
        "preset_vctrl_v": locked_vctrl + drop - kick,
        "release_delay_ps": release_delay * 1e12,
        "locked_phase_ps": locked_phase * 1e12,
        "early_phase_ps": early_phase * 1e12,
        "early_drift_ps": drift * 1e12,
        "ref_shift_ps": aligned_shift * 1e12,
    }


def started_far(start):
    """Whether a locked coarse run's early frequency error is too large for its shift to hold."""
    return abs(start["early_drift_ps"]) > EARLY_DRIFT_LIMIT * 1e12


def forced_vctrl(waves, switch, vdd, settle=25e-9):
    """vctrl of a 10 ns ring period, from a run with vctrl forced to one level and then to a
    higher one at switch. Each level's frequency is the mean of its last two periods, taken
    once the ring has run settle past its start or the switch, and the frequency is taken as
    linear in vctrl."""
    time, forced, ring = waveform.need(waves, "time", "v(xdut.vctrl)", "v(xdut.b0)")
    edges = waveform.crossings(time, ring, vdd / 2, "rise")
    if len(edges) == 0:
        raise ValueError("the ring never started in the forced run")
    levels = []
    frequencies = []
    for begin, end in ((edges[0] + settle, switch), (switch + settle, time[-1])):
        inside = edges[(edges >= begin) & (edges <= end)]
        if len(inside) < 3:
            raise ValueError(f"{len(inside)} ring edges between {begin * 1e9:.1f} and {end * 1e9:.1f} ns, 3 needed")
        periods = np.diff(inside[-3:])
        if abs(periods[1] - periods[0]) > 0.002 * periods[1]:
            raise ValueError(f"the ring period still moves after {begin * 1e9:.1f} ns")
        levels.append(float(np.mean(forced[(time >= inside[-3]) & (time <= inside[-1])])))
        frequencies.append(1 / float(np.mean(periods)))
    if levels[1] <= levels[0]:
        raise ValueError("vctrl was not forced higher after the switch")
    if frequencies[1] <= frequencies[0]:
        raise ValueError("the ring ran no faster at the higher vctrl")
    low, high = levels
    return low + (1 / lock.PERIOD - frequencies[0]) * (high - low) / (frequencies[1] - frequencies[0])
