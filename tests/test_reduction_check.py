import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from model.measure import MeasurementError
from reduction_check import check_previous, decided_high, slice_block, slice_replaced, worst_difference, zero_crossing

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_static_trip_from_a_sweep():
    levels = np.arange(-20.0, 30.01, 0.5)
    # a preamp of gain 4 that trips at +3.17 mV
    assert zero_crossing(levels, 4.0 * (levels - 3.17)) == pytest.approx(3.17, abs=1e-9)
    assert zero_crossing(levels, -4.0 * (levels + 7.3)) == pytest.approx(-7.3, abs=1e-9)
    assert zero_crossing([0.0, 1.0, 2.0], [-1.0, 0.0, 1.0]) == 1.0


def test_a_sweep_without_one_crossing_fails():
    levels = np.arange(0.0, 5.0)
    with pytest.raises(MeasurementError):
        zero_crossing(levels, levels + 1.0)
    with pytest.raises(MeasurementError):
        zero_crossing(levels, np.array([1.0, -1.0, 1.0, -1.0, 1.0]))
    with pytest.raises(MeasurementError):
        zero_crossing(levels, np.array([1.0, -1.0, np.nan, -1.0, -1.0]))
    with pytest.raises(MeasurementError):
        zero_crossing(levels[::-1], levels - 2.5)
    with pytest.raises(MeasurementError):
        zero_crossing(levels, levels[:3])


def test_decision_is_the_master_sign_at_its_time():
    time = np.linspace(0.0, 5e-9, 501)
    # the master regenerates to -0.6 V from 3 ns on, after 40 mV the other way at the edge
    master = np.where(time < 2.6e-9, 0.04, -0.6 * np.clip((time - 3e-9) / 1e-9, 0.0, 1.0))
    assert decided_high(time, master, read_time=4.8e-9) == (False, False)
    assert decided_high(time, -master, read_time=4.8e-9) == (True, False)
    assert decided_high(time, master, read_time=2.0e-9) == (True, True)
    assert decided_high(time, master, read_time=3.1e-9) == (False, True)
    with pytest.raises(MeasurementError):
        decided_high(time, master, read_time=6e-9)


def test_slice_replaced_in_the_cells():
    cells = read("reduction_cells.spice")
    magic = read("reduction_magic_slice.spice")
    replaced = slice_replaced(cells, magic)
    assert slice_block(replaced) == slice_block(magic)
    assert ".subckt clock_buffer" in replaced and ".subckt ref_ladder" in replaced
    assert "xtail_a1" not in replaced and "X0 source_a" in replaced


def test_slice_defined_twice_or_not_at_all_fails():
    cells = read("reduction_cells.spice")
    with pytest.raises(MeasurementError):
        slice_replaced(cells + cells, read("reduction_magic_slice.spice"))
    with pytest.raises(MeasurementError):
        slice_replaced(cells, "* nothing here\n")
    with pytest.raises(MeasurementError):
        slice_block(".subckt comparator_slice a b\nX0 a b c d sky130_fd_pr__pfet_01v8 w=1 l=0.15\n")


def test_worst_corner_in_both_orders():
    tt = ("tt.log", "trip_magic_mv = 4.9000\ntrip_difference_mv = 0.0420\n")
    ss_hot = ("ss_hot.log", "trip_difference_mv = 0.0870\n")
    assert worst_difference([tt, ss_hot]) == (0.087, "ss_hot.log")
    assert worst_difference([ss_hot, tt]) == (0.087, "ss_hot.log")
    # as signoff sim repeats a bench's figures
    printed = ("ss_cold.log", "reduction_check ss_cold: trip_difference_half_step_mv=0.9, trip_difference_mv=0.0300, "
               "static_trip_difference_mv=0.5\n")
    assert worst_difference([tt, printed]) == (0.042, "tt.log")


def test_missing_or_garbled_corner_log_fails():
    tt = ("tt.log", "trip_difference_mv = 0.0420\n")
    with pytest.raises(MeasurementError):
        worst_difference([tt, ("ss_hot.log", "reduction_check ss_hot: exited with 1\n")])
    with pytest.raises(MeasurementError):
        worst_difference([tt, ("ss_hot.log", "trip_difference_mv = nan\n")])
    with pytest.raises(MeasurementError):
        worst_difference([tt, ("ss_hot.log", "trip_difference_mv = -0.3\n")])
    with pytest.raises(MeasurementError):
        worst_difference([tt, ("ss_hot.log", "trip_difference_mv = 0.0x7\n")])
    with pytest.raises(MeasurementError):
        worst_difference([])


def test_previous_decision_must_show_on_therm():
    check_previous(1.78, 1.8, "high")
    check_previous(0.01, 1.8, "low")
    with pytest.raises(MeasurementError):
        check_previous(0.01, 1.8, "high")
    with pytest.raises(MeasurementError):
        check_previous(1.78, 1.8, "low")
    with pytest.raises(MeasurementError):
        check_previous(0.9, 1.8, "low")
    with pytest.raises(MeasurementError):
        check_previous(1.78, 1.8, "either")
