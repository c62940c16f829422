"""Arrival of a comparator output after the clock edge that starts its decision.

The back end times therm from the rising edge of clk_digital at its clk pin. An arrival is the
time from that edge's mid-rail crossing to a therm output's mid-rail crossing, both found by
linear interpolation between simulated points.
"""

import numpy as np

from model.measure import MeasurementError
from model.waveform import crossings


def _record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("a record needs equal, one-dimensional time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("a record holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("a record's time does not run forwards")
    return time, value


def rising_edge_in(time, clock, vdd, window):
    """The one rising mid-rail crossing of the clock within window = (start, stop)."""
    time, clock = _record(time, clock)
    if not (time[0] <= window[0] < window[1] <= time[-1]):
        raise MeasurementError(f"the window {window[0]:.4e} to {window[1]:.4e} s lies outside the record")
    edges = crossings(time, clock, vdd / 2, rising=True)
    inside = edges[(edges >= window[0]) & (edges < window[1])]
    if inside.size != 1:
        raise MeasurementError(f"{inside.size} rising clock edges from {window[0]:.4e} to {window[1]:.4e} s, not one")
    return float(inside[0])


def output_crossings(time, value, vdd, start, stop):
    """Every mid-rail crossing of an output, either way, from start to stop, in time order."""
    time, value = _record(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"the span {start:.4e} to {stop:.4e} s lies outside the record")
    both = np.concatenate([crossings(time, value, vdd / 2, rising=True),
                           crossings(time, value, vdd / 2, rising=False)])
    return np.sort(both[(both > start) & (both <= stop)])


def last_arrival(time, clock, value, vdd, window, period):
    """Time from the clock edge in window to the output's last crossing before the next edge.

    An output that does not cross in that clock has no arrival, which fails.
    """
    edge = rising_edge_in(time, clock, vdd, window)
    found = output_crossings(time, value, vdd, edge, edge + period)
    if found.size == 0:
        raise MeasurementError(f"no output crossing in the clock from {edge:.4e} s")
    return float(found[-1] - edge)


def first_arrival(time, clock, values, vdd, window, period):
    """Time from the clock edge in window to the first crossing of any of the outputs, or None."""
    edge = rising_edge_in(time, clock, vdd, window)
    found = [output_crossings(time, value, vdd, edge, edge + period) for value in values]
    found = [times[0] for times in found if times.size]
    return float(min(found) - edge) if found else None
