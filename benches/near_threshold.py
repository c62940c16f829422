"""A ramp through comparator 7's trip with one level within 10 uV of it: every code bit must be 0 or 1."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import (PERIOD, RESET_CLOCKS, ConverterSession, Environment, falling_edge, normal_search,
                       print_cost, run_bench)
from model.measure import THRESHOLDS_MV
from model.search import Bisection
from model.trim import DEFAULT_CODE, STEP_MV
from model.waveform import undefined_levels
from ramp_codes import LATENCY_CLOCKS

COMPARATOR = 7
HALF_WIDTH_MV = 16.0
RESOLUTION_MV = 1e-3
SETTLE_CLOCKS = 3
# ramp slope of the ramp bench, about 5 mV a sample
RAMP_STEP_MV = 5.0
RAMP_SAMPLES = 4
NEAR_OFFSET_MV = 5e-3


def main():
    environment = Environment()
    session = ConverterSession(environment, "near_threshold", [f"therm{COMPARATOR - 1}", "code0", "code1", "code2"],
                               backend=True)

    # the trip in normal mode, to a microvolt, with each level held two clocks
    nominal = THRESHOLDS_MV[COMPARATOR - 1] + (DEFAULT_CODE - 3.5) * STEP_MV
    search = Bisection(nominal, HALF_WIDTH_MV, RESOLUTION_MV, comparator=COMPARATOR)
    clock = normal_search(session, [search], [COMPARATOR], RESET_CLOCKS + 1 + SETTLE_CLOCKS)
    trip = search.trip

    # Ramp samples up to the trip, the near level held two clocks as the search held its
    # levels, so its second sample sees the same history as the search's last decisions
    near = trip + NEAR_OFFSET_MV
    levels = [near - RAMP_STEP_MV * k for k in range(RAMP_SAMPLES, 0, -1)] + [near, near]
    levels += [near + RAMP_STEP_MV * k for k in range(1, RAMP_SAMPLES + 1)]
    first = clock + 1
    for index, level in enumerate(levels):
        session.level(first + index, level / 1e3)
    reads = [falling_edge(first + index) + LATENCY_CLOCKS * PERIOD for index in range(len(levels))]
    volts = np.concatenate([session.sampled(f"code{bit}", reads) for bit in range(3)])
    undefined = undefined_levels(volts, environment.vdd)
    codes = []
    if undefined == 0:
        bits = [(session.sampled(f"code{bit}", reads) > environment.vdd / 2).astype(int) for bit in range(3)]
        codes = list(bits[0] + 2 * bits[1] + 4 * bits[2])
    session.close()

    print(f"undefined_code_bits = {undefined}")
    print(f"trip_c{COMPARATOR}_mv = {trip:.4f}")
    print(f"near_level_mv = {near:.4f}")
    if codes:
        print(f"codes = {''.join(str(code) for code in codes)}")
    print(f"search_decisions = {search.decisions}")
    print_cost(environment)


if __name__ == "__main__":
    run_bench("near_threshold", main)
