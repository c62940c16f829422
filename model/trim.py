"""Trim procedure: pick each comparator's reference tap from its untrimmed trip point.

The trim aims at equal code widths, not at absolute thresholds, because DNL uses the end-point LSB.
We fit a straight line through the untrimmed trip points, round every comparator's distance from
the line to whole trim steps, then try one step either way on every comparator and keep the set
with the smallest predicted worst DNL.
"""

import itertools

import numpy as np

from model.measure import COMPARATORS, MeasurementError, dnl_lsb, worst_abs

STEP_MV = 7.5
CODES = 8
DEFAULT_CODE = 4


def predicted_trips(trips_mv, codes, from_codes, step_mv=STEP_MV):
    trips = np.asarray(trips_mv, dtype=float)
    return trips + (np.asarray(codes) - np.asarray(from_codes)) * step_mv


def choose_codes(trips_mv, from_codes=None, step_mv=STEP_MV):
    """Trim codes (comparator 1 first) for trip points scanned with from_codes in place."""
    trips = np.asarray(trips_mv, dtype=float)
    if trips.ndim != 1 or trips.size != COMPARATORS:
        raise MeasurementError(f"expected {COMPARATORS} trip points, got {trips.size}")
    if not np.all(np.isfinite(trips)):
        raise MeasurementError("a trip point is not a finite number")
    if np.any(np.diff(trips) <= 0):
        raise MeasurementError("trip points do not rise with the comparator index")
    if from_codes is None:
        from_codes = [DEFAULT_CODE] * COMPARATORS
    from_codes = np.asarray(from_codes, dtype=int)
    if from_codes.size != COMPARATORS or np.any((from_codes < 0) | (from_codes >= CODES)):
        raise MeasurementError("scan codes must be seven codes of 0..7")
    if not step_mv > 0:
        raise MeasurementError("the trim step must be positive")

    # straight-line target
    index = np.arange(COMPARATORS)
    slope, intercept = np.polyfit(index, trips, 1)
    target = intercept + slope * index
    first = np.clip(from_codes + np.round((target - trips) / step_mv), 0, CODES - 1).astype(int)

    # local search, one step either way
    best_codes = first
    best_dnl = worst_abs(dnl_lsb(predicted_trips(trips, first, from_codes, step_mv)))
    for moves in itertools.product((-1, 0, 1), repeat=COMPARATORS):
        codes = first + np.asarray(moves)
        if np.any((codes < 0) | (codes >= CODES)):
            continue
        predicted = predicted_trips(trips, codes, from_codes, step_mv)
        if np.any(np.diff(predicted) <= 0):
            continue
        dnl = worst_abs(dnl_lsb(predicted))
        if dnl < best_dnl - 1e-12:
            best_codes, best_dnl = codes, dnl
    return [int(code) for code in best_codes]


def trim_word(codes):
    """The 21 trim bits in the order they are shifted in: comparator 1 first, MSB first."""
    if len(codes) != COMPARATORS or any(not 0 <= int(code) < CODES for code in codes):
        raise MeasurementError("trim word needs seven codes of 0..7")
    return [(int(code) >> bit) & 1 for code in codes for bit in (2, 1, 0)]


def normal_mode_seeds(scanned_mv, codes, test_fit, normal_fit, from_codes=None, step_mv=STEP_MV):
    """Where the trimmed trips should lie in normal mode, from the test-mode scan.

    test_fit and normal_fit are (slope in V/mV, offset in V) of the buffer output against the
    input with the T/H transparent and sampling. A comparator trips where the buffer output meets
    its tap, which the new code moves by whole steps as the scan saw them.
    """
    scanned = np.asarray(scanned_mv, dtype=float)
    if scanned.size != COMPARATORS or not np.all(np.isfinite(scanned)):
        raise MeasurementError(f"expected {COMPARATORS} finite trip points")
    (test_slope, test_offset), (normal_slope, normal_offset) = test_fit, normal_fit
    for value in (test_slope, test_offset, normal_slope, normal_offset):
        if not np.isfinite(value):
            raise MeasurementError("a gain fit is not a finite number")
    if test_slope <= 0 or normal_slope <= 0:
        raise MeasurementError("the buffer output does not rise with the input")
    if from_codes is None:
        from_codes = [DEFAULT_CODE] * COMPARATORS
    moved = predicted_trips(scanned, codes, from_codes, step_mv)
    return (test_slope * moved + test_offset - normal_offset) / normal_slope


def scan_seeds(nominal_mv, test_fit, gain_ref):
    """Where the untrimmed trips should lie in test mode, before any scan.

    The ladder puts each tap at gain_ref times its normal-mode threshold (nominal_mv, with the
    scan's code in place) at the buffer output. With the T/H transparent, the buffer output is
    test_fit's slope (V/mV) times the input plus its offset (V), so a comparator trips where that
    line meets its tap.
    """
    nominal = np.asarray(nominal_mv, dtype=float)
    if nominal.size != COMPARATORS or not np.all(np.isfinite(nominal)):
        raise MeasurementError(f"expected {COMPARATORS} finite thresholds")
    slope, offset = test_fit
    if not (np.isfinite(slope) and np.isfinite(offset) and np.isfinite(gain_ref)):
        raise MeasurementError("a gain fit or gain_ref is not a finite number")
    if slope <= 0 or gain_ref <= 0:
        raise MeasurementError("the buffer output does not rise with the input")
    return (gain_ref * nominal / 1e3 - offset) / slope
