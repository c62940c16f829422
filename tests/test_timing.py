import numpy as np
import pytest

from model.measure import MeasurementError
from model.timing import first_arrival, last_arrival, output_crossings, rising_edge_in

VDD = 1.8
PERIOD = 5e-9


def ramp_record(points):
    """A piecewise-linear record from (time, volts) corners, sampled every 10 ps."""
    corners_t, corners_v = zip(*points)
    time = np.arange(0.0, corners_t[-1] + 1e-15, 10e-12)
    return time, np.interp(time, corners_t, corners_v)


def clock():
    # falls at 1.0 ns, rises through mid-rail at 2.55 ns (2.5 to 2.6 ns edge), falls at 5 ns,
    # rises again through mid-rail at 7.55 ns
    return ramp_record([(0, VDD), (1.0e-9, VDD), (1.1e-9, 0), (2.5e-9, 0), (2.6e-9, VDD), (5.0e-9, VDD),
                        (5.1e-9, 0), (7.5e-9, 0), (7.6e-9, VDD), (13e-9, VDD)])


def test_rising_edge_is_the_mid_rail_crossing_and_not_a_falling_one():
    time, clk = clock()
    assert rising_edge_in(time, clk, VDD, (2e-9, 4e-9)) == pytest.approx(2.55e-9, abs=1e-13)
    assert rising_edge_in(time, clk, VDD, (4e-9, 8e-9)) == pytest.approx(7.55e-9, abs=1e-13)
    with pytest.raises(MeasurementError):
        rising_edge_in(time, clk, VDD, (0.5e-9, 2e-9))  # only a falling edge there


def test_two_rising_edges_or_a_window_off_the_record_fail():
    time, clk = clock()
    with pytest.raises(MeasurementError):
        rising_edge_in(time, clk, VDD, (2e-9, 9e-9))
    with pytest.raises(MeasurementError):
        rising_edge_in(time, clk, VDD, (12e-9, 14e-9))


def test_last_arrival_takes_the_last_crossing_in_either_direction():
    time, clk = clock()
    # after the edge at 2.55 ns the output rises through mid-rail at 3.35 ns, dips back under it
    # at 3.85 ns and rises again at 4.45 ns: 1.9 ns after the edge
    _, out = ramp_record([(0, 0), (3.3e-9, 0), (3.4e-9, VDD), (3.8e-9, VDD), (3.9e-9, 0), (4.4e-9, 0),
                          (4.5e-9, VDD), (13e-9, VDD)])
    assert last_arrival(time, clk, out, VDD, (2e-9, 4e-9), PERIOD) == pytest.approx(1.9e-9, abs=1e-13)
    # a falling output alone
    _, down = ramp_record([(0, VDD), (4.0e-9, VDD), (4.1e-9, 0), (13e-9, 0)])
    assert last_arrival(time, clk, down, VDD, (2e-9, 4e-9), PERIOD) == pytest.approx(1.5e-9, abs=1e-13)


def test_a_crossing_after_the_next_edge_is_not_this_clocks():
    time, clk = clock()
    # crosses at 7.65 ns, after the next rising edge at 7.55 ns
    _, out = ramp_record([(0, 0), (7.6e-9, 0), (7.7e-9, VDD), (13e-9, VDD)])
    with pytest.raises(MeasurementError):
        last_arrival(time, clk, out, VDD, (2e-9, 4e-9), PERIOD)
    assert last_arrival(time, clk, out, VDD, (6e-9, 8e-9), PERIOD) == pytest.approx(0.1e-9, abs=1e-13)


def test_first_arrival_is_the_earliest_of_the_outputs_in_either_order():
    time, clk = clock()
    _, early = ramp_record([(0, 0), (3.5e-9, 0), (3.6e-9, VDD), (13e-9, VDD)])   # 3.55 ns: 1.0 ns
    _, late = ramp_record([(0, VDD), (4.2e-9, VDD), (4.3e-9, 0), (13e-9, 0)])    # 4.25 ns: 1.7 ns
    _, quiet = ramp_record([(0, 0), (13e-9, 0)])
    for outputs in ([early, late, quiet], [quiet, late, early]):
        assert first_arrival(time, clk, outputs, VDD, (2e-9, 4e-9), PERIOD) == pytest.approx(1.0e-9, abs=1e-13)
    assert first_arrival(time, clk, [quiet], VDD, (2e-9, 4e-9), PERIOD) is None


def test_garbled_records_fail():
    time, clk = clock()
    broken = clk.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        rising_edge_in(time, broken, VDD, (2e-9, 4e-9))
    with pytest.raises(MeasurementError):
        rising_edge_in(time[:-1], clk, VDD, (2e-9, 4e-9))
    with pytest.raises(MeasurementError):
        output_crossings(time[::-1], clk, VDD, 2e-9, 4e-9)
    with pytest.raises(MeasurementError):
        output_crossings([], [], VDD, 2e-9, 4e-9)
