import numpy as np


def crossings(time, value, level, rising=True):
    """Times where value crosses level, by linear interpolation between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising(time, value, level):
    return crossings(time, value, level, rising=True)


def falling(time, value, level):
    return crossings(time, value, level, rising=False)


def integrate(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)))
