"""Loop gain arithmetic of the charge-pump loop."""
import math

import numpy as np

from tools import waveform


class LoopError(ValueError):
    pass


def read_table(path, scale):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames, by name."""
    try:
        table = waveform.load(path, scale)
    except (waveform.WaveformError, OSError) as error:
        raise LoopError(str(error)) from None
    if not all(np.all(np.isfinite(column)) for column in table.values()):
        raise LoopError(f"{path}: a value is not finite")
    return table


def finite(name, values):
    """Return values as a float array, failing on an empty or non-finite one."""
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise LoopError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise LoopError(f"{name} holds a value that is not finite")
    return array


def mean_period(edges, start, stop):
    """Mean period of the edges that fall between start and stop."""
    edges = finite("edges", edges)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise LoopError(f"{len(inside)} edges between {start:.3g} s and {stop:.3g} s, at least 2 needed")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def mean_value(time, value, start, stop):
    """Time average of value between start and stop, trapezoidal."""
    time = finite("time", time)
    value = finite("value", value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise LoopError(f"fewer than two samples between {start:.3g} s and {stop:.3g} s")
    if time[inside][-1] - time[inside][0] < 0.9 * (stop - start):
        raise LoopError(f"samples cover too little of {start:.3g} s to {stop:.3g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def secant_step(points, target):
    """Next input of a search for target from the two latest (input, output) points."""
    if len(points) < 2:
        raise LoopError("a secant step needs two points")
    (x0, y0), (x1, y1) = points[-2], points[-1]
    if y1 == y0:
        raise LoopError(f"equal outputs {y0:.6g} at inputs {x0:.6g} and {x1:.6g}")
    return x1 + (target - y1) * (x1 - x0) / (y1 - y0)


def phase_shift(slow_edges, fast_edges, step_time, period):
    """Excess phase in cycles of a ring stepped faster against one stepped slower.

    Both runs are identical up to step_time, so their edges are paired by index.
    Returns the times after the step and the phase gained by the faster run.
    """
    times = []
    cycles = []
    for slow, fast in zip(slow_edges, fast_edges):
        slow = finite("slow edges", slow)
        fast = finite("fast edges", fast)
        count = min(len(slow), len(fast))
        if count == 0:
            raise LoopError("a tap has no edges in one of the runs")
        slow = slow[:count]
        fast = fast[:count]
        after = fast > step_time
        times.append(fast[after] - step_time)
        cycles.append((slow[after] - fast[after]) / period)
    times = np.concatenate(times)
    cycles = np.concatenate(cycles)
    order = np.argsort(times)
    return times[order], cycles[order]


def step_shape(times, tau, kind):
    """Phase ramp of a unit frequency step seen through a pole or a delay of tau."""
    if kind == "pole":
        if tau <= 0:
            return times.copy()
        return times - tau * -np.expm1(-times / tau)
    if kind == "delay":
        return np.maximum(times - tau, 0.0)
    raise LoopError(f"unknown response kind {kind}")


def fit_step(times, cycles, kind="pole", longest=20e-9):
    """Fit cycles(t) = gain * shape(t, tau) and return gain, tau and the rms residual.

    The gain is in cycles per second per unit of the step, so a phase per volt of
    vctrl gives Kvco in Hz/V.
    """
    times = finite("times", times)
    cycles = finite("cycles", cycles)
    if len(times) != len(cycles):
        raise LoopError(f"{len(times)} times against {len(cycles)} phases")
    if len(times) < 10:
        raise LoopError(f"{len(times)} phase points, at least 10 needed")
    if np.any(times < 0):
        raise LoopError("a phase point lies before the step")

    def residual(tau):
        shape = step_shape(times, tau, kind)
        norm = float(shape @ shape)
        if norm == 0:
            return math.inf, 0.0
        gain = float(shape @ cycles) / norm
        error = cycles - gain * shape
        return float(error @ error), gain

    # scan tau, then refine by golden section
    grid = np.linspace(0, longest, 401)
    errors = [residual(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    tau = (low + high) / 2
    error, gain = residual(tau)
    if not gain > 0:
        raise LoopError(f"fitted gain {gain:.4g} is not positive")
    return gain, tau, math.sqrt(error / len(times))


def vco_response(frequency, kvco, tau, kind):
    """Kvco(s) in Hz/V at the given frequencies."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    if kind == "pole":
        return kvco / (1 + s * tau)
    if kind == "delay":
        return kvco * np.exp(-s * tau)
    raise LoopError(f"unknown response kind {kind}")


def open_loop(frequency, impedance, icp, kvco_s, sample_delay):
    """L(s) = Icp/(2 pi) Z(s) 2 pi Kvco(s)/s exp(-s T/2)."""
    frequency = finite("frequency", frequency)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)):
        raise LoopError("impedance does not match the frequencies or is not finite")
    s = 2j * math.pi * frequency
    return icp / (2 * math.pi) * impedance * 2 * math.pi * kvco_s / s * np.exp(-s * sample_delay)


def unity_crossings(frequency, gain, low_phase_deg):
    """Every frequency where |gain| crosses 1, with the phase there in degrees.

    The phase is unwrapped from the lowest frequency, where it is placed within
    180 degrees of low_phase_deg. Magnitude is interpolated in log-log and phase
    linearly in log frequency.
    """
    frequency = finite("frequency", frequency)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise LoopError("gain does not match the frequencies or is not finite")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies must rise")
    if np.any(gain == 0):
        raise LoopError("gain is zero at some frequency")
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round((phase[0] - low_phase_deg) / 360)
    logf = np.log(frequency)
    found = []
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        weight = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        at = math.exp(logf[index] + weight * (logf[index + 1] - logf[index]))
        found.append((at, phase[index] + weight * (phase[index + 1] - phase[index])))
    return found


def phase_margin(frequency, gain, low_phase_deg):
    """Worst margin in degrees over the unity-gain crossings, and its frequency.

    Oscillation sets in where the gain reaches -1, so the margin is the
    phase at unity gain plus 180 degrees.
    """
    found = unity_crossings(frequency, gain, low_phase_deg)
    if not found:
        raise LoopError("the loop gain never crosses unity in the frequency range")
    return worst([(phase + 180, at) for at, phase in found], key=lambda item: item[0])


def worst(values, key=lambda item: item):
    """The smallest of the values by key, failing on none or a non-finite one."""
    values = list(values)
    if not values:
        raise LoopError("no values to pick the worst from")
    keys = [key(value) for value in values]
    if not all(math.isfinite(item) for item in keys):
        raise LoopError("a value to pick the worst from is not finite")
    return values[int(np.argmin(keys))]


def mismatch(up, down):
    """Up against down current, relative to their mean."""
    if not (up > 0 and down > 0):
        raise LoopError(f"pump currents {up:.4g} A up and {down:.4g} A down must both be positive")
    return (up - down) / ((up + down) / 2)
