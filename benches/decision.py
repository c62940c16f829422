"""Decision bench: comparators 1, 4 and 7 at 3 mV past their own trip, after an opposite full-scale decision."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import Environment, Stimulus, normal_stimulus, print_cost, read_therm, run_bench, run_deck
from model.measure import COMPARATORS, THRESHOLDS_MV
from model.search import bisect_widening
from model.trim import DEFAULT_CODE, STEP_MV

# comparator and trim code: both ends of the tree on the outer comparators
TARGETS = [(1, 0), (4, 4), (7, 7)]
OVERDRIVES_MV = [3.0, 2.0, 1.0, 0.5]
LIMIT_OVERDRIVE_MV = 3.0
FULL_SCALE_MV = 400.0
HALF_WIDTH_MV = 16.0
RESOLUTION_MV = 0.25


def main():
    environment = Environment()
    vdd = environment.vdd
    comparators = [comparator for comparator, _ in TARGETS]
    codes = [DEFAULT_CODE] * COMPARATORS
    for comparator, code in TARGETS:
        codes[comparator - 1] = code
    count = [0]

    def one_pass(levels_mv):
        count[0] += 1
        stimulus, windows = normal_stimulus(vdd, codes, levels_mv)
        record = run_deck(environment, stimulus, f"trip{count[0]}", [f"therm{k - 1}" for k in comparators],
                          "Lestrel decision, trip search")
        return read_therm(record, windows, comparators, vdd)

    # own trip points
    nominal = np.array([THRESHOLDS_MV[k - 1] + (code - 3.5) * STEP_MV for k, code in TARGETS])
    trips, _ = bisect_widening(one_pass, nominal, HALF_WIDTH_MV, RESOLUTION_MV)

    # each decision right after an opposite full-scale one, one clock a sample
    stimulus = Stimulus(vdd, static_trim=codes)
    stimulus.hold(3, 0.0)
    checks = []
    for overdrive in OVERDRIVES_MV:
        for comparator, trip in zip(comparators, trips):
            for sign in (+1, -1):
                stimulus.hold(1, -sign * FULL_SCALE_MV / 1e3)
                start = stimulus.hold(1, (trip + sign * overdrive) / 1e3)
                checks.append((overdrive, comparator, sign, start))
    stimulus.hold(3, 0.0)
    record = run_deck(environment, stimulus, "decisions", [f"therm{k - 1}" for k in comparators],
                      "Lestrel decision, overdrive after full scale")
    decided = read_therm(record, [check[3] for check in checks], [check[1] for check in checks], vdd,
                         hold_clocks=1)
    right = np.array([bool(above) == (check[2] > 0) for above, check in zip(decided, checks)])

    wrong_at_limit = sum(1 for ok, check in zip(right, checks) if check[0] == LIMIT_OVERDRIVE_MV and not ok)
    clean = [overdrive for overdrive in OVERDRIVES_MV
             if all(ok for ok, check in zip(right, checks) if check[0] >= overdrive)]
    print(f"wrong_decisions = {wrong_at_limit}")
    print(f"trip_mv = {np.max(np.abs(trips - nominal)):.3f}")
    for comparator, trip in zip(comparators, trips):
        print(f"trip_c{comparator}_mv = {trip:.3f}")
    if clean:
        print(f"min_overdrive_mv = {min(clean):.2f}")
    else:
        print("decision: no overdrive tested was decided right every time", file=sys.stderr)
    print(f"wrong_decisions_all = {int(np.sum(~right))}")
    print_cost(environment)


if __name__ == "__main__":
    run_bench("decision", main)
