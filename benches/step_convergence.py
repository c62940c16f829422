"""Normal-mode trip points against the time step, in two orders of levels, mismatch-free.

The trips of comparators 1, 4 and 7 are searched at code 4 in one transient a step and order.
The levels of a pass go up through the comparators in one order and down in the other, so each
window follows a level 300 mV below it in one and 300 mV above it in the other. Two runs keep the
longer steps with the truncation-error tolerance tightened (trtol = 1 against the default 7).
With --transparent the same searches run with the T/H held transparent, as the test-mode scan
sees the comparators. There the comparators see the input at once, and a latch edge comes 0.2 ns
after each level change, so each level is held three clocks and decided on the edge a clock
before it ends, and the bracket is wider because the transparent trips lie further out.
"""

import argparse
import concurrent.futures
import multiprocessing
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import HOLD_CLOCKS, ConverterSession, Environment, normal_search, print_cost, run_bench
from model.measure import THRESHOLDS_MV
from model.search import Bisection
from model.trim import DEFAULT_CODE, STEP_MV

HALF_WIDTH_MV = 12.0
TRANSPARENT_HALF_WIDTH_MV = 24.0
TRANSPARENT_HOLD_CLOCKS = 3
TRANSPARENT_READ_CLOCKS = 2
RESOLUTION_MV = 0.05
SETTLE_CLOCKS = 3
# (largest step in ps, extra options); the last is the reference
CASES = ((50, ""), (20, ""), (10, ""), (50, "trtol=1"), (20, "trtol=1"), (5, ""))
# the last two with device bypass (an element whose terminal voltages moved less than the
# tolerances keeps its last evaluation)
TRANSPARENT_CASES = ((10, ""), (50, ""), (50, "trtol=1"), (100, ""), (100, "bypass=1"), (200, "bypass=1"))
TARGETS = (1, 4, 7)
# With --tolerance: looser truncation-error tolerances, one-clock windows, device bypass and a
# 100 ps step, in both orders, against the first case, which the full study found to agree with
# 5 ps. (step in ps, options, clocks a level)
TOLERANCE_CASES = ((50, "trtol=1", 2), (50, "trtol=2", 2), (50, "trtol=3", 2), (50, "trtol=1", 1),
                   (50, "trtol=1 bypass=1", 2), (100, "trtol=1", 2), (100, "trtol=1 bypass=1", 2))


def label(step_ps, options, hold=HOLD_CLOCKS):
    return (f"{step_ps}ps" + ("_" + options.replace("=", "").replace(" ", "_") if options else "")
            + (f"_hold{hold}" if hold != HOLD_CLOCKS else ""))


def search(step_ps, options, order, transparent=False, hold=HOLD_CLOCKS):
    environment = Environment()
    mode = "transparent_" if transparent else ""
    environment.folder = os.path.join(environment.folder, f"{mode}{label(step_ps, options, hold)}_{order}")
    os.makedirs(environment.folder, exist_ok=True)
    comparators = list(TARGETS)
    if order == "down":
        comparators.reverse()
    nominal = {k: THRESHOLDS_MV[k - 1] + (DEFAULT_CODE - 3.5) * STEP_MV for k in comparators}
    half_width = TRANSPARENT_HALF_WIDTH_MV if transparent else HALF_WIDTH_MV
    searches = [Bisection(nominal[k], half_width, RESOLUTION_MV, comparator=k) for k in comparators]
    session = ConverterSession(environment, "search", [f"therm{k - 1}" for k in comparators], backend=False,
                               step=step_ps * 1e-12, options=options, transparent=transparent)
    session.level(1, nominal[comparators[0]] / 1e3)
    if transparent:
        normal_search(session, searches, comparators, 1 + SETTLE_CLOCKS, TRANSPARENT_HOLD_CLOCKS,
                      TRANSPARENT_READ_CLOCKS)
    else:
        normal_search(session, searches, comparators, 1 + SETTLE_CLOCKS, hold)
    session.close()
    trips = {k: search.trip for k, search in zip(comparators, searches)}
    return [trips[k] for k in TARGETS], environment.clocks, environment.cpu_seconds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--transparent", action="store_true")
    parser.add_argument("--tolerance", action="store_true")
    arguments = parser.parse_args()
    Environment()
    # the finest steps first, so the two workers finish together; one library a process
    if arguments.transparent:
        cases = [(step, options, "up", True, HOLD_CLOCKS) for step, options in TRANSPARENT_CASES]
        reference = (*TRANSPARENT_CASES[0], "up", True, HOLD_CLOCKS)
        pairs = ()
    elif arguments.tolerance:
        cases = [(step, options, order, False, hold) for step, options, hold in TOLERANCE_CASES
                 for order in ("up", "down")]
        reference = (*TOLERANCE_CASES[0][:2], "up", False, TOLERANCE_CASES[0][2])
        pairs = TOLERANCE_CASES
    else:
        cases = [(step, options, order, False, HOLD_CLOCKS) for step, options in sorted(CASES)
                 for order in ("up", "down")]
        reference = (*CASES[-1], "up", False, HOLD_CLOCKS)
        pairs = [(step, options, HOLD_CLOCKS) for step, options in CASES]
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.workers, mp_context=context,
                                                max_tasks_per_child=1) as pool:
        results = dict(zip(cases, pool.map(search, *zip(*cases))))
    finest = np.array(results[reference][0])
    clocks = cpu = 0
    for (step, options, order, _, hold), (trips, run_clocks, run_cpu) in results.items():
        name = f"{label(step, options, hold)}_{order}"
        clocks += run_clocks
        cpu += run_cpu
        for comparator, trip in zip(TARGETS, trips):
            print(f"trip_{name}_c{comparator}_mv = {trip:.3f}")
        print(f"worst_move_{name}_mv = {np.max(np.abs(np.array(trips) - finest)):.3f}")
        print(f"cpu_seconds_{name} = {run_cpu:.0f}")
        print(f"clocks_{name} = {run_clocks}")
    for step, options, hold in pairs:
        up = np.array(results[(step, options, "up", False, hold)][0])
        down = np.array(results[(step, options, "down", False, hold)][0])
        print(f"order_difference_{label(step, options, hold)}_mv = {np.max(np.abs(up - down)):.3f}")
    environment = Environment()
    environment.clocks, environment.cpu_seconds = clocks, cpu
    print_cost(environment)


if __name__ == "__main__":
    run_bench("step_convergence", main)
