"""Starting point of a measured run, from a coarse run."""
import numpy as np

from tools import lock, waveform

# Last stretches of the coarse run, checked for lock and averaged for the filter voltages
LOCK_WINDOW = 120e-9
AVERAGE_WINDOW = 100e-9

# Ring edge after the release whose phase is aligned, past the kick of the first UP pulse
ALIGNED_EDGE = 2


def start_point(waves, release, vdd):
    """Filter voltages and reference shift for the measured run, from a coarse run.

    The measured run loses what the coarse run lost between power-up and the ring's release
    (the filter discharge while en is low), so that drop is added back. The coarse run may have
    moved every reference edge after the release already. The measured run moves them further by
    the coarse run's phase error at an early ring edge, so that its ring starts at the locked
    phase. The coarse run must be locked over its last stretch.
    """
    time, mid, vctrl = waveform.need(waves, "time", "v(xdut.xlpf.mid)", "v(xdut.vctrl)")
    ref, ring = (waveform.crossings(time, value, vdd / 2, "rise")
                 for value in waveform.need(waves, "v(ref)", "v(xdut.b0)"))
    stop = time[-1]
    if release >= stop - LOCK_WINDOW:
        raise ValueError(f"the coarse run ends {stop * 1e9:.1f} ns, too soon after the release")
    faults = lock.lock_faults(ref, ring, stop - LOCK_WINDOW, stop)
    if faults:
        raise ValueError("coarse run not locked at its end: " + "; ".join(faults))

    # release edge and the ring's first edge after it
    index = int(np.argmin(np.abs(ref - release)))
    edge = ref[index]
    if abs(edge - release) > 1e-9 or index + 1 >= len(ref):
        raise ValueError(f"no reference edge at the release, {release * 1e9:.1f} ns")
    shift = float(ref[index + 1] - edge - lock.PERIOD)
    started = ring[ring > edge]
    if len(started) <= ALIGNED_EDGE:
        raise ValueError("the ring never started")
    release_delay = float(started[0] - edge)
    locked_phase = lock.final_phase(ref, ring)
    early_phase = float(lock.phases(ref, started[ALIGNED_EDGE:ALIGNED_EDGE + 1])[0])

    last = time >= stop - AVERAGE_WINDOW
    drop = float(mid[0] - np.interp(release, time, mid))
    return {
        "locked_mid_v": float(np.mean(mid[last])),
        "locked_vctrl_v": float(np.mean(vctrl[last])),
        "hold_drop_v": drop,
        "preset_mid_v": float(np.mean(mid[last])) + drop,
        "preset_vctrl_v": float(np.mean(vctrl[last])) + drop,
        "release_delay_ps": release_delay * 1e12,
        "locked_phase_ps": locked_phase * 1e12,
        "early_phase_ps": early_phase * 1e12,
        "ref_shift_ps": (shift + early_phase - locked_phase) * 1e12,
    }
