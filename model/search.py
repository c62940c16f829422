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


def staircase_trip(decide, low_mv, high_mv, levels_a_pass, resolution_mv, shifts=8):
    """One comparator's trip, by passes of evenly spaced levels across the bracket.

    decide(levels) returns one decision a level. Each pass narrows the bracket to the step where
    the decisions turn. An edge is known once a decision has been taken there. Where every level
    decides the same way and the edge beyond them is not known, the bracket keeps its width and
    moves past the outer level, at most `shifts` times. Decisions that do not rise with the level
    are an error.
    """
    if not (high_mv > low_mv and levels_a_pass >= 1 and resolution_mv > 0):
        raise MeasurementError("a bracket, a level count and a resolution are needed")
    low, high = float(low_mv), float(high_mv)
    low_known = high_known = False
    passes = 0
    moved = 0
    while high - low > resolution_mv or not (low_known and high_known):
        passes += 1
        levels = low + (high - low) * np.arange(1, levels_a_pass + 1) / (levels_a_pass + 1)
        above = np.asarray(decide(levels))
        if above.shape != levels.shape or above.dtype != bool:
            raise MeasurementError("a pass must return one true or false decision a level")
        if above.all() or not above.any():
            width = high - low
            if above.all():
                low, high, high_known = (low if low_known else levels[0] - width), levels[0], True
                moved += not low_known
            else:
                low, high, low_known = levels[-1], (high if high_known else levels[-1] + width), True
                moved += not high_known
            if moved > shifts:
                raise MeasurementError("the trip stays outside every bracket")
            continue
        first_above = int(np.argmax(above))
        if not above[first_above:].all():
            raise MeasurementError(f"pass {passes}: decisions do not rise with the level")
        if first_above > 0:
            low, low_known = levels[first_above - 1], True
        high, high_known = levels[first_above], True
    return 0.5 * (low + high), passes
