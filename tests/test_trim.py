import numpy as np
import pytest

from model.measure import MeasurementError, dnl_lsb, worst_abs
from model.search import BracketEdgeError, bisect_trips, bisect_widening, passes_needed
from model.trim import STEP_MV, choose_codes, predicted_trips, trim_word

NOMINAL = np.array([-300.0, -200.0, -100.0, 0.0, 100.0, 200.0, 300.0])


def scanned(offsets_mv):
    """Trip points with code 4 in place: nominal plus half a step plus each comparator's offset."""
    return NOMINAL + 0.5 * STEP_MV + np.asarray(offsets_mv, dtype=float)


def test_known_codes_from_known_offsets():
    offsets = [15.0, -7.5, 0.0, 22.5, -22.5, 7.5, 0.0]
    codes = choose_codes(scanned(offsets))
    assert codes == [2, 5, 4, 1, 7, 3, 4]
    trimmed = predicted_trips(scanned(offsets), codes, [4] * 7)
    assert worst_abs(dnl_lsb(trimmed)) < 1e-9


def test_codes_follow_comparators_in_both_orders():
    offsets = [0, 15.0, 0, 0, 0, -7.5, 0]
    codes = choose_codes(scanned(offsets))
    assert codes == [4, 2, 4, 4, 4, 5, 4]
    mirrored = choose_codes(scanned(offsets[::-1]))
    assert mirrored == [4, 5, 4, 4, 4, 2, 4]


def test_gain_and_offset_need_no_trim():
    trips = 0.8 * NOMINAL + 13.0
    assert choose_codes(trips) == [4] * 7


def test_trimmed_dnl_within_half_step_residue():
    rng = np.random.default_rng(7)
    for _ in range(20):
        offsets = rng.normal(0.0, 7.0, 7)
        codes = choose_codes(scanned(offsets))
        trimmed = predicted_trips(scanned(offsets), codes, [4] * 7)
        assert worst_abs(dnl_lsb(trimmed)) <= 2 * 0.5 * STEP_MV / 100.0 + 1e-9


def test_rejects_truncated_or_garbled_scan():
    with pytest.raises(MeasurementError):
        choose_codes(scanned([0] * 7)[:6])
    with pytest.raises(MeasurementError):
        choose_codes([np.nan] + list(scanned([0] * 7)[1:]))
    with pytest.raises(MeasurementError):
        choose_codes(scanned([0] * 7)[::-1])
    with pytest.raises(MeasurementError):
        choose_codes(scanned([0] * 7), from_codes=[4] * 6)


def test_trim_word_order():
    word = trim_word([4, 0, 0, 0, 0, 0, 7])
    assert word[:3] == [1, 0, 0]
    assert word[-3:] == [1, 1, 1]
    assert len(word) == 21
    with pytest.raises(MeasurementError):
        trim_word([8] + [4] * 6)


def comparator_bank(trips_mv):
    trips = np.asarray(trips_mv, dtype=float)
    return lambda levels: np.asarray(levels) > trips


def test_bisection_finds_trips_to_resolution():
    trips = NOMINAL + np.array([3.3, -12.0, 25.1, 0.0, -30.9, 9.9, -1.2])
    found = bisect_trips(comparator_bank(trips), NOMINAL, 32.0, 1.0)
    assert np.all(np.abs(found - trips) <= 0.5)
    assert passes_needed(32.0, 1.0) == 6
    assert passes_needed(4.0, 0.25) == 5


def test_bisection_fails_for_a_trip_outside_the_bracket():
    trips = NOMINAL.copy()
    trips[3] += 4.0 + 5.0
    with pytest.raises(BracketEdgeError):
        bisect_trips(comparator_bank(trips), NOMINAL, 4.0, 0.25)
    trips[3] -= 2 * 9.0
    with pytest.raises(BracketEdgeError):
        bisect_trips(comparator_bank(trips), NOMINAL, 4.0, 0.25)


def test_widening_recovers_a_trip_outside_the_first_bracket():
    trips = NOMINAL.copy()
    trips[6] += 9.0
    found, half_width = bisect_widening(comparator_bank(trips), NOMINAL, 4.0, 0.25)
    assert half_width == 16.0
    assert abs(found[6] - trips[6]) <= 0.125


def test_bisection_rejects_a_garbled_pass():
    with pytest.raises(MeasurementError):
        bisect_trips(lambda levels: [True] * 6, NOMINAL, 4.0, 0.25)


def test_normal_mode_seeds_follow_the_gain_ratio_and_offset():
    from model.trim import normal_mode_seeds
    scanned = NOMINAL + 3.75
    codes = [4, 4, 4, 4, 4, 4, 5]
    # sampling path 2% more gain and 1 mV higher at the output than the transparent one
    seeds = normal_mode_seeds(scanned, codes, (1e-3, 0.0), (1.02e-3, 1e-3))
    expected = (NOMINAL + 3.75 + np.array([0, 0, 0, 0, 0, 0, STEP_MV]) - 1.0) / 1.02
    assert np.allclose(seeds, expected)
    assert seeds[6] < scanned[6] + STEP_MV


def test_normal_mode_seeds_reject_garbled_fits():
    from model.trim import normal_mode_seeds
    with pytest.raises(MeasurementError):
        normal_mode_seeds(NOMINAL, [4] * 7, (float("nan"), 0.0), (1e-3, 0.0))
    with pytest.raises(MeasurementError):
        normal_mode_seeds(NOMINAL, [4] * 7, (1e-3, 0.0), (-1e-3, 0.0))
    with pytest.raises(MeasurementError):
        normal_mode_seeds(NOMINAL[:6], [4] * 7, (1e-3, 0.0), (1e-3, 0.0))


def test_scan_seeds_meet_the_taps_on_the_transparent_line():
    from model.trim import scan_seeds
    nominal = NOMINAL + 3.75
    # transparent path 5% below gain_ref = 1.05 and 2 mV low at the output: trips 5% wider, 2 mV up
    seeds = scan_seeds(nominal, (1.0e-3, -2e-3), 1.05)
    expected = (1.05 * nominal + 2.0) / 1.0
    assert np.allclose(seeds, expected)
    assert seeds[6] > nominal[6] and seeds[0] < nominal[0]


def test_scan_seeds_reject_garbled_fits():
    from model.trim import scan_seeds
    with pytest.raises(MeasurementError):
        scan_seeds(NOMINAL, (float("nan"), 0.0), 1.05)
    with pytest.raises(MeasurementError):
        scan_seeds(NOMINAL, (-1e-3, 0.0), 1.05)
    with pytest.raises(MeasurementError):
        scan_seeds(NOMINAL, (1e-3, 0.0), float("nan"))
    with pytest.raises(MeasurementError):
        scan_seeds(NOMINAL[:6], (1e-3, 0.0), 1.05)


def test_a_search_counts_its_widenings():
    from model.search import Bisection
    inside = Bisection(0.0, 4.0, 0.25)
    outside = Bisection(0.0, 4.0, 0.25)
    for search, trip in ((inside, 1.3), (outside, 6.1)):
        while not search.done:
            search.record(search.level > trip)
    assert inside.widened == 0 and abs(inside.trip - 1.3) <= 0.25
    assert outside.widened == 1 and abs(outside.trip - 6.1) <= 0.25
