"""Decision bench: comparators 1, 4 and 7 past their own trip, after an opposite full-scale decision.

Each trip is searched four times in one run: between quiet levels near the trips (each level
held two clocks), then with every level one clock long right after a full-scale sample on the
other side of the quiet trip, and last with every level right after a full-scale sample of one
sign, for each sign. The last two searches' differences from the quiet trip are the trip's memory
of a full-scale sample. The overdrives are set from the quiet trip, as a tester would find it.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import ConverterSession, Environment, normal_search, print_cost, run_bench
from model.measure import COMPARATORS, THRESHOLDS_MV, MeasurementError
from model.search import Bisection
from model.trim import DEFAULT_CODE, STEP_MV

# comparator and trim code: both ends of the tree on the outer comparators
TARGETS = [(1, 0), (4, 4), (7, 7)]
OVERDRIVES_MV = [3.0, 2.0, 1.0, 0.5]
LIMIT_OVERDRIVE_MV = 3.0
FULL_SCALE_MV = 400.0
HALF_WIDTH_MV = 16.0
# the search after full scale starts from the quiet trip, which it moves by about a millivolt
LOUD_HALF_WIDTH_MV = 4.0
RESOLUTION_MV = 0.25
SETTLE_CLOCKS = 3


def full_scale_search(session, searches, comparators, start_clock, full_scale_mv=None):
    """Bisections whose every level follows one full-scale sample.

    Each window is two clocks: full scale, then the level, decided on its own sample. The sample is
    of the given sign, or without one on the other side of the seed (the quiet trip) from the level.
    """
    clock = start_clock
    last = {}
    while not all(search.done for search in searches):
        for index, (search, comparator) in enumerate(zip(searches, comparators)):
            if search.done:
                continue
            if index in last:
                previous = last.pop(index)
                clock = max(clock, previous + 3)
                search.record(session.decision(comparator, previous, hold_clocks=2))
                if search.done:
                    continue
            if full_scale_mv is None:
                side = 1.0 if search.level >= search.seed else -1.0
                session.level(clock, -side * FULL_SCALE_MV / 1e3)
            else:
                session.level(clock, full_scale_mv / 1e3)
            session.level(clock + 1, search.level / 1e3)
            last[index] = clock
            clock += 2
    return clock


def memory_figures(quiet_trips, after_trips):
    """Each comparator's largest trip move after full scale of either sign, and the worst of them.

    after_trips maps the full-scale sign to the trips found after it, in the order of quiet_trips.
    """
    quiet = np.asarray(quiet_trips, dtype=float)
    if quiet.ndim != 1 or quiet.size == 0 or not np.all(np.isfinite(quiet)):
        raise MeasurementError("quiet trips must be a list of finite numbers")
    if sorted(after_trips) != [-1, 1]:
        raise MeasurementError("trips after full scale of both signs are needed")
    moves = []
    for sign in (-1, 1):
        after = np.asarray(after_trips[sign], dtype=float)
        if after.shape != quiet.shape or not np.all(np.isfinite(after)):
            raise MeasurementError("trips after full scale must match the quiet trips")
        moves.append(np.abs(after - quiet))
    worst = np.max(moves, axis=0)
    return worst, float(worst.max())


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--grid", action="store_true",
                        help="force time points around every sampling edge (converter.GRID_WINDOW)")
    arguments = parser.parse_args(arguments)
    environment = Environment()
    comparators = [comparator for comparator, _ in TARGETS]
    codes = [DEFAULT_CODE] * COMPARATORS
    for comparator, code in TARGETS:
        codes[comparator - 1] = code
    session = ConverterSession(environment, "decision", [f"therm{k - 1}" for k in comparators], backend=False,
                               codes=codes, grid=arguments.grid)
    nominal = np.array([THRESHOLDS_MV[k - 1] + (code - 3.5) * STEP_MV for k, code in TARGETS])

    # quiet trips
    quiet = [Bisection(seed, HALF_WIDTH_MV, RESOLUTION_MV, comparator=k) for k, seed in zip(comparators, nominal)]
    session.level(1, nominal[0] / 1e3)
    clock = normal_search(session, quiet, comparators, 1 + SETTLE_CLOCKS)
    quiet_trips = np.array([search.trip for search in quiet])

    # trips right after full scale of the other side
    opposite = [Bisection(seed, LOUD_HALF_WIDTH_MV, RESOLUTION_MV, comparator=k)
                for k, seed in zip(comparators, quiet_trips)]
    clock = full_scale_search(session, opposite, comparators, clock + 1)
    opposite_trips = np.array([search.trip for search in opposite])

    # each decision right after an opposite full-scale one, one clock a sample
    checks = []
    clock += 2
    for overdrive in OVERDRIVES_MV:
        for comparator, trip in zip(comparators, quiet_trips):
            for sign in (+1, -1):
                session.level(clock, -sign * FULL_SCALE_MV / 1e3)
                session.level(clock + 1, (trip + sign * overdrive) / 1e3)
                checks.append((overdrive, comparator, sign, clock))
                clock += 2
    # Trips right after full scale of each sign, searched after the checks so that the rows above
    # see the same levels around them as they always have
    session.level(clock, 0.0)
    after = {}
    for sign in (1, -1):
        loud = [Bisection(seed, LOUD_HALF_WIDTH_MV, RESOLUTION_MV, comparator=k)
                for k, seed in zip(comparators, quiet_trips)]
        clock = full_scale_search(session, loud, comparators, clock + 1, sign * FULL_SCALE_MV)
        after[sign] = np.array([search.trip for search in loud])
    session.level(clock + 1, 0.0)
    right = [session.decision(comparator, start, hold_clocks=2) == (sign > 0)
             for overdrive, comparator, sign, start in checks]
    session.close()

    wrong_at_limit = sum(1 for ok, check in zip(right, checks) if check[0] == LIMIT_OVERDRIVE_MV and not ok)
    clean = [overdrive for overdrive in OVERDRIVES_MV
             if all(ok for ok, check in zip(right, checks) if check[0] >= overdrive)]
    print(f"wrong_decisions = {wrong_at_limit}")
    print(f"trip_mv = {np.max(np.abs(quiet_trips - nominal)):.3f}")
    moves, memory = memory_figures(quiet_trips, after)
    for comparator, trip, plus, minus, move in zip(comparators, quiet_trips, after[1], after[-1], moves):
        print(f"trip_c{comparator}_mv = {trip:.3f}")
        print(f"trip_after_plus_full_scale_c{comparator}_mv = {plus:.3f}")
        print(f"trip_after_minus_full_scale_c{comparator}_mv = {minus:.3f}")
        print(f"memory_c{comparator}_mv = {move:.3f}")
    print(f"memory_mv = {memory:.3f}")
    print(f"trip_memory_mv = {np.max(np.abs(opposite_trips - quiet_trips)):.3f}")
    for ok, (overdrive, comparator, sign, _) in zip(right, checks):
        side = "above" if sign > 0 else "below"
        amount = f"{overdrive:g}".replace(".", "p")
        print(f"right_c{comparator}_{side}_{amount}mv = {int(ok)}")
    if clean:
        print(f"min_overdrive_mv = {min(clean):.2f}")
    else:
        print("decision: no overdrive tested was decided right every time", file=sys.stderr)
    print(f"wrong_decisions_all = {int(len(right) - sum(right))}")
    print_cost(environment)


if __name__ == "__main__":
    run_bench("decision", main)
