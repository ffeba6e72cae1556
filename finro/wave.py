# ----------------------------------------------------------------------------
# wave.py: ngspice raw files and waveform crossings
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A raw file or vector that is missing or not what the bench wrote."""


def read_raw(path):
    """{vector name in lower case: array} of a real binary raw file (ngspice `write`)."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no raw file")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise WaveError(f"{path}: not a binary raw file")
    header = data[:mark].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    if "complex" in fields.get("Flags", "") or "No. Variables" not in fields or "No. Points" not in fields:
        raise WaveError(f"{path}: not a real-valued raw file with a variable and point count")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    start = header.index("Variables:") + 1
    names = [line.split()[1].lower() for line in header[start:start + count]]
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise WaveError(f"{path}: {len(body)} bytes where {count} x {points} values were announced (cut short?)")
    body = np.frombuffer(body, dtype="<f8")
    table = body.reshape(points, count)
    return {name: table[:, i] for i, name in enumerate(names)}


def crossings(t, v, level, direction=0, start=None, stop=None):
    """Times at which v crosses level (linear interpolation), rising (+1), falling (-1) or both (0)."""
    t, v = np.asarray(t), np.asarray(v)
    above = v > level
    i = np.nonzero(above[:-1] != above[1:])[0]
    if direction > 0:
        i = i[~above[i]]
    elif direction < 0:
        i = i[above[i]]
    times = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times < stop]
    return times


def value_at(t, v, time):
    """v at a time, by linear interpolation; the time must lie inside the run."""
    if not t[0] <= time <= t[-1]:
        raise WaveError(f"{time:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(time, t, v))


def window(t, v, start, stop):
    """The samples of v from start to stop, with both ends interpolated in."""
    inside = (t > start) & (t < stop)
    return (np.concatenate(([start], t[inside], [stop])),
            np.concatenate(([value_at(t, v, start)], v[inside], [value_at(t, v, stop)])))


def average(t, v, start, stop):
    """Time average of v from start to stop (trapezoidal)."""
    tt, vv = window(t, v, start, stop)
    return float(np.trapezoid(vv, tt) / (stop - start))
