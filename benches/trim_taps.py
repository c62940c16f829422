"""Trim taps bench: trip points of every comparator at every trim code, mismatch-free, in one run.

The default code is searched first in a wide bracket. The codes above it follow in order, then
those below, each seeded from the code next to it one step away, so a seed is off by at most
the difference of two neighbouring steps.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import ConverterSession, Environment, normal_search, print_cost, run_bench
from model.measure import COMPARATORS, THRESHOLDS_MV, trim_tap_figures
from model.search import Bisection
from model.trim import CODES, DEFAULT_CODE, STEP_MV, choose_codes

FIRST_HALF_WIDTH_MV = 16.0
HALF_WIDTH_MV = 1.6
RESOLUTION_MV = 0.1
SETTLE_CLOCKS = 3
COMPARATOR_LIST = list(range(1, COMPARATORS + 1))
ORDER = [DEFAULT_CODE] + list(range(DEFAULT_CODE + 1, CODES)) + list(range(DEFAULT_CODE - 1, -1, -1))


def main():
    environment = Environment()
    session = ConverterSession(environment, "taps", [f"therm{k}" for k in range(COMPARATORS)], backend=False,
                               codes=[DEFAULT_CODE] * COMPARATORS)
    trips = {}
    widest = 0.0
    clock = 1
    for code in ORDER:
        if code == DEFAULT_CODE:
            seeds = np.asarray(THRESHOLDS_MV) + (DEFAULT_CODE - 3.5) * STEP_MV
            half_width = FIRST_HALF_WIDTH_MV
        else:
            neighbour = code - 1 if code > DEFAULT_CODE else code + 1
            seeds = trips[neighbour] + (code - neighbour) * STEP_MV
            half_width = HALF_WIDTH_MV
        session.trim([code] * COMPARATORS, clock)
        session.level(clock, seeds[0] / 1e3)
        searches = [Bisection(seed, half_width, RESOLUTION_MV, comparator=k)
                    for k, seed in zip(COMPARATOR_LIST, seeds)]
        clock = normal_search(session, searches, COMPARATOR_LIST, clock + SETTLE_CLOCKS)
        trips[code] = np.array([search.trip for search in searches])
        widest = max([widest] + [search.half_width for search in searches])
    session.close()

    table = np.array([trips[code] for code in range(CODES)])
    step_max, corrected = trim_tap_figures(table)
    defaults = choose_codes(table[DEFAULT_CODE], from_codes=[DEFAULT_CODE] * COMPARATORS)
    print(f"step_max_mv = {step_max:.3f}")
    print(f"range_mv = {corrected:.3f}")
    for comparator, code in zip(COMPARATOR_LIST, defaults):
        print(f"default_code_c{comparator} = {code}")
    steps = np.diff(table, axis=0)
    print(f"step_min_mv = {steps.min():.3f}")
    print(f"widest_bracket_mv = {widest:.1f}")
    print_cost(environment)


if __name__ == "__main__":
    run_bench("trim_taps", main)
