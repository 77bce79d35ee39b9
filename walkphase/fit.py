import numpy as np


class FitError(Exception):
    pass


def fit_sine(time, signal, frequency, start, cycles, samples_per_cycle=64):
    """Least-squares A cos(w t + phase) + offset over whole cycles from start."""
    if cycles < 1 or int(cycles) != cycles:
        raise FitError(f"fit window of {cycles} cycles is not a whole number")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise FitError(f"fit window {start:.4g} to {stop:.4g} s runs past the data")
    if np.any(np.diff(time) <= 0):
        raise FitError("time is not strictly rising")

    count = int(cycles) * samples_per_cycle
    grid = start + np.arange(count) / (samples_per_cycle * frequency)
    values = np.interp(grid, time, signal)
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * grid), np.sin(omega * grid), np.ones(count)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)

    # a cos + b sin = A cos(w t + phase) with A cos(phase) = a, A sin(phase) = -b
    amplitude = float(np.hypot(a, b))
    phase = float(np.degrees(np.arctan2(-b, a)))
    return amplitude, phase, float(offset)


def periods(time, signal, start, stop):
    """Rising zero crossings of a differential signal inside the window."""
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = signal[inside]
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return crossings
