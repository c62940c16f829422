import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from ramp_codes import ramp_figures
from model.measure import MeasurementError, ideal_code
from model.waveform import crossings, load_wrdata, logic_levels, undefined_levels

VDD = 1.8
PERIOD = 5e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")


def synthetic_record(trips_mv=None, latency_clocks=3, clocks=180):
    """A ramp record as the bench writes it: the code follows the sample taken latency_clocks earlier."""
    step = 0.05e-9
    time = np.arange(0, clocks * PERIOD, step)
    phase = (time % PERIOD) / PERIOD
    clkp = np.where(phase < 0.5, VDD, 0.0)
    rstn = np.where(time > 3 * PERIOD + 1e-9, VDD, 0.0)
    vdiff = -0.42 + 0.84 * time / time[-1]
    falling = np.arange(PERIOD / 2, time[-1], PERIOD)
    sampled = 1e3 * np.interp(falling, time, vdiff)
    if trips_mv is None:
        codes = ideal_code(sampled)
    else:
        codes = np.sum(sampled[:, None] > np.asarray(trips_mv), axis=1)
    code_now = np.zeros_like(time, dtype=int)
    for edge, code in zip(falling, codes):
        code_now[time >= edge + latency_clocks * PERIOD] = code
    record = {"time": time, "clkp": clkp, "rstn": rstn, "vdiff": vdiff}
    for bit in range(3):
        record[f"code{bit}"] = VDD * ((code_now >> bit) & 1)
    return record


def test_ideal_ramp_has_every_code_and_no_error():
    figures = ramp_figures(synthetic_record(), VDD)
    assert figures["codes_seen"] == 8
    assert figures["code_errors"] == 0
    assert figures["code_errors_inner"] == 0
    assert figures["judged_min_per_code"] >= 5


def test_swapped_input_sign_is_caught():
    record = synthetic_record()
    record["vdiff"] = -record["vdiff"]
    assert ramp_figures(record, VDD)["code_errors"] > 0


def test_code_eight_clocks_late_is_caught():
    # a few clocks of latency move the ramp by less than the margin; eight clocks do not
    assert ramp_figures(synthetic_record(latency_clocks=11), VDD)["code_errors_inner"] > 0


def test_threshold_off_by_60mv_fails_only_the_inner_count():
    trips = [-300, -200, -100, 60, 100, 200, 300]
    figures = ramp_figures(synthetic_record(trips_mv=trips), VDD)
    assert figures["codes_seen"] == 8
    assert figures["code_errors"] == 0
    assert figures["code_errors_inner"] > 0


def test_missing_code_is_counted():
    trips = [-300, -200, -100, 0, 100, 200, 500]
    figures = ramp_figures(synthetic_record(trips_mv=trips), VDD)
    assert figures["codes_seen"] == 7
    assert figures["code_errors"] > 0


def test_crossings_find_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert crossings(time, value, 0.9, rising=True) == pytest.approx([0.5])
    assert crossings(time, value, 0.9, rising=False) == pytest.approx([2.5])


def test_mid_rail_bit_is_an_error():
    assert list(logic_levels([0.0, 1.8, 0.1], VDD)) == [0, 1, 0]
    with pytest.raises(MeasurementError):
        logic_levels([0.0, 0.9], VDD)


def test_record_without_reset_release_fails():
    record = synthetic_record()
    record["rstn"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        ramp_figures(record, VDD)


def test_garbled_and_short_files_fail():
    with pytest.raises(MeasurementError):
        load_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["clkp"])
    with pytest.raises(MeasurementError):
        load_wrdata(os.path.join(CASES, "wrdata_missing_column.txt"), ["clkp", "vdiff"])
    with pytest.raises(MeasurementError):
        load_wrdata(os.path.join(CASES, "no_such_file.txt"), ["clkp"])


def test_undefined_levels_counts_only_mid_rail():
    vdd = 1.8
    assert undefined_levels([0.0, 1.8, 0.35, 1.45], vdd) == 0
    assert undefined_levels([0.0, 0.9, 1.8, 0.37, 1.43], vdd) == 3
    assert undefined_levels([0.9] * 4, vdd) == 4


def test_undefined_levels_rejects_missing_input():
    with pytest.raises(MeasurementError):
        undefined_levels([], 1.8)
    with pytest.raises(MeasurementError):
        undefined_levels([0.0, float("nan")], 1.8)
