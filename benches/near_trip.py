"""Test-mode scan with the input within a microvolt of comparator 4's trip: every scan bit must be 0 or 1."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import (Environment, Stimulus, print_cost, read_scan, read_therm, run_bench, run_deck,
                       scan_stimulus)
from model.measure import COMPARATORS
from model.search import staircase_trip
from model.trim import DEFAULT_CODE, STEP_MV
from model.waveform import sample

COMPARATOR = 4
LEVELS_A_PASS = 7
HALF_WIDTH_MV = 16.0
RESOLUTION_MV = 1e-3
OFFSET_MV = 1e-3


def main():
    environment = Environment()
    vdd = environment.vdd
    codes = [DEFAULT_CODE] * COMPARATORS

    # trip with the T/H transparent, as in test mode: seven levels a pass across the bracket
    def one_pass(levels):
        stimulus = Stimulus(vdd, static_trim=codes, transparent=True)
        stimulus.hold(3, levels[0] / 1e3)
        windows = [stimulus.hold(2, level / 1e3) for level in levels]
        stimulus.hold(2, levels[-1] / 1e3)
        record = run_deck(environment, stimulus, f"search{environment.runs + 1}", [f"therm{COMPARATOR - 1}"],
                          "Lestrel near-trip scan, transparent trip search")
        return read_therm(record, windows, [COMPARATOR] * len(levels), vdd)

    nominal = (DEFAULT_CODE - 3.5) * STEP_MV
    trip, passes = staircase_trip(one_pass, nominal - HALF_WIDTH_MV, nominal + HALF_WIDTH_MV, LEVELS_A_PASS,
                                  RESOLUTION_MV)

    # frames alternating a microvolt above and below the trip
    levels = [trip + (OFFSET_MV if index % 2 == 0 else -OFFSET_MV) for index in range(COMPARATORS)]
    stimulus, windows = scan_stimulus(vdd, levels)
    record = run_deck(environment, stimulus, "frames", ["scan_out", "frame"], "Lestrel near-trip scan, frames")
    reads = np.array([stimulus.falling_edge(clock) for clock in range(stimulus.clocks)])
    undefined = 0
    for name in ("scan_out", "frame"):
        volts = sample(record["time"], record[name], reads)
        undefined += int(np.sum((volts > 0.2 * vdd) & (volts < 0.8 * vdd)))
    words = read_scan(record, stimulus, windows, vdd) if undefined == 0 else []

    print(f"undefined_scan_bits = {undefined}")
    print(f"frames_read = {len(words)}")
    print(f"transparent_trip_mv = {trip:.4f}")
    print(f"search_passes = {passes}")
    print_cost(environment)


if __name__ == "__main__":
    run_bench("near_trip", main)
