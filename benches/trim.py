"""Trim bench: untrimmed trip points through the test-mode scan, trim codes, trimmed trip points.

Each mismatch sample takes two continuous runs of the same deck, so the draw is the same in both.
The first measures the gain of the transparent path, scans the untrimmed trips through the back
end's test mode around seeds scaled by it, and shifts the codes in.
The second holds the codes on the trim pins, measures the gain of the normal-mode path against
the transparent one, and finds the trimmed trips in normal mode around seeds scaled by it.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import (HOLD_CLOCKS, PERIOD, RESET_CLOCKS, TEST_MODE_OPTIONS, TEST_MODE_STEP, ConverterSession,
                       Environment, falling_edge, fixture_gain_ref, normal_search, print_cost, run_bench,
                       scan_search)
from model.measure import COMPARATORS, THRESHOLDS_MV, dnl_lsb, worst_abs
from model.search import Bisection
from model.trim import DEFAULT_CODE, STEP_MV, choose_codes, normal_mode_seeds, scan_seeds, trim_word

# The scan seeds come from the transparent path's gain measured first in the same run. Four
# frames a comparator take a +-20 mV bracket (2.5 sigma of the offset budget) to 2.5 mV, a third
# of a trim step, which the code choice rounds away; a trip outside it widens that comparator's
# bracket alone, at 5 frames more.
SCAN_HALF_WIDTH_MV = 20.0
SCAN_RESOLUTION_MV = 2.5
TRIMMED_HALF_WIDTH_MV = 4.0
TRIMMED_RESOLUTION_MV = 0.25
# The trimmed search holds each level one clock, the comparators in turn, as the converter runs.
# Its trips lie within 0.5 mV of those found with two-clock windows, inside the 0.9 mV that the
# order of the levels moves them (make tolerance-study), and it costs half the clocks.
TRIMMED_HOLD_CLOCKS = 1
COMPARATOR_LIST = list(range(1, COMPARATORS + 1))
# levels of the gain measurement, input-referred, and its read point (0.1 ns before the latch edge)
GAIN_LEVELS_MV = (-300.0, 0.0, 300.0)
GAIN_READ_CLOCKS = 1.48
SETTLE_CLOCKS = 3
LOAD_SETTLE_CLOCKS = 3
# the scan's last frame is shifted out in the 8 clocks after its window ends
FRAME_CLOCKS_AFTER_SCAN = 8
# test_mode rises on clock 2, and the back end raises transparent about clock 5, once its reset
# synchronizer has let go (the first frame loads on the third edge after it, on clock 8). The
# transparent gain levels take clocks 6, 7 and 8, one clock each, which a held level seen through
# the transparent T/H needs, and are read before the scan's window 1 starts on clock 10.
TEST_GAIN_CLOCK = 6
TEST_GAIN_HOLD_CLOCKS = 1
SCAN_FIRST_SLOT = 1


def gain_fit(session, reads):
    """Slope (V/mV) and offset (V) of the buffer output against the input, from {level: read time}."""
    levels = sorted(reads)
    outputs = [float(session.sampled("xcore.outp", [reads[level]])[0] - session.sampled("xcore.outn", [reads[level]])[0])
               for level in levels]
    return np.polyfit(np.asarray(levels), outputs, 1)


def scan_and_load(environment):
    """Untrimmed trips through the scan, the codes chosen, shifted in and read back from the pins."""
    pins = [f"trim{pin}" for pin in range(3 * COMPARATORS)]
    session = ConverterSession(environment, "scan", ["scan_out", "frame", "xcore.outp", "xcore.outn"] + pins,
                               backend=True, step=TEST_MODE_STEP, options=TEST_MODE_OPTIONS)
    session.control("test_mode", 1, RESET_CLOCKS)
    reads = {}
    for index, level in enumerate(GAIN_LEVELS_MV):
        clock = TEST_GAIN_CLOCK + TEST_GAIN_HOLD_CLOCKS * index
        session.level(clock, level / 1e3)
        reads[level] = (clock + TEST_GAIN_HOLD_CLOCKS - 1 + GAIN_READ_CLOCKS) * PERIOD
    nominal = np.asarray(THRESHOLDS_MV) + (DEFAULT_CODE - 3.5) * STEP_MV
    test_fit = gain_fit(session, reads)
    seeds = scan_seeds(nominal, test_fit, fixture_gain_ref())
    searches = [Bisection(seed, SCAN_HALF_WIDTH_MV, SCAN_RESOLUTION_MV, comparator=k)
                for k, seed in zip(COMPARATOR_LIST, seeds)]
    clock = scan_search(session, searches, COMPARATOR_LIST, first_slot=SCAN_FIRST_SLOT)
    untrimmed = np.array([search.trip for search in searches])
    codes = choose_codes(untrimmed)

    # leave test mode in the idle slot after the last frame, then the serial load
    clock += FRAME_CLOCKS_AFTER_SCAN
    session.control("test_mode", 0, clock)
    start = clock + 2
    session.control("trim_load", 1, start)
    for index, bit in enumerate(trim_word(codes)):
        session.control("scan_in", bit, start + index)
    end = start + 3 * COMPARATORS
    session.control("trim_load", 0, end)
    session.control("scan_in", 0, end)
    read = [falling_edge(end + LOAD_SETTLE_CLOCKS)]
    loaded = [sum(int(session.bits(f"trim{3 * k + bit}", read)[0]) << bit for bit in range(3))
              for k in range(COMPARATORS)]
    session.close()
    widest = max(search.half_width for search in searches)
    return untrimmed, codes, loaded, widest, np.max(np.abs(untrimmed - seeds))


def trimmed_trips(environment, codes, untrimmed):
    """Gains of both paths, then the trimmed trips in normal mode with the codes on the pins.

    Both gains are measured here, in the same run as the search, so that the seeds carry no
    difference between the two runs' steps.
    """
    session = ConverterSession(environment, "trimmed", ["xcore.outp", "xcore.outn"] +
                               [f"therm{k}" for k in range(COMPARATORS)], backend=False, codes=codes)

    # buffer output against the input, transparent and then sampling
    clock = 1
    reads = {}
    for transparent in (True, False):
        session.sources["vtransparent"].move((clock + 0.5) * PERIOD + 1e-9, environment.vdd if transparent else 0.0)
        for level in GAIN_LEVELS_MV:
            session.level(clock, level / 1e3)
            reads[(transparent, level)] = (clock + HOLD_CLOCKS - 1 + GAIN_READ_CLOCKS) * PERIOD
            clock += HOLD_CLOCKS
    test_fit = gain_fit(session, {level: when for (transparent, level), when in reads.items() if transparent})
    normal_fit = gain_fit(session, {level: when for (transparent, level), when in reads.items() if not transparent})

    seeds = normal_mode_seeds(untrimmed, codes, test_fit, normal_fit)
    searches = [Bisection(seed, TRIMMED_HALF_WIDTH_MV, TRIMMED_RESOLUTION_MV, comparator=k)
                for k, seed in zip(COMPARATOR_LIST, seeds)]
    # the gain reads ran into this clock, so the first level waits for the next one
    session.level(clock + 1, seeds[0] / 1e3)
    normal_search(session, searches, COMPARATOR_LIST, clock + 1 + SETTLE_CLOCKS, TRIMMED_HOLD_CLOCKS)
    session.close()
    trips = np.array([search.trip for search in searches])
    return trips, seeds, normal_fit[0] / test_fit[0], max(search.half_width for search in searches)


def main():
    environment = Environment()
    untrimmed, codes, loaded, scan_bracket, scan_seed_distance = scan_and_load(environment)
    load_errors = sum(1 for wanted, got in zip(codes, loaded) if wanted != got)
    trimmed, seeds, gain_ratio, trimmed_bracket = trimmed_trips(environment, codes, untrimmed)

    print(f"dnl_untrimmed_lsb = {worst_abs(dnl_lsb(untrimmed)):.4f}")
    print(f"dnl_trimmed_lsb = {worst_abs(dnl_lsb(trimmed)):.4f}")
    for comparator, code in zip(COMPARATOR_LIST, codes):
        print(f"code_c{comparator} = {code}")
    for comparator, trip in zip(COMPARATOR_LIST, untrimmed):
        print(f"untrimmed_trip_c{comparator}_mv = {trip:.2f}")
    for comparator, trip in zip(COMPARATOR_LIST, trimmed):
        print(f"trimmed_trip_c{comparator}_mv = {trip:.3f}")
    print(f"trim_load_errors = {load_errors}")
    print(f"normal_to_test_gain = {gain_ratio:.4f}")
    print(f"seed_distance_max_mv = {np.max(np.abs(trimmed - seeds)):.3f}")
    print(f"scan_seed_distance_max_mv = {scan_seed_distance:.2f}")
    print(f"scan_bracket_mv = {scan_bracket:.1f}")
    print(f"trimmed_bracket_mv = {trimmed_bracket:.1f}")
    print_cost(environment)


if __name__ == "__main__":
    run_bench("trim", main)
