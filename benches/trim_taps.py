"""Trim taps bench: trip points of every comparator at every trim code, mismatch-free."""

import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import Environment, normal_stimulus, read_therm, run_bench, run_deck
from model.measure import COMPARATORS, THRESHOLDS_MV, trim_tap_figures
from model.search import bisect_widening
from model.trim import CODES, DEFAULT_CODE, STEP_MV, choose_codes

FIRST_HALF_WIDTH_MV = 16.0
HALF_WIDTH_MV = 4.0
RESOLUTION_MV = 0.1
COMPARATOR_LIST = list(range(1, COMPARATORS + 1))
WORKERS = CODES - 1


def search_code(code, seeds, half_width_mv):
    """Seven trip points with every comparator at one code, in a folder of its own."""
    environment = Environment()
    environment.folder = os.path.join(environment.folder, f"code{code}")
    os.makedirs(environment.folder, exist_ok=True)
    count = [0]

    def one_pass(levels_mv):
        count[0] += 1
        stimulus, windows = normal_stimulus(environment.vdd, [code] * COMPARATORS, levels_mv)
        record = run_deck(environment, stimulus, f"pass{count[0]}", [f"therm{k}" for k in range(COMPARATORS)],
                          f"Lestrel trim taps, code {code}")
        return read_therm(record, windows, COMPARATOR_LIST, environment.vdd)

    trips, half_width = bisect_widening(one_pass, seeds, half_width_mv, RESOLUTION_MV)
    return trips, half_width, environment.clocks, environment.cpu_seconds


def main():
    Environment()

    # The default code first, from the nominal taps in a wide bracket. Every other code is then
    # seeded from it in parallel, at its own number of steps away.
    nominal = np.asarray(THRESHOLDS_MV) + (DEFAULT_CODE - 3.5) * STEP_MV
    first = search_code(DEFAULT_CODE, nominal, FIRST_HALF_WIDTH_MV)
    others = [code for code in range(CODES) if code != DEFAULT_CODE]
    seeds = [first[0] + (code - DEFAULT_CODE) * STEP_MV for code in others]
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(search_code, others, seeds, [HALF_WIDTH_MV] * len(others)))
    results = dict(zip(others, found))
    results[DEFAULT_CODE] = first
    results = [results[code] for code in range(CODES)]
    trips = np.array([result[0] for result in results])
    step_max, corrected = trim_tap_figures(trips)
    defaults = choose_codes(trips[4], from_codes=[4] * COMPARATORS)

    print(f"step_max_mv = {step_max:.3f}")
    print(f"range_mv = {corrected:.3f}")
    for comparator, code in zip(COMPARATOR_LIST, defaults):
        print(f"default_code_c{comparator} = {code}")
    steps = np.diff(trips, axis=0)
    print(f"step_min_mv = {steps.min():.3f}")
    print(f"widest_bracket_mv = {max(result[1] for result in results):.1f}")
    print(f"simulated_clocks = {sum(result[2] for result in results)}")
    print(f"cpu_seconds = {sum(result[3] for result in results):.0f}")


if __name__ == "__main__":
    run_bench("trim_taps", main)
