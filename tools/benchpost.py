#!/usr/bin/env python3
"""Figures of the DATOR transistor benches, from the waveforms that a deck wrote."""
import json
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tools import linearity, lock, pulses, waveform  # noqa: E402

LSB = 10e-9 / 66
FRAME_LEAD = 5e-9
SCHEDULE_SLIP = 5e-9
EN_VCTRL_LIMIT = 0.010
REFERENCE_CURRENT = 2.5e-6


class BenchError(RuntimeError):
    pass


def edges(waves, name, vdd, edge="rise"):
    (time, value) = waveform.need(waves, "time", name)
    return waveform.crossings(time, value, vdd / 2, edge)


def measured_frames(waves, schedule, vdd):
    """Frame windows from the frame strobe, checked against the schedule."""
    rises = edges(waves, "v(frame)", vdd)
    if len(rises) == 0:
        raise BenchError("the frame strobe never rose")
    slip = rises[0] - schedule["frame0_ns"] * 1e-9
    if abs(slip) > SCHEDULE_SLIP:
        raise BenchError(f"first frame at {rises[0] * 1e9:.2f} ns, {slip * 1e9:.2f} ns off the schedule")
    windows = pulses.frame_windows(rises, FRAME_LEAD)
    wanted = len(schedule["codes"])
    if len(windows) < wanted:
        raise BenchError(f"{len(windows)} whole frames, the schedule has {wanted}")
    return windows[:wanted]


def check_lock(waves, windows, schedule, vdd):
    first = schedule["measure_from_frame"]
    start = windows[first][0]
    stop = windows[-1][1]
    faults = lock.lock_faults(edges(waves, "v(ref)", vdd), edges(waves, "v(xdut.b0)", vdd), start, stop)
    if faults:
        raise BenchError("loop not locked in the measured window: " + "; ".join(faults))


def measured_pulses(waves, schedule, vdd):
    """Code, oe and pulses of every measured frame, once the loop is shown locked."""
    windows = measured_frames(waves, schedule, vdd)
    check_lock(waves, windows, schedule, vdd)
    time, load = waveform.need(waves, "time", "v(pulse)")
    by_frame = pulses.pulses_by_frame(pulses.find_pulses(time, load, vdd), windows)
    first = schedule["measure_from_frame"]
    return list(zip(schedule["codes"][first:], schedule["oe"][first:], by_frame[first:]))


def good_width(found):
    if len(found) == 1 and found[0].full:
        return found[0].width
    return None


def sweep_figures(waves, schedule, vdd):
    bad = 0
    widths = {}
    for code, _, found in measured_pulses(waves, schedule, vdd):
        width = good_width(found)
        if width is None:
            bad += 1
        else:
            widths[code] = width
    ordered = sorted(widths)
    bad += sum(1 for low, high in zip(ordered, ordered[1:]) if widths[high] <= widths[low])
    figures = {"bad_pulses": bad}
    if len(ordered) >= 2:
        slope, intercept = linearity.line_fit(ordered, [widths[c] for c in ordered])
        figures["lsb_ps"] = slope * 1e12
        figures["offset_ps"] = intercept * 1e12
        figures["inl_lsb"] = linearity.endpoint_inl(ordered, [widths[c] for c in ordered])
    for code in ordered:
        figures[f"width_{code}_ps"] = widths[code] * 1e12
    return figures


def dnl_figures(waves, schedule, vdd):
    widths = {}
    for code, _, found in measured_pulses(waves, schedule, vdd):
        width = good_width(found)
        if width is None:
            raise BenchError(f"code {code}: {len(found)} pulses, not one full-swing pulse")
        widths[code] = width
    worst, values = linearity.dnl(widths, 16, 50)
    figures = {"dnl_lsb": worst}
    for code, value in zip(range(17, 51), values):
        figures[f"dnl_{code}"] = value
    return figures


def toggle_figures(waves, schedule, vdd):
    bursts = []
    current = []
    for _, enabled, found in measured_pulses(waves, schedule, vdd):
        if enabled:
            width = good_width(found)
            if width is None:
                raise BenchError(f"an enabled frame has {len(found)} pulses, not one full-swing pulse")
            current.append(width)
        else:
            if found:
                raise BenchError("a pulse in a frame with oe low")
            if current:
                bursts.append(current)
            current = []
    if current:
        bursts.append(current)
    if len(bursts) != 3 or any(len(burst) < 2 for burst in bursts):
        raise BenchError(f"expected three bursts, found {[len(b) for b in bursts]}")
    errors = [abs(burst[0] - burst[-1]) / LSB for burst in bursts]
    figures = {"first_error_lsb": max(errors)}
    for number, error in enumerate(errors, start=1):
        figures[f"burst{number}_error_lsb"] = error
    return figures


def power_figures(waves, schedule, vdd):
    windows = measured_frames(waves, schedule, vdd)
    check_lock(waves, windows, schedule, vdd)
    first = schedule["measure_from_frame"]
    start = windows[first][0]
    stop = windows[-1][1]
    time, supply, current = waveform.need(waves, "time", "v(vdda)", "i(vsupa)")
    inside = (time >= start) & (time <= stop)
    power = -np.trapezoid(supply[inside] * current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return {"analog_uw": power * 1e6}


def lock_figures(waves, schedule, vdd):
    time, vctrl = waveform.need(waves, "time", "v(xdut.vctrl)")
    en_rises = edges(waves, "v(en_buf)", vdd)
    if len(en_rises) != 1:
        raise BenchError(f"en rose {len(en_rises)} times")
    en_rise = en_rises[0]
    at_enable = float(np.interp(en_rise, time, vctrl))
    if at_enable > EN_VCTRL_LIMIT:
        raise BenchError(f"vctrl is {at_enable * 1e3:.1f} mV when en rises, above 10 mV")
    stop = time[-1]
    locked = lock.lock_time(en_rise, edges(waves, "v(ref)", vdd), edges(waves, "v(xdut.b0)", vdd), stop)
    figures = {"vctrl_at_enable_mv": at_enable * 1e3, "vctrl_final_v": float(vctrl[-1])}
    figures["lock_us"] = (stop - en_rise) * 1e6 if locked is None else locked * 1e6
    (reference,) = waveform.need(waves, "iref")
    figures["startup_ns"] = lock.startup_time(time, reference, en_rise, REFERENCE_CURRENT) * 1e9
    return figures


def endrop_figures(waves, schedule, vdd):
    time, load = waveform.need(waves, "time", "v(pulse)")
    falls = edges(waves, "v(en_buf)", vdd, "fall")
    if len(falls) != 1:
        raise BenchError(f"en fell {len(falls)} times")
    drop = falls[0]
    if np.interp(drop, time, load) < 0.9 * vdd:
        raise BenchError("the pulse was not open when en fell")
    low = waveform.crossings(time, load, 0.1 * vdd, "fall")
    low = low[low >= drop]
    if len(low) == 0:
        raise BenchError("the pulse never fell after en")
    return {"en_drop_low_ns": (low[0] - drop) * 1e9}


def enpulse_figures(waves, schedule, vdd):
    time, load = waveform.need(waves, "time", "v(pulse)")
    falls = edges(waves, "v(en_buf)", vdd, "fall")
    if len(falls) != 1:
        raise BenchError(f"en fell {len(falls)} times")
    holds = edges(waves, "v(xdut.hold)", vdd, "rise")
    releases = edges(waves, "v(xdut.hold)", vdd, "fall")
    restarted = int(any(h >= falls[0] for h in holds))
    after = releases[releases > falls[0]]
    if len(after) == 0:
        raise BenchError("the hold was never released after the en pulse")
    ring = edges(waves, "v(xdut.b0)", vdd)
    ring = ring[ring > after[0]]
    if len(ring) < 12:
        raise BenchError(f"only {len(ring)} ring edges after the release")
    tail = ring[-11:]
    found = [p for p in pulses.find_pulses(time, load, vdd) if p.start > after[0] and p.full]
    if len(found) < 2:
        raise BenchError(f"{len(found)} full pulses after the release")
    return {
        "hold_restarted": restarted,
        "release_after_en_ns": (after[0] - falls[0]) * 1e9,
        "recovered_period_ns": float(np.mean(np.diff(tail))) * 1e9,
        "recovered_width_ps": found[-1].width * 1e12,
    }


BENCHES = {
    "sweep": sweep_figures,
    "dnl": dnl_figures,
    "toggle": toggle_figures,
    "power": power_figures,
    "lock": lock_figures,
    "endrop": endrop_figures,
    "enpulse": enpulse_figures,
}


def run(bench, folder, schedule_folder, vdd):
    schedule = json.loads(pathlib.Path(schedule_folder, f"{bench}.json").read_text())
    waves = waveform.load(pathlib.Path(folder, "waves.txt"))
    return BENCHES[bench](waves, schedule, vdd)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: benchpost.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        print("benchpost: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    root = pathlib.Path(__file__).resolve().parent.parent
    print(f"benchpost: {bench} in {folder}", file=sys.stderr)
    try:
        figures = run(bench, folder, root / "benches" / "stim", vdd)
    except (BenchError, waveform.WaveformError, ValueError, OSError) as error:
        print(f"benchpost: {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
