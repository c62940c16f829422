"""Trim bench: untrimmed trip points through the test-mode scan, trim codes, trimmed trip points."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import (PERIOD, Environment, normal_stimulus, print_cost, read_bits, read_scan, read_therm,
                       run_bench, run_deck, scan_stimulus, trim_load_stimulus)
from model.measure import COMPARATORS, THRESHOLDS_MV, dnl_lsb, worst_abs
from model.search import bisect_widening
from model.trim import DEFAULT_CODE, STEP_MV, choose_codes, trim_word

SCAN_HALF_WIDTH_MV = 32.0
SCAN_RESOLUTION_MV = 1.0
TRIMMED_HALF_WIDTH_MV = 12.0
TRIMMED_RESOLUTION_MV = 0.25
COMPARATOR_LIST = list(range(1, COMPARATORS + 1))


def main():
    environment = Environment()
    vdd = environment.vdd
    passes = {"scan": 0, "trimmed": 0}

    def scan_pass(levels_mv):
        passes["scan"] += 1
        stimulus, windows = scan_stimulus(vdd, levels_mv)
        record = run_deck(environment, stimulus, f"scan{passes['scan']}", ["scan_out", "frame"],
                          "Lestrel trim, test-mode scan pass")
        words = read_scan(record, stimulus, windows, vdd)
        return np.array([bool(words[k][k]) for k in range(COMPARATORS)])

    # untrimmed trip points through the scan
    nominal = np.asarray(THRESHOLDS_MV) + (DEFAULT_CODE - 3.5) * STEP_MV
    untrimmed, _ = bisect_widening(scan_pass, nominal, SCAN_HALF_WIDTH_MV, SCAN_RESOLUTION_MV)
    codes = choose_codes(untrimmed)

    # the codes written through the serial load, read back from the trim pins
    stimulus = trim_load_stimulus(vdd, trim_word(codes))
    pins = [f"trim{pin}" for pin in range(3 * COMPARATORS)]
    record = run_deck(environment, stimulus, "load", pins, "Lestrel trim, serial load")
    end = [(stimulus.clocks - 0.5) * PERIOD]
    loaded = [sum(int(read_bits(record, f"trim{3 * k + bit}", end, vdd)[0]) << bit for bit in range(3))
              for k in range(COMPARATORS)]
    load_errors = sum(1 for wanted, got in zip(codes, loaded) if wanted != got)

    def trimmed_pass(levels_mv):
        passes["trimmed"] += 1
        stimulus, windows = normal_stimulus(vdd, codes, levels_mv)
        vectors = [f"therm{k}" for k in range(COMPARATORS)]
        record = run_deck(environment, stimulus, f"trimmed{passes['trimmed']}", vectors,
                          "Lestrel trim, trimmed normal-mode pass")
        return read_therm(record, windows, COMPARATOR_LIST, vdd)

    # Trimmed trip points in normal mode, seeded from the scan. The held sample is about 2.5%
    # larger than the transparent input, so the outer trips move 7 to 9 mV inward from their
    # seeds, and the bracket is +-12 mV rather than +-4 mV.
    seeds = untrimmed + (np.asarray(codes) - DEFAULT_CODE) * STEP_MV
    trimmed, half_width = bisect_widening(trimmed_pass, seeds, TRIMMED_HALF_WIDTH_MV, TRIMMED_RESOLUTION_MV)

    print(f"dnl_untrimmed_lsb = {worst_abs(dnl_lsb(untrimmed)):.4f}")
    print(f"dnl_trimmed_lsb = {worst_abs(dnl_lsb(trimmed)):.4f}")
    for comparator, code in zip(COMPARATOR_LIST, codes):
        print(f"code_c{comparator} = {code}")
    for comparator, trip in zip(COMPARATOR_LIST, untrimmed):
        print(f"untrimmed_trip_c{comparator}_mv = {trip:.2f}")
    for comparator, trip in zip(COMPARATOR_LIST, trimmed):
        print(f"trimmed_trip_c{comparator}_mv = {trip:.3f}")
    print(f"trim_load_errors = {load_errors}")
    print(f"seed_distance_max_mv = {np.max(np.abs(trimmed - seeds)):.3f}")
    print(f"trimmed_bracket_mv = {half_width:.1f}")
    print(f"scan_passes = {passes['scan']}")
    print(f"trimmed_passes = {passes['trimmed']}")
    print_cost(environment)


if __name__ == "__main__":
    run_bench("trim", main)
