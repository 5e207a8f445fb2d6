"""Output figures from a transient: settled mean, ripple, start-up and mean power."""

import numpy as np


class MeasureError(Exception):
    pass


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be equal one-dimensional arrays of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    return time, values


def _integral(time, values):
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop]."""
    time, values = _check(time, values)
    if not (time[0] <= start < stop <= time[-1] + 1e-15):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    area = _integral(time, values)
    return float((np.interp(stop, time, area) - np.interp(start, time, area)) / (stop - start))


def window_peak_to_peak(time, values, start, stop):
    time, values = _check(time, values)
    if not (time[0] <= start < stop <= time[-1] + 1e-15):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("fewer than two points in the window")
    edges = np.interp([start, stop], time, values)
    chosen = np.concatenate((values[inside], edges))
    return float(chosen.max() - chosen.min())


def settling_time(time, values, enable, target, tolerance, width):
    """Time from enable until the mean over the trailing window enters target +/- tolerance and stays.

    The window ends at the instant judged. Returns None if the mean is outside the band at the end of the run.
    """
    time, values = _check(time, values)
    if width <= 0 or enable < time[0] or enable + width > time[-1]:
        raise MeasureError("window or enable time lies outside the run")
    area = _integral(time, values)
    ends = time[time >= enable + width]
    means = (np.interp(ends, time, area) - np.interp(ends - width, time, area)) / width
    outside = np.abs(means - target) > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        return float(ends[0] - enable)
    last = int(np.nonzero(outside)[0][-1])
    return float(ends[last + 1] - enable)


def supply_power(time, voltage, current, start, stop):
    """Mean power delivered by a supply source; ngspice gives a sourcing supply a negative current."""
    time, voltage = _check(time, voltage)
    time, current = _check(time, current)
    return window_mean(time, -voltage * current, start, stop)
