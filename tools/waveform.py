"""Waveform files written by ngspice's wrdata, and their edges."""
import numpy as np


class WaveformError(ValueError):
    pass


def load(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array; the scale (time, or frequency for an
    .ac run) is under its own name.
    """
    with open(path) as stream:
        header = stream.readline().split()
        if not header:
            raise WaveformError(f"{path}: no header line")
        rows = []
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise WaveformError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    names = [name.lower() for name in header]
    if names[0] != scale:
        raise WaveformError(f"{path}: first column is {header[0]}, not {scale}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: {scale} runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times at which value crosses level, interpolated linearly.

    edge is 'rise' or 'fall'.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def need(waves, *names):
    """Return the named vectors, failing on any that is missing."""
    missing = [name for name in names if name not in waves]
    if missing:
        raise WaveformError("missing vectors: " + ", ".join(missing))
    return [waves[name] for name in names]
