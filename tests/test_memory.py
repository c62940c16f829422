import json
import os

import numpy as np
import pytest

from model.measure import MeasurementError
from model.memory import (at_trip, latch_edge, load_records, memory_reach, readings, slice_vectors, stage_gains, stage_shares,
                          worst)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
HELD, BUFFER, PREAMP = 1.04, 1.01, 4.0


def node_values(comparator, level_mv, hold_residue_mv=0.0, preamp_residue_mv=0.0, refp_v=0.45, refn_v=0.35):
    """Node voltages of a chain H, G, A with residues added at the hold node and the preamp output."""
    hold = (HELD * level_mv + hold_residue_mv) / 1e3
    buffer = BUFFER * hold
    effective = buffer - (refp_v - refn_v)
    preamp = PREAMP * effective + preamp_residue_mv / 1e3
    inner = f"xcore.xslice{comparator}."
    return {
        "xcore.holdp": 0.45 + hold / 2, "xcore.holdn": 0.45 - hold / 2,
        "xcore.outp": 0.40 + buffer / 2, "xcore.outn": 0.40 - buffer / 2,
        inner + "refp": refp_v, f"xcore.tap{8 - comparator}": refn_v,
        inner + "pre_p": 0.34 + preamp / 2, inner + "pre_n": 0.34 - preamp / 2,
        inner + "master_p": 0.3, inner + "master_n": 0.3,
    }


def search_records(comparator, trip_mv, levels_mv, **residues):
    return [{"level_mv": level, "above": level > trip_mv,
             "readings": readings(node_values(comparator, level, **residues), comparator)} for level in levels_mv]


def test_readings_signs_and_units():
    values = readings(node_values(4, 10.0), 4)
    assert values["hold"] == pytest.approx(10.4)
    assert values["buffer"] == pytest.approx(10.504)
    assert values["reference"] == pytest.approx(100.0)
    assert values["effective"] == pytest.approx(10.504 - 100.0)
    assert values["preamp"] == pytest.approx(4.0 * (10.504 - 100.0))


def test_readings_take_refn_from_tap_eight_minus_k():
    values = node_values(1, 0.0)
    assert "xcore.tap7" in values
    assert readings(values, 1)["reference"] == pytest.approx(100.0)
    assert "xcore.xslice7.refp" in slice_vectors(7)


def test_readings_missing_or_garbled_node_fails():
    values = node_values(4, 0.0)
    del values["xcore.outn"]
    with pytest.raises(MeasurementError):
        readings(values, 4)
    values = node_values(4, 0.0)
    values["xcore.holdp"] = "0.4x"
    with pytest.raises(MeasurementError):
        readings(values, 4)
    values["xcore.holdp"] = float("nan")
    with pytest.raises(MeasurementError):
        readings(values, 4)


def test_at_trip_takes_the_final_bracket():
    levels = [0.0, 6.0, 3.0, 4.5, 5.25, 4.875, 5.0625, 4.96875]
    records = search_records(4, 5.0, levels)
    result = at_trip(records, 5.015625, 0.1)
    assert result["level"] == pytest.approx(0.5 * (4.96875 + 5.0625))
    assert result["hold"] == pytest.approx(HELD * result["level"])


def test_at_trip_needs_both_sides_near_the_trip():
    records = search_records(4, 5.0, [4.0, 4.5, 4.9])
    with pytest.raises(MeasurementError):
        at_trip(records, 5.0, 0.1)
    records = search_records(4, 5.0, [4.0, 6.0])
    with pytest.raises(MeasurementError):
        at_trip(records, 5.0, 0.1)


def test_stage_gains_recover_the_chain():
    records = search_records(4, 5.0, np.linspace(-8, 12, 9))
    gains = stage_gains(records)
    assert gains["track_hold"] == pytest.approx(HELD)
    assert gains["buffer"] == pytest.approx(BUFFER)
    assert gains["preamp"] == pytest.approx(PREAMP)


def test_stage_gains_fail_on_too_few_decisions():
    with pytest.raises(MeasurementError):
        stage_gains(search_records(4, 5.0, [4.0, 6.0]))


def chain_trip_mv(hold_residue_mv=0.0, preamp_residue_mv=0.0, latch_offset_mv=0.0):
    """The level at which the preamp output equals -latch_offset (refp - refn = 100 mV)."""
    effective = (-latch_offset_mv - preamp_residue_mv) / PREAMP
    buffer = effective + 100.0
    return (buffer / BUFFER - hold_residue_mv) / HELD


def trip_reading(trip_mv, **residues):
    values = readings(node_values(4, trip_mv, **residues), 4)
    values["level"] = trip_mv
    return values


GAINS = {"track_hold": HELD, "buffer": BUFFER, "preamp": PREAMP}


def test_shares_put_a_preamp_residue_on_the_preamp():
    up_trip = chain_trip_mv(preamp_residue_mv=-4.0)
    down_trip = chain_trip_mv(preamp_residue_mv=+4.0)
    shares = stage_shares(trip_reading(up_trip, preamp_residue_mv=-4.0),
                          trip_reading(down_trip, preamp_residue_mv=+4.0), GAINS)
    assert shares["trip"] == pytest.approx(up_trip - down_trip)
    assert shares["trip"] == pytest.approx(8.0 / (PREAMP * BUFFER * HELD))
    assert shares["preamp"] == pytest.approx(shares["trip"])
    for stage in ("track_hold", "buffer", "reference", "latch"):
        assert shares[stage] == pytest.approx(0.0, abs=1e-9)


def test_shares_put_a_hold_residue_on_the_track_and_hold():
    up_trip = chain_trip_mv(hold_residue_mv=0.5)
    down_trip = chain_trip_mv(hold_residue_mv=-0.5)
    shares = stage_shares(trip_reading(up_trip, hold_residue_mv=0.5),
                          trip_reading(down_trip, hold_residue_mv=-0.5), GAINS)
    assert shares["trip"] == pytest.approx(-1.0 / HELD)
    assert shares["track_hold"] == pytest.approx(shares["trip"])
    assert shares["preamp"] == pytest.approx(0.0, abs=1e-9)


def test_shares_add_up_to_the_trip_difference():
    first = {"level": 5.3, "hold": 5.6, "buffer": 5.5, "reference": 100.2, "effective": -94.7, "preamp": 1.0,
             "master": 3.0}
    second = {"level": 4.4, "hold": 4.5, "buffer": 4.7, "reference": 100.0, "effective": -95.3, "preamp": -0.5,
              "master": 2.0}
    shares = stage_shares(first, second, GAINS)
    assert sum(value for stage, value in shares.items() if stage != "trip") == pytest.approx(shares["trip"])
    assert shares["latch"] == pytest.approx(1.5 / (PREAMP * BUFFER * HELD))


def test_worst_keeps_the_sign_in_either_order():
    assert worst([0.2, -0.9, 0.5]) == -0.9
    assert worst([-0.5, 0.9, 0.2]) == 0.9
    with pytest.raises(MeasurementError):
        worst([])


def test_memory_reach_counts_samples_back():
    assert memory_reach({0: 0.9, 1: 0.4, 2: 0.08, 3: 0.02}, 0.1) == (2, False)
    assert memory_reach({0: 0.02, 1: 0.4, 2: 0.03, 3: -0.01}, 0.1) == (2, False)
    assert memory_reach({0: 0.05, 1: 0.04, 2: 0.0, 3: 0.01}, 0.1) == (0, False)
    assert memory_reach({0: 0.9, 1: -0.5, 2: 0.3, 3: -0.2}, 0.1) == (4, True)


def test_memory_reach_rejects_gaps_and_garbage():
    with pytest.raises(MeasurementError):
        memory_reach({0: 0.9, 2: 0.1}, 0.1)
    with pytest.raises(MeasurementError):
        memory_reach({0: float("nan")}, 0.1)
    with pytest.raises(MeasurementError):
        memory_reach({}, 0.1)


def test_load_records_reads_a_run(tmp_path):
    data = {"corner": "tt", "step_ps": 50, "searches": [
        {"order": "up", "depth": 0, "comparator": 4, "trip_mv": 4.9,
         "records": search_records(4, 4.9, [4.0, 5.0])}]}
    path = tmp_path / "records.json"
    path.write_text(json.dumps(data))
    assert load_records(str(path))["searches"][0]["trip_mv"] == 4.9


def test_load_records_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        load_records(str(tmp_path / "none.json"))
    with pytest.raises(MeasurementError):
        load_records(os.path.join(CASES, "memory_records_garbled.json"))
    with pytest.raises(MeasurementError):
        load_records(os.path.join(CASES, "memory_records_no_level.json"))


def test_latch_edge_finds_the_rising_crossing_after_the_sample():
    time = np.linspace(0, 20e-9, 4001)
    lclk = np.where((time % 5e-9) >= 2.6e-9, 0.89, 0.0)
    lclkb = 0.89 - lclk
    edge = latch_edge(time, lclk, lclkb, 5e-9, 5e-9)
    assert edge == pytest.approx(7.6e-9, abs=1e-11)
    assert latch_edge(time, lclk, lclkb, 10e-9, 5e-9) == pytest.approx(12.6e-9, abs=1e-11)


def test_latch_edge_fails_without_a_clock():
    time = np.linspace(0, 20e-9, 4001)
    flat = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        latch_edge(time, flat, flat + 0.89, 5e-9, 5e-9)
