"""Test-mode scan with the input within a microvolt of comparator 4's trip: every scan bit must be 0 or 1."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import Environment, Stimulus, read_scan, read_therm, run_deck, scan_stimulus
from model.measure import COMPARATORS, MeasurementError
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
    low = (DEFAULT_CODE - 3.5) * STEP_MV - HALF_WIDTH_MV
    high = low + 2 * HALF_WIDTH_MV
    passes = 0
    while high - low > RESOLUTION_MV:
        passes += 1
        levels = low + (high - low) * np.arange(1, LEVELS_A_PASS + 1) / (LEVELS_A_PASS + 1)
        stimulus = Stimulus(vdd, static_trim=codes, transparent=True)
        stimulus.hold(3, levels[0] / 1e3)
        windows = [stimulus.hold(2, level / 1e3) for level in levels]
        stimulus.hold(2, levels[-1] / 1e3)
        record = run_deck(environment, stimulus, f"search{passes}", [f"therm{COMPARATOR - 1}"],
                          "Lestrel near-trip scan, transparent trip search")
        above = read_therm(record, windows, [COMPARATOR] * LEVELS_A_PASS, vdd)
        # a trip outside the bracket moves the bracket, a bounded number of times
        if above.all() or not above.any():
            if passes > 8:
                raise MeasurementError("the trip stays outside every bracket")
            shift = 2 * HALF_WIDTH_MV if not above.any() else -2 * HALF_WIDTH_MV
            low, high = low + shift, high + shift
            continue
        first_above = int(np.argmax(above))
        if not above[first_above:].all():
            raise MeasurementError(f"pass {passes}: decisions do not rise with the level")
        low = levels[first_above - 1] if first_above > 0 else low
        high = levels[first_above]
    trip = 0.5 * (low + high)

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
    print(f"simulated_clocks = {environment.clocks}")
    print(f"cpu_seconds = {environment.cpu_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"near_trip: {error}", file=sys.stderr)
        sys.exit(1)
