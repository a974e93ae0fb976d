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
PERIOD = 10e-9
FRAME_LEAD = 5e-9
SCHEDULE_SLIP = 5e-9
EN_VCTRL_LIMIT = 0.010
REFERENCE_CURRENT = 2.5e-6

# The ring is released about half a nanosecond before the first frame opens
RELEASE_LEAD = 0.5e-9

# lapctl captures the code on clk33 at 25 ns and samples oe on clk0 at 20 ns of the frame
# before, both about 0.4 ns ahead of the frame strobe
CODE_CAPTURE = 24.6e-9
OE_SAMPLE = 19.6e-9


class BenchError(RuntimeError):
    pass


class NotLocked(BenchError):
    pass


def edges(waves, name, vdd, edge="rise"):
    (time, value) = waveform.need(waves, "time", name)
    return waveform.crossings(time, value, vdd / 2, edge)


def frame_rises(waves, schedule, vdd):
    """Frame strobe rises, the first checked against the schedule."""
    rises = edges(waves, "v(frame)", vdd)
    if len(rises) == 0:
        raise BenchError("the frame strobe never rose")
    slip = rises[0] - schedule["frame0_ns"] * 1e-9
    if abs(slip) > SCHEDULE_SLIP:
        raise BenchError(f"first frame at {rises[0] * 1e9:.2f} ns, {slip * 1e9:.2f} ns off the schedule")
    return rises


def level_at(changes, at):
    """The scheduled level at a time in seconds, from [time_ns, level] changes."""
    level = 0
    for time_ns, value in changes:
        if time_ns * 1e-9 <= at:
            level = value
    return level


def check_lock(waves, start, stop, vdd):
    faults = lock.lock_faults(edges(waves, "v(ref)", vdd), edges(waves, "v(xdut.b0)", vdd), start, stop)
    if faults:
        raise NotLocked("loop not locked in the measured window: " + "; ".join(faults))


def measured_pulses(waves, schedule, vdd):
    """Code, oe and pulses of every whole frame in the measured window, once the loop is shown locked.

    The code and oe of a frame are read from the schedule at the times at which the
    logic samples them in the frame before, so a ring that slipped whole cycles while
    settling still pairs each pulse with its own code.
    """
    rises = frame_rises(waves, schedule, vdd)
    windows = pulses.frame_windows(rises, FRAME_LEAD)
    time, load = waveform.need(waves, "time", "v(pulse)")
    by_frame = pulses.pulses_by_frame(pulses.find_pulses(time, load, vdd), windows)
    start = schedule["measure_from_ns"] * 1e-9
    frames = []
    for number in range(1, len(windows)):
        if windows[number][0] < start:
            continue
        before = rises[number - 1]
        code = level_at(schedule["code_changes_ns"], before + CODE_CAPTURE)
        enabled = level_at(schedule["oe_changes_ns"], before + OE_SAMPLE)
        frames.append((windows[number], code, enabled, by_frame[number]))
    if not frames:
        raise BenchError("no whole frame in the measured window")
    check_lock(waves, frames[0][0][0], frames[-1][0][1], vdd)
    return [(code, enabled, found) for _, code, enabled, found in frames], (frames[0][0][0], frames[-1][0][1])


def expect_codes(seen, schedule):
    """Fail unless every code scheduled for the measured window was measured."""
    wanted = set(schedule["codes"][schedule["measure_from_frame"]:])
    missing = sorted(wanted - set(seen))
    if missing:
        raise BenchError(f"codes {missing} were never in effect in the measured window")


def good_width(found):
    if len(found) == 1 and found[0].full:
        return found[0].width
    return None


def first_pump_figures(waves, schedule, vdd):
    """The first pump pulse after the aligned release, which must be a short UP pulse."""
    time, up, down = waveform.need(waves, "time", "v(xdut.up)", "v(xdut.dn)")
    release = schedule["frame0_ns"] * 1e-9 - RELEASE_LEAD
    direction, width = lock.first_pump_pulse(time, up, down, release - RELEASE_LEAD, vdd / 2)
    return {"first_pump_up": int(direction == "up"), "first_pump_ns": width * 1e9}


def sweep_figures(waves, schedule, vdd):
    bad = 0
    widths = {}
    frames, _ = measured_pulses(waves, schedule, vdd)
    expect_codes([code for code, _, _ in frames], schedule)
    for code, _, found in frames:
        width = good_width(found)
        if width is None:
            bad += 1
        elif code not in widths:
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
    figures.update(first_pump_figures(waves, schedule, vdd))
    return figures


def opening_period(ring_rises, start):
    """The ring period from the last rising b0 edge before a pulse opens to the next one."""
    index = np.searchsorted(ring_rises, start) - 1
    if index < 0 or index + 1 >= len(ring_rises):
        raise BenchError(f"no ring period around the pulse that opens at {start * 1e9:.2f} ns")
    return ring_rises[index + 1] - ring_rises[index]


def dnl_figures(waves, schedule, vdd):
    widths = {}
    periods = {}
    frames, _ = measured_pulses(waves, schedule, vdd)
    expect_codes([code for code, _, _ in frames], schedule)
    ring_rises = edges(waves, "v(xdut.b0)", vdd)
    for code, _, found in frames:
        width = good_width(found)
        if width is None:
            raise BenchError(f"code {code}: {len(found)} pulses, not one full-swing pulse")
        if code not in widths:
            widths[code] = width
            periods[code] = opening_period(ring_rises, found[0].start)
    worst, values = linearity.dnl(widths, 16, 50)
    figures = {"dnl_lsb": worst}
    for code, value in zip(range(17, 51), values):
        figures[f"dnl_{code}"] = value

    # The loop's share: the ring period of each code's frame, and the DNL with each width
    # taken back to a 10 ns period (a code's close lies code/66 of a period after its open)
    spread = max(periods.values()) - min(periods.values())
    corrected = {code: width - code * (periods[code] - PERIOD) / 66 for code, width in widths.items()}
    figures["frame_period_spread_ps"] = spread * 1e12
    figures["dnl_period_corrected_lsb"] = linearity.dnl(corrected, 16, 50)[0]
    return figures


def toggle_figures(waves, schedule, vdd):
    bursts = []
    current = []
    frames, _ = measured_pulses(waves, schedule, vdd)
    for _, enabled, found in frames:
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
    _, (start, stop) = measured_pulses(waves, schedule, vdd)
    time, supply, current = waveform.need(waves, "time", "v(vdda)", "i(vsupa)")
    inside = (time >= start) & (time <= stop)
    power = -np.trapezoid(supply[inside] * current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return {"analog_uw": power * 1e6}


def agree_figures(waves, schedule, vdd):
    widths = []
    frames, _ = measured_pulses(waves, schedule, vdd)
    for code, _, found in frames:
        width = good_width(found)
        if code != 64 or width is None:
            raise BenchError(f"a measured frame has code {code} and {len(found)} pulses, not one full pulse at 64")
        widths.append(width)
    return {"transistor_width_64_ps": float(np.mean(widths)) * 1e12,
            "transistor_width_64_spread_ps": (max(widths) - min(widths)) * 1e12}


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
    ref = edges(waves, "v(ref)", vdd)
    ring = edges(waves, "v(xdut.b0)", vdd)
    locked = lock.lock_time(en_rise, ref, ring, stop)
    figures = {"en_rise_ns": en_rise * 1e9, "vctrl_at_enable_mv": at_enable * 1e3, "vctrl_final_v": float(vctrl[-1])}
    figures["locked_phase_ps"] = lock.final_phase(ref, ring) * 1e12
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
    "agree": agree_figures,
    "lock": lock_figures,
    "endrop": endrop_figures,
    "enpulse": enpulse_figures,
}


def print_figures(figures):
    """Print figures as the 'name = number' lines that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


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
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
