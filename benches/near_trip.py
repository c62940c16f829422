"""Test-mode scan with the input within a microvolt of comparator 4's trip: every scan bit must be 0 or 1."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import (FIRST_FRAME_CLOCK, FIRST_WINDOW_CLOCK, RESET_CLOCKS, TEST_MODE_OPTIONS, TEST_MODE_STEP,
                       ConverterSession, Environment, check_first_frame, falling_edge, normal_search, print_cost,
                       read_frame, run_bench)
from model.measure import COMPARATORS, FRAME_CLOCKS
from model.search import Bisection
from model.trim import DEFAULT_CODE, STEP_MV

COMPARATOR = 4
HALF_WIDTH_MV = 16.0
RESOLUTION_MV = 1e-3
OFFSET_MV = 1e-3
SETTLE_CLOCKS = 3


def main():
    environment = Environment()
    vdd = environment.vdd
    session = ConverterSession(environment, "near_trip", [f"therm{COMPARATOR - 1}", "scan_out", "frame"],
                               backend=True, step=TEST_MODE_STEP, options=TEST_MODE_OPTIONS)
    session.control("test_mode", 1, RESET_CLOCKS)

    # trip with the T/H transparent, read from therm: a bisection to a microvolt, one level at a
    # time, each level held two clocks
    nominal = (DEFAULT_CODE - 3.5) * STEP_MV
    search = Bisection(nominal, HALF_WIDTH_MV, RESOLUTION_MV, comparator=COMPARATOR)
    clock = normal_search(session, [search], [COMPARATOR], RESET_CLOCKS + 1 + SETTLE_CLOCKS)
    trip = search.trip

    # frames alternating a microvolt above and below the trip, from the next free window on
    check_first_frame(session)
    first_slot = -(-(clock - FIRST_WINDOW_CLOCK) // FRAME_CLOCKS)
    slots = list(range(first_slot, first_slot + COMPARATORS))
    for index, slot in enumerate(slots):
        level = trip + (OFFSET_MV if index % 2 == 0 else -OFFSET_MV)
        session.level(FIRST_WINDOW_CLOCK + FRAME_CLOCKS * slot, level / 1e3)
    first = FIRST_FRAME_CLOCK + FRAME_CLOCKS * slots[0]
    reads = [falling_edge(c) for c in range(first, first + FRAME_CLOCKS * len(slots))]
    undefined = 0
    for name in ("scan_out", "frame"):
        volts = session.sampled(name, reads)
        undefined += int(np.sum((volts > 0.2 * vdd) & (volts < 0.8 * vdd)))
    words = [read_frame(session, slot) for slot in slots] if undefined == 0 else []
    session.close()

    print(f"undefined_scan_bits = {undefined}")
    print(f"frames_read = {len(words)}")
    print(f"transparent_trip_mv = {trip:.4f}")
    print(f"search_decisions = {search.decisions}")
    print_cost(environment)


if __name__ == "__main__":
    run_bench("near_trip", main)
