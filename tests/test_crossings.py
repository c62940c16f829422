import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "crossings"))

from crossings import (CONFIG, CrossingError, cell, load_configuration, misses, read_run,
                       read_values, render, row_labels)

CASES = os.path.join(os.path.dirname(__file__), "cases", "crossings")


@pytest.fixture(scope="module")
def labels():
    rows, _ = load_configuration(CONFIG)
    return row_labels(rows)


def case_run(case, bench, corner, labels):
    return read_run(os.path.join(CASES, case, bench, corner), bench, corner, labels)


def test_known_figures(labels):
    run = case_run("known", "fe_op", "sf_hot", labels)
    assert run["failure"] is None
    assert run["figures"]["fe_op.buffer_gain"] == pytest.approx(0.8853)
    assert run["figures"]["fe_op.output_cm_mv"] == pytest.approx(431.7)
    assert run["cpu_s"] == pytest.approx(120.25)
    assert run["netlist"].startswith("Schematic of track_hold")

    statuses = {row["name"]: row["status"] for row in run["rows"]}
    assert statuses["preamp_gain_c1"] == "missed on the schematic"
    assert statuses["preamp_gain_c7"] == "met on the schematic"
    values = {row["name"]: row["value"] for row in run["rows"]}
    assert values["tail_margin"] == pytest.approx(212.5)


def test_long_line_with_vectors(labels):
    run = case_run("known", "slice_unit", "tt_hot", labels)
    assert run["failure"] is None
    assert run["cut"] == 18
    assert run["figures"]["slice_unit.preamp_gain_c7"] == pytest.approx(3.6728)
    assert run["figures"]["slice_unit.master_at_edge_down_mv"] == pytest.approx(-21.629)
    assert "slice_unit.bandwidth" not in run["figures"]
    runs = {("slice_unit", "tt_hot"): run}
    assert cell(runs, "tt_hot", "slice_unit.regen_tau_ps") == "123.4"
    assert cell(runs, "tt_hot", "slice_unit.slice_current_ma") == "cut from signoff's line"


def test_cells_mark_only_the_missed_row(labels):
    runs = {("fe_op", "sf_hot"): case_run("known", "fe_op", "sf_hot", labels)}
    assert cell(runs, "sf_hot", "fe_op.preamp_gain_c1") == "**2.875** (missed)"
    assert cell(runs, "sf_hot", "fe_op.preamp_gain_c7") == "3.102"
    assert cell(runs, "sf_hot", "fe_op.tail_margin_mv") == "212.5"
    assert cell(runs, "sf_hot", "fe_op.tail_vdsat_mv") == "not printed"
    assert cell(runs, "sf_hot", "ramp.codes_seen") == "not run"
    runs[("ramp", "sf_hot")] = {"tool_error": "signoff exited with 2", "failure": None,
                                "figures": {}, "rows": []}
    assert cell(runs, "sf_hot", "ramp.codes_seen") == "tool error"

    listed = misses(runs)
    assert [(corner, row["name"], row["value"]) for corner, _, row in listed] == [
        ("sf_hot", "preamp_gain_c1", pytest.approx(2.875))]


def test_failed_run_says_so(labels):
    run = case_run("failed", "settling", "fs_cold", labels)
    assert run["figures"] == {}
    assert "measure gate_fall_s failed" in run["failure"]
    runs = {("settling", "fs_cold"): run}
    assert cell(runs, "fs_cold", "settling.error_mv") == "run failed"
    assert [row["status"] for _, _, row in misses(runs)] == ["not measured"]

    meta = {"started": "start", "wall_s": 60.0, "commit": "abc", "dirty": False}
    document = render(runs, meta, {}, ["settling"], ["fs_cold"])
    assert "| fs_cold | buffer_settling | settling.error_mv | none | at most 12.5 | not measured |" in document
    assert "| fs_cold | settling | ngspice: Error: measure gate_fall_s failed" in document


def test_missing_values_file_fails(labels):
    with pytest.raises(CrossingError, match="values.csv"):
        case_run("missing", "ladder", "tt_cold", labels)


def test_garbled_values_file_fails(labels):
    with pytest.raises(CrossingError, match="wrong number of fields"):
        case_run("garbled", "ladder", "tt_cold", labels)
    with pytest.raises(CrossingError):
        read_values(os.path.join(CASES, "garbled", "ladder", "tt_cold", "signoff.out"))
