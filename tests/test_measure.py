import math

import numpy as np
import pytest

from model.measure import (MeasurementError, code_errors, codes_seen, dnl_lsb, ideal_code, judged_per_code,
                           matching_columns, sndr_db, therm_from_frames, trim_tap_figures, worst_abs)


def test_ideal_code_edges():
    assert list(ideal_code([-400, -299, -301, 0.1, -0.1, 299, 301])) == [0, 1, 0, 4, 3, 6, 7]


def test_code_errors_counts_only_judged_samples():
    vin = [-350, -250, 40, 60, 250]
    good = [0, 1, 4, 4, 6]
    assert code_errors(vin, good, 50) == 0
    # wrong at 40 mV is 40 mV from threshold 0: judged at 25 mV, not at 50 mV
    bad = [0, 1, 3, 4, 6]
    assert code_errors(vin, bad, 50) == 0
    assert code_errors(vin, bad, 25) == 1


def test_code_errors_sees_a_shifted_threshold_that_the_50mv_rule_misses():
    # a ramp of 5 mV steps with comparator 4 tripping at +60 mV instead of 0
    vin = np.arange(-397.5, 400, 5.0)
    trips = np.array([-300, -200, -100, 60, 100, 200, 300])
    codes = np.sum(vin[:, None] > trips, axis=1)
    assert code_errors(vin, codes, 50) == 0
    assert code_errors(vin, codes, 25) > 0
    assert min(judged_per_code(vin, 25)) >= 5


def test_code_errors_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        code_errors([0, 1], [3], 50)
    with pytest.raises(MeasurementError):
        code_errors([0, float("nan")], [3, 4], 50)
    with pytest.raises(MeasurementError):
        code_errors([0], [9], 50)
    with pytest.raises(MeasurementError):
        code_errors([], [], 50)


def test_codes_seen():
    assert codes_seen([0, 1, 1, 7]) == 3


def test_dnl_known_answer_and_sign():
    trips = [-300, -200, -100, 20, 100, 200, 300]
    dnl = dnl_lsb(trips)
    # code 3 is 120 mV wide, code 4 is 80 mV wide; the end-point LSB is 100 mV
    assert dnl[2] == pytest.approx(0.2)
    assert dnl[3] == pytest.approx(-0.2)
    assert worst_abs(dnl) == pytest.approx(0.2)


def test_dnl_ignores_gain_error():
    assert worst_abs(dnl_lsb([0.9 * t for t in (-300, -200, -100, 0, 100, 200, 300)])) < 1e-12


def test_worst_picks_largest_magnitude_in_both_orders():
    assert worst_abs([0.1, -0.3, 0.2]) == pytest.approx(0.3)
    assert worst_abs([0.2, -0.3, 0.1][::-1]) == pytest.approx(0.3)
    assert worst_abs([-0.1, 0.3]) == pytest.approx(0.3)
    assert worst_abs([0.3, -0.1]) == pytest.approx(0.3)


def test_dnl_rejects_truncated_or_unordered_trips():
    with pytest.raises(MeasurementError):
        dnl_lsb([-300, -200, -100, 0, 100, 200])
    with pytest.raises(MeasurementError):
        dnl_lsb([-300, -200, 0, -100, 100, 200, 300])


def test_sndr_ideal_quantizer_near_theory():
    n, cycles = 4096, 1021
    phase = 2 * math.pi * cycles * np.arange(n) / n
    vin = 399.0 * np.sin(phase + 0.3)
    codes = ideal_code(vin)
    assert sndr_db(codes, cycles) == pytest.approx(19.5, abs=0.4)


def test_sndr_known_noise_ratio():
    n, cycles = 64, 31
    t = np.arange(n)
    signal = np.sin(2 * math.pi * cycles * t / n)
    # a second tone 10 times smaller in amplitude: 20 dB below
    spur = 0.1 * np.sin(2 * math.pi * 5 * t / n)
    assert sndr_db(signal + spur, cycles) == pytest.approx(20.0, abs=1e-6)
    assert sndr_db(signal + 5 * spur, cycles) == pytest.approx(6.02, abs=0.01)


def test_sndr_rejects_incoherent_record():
    with pytest.raises(MeasurementError):
        sndr_db(np.ones(64), 32)
    with pytest.raises(MeasurementError):
        sndr_db(np.ones(64), 30)


def frame(word):
    """Eight clocks of scan_out and frame for a thermometer word given therm[0] first."""
    return list(reversed(word)) + [0], [1] + [0] * 7


def test_frames_decode_in_order():
    a = (1, 1, 1, 0, 0, 0, 0)
    b = (1, 0, 0, 0, 0, 0, 0)
    scan_a, flag_a = frame(a)
    scan_b, flag_b = frame(b)
    words = therm_from_frames([0, 0] + scan_a + scan_b, [0, 0] + flag_a + flag_b)
    assert words == [a, b]


def test_frames_reject_truncation_and_garbage():
    scan, flag = frame((1, 1, 0, 0, 0, 0, 0))
    with pytest.raises(MeasurementError):
        therm_from_frames(scan + scan[:5], flag + flag[:5])
    with pytest.raises(MeasurementError):
        therm_from_frames(scan, [1, 0, 1, 0, 0, 0, 0, 0])
    with pytest.raises(MeasurementError):
        therm_from_frames(scan[:-1] + [None], flag)
    with pytest.raises(MeasurementError):
        therm_from_frames(scan, flag[:-1])
    with pytest.raises(MeasurementError):
        therm_from_frames(scan, [0] * 8)


def tap_table(step_mv=7.5, stretch=None):
    codes = np.arange(8)[:, None]
    base = np.array([-300.0, -200.0, -100.0, 0.0, 100.0, 200.0, 300.0])[None, :]
    table = base + (codes - 3.5) * step_mv
    if stretch is not None:
        code, comparator, extra = stretch
        table[code:, comparator] += extra
    return table


def test_trim_taps_known_answer():
    step, corrected = trim_tap_figures(tap_table())
    assert step == pytest.approx(7.5)
    # 3.5 steps of travel plus half a step: 30 mV at 7.5 mV steps
    assert corrected == pytest.approx(30.0)


def test_trim_taps_pick_the_worst_step_and_side_in_both_orders():
    table = tap_table(stretch=(7, 2, 1.0))
    step, corrected = trim_tap_figures(table)
    assert step == pytest.approx(8.5)
    assert corrected == pytest.approx(30.0)
    # comparator 6's bottom code 1 mV closer to its middle: its low side loses 1.5 mV
    table = tap_table()
    table[0, 5] += 1.0
    step, corrected = trim_tap_figures(table)
    assert step == pytest.approx(7.5)
    assert corrected == pytest.approx(28.5)
    assert trim_tap_figures(table[:, ::-1])[1] == pytest.approx(28.5)


def test_trim_taps_reject_garbled_tables():
    with pytest.raises(MeasurementError):
        trim_tap_figures(tap_table()[:7])
    with pytest.raises(MeasurementError):
        trim_tap_figures(tap_table()[::-1])


def test_matching_columns_pass_equal_finite_columns():
    first, second = matching_columns([1, 2, 3], [4.0, 5.0, 6.0], 3, "case")
    assert first.tolist() == [1.0, 2.0, 3.0] and second.tolist() == [4.0, 5.0, 6.0]


def test_matching_columns_reject_short_unequal_or_garbled():
    with pytest.raises(MeasurementError):
        matching_columns([1, 2], [3, 4], 3, "case")
    with pytest.raises(MeasurementError):
        matching_columns([1, 2, 3], [3, 4], 2, "case")
    with pytest.raises(MeasurementError):
        matching_columns([1, 2, float("nan")], [3, 4, 5], 2, "case")
