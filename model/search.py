"""Bisection of the seven trip points, all comparators searched in one stepped input per pass."""

import math

import numpy as np

from model.measure import MeasurementError


class BracketEdgeError(MeasurementError):
    """A search ended within one resolution step of its bracket's edge: the trip may lie outside."""


def passes_needed(half_width_mv, resolution_mv):
    return max(1, math.ceil(math.log2(2.0 * half_width_mv / resolution_mv)))


class Bisection:
    """One comparator's trip by bisection around a seed, to a given resolution.

    A result within one resolution step of its bracket's edge is no trip point: the bracket
    doubles about the same seed and the search starts again, at most `widenings` times, after
    which BracketEdgeError is raised.
    """

    def __init__(self, seed_mv, half_width_mv, resolution_mv, widenings=2, comparator=None):
        if not np.isfinite(seed_mv):
            raise MeasurementError("a seed must be a finite number")
        if not (half_width_mv > 0 and resolution_mv > 0):
            raise MeasurementError("bracket and resolution must be positive")
        self.seed = float(seed_mv)
        self.half_width = float(half_width_mv)
        self.resolution = float(resolution_mv)
        self.widenings_left = int(widenings)
        self.comparator = comparator
        self.decisions = 0
        self.trip = None
        self._start()

    def _start(self):
        self.low = self.seed - self.half_width
        self.high = self.seed + self.half_width
        self.remaining = passes_needed(self.half_width, self.resolution)

    @property
    def done(self):
        return self.trip is not None

    @property
    def level(self):
        return 0.5 * (self.low + self.high)

    def record(self, above):
        if self.done:
            raise MeasurementError("a decision for a finished search")
        if not isinstance(above, (bool, np.bool_)):
            raise MeasurementError("a decision must be true or false")
        middle = self.level
        if above:
            self.high = middle
        else:
            self.low = middle
        self.decisions += 1
        self.remaining -= 1
        if self.remaining > 0:
            return
        trip = self.level
        near_edge = (trip - (self.seed - self.half_width) <= self.resolution
                     or (self.seed + self.half_width) - trip <= self.resolution)
        if not near_edge:
            self.trip = trip
            return
        if self.widenings_left == 0:
            raise BracketEdgeError(f"comparator {self.comparator} ended at a bracket edge")
        self.widenings_left -= 1
        self.half_width *= 2.0
        self._start()


def _bisections(seeds_mv, half_width_mv, resolution_mv, widenings):
    seeds = np.asarray(seeds_mv, dtype=float)
    if seeds.ndim != 1 or seeds.size == 0 or not np.all(np.isfinite(seeds)):
        raise MeasurementError("seeds must be a list of finite numbers")
    return [Bisection(seed, half_width_mv, resolution_mv, widenings, comparator=index + 1)
            for index, seed in enumerate(seeds)]


def _run_passes(decide, searches):
    while not all(search.done for search in searches):
        levels = np.array([search.level for search in searches])
        above = np.asarray(decide(levels))
        if above.shape != levels.shape or above.dtype != bool:
            raise MeasurementError("a pass must return one true or false decision a seed")
        for search, decision in zip(searches, above):
            if not search.done:
                search.record(bool(decision))
    return np.array([search.trip for search in searches])


def bisect_trips(decide, seeds_mv, half_width_mv, resolution_mv):
    """Trip points by bisection around seeds_mv, all comparators in one pass of decide(levels).

    decide(levels) returns one decision a level, true where the comparator reads the input above
    its trip. A result within one resolution step of either edge raises BracketEdgeError.
    """
    return _run_passes(decide, _bisections(seeds_mv, half_width_mv, resolution_mv, 0))


def bisect_widening(decide, seeds_mv, half_width_mv, resolution_mv, widenings=2):
    """bisect_trips, each comparator doubling its own bracket after an edge hit; returns the widest bracket too."""
    searches = _bisections(seeds_mv, half_width_mv, resolution_mv, widenings)
    trips = _run_passes(decide, searches)
    return trips, max(search.half_width for search in searches)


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
