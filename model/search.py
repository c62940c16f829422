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
        self.widened = 0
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
        self.widened += 1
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
