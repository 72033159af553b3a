import os

import measure


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def edges(time, value, threshold):
    """Crossings of threshold as (time, rising) pairs."""
    found = []
    for index in range(1, len(time)):
        a, b = value[index - 1], value[index]
        if (a < threshold) != (b < threshold):
            t = time[index - 1] + (time[index] - time[index - 1]) * (threshold - a) / (b - a)
            found.append((t, b > a))
    return found


def events(time, enable, select, threshold, together=100e-9):
    """EN rises and RANGE edges while enabled, each with the end of its window.

    A RANGE edge within `together` of an EN rise belongs to that wake-up.
    Returns a list of (kind, start, stop).
    """
    enable_edges = edges(time, enable, threshold)
    select_edges = edges(time, select, threshold)
    starts = []
    for t, rising in enable_edges:
        if rising:
            starts.append(("en", t))
    for t, _ in select_edges:
        if any(abs(t - start) <= together for kind, start in starts if kind == "en"):
            continue
        if measure_level(time, enable, t) > threshold:
            starts.append(("range", t))
    boundaries = sorted([t for t, _ in enable_edges] + [t for t, _ in select_edges] + [time[-1]])
    found = []
    for kind, start in sorted(starts, key=lambda item: item[1]):
        later = [t for t in boundaries if t > start + together]
        found.append((kind, start, later[0] if later else time[-1]))
    return found


def measure_level(time, value, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = value[index - 1], value[index]
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    raise measure.MeasureError(f"time {at} after the waveform")


def sample_before(time, stop, guard=20e-9):
    """Last sample time at least guard before stop."""
    candidates = [t for t in time if t <= stop - guard]
    if not candidates:
        raise measure.MeasureError("window before the first sample")
    return candidates[-1]
