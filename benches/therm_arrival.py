"""Therm arrival bench: how late and how early therm settles after clk_digital's rising edge.

Every comparator's quiet trip is searched first (trim code 4, levels held two clocks). Then each
comparator gets, for each sign, an opposite full-scale sample and right after it a level 3 mV past
its own quiet trip: the slowest decision it must make right (the slice_decision row's overdrive).
latest_ns is the longest time, over these 14 decisions, from the rising mid-rail crossing of
clk_digital at the core's pin that starts the decision to the last mid-rail crossing of the
comparator's therm output in that clock. earliest_ns is the shortest time from the edge that
decides one of the full-scale samples to the first mid-rail crossing of any therm output. The
back end's SDC counts therm's input delays from its clk pin, which clk_digital drives, so these
are the figures that its max and min input delays must cover.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import (PERIOD, STEP, ConverterSession, Environment, normal_search, print_cost, rising_edge,
                       run_bench)
from model.measure import COMPARATORS, THRESHOLDS_MV, MeasurementError
from model.search import Bisection
from model.timing import first_arrival, last_arrival
from model.trim import DEFAULT_CODE, STEP_MV

OVERDRIVE_MV = 3.0
FULL_SCALE_MV = 400.0
HALF_WIDTH_MV = 16.0
RESOLUTION_MV = 0.25
SETTLE_CLOCKS = 3
# clk_digital follows clkp's rising edge through the clock buffer; its edge is looked for from
# 1 ns before to 2 ns after clkp's
EDGE_WINDOW = (-1e-9, 2e-9)


def edge_window(clock):
    """The span holding clk_digital's rising edge that decides the sample of `clock`."""
    centre = rising_edge(clock + 1)
    return (centre + EDGE_WINDOW[0], centre + EDGE_WINDOW[1])


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12, help="largest time step (ps)")
    parser.add_argument("--order", choices=["up", "down"], default="up",
                        help="comparators in the searches and checks from 1 to 7 (up) or from 7 to 1 (down)")
    parser.add_argument("--record", action="store_true",
                        help="write time, clk_digital and therm to therm_arrival_record.npz in the run folder")
    arguments = parser.parse_args(arguments)
    if not arguments.step_ps > 0:
        raise MeasurementError("the time step must be positive")
    environment = Environment()
    comparators = list(range(1, COMPARATORS + 1))
    therm = [f"therm{k - 1}" for k in comparators]
    if arguments.order == "down":
        comparators.reverse()
    session = ConverterSession(environment, "therm_arrival", therm + ["clk_digital"], backend=False,
                               step=arguments.step_ps * 1e-12, codes=[DEFAULT_CODE] * COMPARATORS)
    nominal = np.array([THRESHOLDS_MV[k - 1] + (DEFAULT_CODE - 3.5) * STEP_MV for k in comparators])

    # quiet trips, every comparator interleaved
    quiet = [Bisection(seed, HALF_WIDTH_MV, RESOLUTION_MV, comparator=k) for k, seed in zip(comparators, nominal)]
    session.level(1, nominal[0] / 1e3)
    clock = normal_search(session, quiet, comparators, 1 + SETTLE_CLOCKS)
    trips = np.array([search.trip for search in quiet])

    # an opposite full-scale sample, then 3 mV past the quiet trip, one clock each
    checks = []
    clock += 2
    for comparator, trip in zip(comparators, trips):
        for sign in (+1, -1):
            session.level(clock, -sign * FULL_SCALE_MV / 1e3)
            session.level(clock + 1, (trip + sign * OVERDRIVE_MV) / 1e3)
            checks.append((comparator, sign, clock))
            clock += 2
    session.level(clock, 0.0)
    right = [session.decision(comparator, start + 1, hold_clocks=1) == (sign > 0)
             for comparator, sign, start in checks]
    session.run_to(edge_window(clock)[1] + PERIOD)
    time = session.spice.vector("time")
    clk = session.spice.vector("clk_digital")
    outputs = {k: session.spice.vector(f"therm{k - 1}") for k in comparators}
    session.close()
    if arguments.record:
        np.savez_compressed(os.path.join(environment.folder, "therm_arrival_record.npz"), time=time,
                            clk_digital=clk, **{f"therm{k - 1}": outputs[k] for k in comparators},
                            checks=np.array(checks))

    if not all(right):
        wrong = [f"c{comparator} {'above' if sign > 0 else 'below'}"
                 for ok, (comparator, sign, _) in zip(right, checks) if not ok]
        raise MeasurementError(f"decided wrong {OVERDRIVE_MV:g} mV past the quiet trip: {', '.join(wrong)}")
    vdd = environment.vdd
    latest = [last_arrival(time, clk, outputs[comparator], vdd, edge_window(start + 1), PERIOD)
              for comparator, _, start in checks]
    earliest = [first_arrival(time, clk, list(outputs.values()), vdd, edge_window(start), PERIOD)
                for _, _, start in checks]
    earliest = [value for value in earliest if value is not None]
    if not earliest:
        raise MeasurementError("no full-scale decision changed a therm output")

    for comparator, trip in sorted(zip(comparators, trips)):
        print(f"trip_c{comparator}_mv = {trip:.3f}")
    for arrival, (comparator, sign, _) in sorted(zip(latest, checks), key=lambda item: (item[1][0], -item[1][1])):
        side = "above" if sign > 0 else "below"
        print(f"arrival_c{comparator}_{side}_ns = {arrival * 1e9:.3f}")
    print(f"latest_ns = {max(latest) * 1e9:.3f}")
    print(f"earliest_ns = {min(earliest) * 1e9:.3f}")
    print_cost(environment)


if __name__ == "__main__":
    run_bench("therm_arrival", main)
