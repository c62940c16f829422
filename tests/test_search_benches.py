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

    def level_at(self, clock):
        """The level in force on a clock's sample, None before the first."""
        earlier = [start for start in self.levels if start <= clock]
        return self.levels[max(earlier)] if earlier else None

    def decision(self, comparator, start, hold_clocks=2):
        codes = [codes for clock, codes in self.code_changes if clock <= start][-1]
        return bool(self.level_at(start + hold_clocks - 1) > self.trip(comparator, codes))

    def close(self):
        self.environment.clocks += self.last_clock


class FakeEnvironment:
    folder = "."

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


class InlinePool:
    """A process pool stand-in that runs each job in this process, so the fakes reach it."""

    def __init__(self, **options):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *error):
        return False

    def map(self, function, *columns):
        return [function(*job) for job in zip(*columns)]


@pytest.mark.parametrize("order, chains", [("up", 1), ("down", 1), ("up", 2), ("down", 4)])
def test_trim_taps_reads_the_steps_it_was_given(monkeypatch, capsys, tmp_path, order, chains):
    monkeypatch.setattr(FakeEnvironment, "folder", str(tmp_path))
    monkeypatch.setattr(trim_taps, "Environment", FakeEnvironment)
    monkeypatch.setattr(trim_taps, "ConverterSession", FakeSession)
    monkeypatch.setattr(trim_taps.concurrent.futures, "ProcessPoolExecutor", InlinePool)
    trim_taps.main(["--order", order, "--chains", str(chains)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    # every trip where the model put it, whatever the order of levels
    session = FakeSession(FakeEnvironment(), "x", [], False)
    for code in (0, 4, 7):
        for comparator in (1, 7):
            assert float(printed[f"trip_code{code}_c{comparator}_mv"]) == pytest.approx(
                session.trip(comparator, [code] * 7), abs=trim_taps.RESOLUTION_MV)
    # the largest step is comparator 7's 7.7 mV, the smallest comparator 1's 7.4 mV; each trip
    # lies within half the resolution, so a step within one resolution
    step_tolerance = trim_taps.RESOLUTION_MV + 1e-9
    assert float(printed["step_max_mv"]) == pytest.approx(7.7, abs=step_tolerance)
    assert float(printed["step_min_mv"]) == pytest.approx(7.4, abs=step_tolerance)
    # the worst range is the smallest step's: 3.5 steps plus half a step
    assert float(printed["range_mv"]) == pytest.approx(4.0 * 7.4, abs=1.5 * step_tolerance)


class MemorySession(FakeSession):
    """A converter whose trip moves after a full-scale sample, by a different amount for each sign."""

    # trip move in mV after +400 and after -400 mV, per comparator 1, 4 and 7
    MOVES = {1: (-0.5, 1.2), 4: (0.7, -0.3), 7: (-0.2, 0.1)}

    def decision(self, comparator, start, hold_clocks=2):
        codes = [codes for clock, codes in self.code_changes if clock <= start][-1]
        trip = self.trip(comparator, codes)
        decided = start + hold_clocks - 1
        previous = self.level_at(decided - 1)
        if previous is not None and abs(previous) >= 399:
            after_plus, after_minus = self.MOVES[comparator]
            trip += after_plus if previous > 0 else after_minus
        return bool(self.level_at(decided) > trip)


def test_decision_bench_reads_the_memory_it_was_given(monkeypatch, capsys):
    import decision
    monkeypatch.setattr(decision, "Environment", FakeEnvironment)
    monkeypatch.setattr(decision, "ConverterSession", MemorySession)
    decision.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    tolerance = decision.RESOLUTION_MV + 1e-9
    assert float(printed["memory_c1_mv"]) == pytest.approx(1.2, abs=tolerance)
    assert float(printed["memory_c4_mv"]) == pytest.approx(0.7, abs=tolerance)
    assert float(printed["memory_c7_mv"]) == pytest.approx(0.2, abs=tolerance)
    assert float(printed["memory_mv"]) == pytest.approx(1.2, abs=tolerance)
    # the move's sign is kept in the trips themselves
    assert float(printed["trip_after_minus_full_scale_c1_mv"]) - float(printed["trip_c1_mv"]) == pytest.approx(
        1.2, abs=tolerance)
    assert float(printed["trip_after_plus_full_scale_c4_mv"]) - float(printed["trip_c4_mv"]) == pytest.approx(
        0.7, abs=tolerance)


def test_memory_figures_pick_the_worst_sign_in_either_order():
    import decision
    quiet = [1.0, 2.0]
    for plus, minus in (([1.5, 2.0], [1.0, 1.1]), ([1.0, 1.1], [1.5, 2.0])):
        moves, worst = decision.memory_figures(quiet, {1: plus, -1: minus})
        assert moves == pytest.approx([0.5, 0.9])
        assert worst == pytest.approx(0.9)


def test_memory_figures_refuse_missing_or_garbled_trips():
    import decision
    with pytest.raises(MeasurementError):
        decision.memory_figures([1.0, 2.0], {1: [1.0, 2.0]})
    with pytest.raises(MeasurementError):
        decision.memory_figures([1.0, 2.0], {1: [1.0], -1: [1.0, 2.0]})
    with pytest.raises(MeasurementError):
        decision.memory_figures([1.0, float("nan")], {1: [1.0, 2.0], -1: [1.0, 2.0]})


def test_trim_taps_groups_keep_at_least_three_comparators_each():
    assert trim_taps.comparator_groups(1, "up") == [[1, 2, 3, 4, 5, 6, 7]]
    assert trim_taps.comparator_groups(2, "up") == [[1, 2, 3, 4], [5, 6, 7]]
    assert trim_taps.comparator_groups(2, "down") == [[4, 3, 2, 1], [7, 6, 5]]
    with pytest.raises(MeasurementError):
        trim_taps.comparator_groups(3, "up")
    with pytest.raises(MeasurementError):
        trim_taps.comparator_groups(1, "sideways")


def test_trim_taps_chains_hold_every_code_once_walking_away_from_the_default():
    for count in (1, 2, 4):
        chains = trim_taps.code_chains(count)
        assert sorted(code for chain in chains for code in chain) == list(range(8))
        for chain in chains:
            above = [code for code in chain if code >= 4]
            below = [code for code in chain if code < 4]
            assert above == sorted(above) and below == sorted(below, reverse=True)
    assert trim_taps.code_chains(1) == [[4, 5, 6, 7, 3, 2, 1, 0]]
    with pytest.raises(MeasurementError):
        trim_taps.code_chains(3)


def test_grid_forces_points_every_10_ps_around_every_sampling_edge():
    line = " ".join(converter.grid_source()[0].split("\n+ "))
    assert line.startswith("vgrid grid 0 pwl(") and line.endswith(") r=0")
    values = line[line.index("(") + 1:line.rindex(")")].split()
    times = [float(value) for value in values[0::2]]
    assert times == sorted(times) and times[0] == 0.0 and times[-1] == pytest.approx(converter.PERIOD)
    window = [t for t in times if 0 < t < converter.PERIOD]
    # 0.4 to 1.0 ns at 10 ps: 61 points, so a 20 ps grid or a window off by a factor fails
    assert len(window) == 61
    assert window[0] == pytest.approx(0.4e-9) and window[-1] == pytest.approx(1.0e-9)
    assert np.diff(window) == pytest.approx(10e-12)


class GridSession(FakeSession):
    """Records the grid option that a bench asked for."""

    asked = []

    def __init__(self, environment, name, vectors, backend, codes=None, **options):
        super().__init__(environment, name, vectors, backend, codes=codes)
        GridSession.asked.append(options.get("grid"))


@pytest.mark.parametrize("arguments, expected", [([], True), (["--no-grid"], False)])
def test_trim_taps_asks_for_the_grid_unless_told_not_to(monkeypatch, capsys, tmp_path, arguments, expected):
    monkeypatch.setattr(FakeEnvironment, "folder", str(tmp_path))
    monkeypatch.setattr(trim_taps, "Environment", FakeEnvironment)
    monkeypatch.setattr(trim_taps, "ConverterSession", GridSession)
    monkeypatch.setattr(trim_taps.concurrent.futures, "ProcessPoolExecutor", InlinePool)
    GridSession.asked = []
    trim_taps.main(arguments + ["--chains", "2"])
    assert GridSession.asked == [expected, expected]


@pytest.mark.parametrize("arguments, expected", [([], False), (["--grid"], True)])
def test_decision_asks_for_the_grid_only_when_told(monkeypatch, capsys, arguments, expected):
    import decision
    monkeypatch.setattr(decision, "Environment", FakeEnvironment)
    monkeypatch.setattr(decision, "ConverterSession", GridSession)
    GridSession.asked = []
    decision.main(arguments)
    assert GridSession.asked == [expected]
