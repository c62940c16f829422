"""Bisection of the seven trip points, all comparators searched in one stepped input per pass."""

import math

import numpy as np

from model.measure import MeasurementError


class BracketEdgeError(MeasurementError):
    """A search ended within one resolution step of its bracket's edge: the trip may lie outside."""


def passes_needed(half_width_mv, resolution_mv):
    return max(1, math.ceil(math.log2(2.0 * half_width_mv / resolution_mv)))


def bisect_trips(decide, seeds_mv, half_width_mv, resolution_mv):
    """Trip points by bisection around seeds_mv.

    decide(levels) applies each level to its comparator (one pass) and returns one decision a level,
    true where the comparator reads the input above its trip. A result within one resolution step of either edge
    of the starting bracket raises BracketEdgeError, so a trip outside the bracket is never returned.
    """
    seeds = np.asarray(seeds_mv, dtype=float)
    if seeds.ndim != 1 or seeds.size == 0 or not np.all(np.isfinite(seeds)):
        raise MeasurementError("seeds must be a list of finite numbers")
    if not (half_width_mv > 0 and resolution_mv > 0):
        raise MeasurementError("bracket and resolution must be positive")
    low = seeds - half_width_mv
    high = seeds + half_width_mv
    for _ in range(passes_needed(half_width_mv, resolution_mv)):
        middle = 0.5 * (low + high)
        above = np.asarray(decide(middle))
        if above.shape != seeds.shape or above.dtype != bool:
            raise MeasurementError("a pass must return one true or false decision a seed")
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    trips = 0.5 * (low + high)
    near_edge = (trips - (seeds - half_width_mv) <= resolution_mv) | ((seeds + half_width_mv) - trips <= resolution_mv)
    if np.any(near_edge):
        comparators = [int(k) + 1 for k in np.flatnonzero(near_edge)]
        raise BracketEdgeError(f"comparators {comparators} ended at a bracket edge")
    return trips


def bisect_widening(decide, seeds_mv, half_width_mv, resolution_mv, widenings=2):
    """bisect_trips, doubling the bracket after each edge hit, at most `widenings` times."""
    half_width = half_width_mv
    for attempt in range(widenings + 1):
        try:
            return bisect_trips(decide, seeds_mv, half_width, resolution_mv), half_width
        except BracketEdgeError:
            if attempt == widenings:
                raise
            half_width *= 2.0
