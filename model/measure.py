"""Measurements on converter records: code checks, trip-point linearity, SNDR and scan frames."""

import math

import numpy as np

LSB_MV = 100.0
BITS = 3
COMPARATORS = 2**BITS - 1
# ideal thresholds, input-referred differential, comparator 1 first
THRESHOLDS_MV = tuple(LSB_MV * (k - COMPARATORS // 2) for k in range(COMPARATORS))
FRAME_CLOCKS = 8


class MeasurementError(ValueError):
    """A record that cannot give the figure asked for."""


def _finite_array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds a value that is not a finite number")
    return array


def matching_columns(first, second, min_size, what):
    """Two record columns as arrays of one length, at least min_size long, every value finite."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.size < min_size or second.shape != first.shape:
        raise MeasurementError(f"{what} needs two matching columns of at least {min_size} values")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError(f"{what} holds a value that is not a finite number")
    return first, second


def ideal_code(vin_mv):
    """Code of an ideal quantizer: the number of thresholds below the input."""
    vin = np.asarray(vin_mv, dtype=float)
    return np.sum(vin[..., None] > np.asarray(THRESHOLDS_MV), axis=-1)


def threshold_distance_mv(vin_mv):
    vin = np.asarray(vin_mv, dtype=float)
    return np.min(np.abs(vin[..., None] - np.asarray(THRESHOLDS_MV)), axis=-1)


def code_errors(vin_mv, codes, margin_mv):
    """Samples at least margin_mv from every ideal threshold whose code is not the ideal one."""
    vin = _finite_array(vin_mv, "inputs")
    code = _finite_array(codes, "codes")
    if vin.size != code.size:
        raise MeasurementError(f"{vin.size} inputs against {code.size} codes")
    if np.any((code < 0) | (code > COMPARATORS) | (code != np.round(code))):
        raise MeasurementError("a code outside 0..7")
    judged = threshold_distance_mv(vin) >= margin_mv
    return int(np.sum(judged & (code != ideal_code(vin))))


def judged_per_code(vin_mv, margin_mv):
    """How many samples each ideal code has at least margin_mv from every threshold."""
    vin = _finite_array(vin_mv, "inputs")
    judged = threshold_distance_mv(vin) >= margin_mv
    return np.bincount(ideal_code(vin)[judged], minlength=COMPARATORS + 1)


def codes_seen(codes):
    code = _finite_array(codes, "codes")
    return int(np.unique(code).size)


def dnl_lsb(trips_mv):
    """DNL of the six inner codes, end-point LSB (their mean width), from the seven trip points."""
    trips = _finite_array(trips_mv, "trip points")
    if trips.size != COMPARATORS:
        raise MeasurementError(f"expected {COMPARATORS} trip points, got {trips.size}")
    widths = np.diff(trips)
    if np.any(widths <= 0):
        raise MeasurementError("trip points do not rise with the comparator index")
    lsb = widths.mean()
    return widths / lsb - 1.0


def worst_abs(values):
    array = _finite_array(values, "values")
    return float(np.max(np.abs(array)))


def sndr_db(values, cycles):
    """SNDR of a coherent record (no window): the signal bin against every other bin but DC."""
    record = _finite_array(values, "record")
    n = record.size
    if not 0 < cycles < n / 2 or math.gcd(int(cycles), n) != 1:
        raise MeasurementError(f"{cycles} cycles in {n} samples is not a coherent record")
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    signal = spectrum[cycles]
    noise = spectrum[1:].sum() - signal
    if signal <= 0:
        raise MeasurementError("no signal in the record")
    if noise <= 0:
        return math.inf
    return float(10.0 * math.log10(signal / noise))


def therm_from_frames(scan_bits, frame_bits):
    """Thermometer words (therm[0] first) from scan_out and frame read once a clock.

    A frame is eight clocks: frame high with therm[6], then therm[5] down to therm[0], then an idle slot.
    Bits before the first frame are skipped. A partial frame at the end, a frame flag in the wrong slot
    or a bit that is not 0 or 1 is an error, never a guess.
    """
    scan = list(scan_bits)
    flag = list(frame_bits)
    if len(scan) != len(flag):
        raise MeasurementError(f"{len(scan)} scan bits against {len(flag)} frame bits")
    for bit in scan + flag:
        if bit not in (0, 1):
            raise MeasurementError(f"scan bit {bit!r} is not 0 or 1")
    if 1 not in flag:
        raise MeasurementError("no frame in the scan")
    start = flag.index(1)
    words = []
    while start < len(flag):
        if len(flag) - start < FRAME_CLOCKS:
            raise MeasurementError(f"truncated frame at clock {start}")
        if flag[start] != 1 or any(flag[start + 1:start + FRAME_CLOCKS]):
            raise MeasurementError(f"frame flag out of place at clock {start}")
        bits = scan[start:start + COMPARATORS]
        words.append(tuple(reversed(bits)))
        start += FRAME_CLOCKS
    return words


def trim_tap_figures(trips_by_code):
    """Largest step and corrected range from trip points of every comparator at every code.

    trips_by_code[code][k] is comparator k's trip with every comparator at that code. The range of
    one comparator and side is the travel from the middle of its eight trip points (between codes
    3 and 4) to its last code, plus half of that end's step; the figure is the worst of them all.
    """
    trips = np.asarray(trips_by_code, dtype=float)
    if trips.ndim != 2 or trips.shape[0] != 2**BITS or trips.shape[1] != COMPARATORS:
        raise MeasurementError(f"expected {2**BITS} codes of {COMPARATORS} trip points")
    if not np.all(np.isfinite(trips)):
        raise MeasurementError("a trip point is not a finite number")
    steps = np.diff(trips, axis=0)
    if np.any(steps <= 0):
        raise MeasurementError("a trim code does not move its trip point up")
    middle = 0.5 * (trips[3] + trips[4])
    up = trips[-1] - middle + 0.5 * steps[-1]
    down = middle - trips[0] + 0.5 * steps[0]
    return float(steps.max()), float(min(up.min(), down.min()))
