import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import converter
import trim_taps
from model.measure import MeasurementError, THRESHOLDS_MV
from model.search import Bisection


class FakeSession:
    """A converter whose comparators trip at threshold + (code - 3.5) steps + offset, read per window."""

    def __init__(self, environment, name, vectors, backend, codes=None, **options):
        self.environment = environment
        self.codes = list(codes) if codes is not None else [4] * 7
        self.offsets = np.array([1.3, -2.2, 0.4, 0.0, 2.9, -0.6, -1.7])
        self.step = np.array([7.4, 7.5, 7.6, 7.5, 7.45, 7.55, 7.7])
        self.levels = {}
        self.code_changes = [(0, list(self.codes))]
        self.last_clock = -1

    def trip(self, comparator, codes):
        k = comparator - 1
        return THRESHOLDS_MV[k] + (codes[k] - 3.5) * self.step[k] + self.offsets[k]

    def level(self, clock, volts):
        if clock <= self.last_clock:
            raise MeasurementError("a level in the past")
        self.last_clock = clock
        self.levels[clock] = volts * 1e3

    def trim(self, codes, clock):
        self.code_changes.append((clock, list(codes)))

    def decision(self, comparator, start, hold_clocks=2):
        codes = [codes for clock, codes in self.code_changes if clock <= start][-1]
        return bool(self.levels[start] > self.trip(comparator, codes))

    def close(self):
        self.environment.clocks += self.last_clock


class FakeEnvironment:
    def __init__(self):
        self.vdd, self.clocks, self.cpu_seconds = 1.8, 0, 0.0


def test_normal_search_finds_known_trips_in_either_order():
    for comparators in ([1, 4, 7], [7, 4, 1]):
        session = FakeSession(FakeEnvironment(), "x", [], False)
        seeds = [THRESHOLDS_MV[k - 1] + 3.75 for k in comparators]
        searches = [Bisection(seed, 4.0, 0.05, comparator=k) for k, seed in zip(comparators, seeds)]
        converter.normal_search(session, searches, comparators, 4)
        for k, search in zip(comparators, searches):
            assert abs(search.trip - session.trip(k, [4] * 7)) <= 0.05


def test_trim_taps_reads_the_steps_it_was_given(monkeypatch, capsys):
    monkeypatch.setattr(trim_taps, "Environment", FakeEnvironment)
    monkeypatch.setattr(trim_taps, "ConverterSession", FakeSession)
    trim_taps.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    # the largest step is comparator 7's 7.7 mV, the smallest comparator 1's 7.4 mV; each trip
    # lies within half the resolution, so a step within one resolution
    step_tolerance = trim_taps.RESOLUTION_MV + 1e-9
    assert float(printed["step_max_mv"]) == pytest.approx(7.7, abs=step_tolerance)
    assert float(printed["step_min_mv"]) == pytest.approx(7.4, abs=step_tolerance)
    # the worst range is the smallest step's: 3.5 steps plus half a step
    assert float(printed["range_mv"]) == pytest.approx(4.0 * 7.4, abs=1.5 * step_tolerance)
