"""Trim taps bench: trip points of every comparator at every trim code, mismatch-free.

The default code is searched first in a wide bracket. The codes above it follow in order, then
those below, each seeded from the code next to it one step away, so a seed is off by at most
the difference of two neighbouring steps. The codes can be split into chains that run in
processes of their own, all seven comparators interleaved in each, so that every level follows
the same comparator's level as in one chain. A chain that does not hold the neighbour of its
first code searches that code in the wide bracket too. Time points are forced around every
sampling edge (converter.GRID_WINDOW), without which the outer comparators' trips carry up to
about 1 mV of the time step.
"""

import argparse
import concurrent.futures
import multiprocessing
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import HOLD_CLOCKS, STEP, ConverterSession, Environment, normal_search, print_cost, run_bench
from model.measure import COMPARATORS, THRESHOLDS_MV, MeasurementError, trim_tap_figures
from model.search import Bisection
from model.trim import CODES, DEFAULT_CODE, STEP_MV, choose_codes

FIRST_HALF_WIDTH_MV = 16.0
HALF_WIDTH_MV = 1.6
RESOLUTION_MV = 0.1
SETTLE_CLOCKS = 3
COMPARATOR_LIST = list(range(1, COMPARATORS + 1))
ORDER = [DEFAULT_CODE] + list(range(DEFAULT_CODE + 1, CODES)) + list(range(DEFAULT_CODE - 1, -1, -1))
# one comparator alone waits out the decision latency, so a group interleaves at least three
SMALLEST_GROUP = 3
# code chains for each count of processes, each chain walking away from the default code
CHAINS = {1: [ORDER], 2: [[4, 5, 6, 7], [3, 2, 1, 0]], 4: [[4, 5], [6, 7], [3, 2], [1, 0]]}


def comparator_groups(groups, order):
    """The comparators split into groups of neighbours, each listed in the order of its levels."""
    if groups < 1 or COMPARATORS // groups < SMALLEST_GROUP:
        raise MeasurementError(f"{groups} groups leave fewer than {SMALLEST_GROUP} comparators in one")
    if order not in ("up", "down"):
        raise MeasurementError(f"unknown order {order!r}")
    split = [list(part) for part in np.array_split(COMPARATOR_LIST, groups)]
    return [part[::-1] if order == "down" else part for part in split]


def code_chains(count):
    """The codes split into chains walking away from the default code, together every code once."""
    if count not in CHAINS:
        raise MeasurementError(f"no split of the codes into {count} chains")
    return [list(chain) for chain in CHAINS[count]]


def search_group(comparators, codes, name, step=STEP, hold_clocks=HOLD_CLOCKS, read_clocks=HOLD_CLOCKS, grid=True):
    """The trips of one group of comparators at a chain of codes, in one transient; with its cost."""
    environment = Environment()
    environment.folder = os.path.join(environment.folder, name)
    os.makedirs(environment.folder, exist_ok=True)
    session = ConverterSession(environment, "taps", [f"therm{k - 1}" for k in comparators], backend=False,
                               codes=[DEFAULT_CODE] * COMPARATORS, step=step, grid=grid)
    trips = {}
    widest = 0.0
    clock = 1
    for code in codes:
        neighbour = code - 1 if code > DEFAULT_CODE else code + 1
        if code == DEFAULT_CODE or neighbour not in trips:
            seeds = np.array([THRESHOLDS_MV[k - 1] for k in comparators]) + (code - 3.5) * STEP_MV
            half_width = FIRST_HALF_WIDTH_MV
        else:
            seeds = trips[neighbour] + (code - neighbour) * STEP_MV
            half_width = HALF_WIDTH_MV
        session.trim([code] * COMPARATORS, clock)
        session.level(clock, seeds[0] / 1e3)
        searches = [Bisection(seed, half_width, RESOLUTION_MV, comparator=k)
                    for k, seed in zip(comparators, seeds)]
        clock = normal_search(session, searches, comparators, clock + SETTLE_CLOCKS, hold_clocks, read_clocks)
        trips[code] = np.array([search.trip for search in searches])
        widest = max([widest] + [search.half_width for search in searches])
    session.close()
    table = {(k, code): trips[code][index] for index, k in enumerate(comparators) for code in codes}
    return table, widest, environment.clocks, environment.cpu_seconds


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--order", choices=("up", "down"), default="up")
    parser.add_argument("--groups", type=int, default=1, help="groups of comparators")
    parser.add_argument("--chains", type=int, default=1, help="chains of codes")
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12, help="largest time step")
    parser.add_argument("--hold-clocks", type=int, default=HOLD_CLOCKS, help="clocks a level is held")
    parser.add_argument("--read-clocks", type=int, default=HOLD_CLOCKS, help="the clock of a level decided")
    parser.add_argument("--no-grid", action="store_true",
                        help="leave the sampling edges to the largest step (the search before the grid)")
    arguments = parser.parse_args(arguments)
    jobs = [(group, chain, f"{arguments.order}_group{g + 1}_chain{c + 1}", arguments.step_ps * 1e-12,
             arguments.hold_clocks, arguments.read_clocks, not arguments.no_grid)
            for g, group in enumerate(comparator_groups(arguments.groups, arguments.order))
            for c, chain in enumerate(code_chains(arguments.chains))]
    if len(jobs) == 1:
        results = [search_group(*jobs[0])]
    else:
        context = multiprocessing.get_context("spawn")
        with concurrent.futures.ProcessPoolExecutor(max_workers=len(jobs), mp_context=context,
                                                    max_tasks_per_child=1) as pool:
            results = list(pool.map(search_group, *zip(*jobs)))

    columns, widest, clocks, cpu = {}, 0.0, 0, 0.0
    for table, group_widest, group_clocks, group_cpu in results:
        columns.update(table)
        widest = max(widest, group_widest)
        clocks += group_clocks
        cpu += group_cpu
    if sorted(columns) != [(k, code) for k in COMPARATOR_LIST for code in range(CODES)]:
        raise MeasurementError("the processes did not return every comparator at every code once")
    table = np.array([[columns[(k, code)] for k in COMPARATOR_LIST] for code in range(CODES)])
    step_max, corrected = trim_tap_figures(table)
    defaults = choose_codes(table[DEFAULT_CODE], from_codes=[DEFAULT_CODE] * COMPARATORS)
    print(f"step_max_mv = {step_max:.3f}")
    print(f"range_mv = {corrected:.3f}")
    for comparator, code in zip(COMPARATOR_LIST, defaults):
        print(f"default_code_c{comparator} = {code}")
    steps = np.diff(table, axis=0)
    print(f"step_min_mv = {steps.min():.3f}")
    for code in range(CODES):
        for comparator in COMPARATOR_LIST:
            print(f"trip_code{code}_c{comparator}_mv = {table[code, comparator - 1]:.3f}")
    print(f"widest_bracket_mv = {widest:.1f}")
    environment = Environment()
    environment.clocks, environment.cpu_seconds = clocks, cpu
    print_cost(environment)


if __name__ == "__main__":
    run_bench("trim_taps", main)
