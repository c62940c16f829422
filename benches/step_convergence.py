"""Normal-mode trip points against the time step, in two orders of levels, mismatch-free.

The trips of comparators 1, 4 and 7 are searched at code 4 in one transient a step and order.
The levels of a pass go up through the comparators in one order and down in the other, so each
window follows a level 300 mV below it in one and 300 mV above it in the other. Two runs keep the
longer steps with the truncation-error tolerance tightened (trtol = 1 against the default 7).
With --transparent the same searches run with the T/H held transparent, as the test-mode scan
sees the comparators, at the scan's step and a finer one.
"""

import argparse
import concurrent.futures
import multiprocessing
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import ConverterSession, Environment, normal_search, print_cost, run_bench
from model.measure import THRESHOLDS_MV
from model.search import Bisection
from model.trim import DEFAULT_CODE, STEP_MV

HALF_WIDTH_MV = 12.0
RESOLUTION_MV = 0.05
SETTLE_CLOCKS = 3
# (largest step in ps, extra options); the last is the reference
CASES = ((50, ""), (20, ""), (10, ""), (50, "trtol=1"), (20, "trtol=1"), (5, ""))
TRANSPARENT_CASES = ((10, ""), (50, ""), (50, "trtol=1"), (100, ""))
TARGETS = (1, 4, 7)


def label(step_ps, options):
    return f"{step_ps}ps" + ("_" + options.replace("=", "") if options else "")


def search(step_ps, options, order, transparent=False):
    environment = Environment()
    mode = "transparent_" if transparent else ""
    environment.folder = os.path.join(environment.folder, f"{mode}{label(step_ps, options)}_{order}")
    os.makedirs(environment.folder, exist_ok=True)
    comparators = list(TARGETS)
    if order == "down":
        comparators.reverse()
    nominal = {k: THRESHOLDS_MV[k - 1] + (DEFAULT_CODE - 3.5) * STEP_MV for k in comparators}
    searches = [Bisection(nominal[k], HALF_WIDTH_MV, RESOLUTION_MV, comparator=k) for k in comparators]
    session = ConverterSession(environment, "search", [f"therm{k - 1}" for k in comparators], backend=False,
                               step=step_ps * 1e-12, options=options, transparent=transparent)
    session.level(1, nominal[comparators[0]] / 1e3)
    normal_search(session, searches, comparators, 1 + SETTLE_CLOCKS)
    session.close()
    trips = {k: search.trip for k, search in zip(comparators, searches)}
    return [trips[k] for k in TARGETS], environment.clocks, environment.cpu_seconds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--transparent", action="store_true")
    arguments = parser.parse_args()
    Environment()
    # the finest steps first, so the two workers finish together; one library a process
    if arguments.transparent:
        cases = [(step, options, "up", True) for step, options in TRANSPARENT_CASES]
        reference = TRANSPARENT_CASES[0]
        orders = ("up",)
    else:
        cases = [(step, options, order, False) for step, options in sorted(CASES) for order in ("up", "down")]
        reference = CASES[-1]
        orders = ("up", "down")
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.workers, mp_context=context,
                                                max_tasks_per_child=1) as pool:
        results = dict(zip(cases, pool.map(search, *zip(*cases))))
    finest = np.array(results[(*reference, "up", arguments.transparent)][0])
    clocks = cpu = 0
    for (step, options, order, _), (trips, run_clocks, run_cpu) in results.items():
        name = f"{label(step, options)}_{order}"
        clocks += run_clocks
        cpu += run_cpu
        for comparator, trip in zip(TARGETS, trips):
            print(f"trip_{name}_c{comparator}_mv = {trip:.3f}")
        print(f"worst_move_{name}_mv = {np.max(np.abs(np.array(trips) - finest)):.3f}")
        print(f"cpu_seconds_{name} = {run_cpu:.0f}")
        print(f"clocks_{name} = {run_clocks}")
    for step, options in (CASES if "down" in orders else ()):
        up = np.array(results[(step, options, "up", False)][0])
        down = np.array(results[(step, options, "down", False)][0])
        print(f"order_difference_{label(step, options)}_mv = {np.max(np.abs(up - down)):.3f}")
    environment = Environment()
    environment.clocks, environment.cpu_seconds = clocks, cpu
    print_cost(environment)


if __name__ == "__main__":
    run_bench("step_convergence", main)
