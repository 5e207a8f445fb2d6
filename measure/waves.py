"""Output figures from a transient: settled mean, ripple, start-up, drift, mean power, pulse counts and
comparator decisions."""

import numpy as np


class MeasureError(Exception):
    pass


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("time and values must be finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    return time, values


def _check_window(time, start, stop):
    if not (time[0] <= start < stop <= time[-1] + 1e-15):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")


def _integral(time, values):
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop]."""
    time, values = _check(time, values)
    _check_window(time, start, stop)
    area = _integral(time, values)
    return float((np.interp(stop, time, area) - np.interp(start, time, area)) / (stop - start))


def window_peak_to_peak(time, values, start, stop):
    time, values = _check(time, values)
    _check_window(time, start, stop)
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


def drift(time, values, start, stop):
    """Slope of the mean over [start, stop]: the second half's mean less the first half's, over half the window."""
    middle = (start + stop) / 2
    return (window_mean(time, values, middle, stop) - window_mean(time, values, start, middle)) / (middle - start)


def rising_edges(time, values, low, high, start, stop):
    """Times of the rising edges in [start, stop) of a logic signal, each taken where it crosses halfway.

    An edge counts only when the signal goes from below low to above high, so a glitch that stays
    between the two is no edge. A signal that never goes below low anywhere in the run is garbled,
    not a signal without edges.
    """
    time, values = _check(time, values)
    _check_window(time, start, stop)
    if not low < high:
        raise MeasureError("the low threshold must lie below the high one")
    if not np.any(values < low):
        raise MeasureError(f"the signal never falls below {low:g}")

    # logic level of every sample, a sample between the thresholds keeping the level before it
    level = np.where(values < low, -1, np.where(values > high, 1, 0))
    known = np.nonzero(level)[0]
    level = level[known]
    rises = known[1:][(level[:-1] == -1) & (level[1:] == 1)]

    middle = (low + high) / 2
    edges = []
    for index in rises:
        below = index - 1
        while values[below] >= middle:
            below -= 1
        edge = float(np.interp(middle, values[below:below + 2], time[below:below + 2]))
        if start <= edge < stop:
            edges.append(edge)
    return edges


def falling_edges(time, values, low, high, start, stop):
    """Times of the falling edges in [start, stop) of a logic signal, as rising_edges takes them."""
    time, values = _check(time, values)
    if not np.any(values > high):
        raise MeasureError(f"the signal never rises above {high:g}")
    return rising_edges(time, -values, -high, -low, start, stop)


def enabled_cycles(time, gate, clock, low, high, start, stop):
    """Number of clock rising edges in [start, stop) at which the gate is high.

    A gate that stays high over consecutive cycles counts every cycle, which its rising edges would
    not. A gate caught between the thresholds at a clock edge is garbled and fails.
    """
    time, gate = _check(time, gate)
    edges = rising_edges(time, clock, low, high, start, stop)
    levels = np.interp(edges, time, gate)
    unknown = [edge for edge, level in zip(edges, levels) if low <= level <= high]
    if unknown:
        raise MeasureError(f"the gate is between its thresholds at the clock edge at {unknown[0]:.4g} s")
    return int(np.sum(levels > high))


def comparator_decisions(time, plus, minus, strobe, clock, output, low, high, start, stop):
    """Input and decision of every strobe of a clocked comparator that rises in [start, stop).

    The input, plus less minus, is taken where the strobe rises through halfway. The decision is the
    output at the next falling edge of clock, where the clock gate takes it: 1 above high, 0 below
    low, and None between. A strobe whose read falls at or after stop is left out.
    """
    time, plus = _check(time, plus)
    minus, strobe, clock, output = (_check(time, values)[1] for values in (minus, strobe, clock, output))
    strobes = rising_edges(time, strobe, low, high, start, stop)
    reads = falling_edges(time, clock, low, high, start, stop)
    if not strobes:
        raise MeasureError(f"no strobe rises between {start:g} and {stop:g} s")

    decisions = []
    for edge, following in zip(strobes, strobes[1:] + [None]):
        later = [read for read in reads if read > edge]
        if not later and following is None:
            break
        if not later or following is not None and later[0] >= following:
            raise MeasureError(f"the clock does not fall after the strobe at {edge:g} s before the next strobe")
        level = float(np.interp(later[0], time, output))
        difference = float(np.interp(edge, time, plus) - np.interp(edge, time, minus))
        decisions.append({"strobe_s": edge, "read_s": later[0], "input_v": difference,
                          "decision": 1 if level > high else 0 if level < low else None})
    if not decisions:
        raise MeasureError(f"no strobe between {start:g} and {stop:g} s is read before the window ends")
    return decisions


def wrong_decisions(decisions, offset, margin):
    """Decisions against the sign of the input less offset, where that exceeds margin.

    A read that finds no logic level counts as wrong. Returns the count and the input less offset of
    the wrong decision farthest from zero, or None if there is none.
    """
    if not decisions:
        raise MeasureError("no decision to judge")
    if not (np.isfinite(offset) and np.isfinite(margin) and margin >= 0):
        raise MeasureError(f"offset {offset!r} and margin {margin!r} must be finite, the margin not negative")
    wrong = []
    for decision in decisions:
        if decision["decision"] not in (0, 1, None) or not np.isfinite(decision["input_v"]):
            raise MeasureError(f"garbled decision {decision!r}")
        difference = decision["input_v"] - offset
        if abs(difference) > margin and decision["decision"] != (1 if difference > 0 else 0):
            wrong.append(difference)
    worst = max(wrong, key=abs) if wrong else None
    return len(wrong), worst


def fewest_cycles(counts, reset, share=0.05):
    """Codes judged in regulation: the reset code, the code with the fewest cycles and every code within share of it."""
    if not counts or reset not in counts:
        raise MeasureError("the counts must include the reset code")
    if any(count < 0 or count != int(count) for count in counts.values()):
        raise MeasureError(f"cycle counts must be whole and not negative: {counts}")
    fewest = min(counts.values())
    if fewest <= 0:
        raise MeasureError(f"a code had no enabled cycle in its window: {counts}")
    return sorted({reset} | {code for code, count in counts.items() if count <= fewest * (1 + share)})


def farthest(values, target):
    """The value farthest from target; of two equally far, the first."""
    if not values:
        raise MeasureError("nothing to choose from")
    return max(values, key=lambda value: abs(value - target))


def forward_charge(time, values, start, stop):
    """Charge of the positive part of a current over [start, stop], its peak and the time of the peak.

    The current is linear between samples, so a segment that crosses zero counts only its positive
    part. A current that never goes positive has no charge and a peak of 0.
    """
    time, values = _check(time, values)
    _check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    time = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([edges[0]], values[inside], [edges[1]]))

    # a segment that changes sign is forward over the share of it on the positive side
    first, last = values[:-1], values[1:]
    forward = np.maximum(first, 0) + np.maximum(last, 0)
    crossing = first * last < 0
    share = np.where(crossing, forward / np.where(crossing, np.abs(last - first), 1), 1.0)
    charge = float(np.sum(np.diff(time) * forward * share / 2))

    index = int(np.argmax(values))
    return charge, max(float(values[index]), 0.0), float(time[index])


def dip_end(time, values, level, start):
    """End of the last dip below level at or after start: the first sample back at or above it.

    Returns start if nothing dips, and None if the signal is still below level at the end of the run.
    """
    time, values = _check(time, values)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    below = np.flatnonzero((values < level) & (time >= start))
    if not len(below):
        return float(start)
    if below[-1] == len(time) - 1:
        return None
    return float(time[below[-1] + 1])
