"""Memory study: trips of comparators 1, 4 and 7 after 0 to 3 conditioning samples, both orders."""

import argparse
import concurrent.futures
import json
import multiprocessing
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np

from converter import PERIOD, STEP, ConverterSession, Environment, normal_search, print_cost, run_bench
from model.measure import MeasurementError, THRESHOLDS_MV
from model.memory import (SHARED_VECTORS, at_trip, latch_edge, load_records, memory_reach, readings,
                          slice_vectors, stage_gains, stage_shares, worst)
from model.search import Bisection
from model.trim import DEFAULT_CODE, STEP_MV

TARGETS = (1, 4, 7)
ORDERS = ("up", "down")
# deepest first: its trips seed the shallower searches that follow in the same transient
DEPTHS = (3, 2, 1, 0)
RESOLUTION_MV = 0.05
FIRST_HALF_WIDTH_MV = 12.0
HALF_WIDTH_MV = 3.0
SETTLE_CLOCKS = 3
# an order difference counts as memory beyond twice the search's resolution
REACH_THRESHOLD_MV = 2 * RESOLUTION_MV
# residue nodes are read one step before the master regenerates, clear of its kickback
READ_BEFORE_EDGE = 50e-12
LATCH_CLOCKS = ["xcore.lclk", "xcore.lclkb"]


class RecordingSession(ConverterSession):
    """A converter session that reads the residue nodes at every decision it is asked for."""

    def __init__(self, *args, **keywords):
        super().__init__(*args, **keywords)
        self.records = []

    def decision(self, comparator, window_start, hold_clocks):
        above = super().decision(comparator, window_start, hold_clocks)
        sampled = (window_start + hold_clocks) * PERIOD
        instant = latch_edge(self.spice.vector("time"), self.spice.vector("xcore.lclk"),
                             self.spice.vector("xcore.lclkb"), sampled, PERIOD) - READ_BEFORE_EDGE
        values = {name: float(self.sampled(name, [instant])[0])
                  for name in SHARED_VECTORS + slice_vectors(comparator)}
        level = self.sources["vinp_source"](sampled) - self.sources["vinn_source"](sampled)
        self.records.append({"comparator": comparator, "window": window_start, "level_mv": 1e3 * level,
                             "above": above, "readings": readings(values, comparator)})
        return above


def run_name(step_ps, guard):
    return f"{step_ps}ps" + (f"_guard{guard}" if guard else "")


def search_order(order, step_ps, depths, guard=0):
    """Every depth of one order in one transient; returns the searches, clocks and CPU seconds.

    With a guard, each window holds its level that many clocks after the decided sample, so the
    next comparator's level reaches the T/H a clock or more after the decision instead of on its
    regeneration edge.
    """
    environment = Environment()
    environment.folder = os.path.join(environment.folder, f"{order}_{run_name(step_ps, guard)}")
    os.makedirs(environment.folder, exist_ok=True)
    comparators = list(TARGETS) if order == "up" else list(reversed(TARGETS))
    vectors = [f"therm{k - 1}" for k in comparators] + SHARED_VECTORS + LATCH_CLOCKS
    for k in comparators:
        vectors += slice_vectors(k)
    session = RecordingSession(environment, "memory", vectors, backend=False, step=step_ps * 1e-12)
    seeds = {k: THRESHOLDS_MV[k - 1] + (DEFAULT_CODE - 3.5) * STEP_MV for k in comparators}
    half_width = FIRST_HALF_WIDTH_MV
    session.level(1, seeds[comparators[0]] / 1e3)
    clock = 1 + SETTLE_CLOCKS
    results = []
    for depth in depths:
        searches = [Bisection(seeds[k], half_width, RESOLUTION_MV, comparator=k) for k in comparators]
        first = len(session.records)
        clock = normal_search(session, searches, comparators, clock, hold_clocks=depth + 1 + guard,
                              read_clocks=depth + 1) + 1
        block = session.records[first:]
        for k, search in zip(comparators, searches):
            results.append({"order": order, "depth": depth, "comparator": k, "trip_mv": search.trip,
                            "widened": search.widened,
                            "records": [record for record in block if record["comparator"] == k]})
            seeds[k] = search.trip
        half_width = HALF_WIDTH_MV
    session.run_to(session.simulated + PERIOD)
    waveforms = {name: session.spice.vector(name) for name in ["time"] + vectors}
    np.savez_compressed(os.path.join(environment.folder, "waveforms.npz"), **waveforms)
    session.close()
    return results, environment.clocks, environment.cpu_seconds


def report(data, corner):
    searches = data["searches"]
    depths = sorted({search["depth"] for search in searches})
    found = {(s["order"], s["depth"], s["comparator"]): s for s in searches}
    for key in [(order, depth, k) for order in ORDERS for depth in depths for k in TARGETS]:
        if key not in found:
            raise MeasurementError(f"no search for order {key[0]}, depth {key[1]}, comparator {key[2]}")

    for order in ORDERS:
        for depth in depths:
            for k in TARGETS:
                search = found[(order, depth, k)]
                print(f"trip_{order}_d{depth}_c{k}_mv = {search['trip_mv']:.3f}")
                if search["widened"]:
                    print(f"widened_{order}_d{depth}_c{k} = {search['widened']}")

    # gains over every decision of the corner, one set a comparator
    gains = {}
    for k in TARGETS:
        records = [r for s in searches if s["comparator"] == k for r in s["records"]]
        gains[k] = stage_gains(records)
        for stage, gain in gains[k].items():
            print(f"gain_{stage}_c{k} = {gain:.4f}")

    trip_readings = {key: at_trip(search["records"], search["trip_mv"], RESOLUTION_MV)
                     for key, search in found.items()}
    for (order, depth, k), values in sorted(trip_readings.items()):
        for name, value in values.items():
            if name != "level":
                print(f"at_trip_{order}_d{depth}_c{k}_{name}_mv = {value:.3f}")

    differences = {}
    for depth in depths:
        for k in TARGETS:
            shares = stage_shares(trip_readings[("up", depth, k)], trip_readings[("down", depth, k)], gains[k])
            for stage, value in shares.items():
                name = "order_difference" if stage == "trip" else f"share_{stage}"
                print(f"{name}_d{depth}_c{k}_mv = {value:.3f}")
        differences[depth] = worst(found[("up", depth, k)]["trip_mv"] - found[("down", depth, k)]["trip_mv"]
                                   for k in TARGETS)
        print(f"order_difference_d{depth}_mv = {differences[depth]:.3f}")

    # each depth against the deepest, in the same order
    deepest = depths[-1]
    for order in ORDERS:
        for depth in depths[:-1]:
            move = worst(found[(order, depth, k)]["trip_mv"] - found[(order, deepest, k)]["trip_mv"] for k in TARGETS)
            print(f"move_{order}_d{depth}_against_d{deepest}_mv = {move:.3f}")

    reach, beyond = memory_reach(differences, REACH_THRESHOLD_MV)
    # the order difference holds the next level's pull as well as the earlier levels' memory
    print(f"order_reach_samples = {reach}")
    print(f"order_beyond_study = {int(beyond)}")
    print(f"corner = {corner}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12)
    parser.add_argument("--depths", default=",".join(str(depth) for depth in DEPTHS))
    parser.add_argument("--guard", type=int, default=0, help="clocks of the same level after the decided sample")
    parser.add_argument("--records", help="report on a finished run's records instead of simulating")
    arguments = parser.parse_args()
    environment = Environment()
    step_ps = int(round(arguments.step_ps))
    path = os.path.join(environment.folder, f"memory_records_{run_name(step_ps, arguments.guard)}.json")

    if arguments.records:
        data = load_records(arguments.records)
    else:
        depths = tuple(int(depth) for depth in arguments.depths.split(","))
        context = multiprocessing.get_context("spawn")
        with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.workers, mp_context=context,
                                                    max_tasks_per_child=1) as pool:
            runs = list(pool.map(search_order, ORDERS, [step_ps] * len(ORDERS), [depths] * len(ORDERS),
                                 [arguments.guard] * len(ORDERS)))
        data = {"corner": environment.corner, "step_ps": step_ps, "guard": arguments.guard, "searches": [],
                "cpu_seconds": {}, "clocks": {}}
        for order, (results, clocks, cpu) in zip(ORDERS, runs):
            data["searches"] += results
            data["cpu_seconds"][order] = cpu
            data["clocks"][order] = clocks
        with open(path, "w") as handle:
            json.dump(data, handle)

    print(f"step_ps = {data['step_ps']}")
    print(f"guard_clocks = {data.get('guard', 0)}")
    report(data, data["corner"])
    for order in ORDERS:
        print(f"cpu_seconds_{order} = {data['cpu_seconds'][order]:.0f}")
        print(f"clocks_{order} = {data['clocks'][order]}")
    environment.clocks = sum(data["clocks"].values())
    environment.cpu_seconds = sum(data["cpu_seconds"].values())
    print_cost(environment)


if __name__ == "__main__":
    run_bench("memory_study", main)
